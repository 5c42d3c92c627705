=========================
retap design failure notes
=========================

Each note gives the symptom, the cause and the fix of a design failure met while building retap.

1. Whole circuit: no operating point
====================================

Symptom
   The whole-circuit transient at 3.45 GHz stopped with "Transient op failed, timestep too
   small" after gmin and source stepping failed. The 4.05 GHz run reached its operating point
   only through the transient fallback.

Cause
   The nodes between series MIM squares of bits 0 to 2 have no DC path. With a 1 Tohm shunt
   on some 500 such nodes the matrix was too poorly conditioned for the solver.

Fix
   The shunt is 10 Gohm (spice option rshunt). The operating point then converges directly,
   and a held bias rail moves only a few uV over a PRF period.

2. Whole circuit: no burst at the load
======================================

Symptom
   The line ran in ring mode and carried both pulses, but the load never moved.

Cause
   The bias cell's driver reference put 10 uA into a 0.42 um diode, about 0.86 V on VBD,
   while the driver legs were sized for 130 uA/um (about 1.18 V) on the same rail.

Fix
   The driver reference is 65 uA into a 0.5 um diode, the current density of the driver
   sink, and its switches were widened for the larger current.

3. Whole circuit: ngspice too slow
==================================

Symptom
   A 36 ns run of the whole circuit took 520 s, about 15 CPU seconds per simulated ns.

Cause
   About 1,400 BSIM4 devices and close to 10,000 equations at a 5 ps step. Loading the devices
   took three quarters of the time, and the default sparse solver most of the rest.

Fix
   The KLU solver (spice option klu) cut the run by a factor of about two. The whole-circuit
   runs of the three channels go in parallel, one ngspice process each.

4. BPSK bench: the line moved while BPSK toggled
================================================

Symptom
   The first BPSK bench reported the last tap swinging the full rail while BPSK toggled with
   TRIG low.

Cause
   The bench toggled BPSK before the reset wave from the first TRIG fall had left the line,
   because the launch trails TRIG by the lead time and the edge out of D through the pass gate
   is slow.

Fix
   The bench waits 8 ns after TRIG falls before it toggles BPSK, and watches N0 and the last
   tap only after that.
