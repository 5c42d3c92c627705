==========================
retap design failure notes
==========================

Each note gives the symptom, the cause and the fix of a design failure met while building retap.

The figures come from runs of 2026-12-20: `signoff sim` of the bench named in each note, or
ngspice runs of the same decks with signoff's corner headers.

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
   The shunt is 10 Gohm (spice option rshunt), which moves a held rail by only a few uV over a
   PRF period. That alone still failed at the cold corners; note 19 gives the start that
   replaced the stronger-shunt fallback of the first circuit.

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

5. Calibration: the model missed the line by 4.4%
=================================================

Symptom
   At tt the pulse at the chosen 4.05 GHz code was centred at 3.886 GHz, 4.4% below the
   model's 4.045 GHz.

Cause
   The model's stage delays came from a five-stage chain whose loads stand in for the taps,
   combiner, mux and wiring of the array. The line in place is slower than that chain.

Fix
   The calibration bench fires one pulse of the whole circuit at a reference setting (RANGE 1,
   CODE 64) and scales every stage delay of the chain by the ratio of the centroids, keeping the
   chain's bank steps. The scale was 1.042 to 1.051 at tt, and the model then lay 1114 and
   2718 ppm from the transistors at the chosen codes.

6. Pad driver: no swing
=======================

Symptom
   The first driver gave 14 mV at the load.

Cause
   A 150 ps PULSE reached the switch gate at only 0.6 V, because the series PMOS of a NOR
   combiner gate and a small pre-driver had 100 ps edges.

Fix
   The combiner uses a NAND on the receiver outputs, and the pre-driver tapers at a fanout
   near 2.5.

7. Pad driver: pulse width collapsed at ss_cold
===============================================

Symptom
   The current pulses, narrowed to flatten the spectrum, vanished at ss_cold.

Cause
   The narrowing used a two-gate delay, which grew from 69 to 95 ps at ss_cold, so the gate
   never switched.

Fix
   The slow copy of each pulse is slowed by a long-channel device on VBD, whose current barely
   moves with corner, and the switch is a low-threshold device.

8. Prescaler: divided by 16 at ff_hot
=====================================

Symptom
   The prescaler divided by 16 at ff_hot with a 150 MHz input.

Cause
   In the last TSPC stage the clock-high phase lasts 53 ns, and the floating internal node
   leaked up about 10 mV/ns until the evaluate device switched on.

Fix
   Weak keepers: a long-channel nfet on the internal node and a weak feedback inverter on the
   output node of each stage.

9. Search model: slow and wrong in Icarus
=========================================

Symptom
   The model took about 30 us per ring edge, and string-indexed parameter tables built wrongly
   in Icarus 13.

Cause
   A fork and a function call per edge, and Icarus 13 gaps on case and conditional operators
   over strings.

Fix
   The model caches the period and uses absolute-time delays, and reads its parameters into a
   fixed array with if and else.

10. BPSK block bench: inserted delay off with the corner
========================================================

Symptom
   At tt the BPSK-high path was 124.4 ps longer than the BPSK-low path, against a mean tap
   interval of 132.4 ps, 6.1% short of the 5% row. The whole-circuit figure against half an RF
   cycle at the same corner met its row (0.8% at 4.05 GHz). A block bench of control, mux,
   array and combiner, timed at taps 1 and 16, read -8.5% at ss_cold, -6.0% at ss_hot_low,
   -1.5% at tt and +4.4 to +4.9% at ff_hot (ngspice runs with the kit's corner models,
   2026-12-21). Timed at N0P alone the same runs read -17% at ss_cold, because N0P and N0N cross
   up to 140 ps apart and the two branches reach them in opposite order.

Cause
   D and B are driven straight from the converter, whose edges are slow and skewed: at ss_cold
   LIP rose in 283 ps (20 to 80%) and LIN fell in 153 ps against about 173 and 91 ps on line
   nodes, and LIN crossed 112 ps before LIP. D, which also drives N0 through its pass gate,
   lost more to that than B did (225 ps for D against 207 ps for B and a 150 ps line stage at
   ss_cold). The pass gates on N0 are common to both paths and are not the cause.

Fix
   An entry stage of the stage cell ahead of each of D and B, with crossed outputs so that the
   launch still pulls N0P low, gives both branches a line edge. The array carries them with the
   loads of every other hop. The block bench, timed over taps 1 to 16 on both sides, now reads
   2.2% at tt, 3.0% at ss_cold, 2.8% at ff_hot, 3.4% at ss_hot_low and 2.3% at ff_cold_high
   (`signoff sim` of the bpsk bench). The whole-circuit BPSK rows of the calibration bench
   have not been rerun with the entry stages, and the changed array has not been reviewed.

11. Stage: the chain did not switch
===================================

Symptom
   OUTN of the first stage chain stayed low.

Cause
   The kit's pfet threshold is about 1 V at l = 0.5 um, so the starving pfet was off.

Fix
   Starving pfets at l = 0.18 um, with VBP from a matching pfet diode.

12. Stage: first edge after the operating point 4% slow
=======================================================

Symptom
   The first edge down the chain was 4% slower than the following ones.

Cause
   The bottom plates of the off bits float, and clamp the first time the node falls.

Fix
   Every stage bench sends one settling wave before it measures. The whole-circuit runs flush
   the line before every measured edge.

13. Bank: non-binary steps and a 10 LSB carry
=============================================

Symptom
   The 63 to 64 carry was 10 least steps.

Cause
   The switch junction in series lowers the series-string bits more than the parallel ones,
   and the bit 6 switch, drawn with two fingers, had less junction.

Fix
   Every bank switch has one finger of 0.65 um for each square, and the bit 0 switch is
   0.84 um to hold the least step at or below 0.21% at high C. Carries of 3.3 to 8.7 least
   steps remain and are pending.

14. Bias: held VBN drifted
==========================

Symptom
   VBN held on its decoupling drifted 115 uV over 34 PRF windows, and up to 28 uV a window at
   ss_cold after two-sided dummies were added.

Cause
   Channel charge from the switch, dummies switching in the wrong order, and settling kicks in
   the mirrors.

Fix
   VBN and VBP are regulated continuously. EN gates only the driver bias.

15. Bias: line current spread 1.8 times across corners
======================================================

Symptom
   The line current at a fixed setting spread by a factor of 1.8 over the corners.

Cause
   Short pfet mirrors, chosen for fast settling, changed ratio with VDD through drain-induced
   threshold shift.

Fix
   Long mirrors of l = 2 and 4 um.

16. Stage: delay mismatch sigma 7.6 to 15%
==========================================

Symptom
   The first mismatch runs gave a stage delay sigma of 7.6 to 15%.

Cause
   Tiny VBN and VBP diodes set the current of every stage at once, so their mismatch moved the
   whole line.

Fix
   Stacked diodes of 4 nfets and 16 pfets. The sigma is 1.87% at tt, against the 0.3% design
   target and the 2% limit, and most of it is common to all stages.

17. Control bench: long-TRIG window read low at the slow corners
================================================================

Symptom
   The bias window held through a 30 ns TRIG read 71% of VDD at ss_cold and 85% at
   ss_hot_low, against 99% elsewhere.

Cause
   The measure window opened 0.4 ns after TRIG rose, while EN was still rising at the slow
   corners (EN turns on 0.42 ns after TRIG at ss_cold).

Fix
   The window opens 1.4 ns after TRIG.

18. Calibration bench: too few ring cycles at ff_cold_high
==========================================================

Symptom
   At ff_cold_high the ring period could not be measured ("3 whole cycles, at least 4
   needed").

Cause
   The flush there takes 15.2 ns, longer than the 12 ns the bench allowed at the fast corners,
   so the ring ran for less time than planned.

Fix
   The fast corners allow 16 ns. Each group of figures (pulse, BPSK, ring, energy) is measured
   on its own, so a ring that cannot be measured leaves the pulse figures standing.

19. Calibration bench: whole circuit fails to start at ss_hot_low and ff_cold_high
==================================================================================

Symptom
   At ss_hot_low the loading run of the 3.45 GHz channel stopped at t = 0.25 fs with "timestep
   too small", the load at -7e7 V. At ff_cold_high the 100 Mohm operating point of the 4.05 GHz
   loading run took about 14 minutes to fail before the 1 Mohm one converged.

Cause
   Newton from a cold start does not converge on the whole circuit at the cold corners, nor at
   tt within ngspice's default 100 iterations. Removing the stage array let it converge, and a
   17-stage chain alone needed gmin stepping, so the long chain of high-gain stages is the hard
   part, not the floating MIM nodes. gmin and source stepping then spent minutes before failing.
   The fallback held a 1 Mohm operating point as initial conditions, which is not the circuit's
   own (VBP at 0.25 V against 0.75 V), and at ss_hot_low those values blew up at t = 0.

Fix
   A probe of the same circuit, with the project's 10 Gohm shunt, skips gmin and source stepping
   and takes ngspice's transient operating point (14 to 34 s a run). A check then starts Newton
   from the probe's node voltages as nodesets, with up to 500 iterations, and where it
   converges the real run solves its own operating point from the same nodesets. At
   ff_cold_high on the 4.65 GHz setting Newton did not converge, so where the check fails the
   real run holds the probe's state as initial conditions, and the bench says so on its error
   output. Scratch runs of one channel each (2026-12-21, the corner's signoff models and
   cells) then gave every figure at tt (4.05 GHz), ss_hot_low (3.45 GHz) and ff_cold_high
   (4.05 GHz), and the tt figures equalled those of the first circuit's README run.
   On the 4.65 GHz setting at ff_cold_high (RANGE 0, CODE 64) a later run's probe failed as
   well, its transient operating point ending in "timestep too small" after a singular matrix
   at the body of xpp16, the last pfet of the VBP diode stack. Newton's first attempt had ended
   in NaN, and the transient operating point started from those values. A second probe with
   ngspice's noopiter option skips that attempt and found the operating point in about 4
   minutes (scratch run of that deck, 2026-12-21), so the bench now retries with it. `make
   stretch` then gave every 4.65 GHz figure at all five corners (README section 4).

20. Control: return stage still driving N0 at ring exit
=======================================================

Symptom
   With the control outputs loaded by the real return stage, mux and bias cell instead of
   20 fF, the pass gate opened 671 ps before RING_OE fell at tt (handover_exit -671 ps against
   at least 50 ps, `signoff sim` of the ctrl bench, 2026-12-21).

Cause
   Minimum gates drove R's enable devices (two 64 um header gates on RING_OEB, two 16 um
   footer gates on RING_OE), so their edges took several hundred ps, while the pass gates
   opened two gates after the flush node fell.

Fix
   RING_OEB and RING_OE get their own drivers, and the pass-gate selects stay locked until
   RING_OE is low and RING_OEB is high. The handover at ring exit is then 413 to 1119 ps, and
   at ring entry 115 to 251 ps, over the five corners (same bench, 2026-12-21).

21. Driver bias: no burst at ss_cold
====================================

Symptom
   In the whole circuit at ss_cold VBD sat at 957 mV, against 1259 mV from an ideal 65 uA
   diode in the old pulse bench, and the load never moved. The shaper's slow copy in each
   driver leg, starved by a device on VBD, never rose, so no switch gate opened. With the bias
   cell's own VBD in the pulse bench the load moved 0.3 uV (`signoff sim` of the pulse bench,
   ss_cold, 2026-12-21).

Cause
   The 0.42/0.18 pfet mirror and its 2 um pfet branch switch ran out of headroom with about
   0.36 V left at 1.62 V, and the lone low-threshold nfet rail switch barely conducted with its
   source near 1.25 V. At tt the branch delivered about 48 uA instead of 65 uA, so the swing was
   448 mV instead of about 600 mV.

Fix
   An l = 0.5 pfet mirror from a 10 uA reference, a wide pfet branch switch, a transmission
   gate as the rail switch and a shorter enable delay. The pulse bench now takes VBD from the
   bias cell over two PRF windows, and gives 8 cycles, 485 to 640 mV and 749 to 751 MHz at the
   five corners (same bench, 2026-12-21). The bias cell then takes about 99 uA more while EN is
   high and 8 uA more while it is low at tt.

22. Pulse: first pulse of the burst late
========================================

Symptom
   The delay from the middle of a tap pair to the middle of its leg's switch-gate pulse is the
   same for legs 2 to 8 within 0.01 ps, but leg 1 sits 0.34 ps behind at tt and 0.40 ps at
   ff_hot, against the pulse_vbd_spread row's 0.3 ps (pulse bench, 2026-12-21).

Cause
   Leg 1 fires while its switch drain sits at its rest level, and legs 2 to 8 fire with it
   pulled down by the burst. It appears with an ideal VBD source as well (0.23 ps at tt), so
   it is not the held rail. With the pad cascode of note 29 the shared switch drains rest
   about 0.36 V above their level in the burst (1.00 against 0.645 V at ss_hot_low), and leg
   1's gate pulse ends about 0.9 ps early.

Fix
   None yet. With the cascode the spread is 0.17 ps at tt and the fast corners and 0.355 to
   0.357 ps at ss_cold and ss_hot_low (pulse bench, 2026-12-21). A bleed that held the drains
   at their burst level would have to run through the idle time, about 20 pJ a pulse by
   estimate, and a trim of leg 1's shaper would depend on the corner. The row is pending.

23. Mismatch: ring lap 1% longer than the tap interval
======================================================

Symptom
   In the array with the mux and combiner, one lap of all 18 hops from R is 10400 ppm longer
   per hop than the same wave's tap interval from T1 to T16 on average, with a sample sigma of
   3090 ppm (mismatch bench, 30 samples at tt, 2026-12-21).

Cause
   Not isolated. The lap holds three hops that the tap interval does not (L0, T1 and R), and N0
   carries the mux pass-gate diffusion that no other hop has (review finding F7). The sample
   spread is larger than the 0.105 times the 1.64% stage sigma that the plan gives, so the tap
   buffers and combiner inputs add to it (finding F16).

Fix
   None yet. The row ring_pulse_samples is pending.

24. Array: N0 kicked by the disabled return stage
=================================================

Symptom
   In pulse mode N0P dipped by about 200 mV at ss_cold and about 540 mV at ss_hot_low when the
   reset wave reached N17, and was still about 60 mV low 7 ns later (the block-bench runs of
   note 10).

Cause
   R's internal nodes float while R is disabled and share charge with N0 through its switch
   devices when N17 moves.

Fix
   Not in the product. With R's starving gates tied off on a copy of the BPSK block bench at tt,
   N0P dipped by 89 mV against 411 mV and was back within 2 mV 1.3 ns later against 3.7 ns,
   and 8 ns low periods gave the same inserted delay as 13 ns (1.28% against 1.29% at tt, 0.86% against 0.83%
   at ss_hot_low). Switching R's bias with CAL waits for the review findings H1, H2 and H4
   (design review, section 6), so each pulse still needs 13 ns of TRIG low.

25. BPSK block bench: N0 moved while BPSK toggled
=================================================

Symptom
   The first cuts of the block bench watched N0P from 4.5 ns (tt) and 6 ns (ss_cold) after
   TRIG fell, and read 263 mV at tt and 409 mV at ss_cold against the 100 mV row, while the
   last tap stayed within 0.2 mV. No wave had been launched.

Cause
   The reset wave reaches N17 4.2 ns (tt) to 5.6 ns (ss_cold) after TRIG falls, because the
   lead time alone is 1.1 to 2 ns. The disabled return stage then kicks N0P down by 0.4 V
   (tt) to 0.6 V (ss_hot_low), as in note 24, and N0P recovers through the pass gate over
   several ns.

Fix
   The bench watches from 8.5 ns after TRIG falls, so its low periods are 13 ns. Both
   measured launches follow the same 13 ns low period and the same 2.5 ns from the last BPSK
   edge, because a 13 ns period ahead of the BPSK-low launch and a 10 ns one ahead of the
   BPSK-high launch read 1.3% at tt and 2.1% at ss_cold against 2.2% and 3.0% with equal
   periods.

26. Line: ring stage delay off the launch wave's
================================================

Symptom
   In the array with its mux, combiner and bias cell at tt (CH=1, RANGE 1, code 64), the
   first pulse wave took 130.96 ps a hop from N1 to N17, and the settled ring laps 135.1 to
   135.3 ps, 3.2% longer. This is the line part of the ring rows' error.

Cause
   Two parts, split by holding VBN and VBP with ideal sources (ngspice runs of a scratch deck
   with the tt models, 2026-12-21).

   * The rails move with the line's own activity (review finding F1). VBN rose from 916.4 to
     923.9 mV while the first wave ran and sat at 911.5 mV in ring mode, and VBP went from
     761.1 to 754.5 mV and then to 763.0 mV. Holding the rails at the ring-mode values
     instead of the rest values lengthened the hop by 1.05% in both modes.
   * With the rails held, the first wave after rest and the settled ring still differ, and by
     an amount that grows with the number of off bits: +2.8% at code 0, +1.0% at code 64 and
     -0.2% at code 127 (first wave against the ring). The off bits' bottom plates and the
     series-MIM nodes float, so the bank's load depends on its history (review finding F5).

   Wider enable devices in every stage (eight times) did not hold the rails: VBN still moved
   +3.7 mV with the wave and -6.3 mV in ring mode.

Fix
   A regulator on each rail is now in the bias cell (note 39). On a copy it first held VBN
   and VBP from reference nodes set by the diode stacks (a differential pair, a push-pull
   output copying the diode 28 and 32 times, 10 and 20 pF of decoupling, at least 67 degrees
   of phase margin at both supply and temperature ends in an AC bench). With it the first
   wave came within 2040 ppm of the settled ring at tt, against 32400 ppm with the first
   cell, and a bias bench with the array running held VBP within 40 uV and VBN within 41 to
   68.6 uV between settled ring mode and PRF-rate launches, against a 50 uV row at each rail
   (`signoff sim` of that bench on the copy, 2026-12-21). With ideal rails t_d moved by -0.35
   ppm per uV of VBN and +4.75 ppm per uV of VBP. The regulators add about 88 uA that is never
   gated, the launch wave's own kick (about 5 mV on VBN) is held only by the decoupling, and
   that bias bench cost 13.5 to 22 CPU-minutes a corner (note 37). The launch kick is note 38
   and the plate part note 28.

27. BPSK: one shared entry stage put the inserted delay short
=============================================================

Symptom
   With one entry stage driving both D and B, in place of one ahead of each, the block bench
   read 6.1% at tt, 4.5% at ss_cold, 4.4% at ff_hot and 6.2% at ss_hot_low, the inserted delay
   short of the mean tap interval (124.7 against 132.8 ps at tt). With two entry stages the
   same bench read 2.2 to 3.4% at all five corners (`signoff sim` of the bpsk bench,
   2026-12-21).

Cause
   The inserted delay is B's hop with D' against D. B drives one stage input, while D drives
   N0 through its pass gate, so with a shared edge into both the difference is short of a
   line hop. The two benches differ by about 11 ps at tt, which suggests that with two entry
   stages the one ahead of B, loaded by B's input, runs that much slower than the one ahead
   of D and makes up most of it. The entry stages' own delays were not measured apart.

Fix
   The array keeps two entry stages. The shared stage was tried because it would make the
   entry's mismatch common to both paths (review finding E3); a mismatch run of the BPSK
   delay is listed.

28. Bank: off-bit plates start the first wave from another state than the ring's
================================================================================

Symptom
   With the rails held by ideal sources at tt (CH=1, RANGE 1, code 0), the first pulse wave
   was 3.6% slower a hop than the settled ring over N5 to N15, and 1.5% at code 64. At code
   127 the two agreed within 60 ppm over the same hops.

Cause
   The operating point leaves an off plate under a node that rests high at 0 V, with its
   square charged to VDD. The first fall drives the plate to about -0.74 V, the off switch's
   drain conducts and the square loads the node. In the ring the plates stay pumped and creep
   (-464/+1064 mV on the first lap, -400/+1149 mV on the last, bit 3 of T8). Plates under a
   node that rests low stay above about -25 mV.

Fix
   Open after four attempts on a copy of the bank (ngspice runs of the same scratch deck and
   `signoff sim` of the stage bench, 2026-12-21):

   * A pfet follower from each plate to its output: +5149 ppm over N5 to N15, and the bit-0
     step turned negative, because the follower's 1 to 2 fF outweigh a 2.6 fF square.
   * Transmission-gate followers on bits 3 to 6: +1418 ppm, and f(8) came out above f(7) by
     4.4 LSB.
   * A bit-gated diode pin to the output, with the small bits as capacitive dividers: +2930
     ppm, because the pin's own node held about 0.63 V in the ring and 0 V at rest.
   * Divided bits 0 and 1 and an off-state low-threshold pfet leak on bits 2 to 6: +38 ppm at
     tt, but +44290 ppm at ss_cold, where 1.5 pA of leak loses to the simulator's 10 Gohm
     shunt, and +688 ppm at ff_hot, where 371 nA of leak pulls the ring.

   A clean fix needs a hold line into every stage: while the line is idle the bank lines are
   forced low and a minimum pfet per plate ties it to its own output, so that every plate
   starts each burst or ring at its node's level. It adds a port to the stage and the array
   and waits for a review of that change.

29. Pad driver: RFOUT above the device rating
=============================================

Symptom
   At ff_cold_high (VDRV 1.98 V) RFOUT, and with it the drain of every leg's 1.8 V switch,
   reached 2129.5 mV through the pad fixture (pulse bench, 2026-12-21).

Cause
   The pad fixture is underdamped and rings RFOUT above VDRV after each pulse. With the bond
   wire and pad taken out of a scratch copy RFOUT still peaked at 2006 mV, so about 123 mV of
   the 149.5 mV overshoot is the fixture and about 26 mV the switch's own gate-drain coupling
   at turn-off.

Fix
   A shared thick-oxide cascode (384/0.5) with its gate on VDRV sits between RFOUT and the
   eight switch drains, and the sink is twice as wide, because it runs in triode below the
   cascode. The switches now see at most 1216 to 1499 mV over the five corners, and the
   swing at ss_hot_low is 383 mV. A 192/0.5 cascode left 276 mV there, and a cascode with its
   bulk on its source 313 mV. The row rfout_rating holds the largest voltage from the switch
   drains to any switch terminal. Pre-driver nodes still ring past the rails by up to 0.43 V
   on fast edges, as CMOS logic at 1.98 V does, and no row holds them.


30. Array: the pulse and the ring see different first and last hops
===================================================================

Symptom
   With the rails held by ideal sources at tt (CH=1, RANGE 1, differential crossings), the
   reset wave's hops against a settled ring lap of the same polarity read: T1 18 to 21%
   short, T2 5 to 5.5% long, T3 1.5% short, and T16 8.7 to 12.7% short at codes 0, 64 and
   127 (142.5 against 156.1 ps at code 127). Over the tap interval N2 to N17 that is -3000 to
   -4200 ppm (scratch decks of the array with its mux, combiner and bias cell, 2026-12-21).

Cause
   In pulse mode R is disabled through its enables, so its input devices have floating
   sources and load N17 less than a running R does. The pulse enters N0 from D through a
   transmission gate, about 74 ps from a stage output at tt, onto a node that carries R's
   bank, while in the ring R drives N0 directly.

Fix
   Open after three attempts on copies of the array:

   * R always running, reaching N0 through its own transmission gates like D's: T3 to T16
     within 250 ppm at code 127, but the gate in the loop lengthens the ring lap by 3.4 to
     4.4%, and not as a fixed fraction of a hop across codes.
   * A switched MIM load of six squares a side on N17 in pulse mode: the last hop within 0.8
     to 2%, because the two wave polarities differ by 1.5 to 4.6 ps and one capacitor cannot
     match both. In ring mode it leaves about 2 fF on N17, beyond the 1 fF per-hop budget.
   * Switched MOS copies of R's input devices on N17: almost no change.

   A clean fix needs a return-stage disable that keeps its input devices biased, or a pulse
   entry that drives N0 as R does, and waits for a review of that change.

31. Control: flush short fast and cold with low R and C
=======================================================

Symptom
   At the crossing beyond the locked corners that is fast and cold with low R and C (ff,
   1.98 V, -20 C), the line was flushed for 9.12 ns before the return stage took over,
   against at least 10 ns (`make crossings`, control bench, 2026-12-21). At ff_hot the margin
   was 0.16 ns.

Cause
   The flush is timed by about 75 kohm of high-resistance poly into 0.2 pF, and low R and low
   C take both down together.

Fix
   The poly is 20% longer (l = 96). The control bench reads 10.73 ns at that crossing and
   11.97 to 20.38 ns at the five corners, with every handover row still met, and the
   calibration bench allows 17, 22.5 and 19.5 ns for the flush at tt, ss and ff.
32. CI: over its CPU budget
===========================

Symptom
   The run of record on c435ed4 took 305 CPU-minutes and 47 minutes on 8 cores, against 180
   CPU-minutes. The calibration bench took about 31 minutes a corner, the 30 mismatch samples
   40, the pulse bench 32 and the BPSK bench 25, and the planted fault reran that BPSK bench at
   five corners for another 25.

Cause
   The cost is simulated time of the array, about 8 CPU-seconds a ns at a 5 ps step, and ngspice
   takes exactly 200 points a ns there, so the step is pinned at its maximum. Each calibration
   channel needs a ring run (flush of 12 to 20 ns, then 5.5 ring periods) and a pulse run with
   13 ns of TRIG low ahead of each pulse (note 24), and the loading fit adds two ring runs a
   corner.

Fix
   In part. A larger step was tried on the array in ring mode at tt: 10 ps lengthened the ring
   period by 507 to 634 ppm against 5 ps, and 20 ps with trtol=1 by 597 to 727 ppm, so the ring
   and centroid runs keep 5 ps. Where a figure is a difference of crossings in one run, the
   step's own error cancels, and those benches now run at 10 ps: the mismatch lap against the
   tap interval moved by 5 and 32 ppm on two samples and the stage sigma by 0.1%, and the
   inserted BPSK delay by 0.023 and 0.001 points of percent at tt and ss_hot_low. The pulse
   bench runs at 3.1 ps instead of 0.9 ps (spread 2 fs, centroid 5 ppm apart at tt). The still
   line of the BPSK bench is a bench of its own, 5 ns from a line at rest at a 10 ps step (27
   CPU-seconds a corner), and the planted fault reruns that one. Starting the mismatch samples
   from a line at rest with one wave was refused, because the first wave after the operating
   point runs 4.9% slower than the fourth (plates, note 28), which moved the ring-against-pulse
   figure from 4650 to 13449 ppm on the first sample. The ring runs' flush allowance is set by
   corner from the handover each corner showed. With the rail regulators' bias bench and the
   drawn array's checks added, the run of record on 0a46818 took 294 CPU-minutes and 39 minutes
   on 8 cores, still over the budget.

33. Stage array: the crossed return hop 10 fF off
=================================================

Symptom
   The first extraction of the drawn array gave hop nodes of 180 to 197 fF (supplies off, AC),
   N0 about 8 fF off the others, and 40 fF of coupling between the two nodes of each pair.

Cause
   The P and N strips and tracks had different neighbours, which the crossing of the return
   swaps, and the line nets were packed at minimum spacing.

Fix
   The N half of the stage is the mirror of the P half, the strips sit at a 1.6 um pitch and
   quiet tracks separate the line nets. The spread fell to 0.87 fF.

34. Stage array: turn, return and row-end hops high
===================================================

Symptom
   After note 33, the turn and return nodes sat 0.5 to 1.2 fF above the rest.

Cause
   Those hops had more met3 than the straight ones, and the track pattern repeated every third
   hop.

Fix
   Every hop of one polarity gets the same met2 and met3 length, split across both verticals,
   on fixed alternating track pairs. The spread is 0.453 fF at tt, ss_cold and ff_hot.

35. Stage array: hop wiring far above the schematic estimate
============================================================

Symptom
   The extracted wiring is 84.6 fF on every hop node, against the 5 fF that the schematic
   assumes.

Cause
   The stage's output net alone carries 53 fF (8.6 fF of it in the bank's met4), its input
   16.6 fF and the hop wire about 15 fF. The stage is 126 by 50 um with the banks beside the
   devices.

Fix
   In part. The stage was compacted from 126 by 50 um to 106 by 50 um: the bank sits over the
   P row beside the output strips, which it joins through via3, each row has its own line
   tracks, and the strips alone cross the channel. The node now carries 53.9 fF (output 31.9,
   input 10.3, hop wire and couplings 11.7), still about eleven times the estimate, and a ring
   of the bare extracted array at code 0 ran 84% slower than the bare schematic array at tt.
   Reaching about 25 fF needs a new floorplan (strips near 35 um long, a 50 um device row per
   half, 6 fF of bank met4 and a 30 um drop on every hop remain). Until then the calibration,
   ring and mismatch rows run on the schematic array with its estimated wire loads, and the
   array is listed as array_extracted.

36. Stage array: extracted netlist too heavy to simulate
========================================================

Symptom
   An ngspice AC deck on the extracted array spent 3.5 to 4.5 minutes loading before its first
   analysis, at every corner.

Cause
   Magic extracts each finger as its own device: 3328 MOSFETs and about 16000 capacitors
   against about 1100 devices in the schematic.

Fix
   The hop_spread row sums the extracted capacitors instead of simulating. A reducer merges
   Magic's fingers back into 1078 transistors (one finger's size with m) and the 1450 squares
   into 900 instances, and the array's configuration takes that netlist, which signoff matches
   against the schematic. A ring of the bare array at tt then costs 4.1 CPU-seconds a ns against
   13.1 on Magic's netlist and 3.5 on the schematic, and its period is 2.2 ppm from Magic's.
   Merging with nf instead made the ring about 1% faster, so m is kept. Magic's own netlist
   comes from a configuration of its own (layout/magic_extract.toml), because `signoff extract`
   on a configuration that names the reduced netlist stops before that netlist exists.

40. Stage array: bottom-plate wiring shrinks the off-bit steps
==============================================================

Symptom
   In the compacted array the bit nets between the squares and their switches carry 10.3 fF
   (bit 3) to 12.9 fF (bit 6) of wiring, against 6.2 and 10.0 fF before.

Cause
   Each bit leaves the bank on met2 and drops on met3 beside its switch, and the seven nets
   share one channel track. An off bit's square then sees this wiring in series, not the switch
   junction alone, so it loads its node more and the step between on and off shrinks.

Fix
   Open. The switches sit under their lanes to keep the tracks short. The drawn bank is not
   monotonic: at tt with the 4.05 GHz channel and RANGE 1, bit 2 alone lengthens the stage
   delay less than bit 1 alone, and the step from code 7 to code 8 goes the wrong way.

37. Bias bench: 13.5 to 22 CPU-minutes a corner
===============================================

Symptom
   The regulator proposal's bias bench (150 ns of ring mode, three PRF windows, reltol 1e-4, a
   100 ps step) cost 998 CPU-seconds at tt with the 25-stage array.

Cause
   Ring mode costs about 4 CPU-seconds a simulated ns there, and the rails need about 100 ns
   after ring entry, because the entry kick (-3.5 mV on VBN and +0.85 mV on VBP at tt) decays
   with loop time constants of 14 and 18 ns.

Fix
   reltol 1e-3, a 500 ps step and 110 ns of ring mode. Against reltol 1e-4 and 5 ps at tt the
   held rails moved by at most 2 uV and the kick by 3%. The settled ring window is two halves
   of two whole ring periods, and the pulse-mode state is a launch 60 ns after the last,
   checked against the one before. The bench takes 3.9 to 7.5 CPU-minutes a corner, still
   over the 4 minutes aimed at, and the VBP ring halves still differ by 6.3 and 7.6 uV at
   ss_cold and ss_hot_low.

38. Rails: the launch wave's own kick
=====================================

Symptom
   From rest at tt the mean hop from T1 to T16 was 138.28 ps on the regulated rails and
   138.85 ps with the rails held by 1 uF, 4120 ppm fast. VBN swung from +1.5 to -2.2 mV and VBP
   from -1.9 to +0.4 mV inside the wave.

Cause
   Each stage's edge couples its starving drains into the rails, and each wave leaves about
   -1.1 mV on VBN and +0.45 mV on VBP. The loops (5 to 26 MHz) cannot follow, so only the
   decoupling holds it. A further +5.3 mV on VBN and -2.6 mV on VBP at each launch comes from
   the entry stages ED and EB, which the converter drives with slow edges (about 0.35 ns).

Fix
   Open after three attempts on copies at tt. Doubled decoupling (20 and 40 pF) gave a mean
   hop -2506 ppm and a peak -6026 ppm, so 300 ppm would need about 400 pF a rail. 20 pF from
   VBN to VBP, whose kicks have opposite signs, gave -3700 ppm and couples VDD steps into VBN.
   25 fF a stage from each rail to the other polarity's starving drains made it worse (peak
   -12665 ppm).

39. Rails: VBN hold missed at ff_hot and ss_hot_low
===================================================

Symptom
   With the proposal's regulators, a launch 60 ns after the last sat 70.2 uV (ff_hot) and
   56 uV (ss_hot_low) from ring mode on VBN, and 50.5 uV on VBP at ff_hot.

Cause
   The charge each wave leaves decays at 10 MHz on VBN and 4.6 MHz on VBP, so tens of uV are
   still there 55 ns after the reset wave. After 90 ns the rails were within 27 and 2.5 uV.

Fix
   The regulators' pair tails went from 10 to 18 uA and from 9 to 16 uA. The bias bench reads
   16.5 to 25 uV on VBN and 1.8 to 24 uV on VBP at the five corners, with phase margins of 61
   to 79 degrees and 25 uA more current at tt.

41. Driver bias: no burst after an idle
=======================================

Symptom
   After an idle long enough to discharge VBD, and after power-up, the first launches send no
   burst at the load at any corner with either channel.

Cause
   The VBD switch closes about 3.5 ns after EN rises, after the burst, and VBD is held on about
   1 pF between windows. Each burst runs on the level that earlier windows left, and VBD
   recovers only over several windows. The benches start with TRIG high at the operating
   point, which charges VBD before the first pulse, so none of them shows the case.

Fix
   Open. A packet needs a preamble. No bench of the project starts from the idle state yet, so
   the number of lost pulses is not known (first_pulse_idle).
