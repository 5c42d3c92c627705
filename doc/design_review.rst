=====================================
retap design review: findings and cover
=====================================

1. First review of the plan
===========================

The plan was reviewed before circuit work, against the specification and its locked limits.
The table below keeps each finding (R1 to R11) with the failing case, its severity, the fix now in
the design and the test or run that covers it. A finding whose cover comes in later work says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The return wire loads only R, so the ring reads about 6700 ppm low.
     - Breaks ring and cal rows
     - Folded array with equal hops. Every ring hop, the return included, carries the same
       estimated wire load in the schematic.
     - Ring rows at every corner (schematic now). The per-hop extracted capacitance comes with
       the drawn array (pending).
   * - R2
     - Supply and capacitor corners add, and one channel ends with CODE pinned.
     - Breaks cal rows
     - Line current scaled 23:27:31 by CH and by a 2-bit RANGE in 8% steps, bank span about 1.3.
       The two crossings are locked corners.
     - Cal rows at five corners, and the final code printed at each (range and code figures of
       the cal bench).
   * - R3
     - The calibration error budget did not close (6260 ppm).
     - Breaks cal rows
     - Least step at most 0.3% with bits 0 to 2 as MIM squares in series.
     - Cal rows, and the stage bench row on the least step.
   * - R4
     - The ring averages 18 stages and the pulse 15 intervals, so stage mismatch splits them.
     - Breaks ring rows in the tail
     - Current-setting devices sized for 0.3% stage sigma, tap-to-output skew at most 0.3 ps.
     - Mismatch deck (stage delay in each of 30 samples). The ring-against-pulse error in each
       sample is pending.
   * - R5
     - Ring and pulse draw different supply currents, and t_d moves about 550 ppm per mV.
     - Breaks ring and cal rows on silicon
     - 500 ppm budget at a source of at most 0.1 ohm, stated in the datasheet.
     - Recorded supply bench with the pin modelled (pending).
   * - R6
     - The ring starts in a harmonic mode from random stage states.
     - Blocks the product
     - Ring entry turns the bias on and flushes the line through the mux for 10 ns, then hands
       over break-before-make. The logic closes the ring again once on a count above 1.5 times
       TARGET.
     - Locked ring_startup row, control bench rows on flush time and handover, harmonic case in
       the logic bench.
   * - R7
     - The bias rails differ between ring and pulse mode.
     - Breaks ring rows
     - VBN and VBP are regulated by their mirrors all the time, because no switched hold met
       50 uV at every corner. EN = window OR CAL now gates only the driver bias VBD, which is
       held on 1 pF with dummy switches against injection.
     - Bias bench rows on VBN and VBP at the last of 2 us of PRF-rate windows against their
       ring-mode values.
   * - R8
     - A dead ring hangs the search or ends it silently.
     - Blocks the product
     - Step timer in the CLK domain, asynchronous reset in both domains, count read 16 CLK
       periods after the gate, STATUS codes.
     - Logic bench cases (no ring, harmonic ring, unreachable TARGET, START while busy) and the
       Icarus reset test.
   * - R9
     - The BPSK stage drove two stage nodes, so the inserted delay was 11% long.
     - Breaks bpsk rows
     - Identical end stages D and D' each drive their own pass gate, with B ahead of D'.
     - Locked bpsk rows and the BPSK block bench.
   * - R10
     - The loop and B had no inversion planned, so the ring latched and BPSK-high pulses were
       lost.
     - Blocks the product
     - R's pair crossed into N0 and B's output pair crossed.
     - ring_startup row, and the BPSK bench rows on a still N0 and last tap while BPSK toggles
       with TRIG low. A planted fault uncrosses B.
   * - R11
     - CI's CPU time was two to three times the plan.
     - Degrades margin
     - Whole-circuit runs kept short, planted faults aimed at short block benches.
     - CI wall time recorded in the README.

2. Second review of the plan
============================

A second reading of the plan raised five more cases. Each is listed with what a simulation
showed and where it now stands. The figures come from `signoff sim` of the pulse, stage, ctrl
and cal benches on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Result
     - Covered by
   * - 1
     - Plate parasitics of series MIM strings shrink bits 0 to 2, leaving a step of about 0.8%
       at every multiple of 8.
     - Held in another form before any extraction. The off switch's junction in series with
       each string already makes the bank uneven: the carries at 7 to 8, 15 to 16, 31 to 32 and
       63 to 64 are 3.3 to 8.7 least steps (0.4 to 0.85% of f) in the stage bench. The plate
       parasitic of the kit's MIM model is absent, so extraction will add to it.
     - Pending (carry steps against 0.3% of f, on the schematic now and on the drawn bank).
   * - 2
     - The burst centroid lies about 3000 ppm below 1/(2 t_d), so the ring row fails.
     - Held. Eight current pulses a stage delay wide put the centroid 3095 to 3647 ppm low in
       the pulse bench. Pulses narrowed by a shaper in each driver leg bring it to -506 to
       -1712 ppm at 4.05 GHz and -1198 to -2518 ppm at 3.45 GHz. On the whole circuit at tt the
       ring still reads about 15000 ppm above the pulse, so other causes dominate (ring rows
       pending).
     - Locked ring rows, and the pulse bench offset figure.
   * - 3
     - Held bias rails leak during a long pause, so the first pulses of a packet are off.
     - Fixed for the line rails, which are regulated all the time. VBD is still held between
       windows, and the driver's pulse width and swing follow it.
     - Bias bench rows (line rails). The first-pulse run from the long-idle operating point at
       the hot corners is pending.
   * - 4
     - No bias window covers the reset wave when TRIG stays high longer than the burst.
     - Fixed. The window is EN = CAL OR TRIG OR LAUNCH OR busy, where busy holds while the last
       tap disagrees with TRIG, so a long TRIG keeps the bias on and the reset wave gets its own
       window.
     - Control bench row window_long_trig (30 ns TRIG).
   * - 5
     - The energy measurement left out the reset wave.
     - Fixed. Charge is integrated from before TRIG rises to just before the next TRIG, over
       the reset wave and the closing of the window, and the idle current stands only for the
       rest of the 60 ns period.
     - Energy rows, and the energy tests of the measurement code.
