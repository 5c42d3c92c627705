=======================================
retap design review: findings and cover
=======================================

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
     - Ring rows at every corner (schematic now). The drawn array holds every hop's extracted
       wiring within 0.681 fF (hop_spread row of the array's own configuration; the planted long
       hop reads 2.163 fF and is caught).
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
     - Identical end stages D and D' each drive their own pass gate, with B ahead of D'. An
       entry stage ahead of each of D and B gives both branches a line edge.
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
     - Fixed for the line rails, which are regulated all the time. VBD is refreshed in each
       window after the burst and held on about 1 pF between windows. After an idle long enough
       to discharge it, and after power-up, the first launches send no burst at any corner, so
       a packet needs a preamble (design failure note 41).
     - Bias bench rows (line rails). No bench starts from the idle state yet, so the lost
       pulses are not counted (first_pulse_idle in the pending list).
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

3. Review of the first circuit and of the revised plan
======================================================

The first circuit was reviewed after it landed (F1 to F16), and the revised plan was read once
more (D1 to D5). The table below gives each finding with its severity, where it stands and the
test or run that covers it. Figures come from the runs named in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The line's rails move with the ring's own activity, so the ring period ramps while it is
       measured.
     - Breaks ring and cal rows
     - Partly fixed. A regulator on each rail (note 39) holds the settled rails in ring mode
       and ahead of a launch at PRF rate within 17.2 to 24.8 uV (VBN) and 1.2 to 24 uV (VBP)
       at every corner against 50 uV, with the taps loaded as at the top level (`signoff sim`
       of the bias bench at the five corners after the run of record, 2026-12-21).
       Each launch wave still kicks both rails by millivolts (G2). The calibration bench
       prints the ring drift, the split of the ring error into line timing and shaping, and
       the rails in ring mode and ahead of the pulse.
     - bias_vbn_hold, bias_vbp_hold and the bias_loop rows; ring drift, split and rail figures
       of the cal bench; ring rows (pending).
   * - F2
     - The control bench drove R's enables into 20 fF, so R could still drive N0 when the pass gate
       opened.
     - Breaks the handover
     - Fixed. The bench loads the control outputs with R, the mux and the bias cell. On that load
       the exit handover was -671 ps, so RING_OE and RING_OEB got their own drivers and the pass
       gates stay locked until both are off.
     - handover_entry and handover_exit rows of the ctrl bench.
   * - F3
     - The driver reference rests on near-minimum devices.
     - Spreads swing and pulse width
     - Partly fixed. The mirror is now l = 0.5 pfets in whole units from a 10 uA reference and the
       VBD diode is two devices. No mismatch run of the swing yet.
     - Swing under mismatch (pending).
   * - F4
     - RFOUT can rise above VDRV through the underdamped pad fixture.
     - Device rating
     - Fixed. A shared thick-oxide cascode on RFOUT holds the 1.8 V switch drains at 1216 to
       1499 mV over the five corners (design failure note 29).
     - rfout_rating row of the pulse bench.
   * - F5
     - Whole-circuit runs started from a shunted operating point, and off-bit plates creep.
     - Figures depend on the fallback
     - Partly fixed. Each run starts Newton from the node voltages of a probe of the same
       circuit and shunt: ngspice's own operating point first, which converges at every corner
       with the regulated rails, then a transient operating point, then one that skips Newton's
       first attempt. No run of the run of record started from held initial conditions. A
       ring that still drifts more than 100 ppm a period has its ring error refused. The plates
       still have no defined DC level: four attempts inside the bank missed (design failure
       note 28), and a hold line into every stage is proposed.
     - Calibration bench (ring drift figure and refusal); plate DC level (pending).
   * - F6
     - Role names and plan citations in project files.
     - Style
     - Sections of the sign-off configuration are named by block, the driver is laid out in
       columns with a reason beside each device, the pulse bench's tap edges are one
       subcircuit, and the calibration bench's timing numbers are named constants.
     - Reading.
   * - F7
     - N0 carries pass-gate diffusion that no tap hop has.
     - Systematic ring offset
     - Not fixed yet.
     - ring_pulse_samples row of the mismatch bench (pending).
   * - F8
     - VBD moves during the burst and compresses it.
     - Breaks ring and cal rows
     - Partly fixed. The pulse bench now takes VBD from the bias cell. Legs 2 to 8 agree within 0.01
       ps, leg 1 is 0.34 ps late at tt.
     - pulse_vbd_spread row of the pulse bench (pending at tt and ff_hot).
   * - F9
     - The calibration bench passes over failed measurements and search STATUS.
     - A check that cannot run may pass
     - Fixed. A failed operating point, a failed simulation and a search STATUS other than
       good fail the bench; a failed measurement leaves its figure out, so its row fails as not
       measured. The loading comes from ring mode, so the loading run without a burst is gone.
     - Calibration bench.
   * - F10
     - Measurement tests miss cases.
     - Slips could pass
     - Partly fixed. The new ring drift and tap interval measurements have known-answer, sign and
       bad-input tests.
     - pytest.
   * - F11
     - The chain bench's tap loads are lighter than the combiner's.
     - Biased model
     - Fixed. The chain bench loads each tap with the combiner's 0.65/1.5 receiver into a gate
       input, and the stage delay at code 0 moved by 3 fs at tt, because the tap buffer
       isolates the line node. The model's loading comes from ring mode of the line in place,
       and the ring, mismatch and BPSK benches load their taps from one file as the top level
       does, driver leg gates included.
     - Stage bench; model rows.
   * - F12
     - LIP, LIN and RING_DIV have no wire load.
     - Optimistic BPSK and prescaler edges
     - Fixed. LIP, LIN and RING_DIV carry 5 fF in the top level and in the benches that hold
       those nets.
     - BPSK and prescaler rows.
   * - F13
     - The model is scaled by the pulse it should predict.
     - Calibrated rows are no evidence
     - Fixed. The calibration bench fits the model to ring mode of the line in place (array,
       mux, combiner and prescaler) at codes 0 and 127, once a corner. The calibrated rows then
       show the ring-against-pulse error that a chip calibrating on its ring would see.
     - Cal and model rows (pending while the line part of the ring error stands).
   * - F14
     - CI does not fit a smaller machine.
     - Blocks landing
     - Not fixed yet. The calibration bench runs its channels in turn to bound memory, the
       stretch channel runs outside CI, the mismatch and BPSK benches run at 10 ps, the pulse
       bench at 3.1 ps, and the fault reruns a 5 ns bench (note 32). The run of record on
       07fd8a8 took 27.6 minutes and 197 CPU-minutes with at most 11.6 GB in use, with the rail
       regulators' bias bench and the drawn array's checks included.
     - Run of record in the README.
   * - F15
     - The line bias is never gated.
     - Energy and architecture
     - Not fixed yet.
     - Energy rows, first-pulse run (pending).
   * - F16
     - Tap-path and bank mismatch are not modelled.
     - Ring-against-pulse tail
     - Fixed in the netlist. The mismatch bench holds the array with its tap buffers and the
       combiner inputs, and bank bits 4 to 6 are separate squares with their own mismatch.
     - ring_pulse_samples row (pending).
   * - D1
     - The CPU table could not close.
     - Blocks landing
     - Not fixed yet. The fault reruns a 5 ns bench, the loading comes from array runs, and
       benches that compare crossings within one run use a 10 ps step, but each channel still
       needs a ring run and a pulse run of the whole circuit at every corner at 5 ps, with 13 ns
       of TRIG low ahead of each pulse (note 24) and a flush of 12 to 20 ns.
     - Run of record in the README.
   * - D2
     - A one-code loading fit fails on the extracted array.
     - Breaks model rows
     - Fixed. The fit takes two codes and returns an added node capacitance and a current
       scale, so the bank fractions stay those of the chain.
     - Model rows (pending).
   * - D3
     - The ring rows never saw pulse-mode rails.
     - Breaks ring rows on silicon
     - Partly fixed. The calibration bench fires its two pulses in a run of their own from the
       rest state of pulse mode, and prints VBN, VBP and an off-bit plate in ring mode and
       ahead of the first pulse. The regulated rails hold pulse mode at PRF rate within 25 uV
       of settled ring mode (bias bench), but in the calibration bench's short ring they still
       sit 0.2 to 0.7 mV from pulse mode while they settle (ring rows refused).
     - Rail figures of the cal bench; bias_vbn_hold and bias_vbp_hold.
   * - D4
     - Sources stand in for the logic in the whole-circuit run.
     - Breaks the function rows' conditions
     - Not fixed yet.
     - Function rows on a co-simulated run (pending).
   * - D5
     - Magic's time on the drawn array is not known.
     - Degrades the CI aim
     - Measured on the drawn array: DRC in KLayout and Magic, LVS, extraction and the planted
       layout fault take about 3 CPU-minutes a pass. Simulating the extracted array is the
       larger cost: Magic splits every finger (3328 MOSFETs and about 16000 capacitors), and a
       reducer that merges them brings a ring of the bare array from 13.1 to 4.1 CPU-seconds a
       ns, against 3.5 on the schematic (note 36).
     - Run of record; array_extracted in the pending list.

4. Review of the changed plan
=============================

The entry stages ahead of D and B and the model fitted to ring mode were given to a reviewer
with the specification alone (E1 to E5). The table below gives each finding and what answers
it. The reviewer's numbers are first-principles estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The loading is fitted on the 4.05 GHz channel at one RANGE and applied to every RANGE
       and channel. A part of the stage delay that does not scale with current would leave the
       3.45 GHz model some 6000 ppm off.
     - Breaks cal_3p45 and model_3p45
     - None yet. The fitted terms are a capacitance ratio and a current scale, which do not
       depend on the channel to first order.
     - cal_3p45 and model_3p45 at every corner, fired at the model's code on another RANGE.
   * - E2
     - The two-code fit agrees exactly at codes 0 and 127, so agreement there proves nothing,
       and a per-bit error in place shows only between them.
     - Model agreement could not fail
     - The model rows are taken at the code the search chose, which is not a fit code unless
       the search ran out of reach, and a STATUS row catches that.
     - model rows, cal_status rows; the agreement row over codes 0, 64 and 127 (pending with
       the full model).
   * - E3
     - Two separate entry stages made the inserted delay depend on five unmatched stages
       instead of three, about 1.29 times the sigma.
     - BPSK under mismatch
     - Tried and withdrawn (design failure note 27). One shared entry stage read 6.1% at tt
       and 6.2% at ss_hot_low on the block bench, against 2.2% and 3.4% with two, so the array
       keeps two entry stages.
     - bpsk_block row; a mismatch run of the BPSK delay (pending).
   * - E4
     - The block bench takes the inserted delay against a tap interval, not half the RF cycle
       of the calibrated pulse, and has not been run at the crossings.
     - BPSK margin
     - The locked BPSK rows take the delay against half the RF cycle of the calibrated pulse
       in the calibration bench at every corner, and `make crossings` runs the block bench at
       the three crossings.
     - bpsk_3p45 and bpsk_4p05 rows; crossings record.
   * - E5
     - The model's stage delay is now the ring's, so the model rows carry the ring-against-pulse
       offset as well as any fit error; loading counted twice if the model added the combiner.
     - Model rows
     - By design: the model has no separate combiner loading, so nothing is counted twice. The
       line and shaping figures split the offset.
     - model rows; line and shaping figures of the cal bench.


5. Review of the proposed line repairs
======================================

Three repairs for the ring-against-pulse error were written up as a changed plan and given to a
reviewer with the specification alone (G1 to G8): a hold line that ties every plate to its
own output while the line is idle (design failure note 28), a return stage kept biased in pulse
mode behind switches into N0 (note 30), and a regulator on each line rail (note 26). None of
them is in the product. The table below gives each finding and where it stands. The reviewer's
numbers are first-principles estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A series switch on R's output sits in every ring lap and in no tap interval, and its
       resistance times the N0 capacitance does not scale with the starving current.
     - Breaks ring and cal rows
     - The return stage stays as it is. A transmission gate in the loop lengthened the lap by
       3.4 to 4.4% on a copy (note 30).
     - Ring rows at every corner.
   * - G2
     - The regulators leave the launch wave's own kick, about 0.2% of t_d at tt, which alone
       uses the ring row's 2000 ppm.
     - Breaks ring rows
     - Open after three attempts (note 38). The bias bench prints the kick between T1 and T16:
       2.2 to 3.0 mV on VBN and 1.4 to 3.0 mV on VBP, 6900 to 15000 ppm of t_d at its peak.
       Doubled decoupling halved it, so 300 ppm would take about 400 pF a rail.
     - Ring rows; kick figures of the bias bench; rail figures of the cal bench.
   * - G3
     - A hold pfet cannot pull a plate under a node that rests low below its threshold, so
       half the plates keep charge.
     - Breaks ring rows
     - Open. The reviewer suggests a transmission gate from each off plate to its own node,
       driven by the bit; a follower of that kind added 1.5 to 2 fF per off bit on a copy and
       broke monotonicity (note 28).
     - Pulse after idle against the ring, both polarities, with plates probed.
   * - G4
     - Plates reset only at ring entry drift by leakage over a count of about 140 us.
     - Breaks ring rows at hot corners
     - Open. A long ring at the fast hot corner with the lap period logged against time.
     - Not built.
   * - G5
     - N0 would carry three switch pairs and every other hop one dummy.
     - Breaks ring and cal rows
     - Open, with G1.
     - Extracted N0 against a tap node.
   * - G6
     - Releasing a hold dumps on-bit charge onto high nodes, up to about 40% of VDD at code 127,
       which can start a false edge.
     - Spurious output or a harmonic ring
     - Open. Release at code 127 with no launch must leave the combiner quiet and one
       wavefront in the ring.
     - Not built.
   * - G7
     - Rail recovery after a kick depends on the pulse spacing, so the centre frequency could
       wander with the data.
     - Calibrated-frequency row
     - Measured, not fixed. The bias bench launches at 60, 60, 40 and 90 ns spacing and prints
       the rail ahead of each: the spread is 368 to 641 ppm of t_d, the 40 ns launch being the
       outlier, mostly through VBP. No row holds it yet (rails_activity).
     - Rail at each launch of the bias bench.
   * - G8
     - The regulators' 88 uA is never gated, stability is shown only at the supply and
       temperature ends, and a minimum-length pair's offset shifts the stage.
     - Energy, stability, bank range
     - Partly fixed. The regulators add 104 to 125 uA, never gated (bias_gating). Their pair
       offsets move the whole line from sample to sample, 2.77% sigma at tt, so stage_mismatch
       reads 0.0276 while T8 against its own line spreads 0.43% (pending). Phase margin
       is a row at the five corners, whose outer four are the supply and temperature ends (61
       to 79 degrees), with a kick-undershoot row each. Each rail sits -2.1 to +3.4 mV off its
       reference diode, which ring and pulse share, so it costs trim range only.
     - Energy rows; bias_loop rows; mismatch of the chosen code (not built).

6. Review of a switched bias for the return stage
=================================================

A run of the BPSK block bench with the return stage's starving gates tied off (VSS and VDD)
showed that R's bias is what keeps N0 low for several ns after the reset wave reaches N17: at tt
N0P dipped by 89 mV against 411 mV with R biased, and was back within 2 mV 1.3 ns after the dip
against 3.7 ns. With 8 ns low periods in place of 13 ns the inserted BPSK delay read
1.28% at tt and 0.86% at ss_hot_low, against 1.29% and 0.83% with 13 ns (ngspice runs of a copy
of the bench, 2026-12-21). A plan that switches R's starving gates to the rails while CAL is high
and off while CAL is low, with regulated rails, was given to a reviewer with the specification
alone (H1 to H9). The change is not in the product. The reviewer's numbers are first-principles
estimates, and the bench runs above contradict H5 where it says the step on N0 stays.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Switching R's gates on at CAL rise takes about 0.6 pC from VBN and puts 0.4 pC on VBP,
       a step of tens of mV that a regulator of a few uA takes microseconds to remove.
     - Breaks ring rows or energy
     - Open. The gates would be switched at CAL rise, ahead of the flush; the step and its
       recovery against the flush time are not yet measured.
     - Not built. Whole-circuit run from an operating point with CAL low, rails logged in a
       50 uV band and the ring period lap by lap.
   * - H2
     - In ring mode R's gates sit behind a switch on their own 1 pF, so R's own edge kicks its
       bias 10 to 20 times harder than a line stage's, and R is in the lap but in no tap
       interval.
     - Breaks ring rows
     - Open. Local decoupling on R's gate node held at the rail, or a switch well under 50 ohm.
     - Not built. Ring mode with R through its switches against R tied to the rails.
   * - H3
     - R's load on N17 depends on the mode, because its input pair's source node floats in
       pulse mode.
     - Breaks ring rows
     - Open, as in note 30 (the T16 interval is short in pulse mode today).
     - T15 to T16 interval against the mean in both modes.
   * - H4
     - Switch charge at CAL fall lands on the rails within 15 ns of the first pulse, and no
       break-before-make is given between the rail path and the off path.
     - Breaks the bias rows
     - Open. Dummy switches and break-before-make as on the driver bias.
     - Not built. Bias cell with real CAL edges, rails at the first launch.
   * - H5
     - The step on N0 is capacitive and stays, and the floating node has no DC path.
     - Breaks BPSK and centroid
     - Contradicted in part by the runs above (89 mV against 411 mV at tt, no tail); the DC
       path of the floating node is open.
     - BPSK block bench with short low periods at five corners.
   * - H6
     - A regulator of a few uA cannot follow the ring's kicks, so the mean rail in ring mode
       differs from the rail at launch.
     - Breaks ring rows
     - Open, with G2.
     - Bias bench with the array running.
   * - H7
     - Always-on regulators contradict the gated line bias of the specification and spend the
       energy headroom.
     - Energy, F15
     - Open, with G8 and F15.
     - Energy rows with the regulators' current.
   * - H8
     - CAL falling while an edge is in R cuts R's current before the handover, so the first
       pulse after calibration depends on the ring's phase.
     - First-pulse centroid
     - Open.
     - Not built. CAL fall at four phases of a ring period, first and second pulse compared.
   * - H9
     - A regulator's output device couples the rail to the other supply.
     - Adds to the supply risk
     - Open.
     - Supply bench (R5), listed as supply_bench.
