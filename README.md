# retap

retap is a calibrated delay-line impulse generator for the transmitter of a pulsed-UWB tag radio
on the open SKY130 kit. Each rising edge of TRIG launches one edge down a line of current-starved
differential delay stages. An edge combiner turns the edges of 16 taps into eight current pulses,
and a current-mode pad driver sums them into a burst of eight RF cycles at 3.45 or 4.05 GHz into
50 ohm. A DB-BPSK stage adds one stage delay ahead of the line. A 7-bit MIM bank on every stage
trims the stage delay, and a SystemVerilog SAR sets it by closing the radiating line itself into a
ring through one return stage and counting the ring through a TSPC divide-by-32 prescaler.

## 1. Block diagram

```
            IREF  CH[1:0] RANGE[1:0]                      CODE[6:0] (all 25 stages)
              |        |                                        |
          +---v--------v---+  VBP VBN                            |
  EN ---->|      bias      |--------------+                      |
          +----------------+  VBD         |                      |
                              |           v                      v
 TRIG --+  +------+  LAUNCH  +----------+ N0  +----+   +----+       +-----+   +---+
 BPSK --+->| ctrl |--------->| bpsk_mux |---->| L0 |-->| T1 |--...->| T16 |-->| R |--+
 CAL ---+  +------+  PASS    +----------+     +----+   +----+       +-----+   +---+  |
              ^   \            ^  ^  D, B->D'             | taps 0..17              |
              |    \ RING_OE   |  +-----------------------|-------------------------+
         LAST |     +----------|----------------------> R enable (ring mode, crossed into N0)
              |                |                          v
              |           +----------+ PULSE1..8  +--------+  RFOUT   pad, bond wire,
              +-----------| combiner |----------->| driver |--------> 50 ohm (bench fixture)
                          +----------+            +--------+  on VDRV
                               | RING
                          +-----------+ RING_DIV  +-----------------------+
                          | prescaler |---------->| retap_cal (SAR, RTL)  |--> CAL RANGE CODE
                          +-----------+           +-----------------------+
```

The pins of the retap cell are listed below. The channel is the binary value CH = 2 CH1 + CH0.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Core supply, 1.62 to 1.98 V, and ground |
| VDRV | supply | Pad driver supply, equal to VDD in the benches, with the 50 ohm load returned to it |
| IREF | input | Reference current, 20 uA into the pin |
| TRIG | input | A rising edge launches one burst, after at least 13 ns low (design failure note 24) |
| BPSK | input | High inserts one stage delay ahead of the line |
| CH1, CH0 | input | CH = 0 selects 3.45 GHz, 1 selects 4.05 GHz and 2 selects 4.65 GHz |
| CAL | input | High closes the line into a ring through the return stage |
| RANGE1, RANGE0 | input | Line current range, from retap_cal |
| C6 to C0 | input | Bank code, from retap_cal |
| RFOUT | output | Pad driver output, through the pad and bond wire into 50 ohm |
| RING_DIV | output | Ring frequency divided by 32, to retap_cal |

VBD, the driver bias, is refreshed inside each pulse window after the burst and held on about
1 pF between windows, so each burst runs on the level that earlier windows left. After an idle
long enough to discharge VBD, and after power-up, the first launches send no burst at any
corner. A packet therefore needs a preamble (design failure note 41).

The ports of retap_cal are listed below. A search counts at most 13 gates of 8192 CLK periods.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 16.7 MHz PRF clock, on which the gate is counted |
| RST_N | input | Asynchronous reset, active low |
| START | input | A rising edge starts a search, ignored while one runs |
| TARGET[15:0] | input | RING_DIV cycles wanted in the gate, round(f_c x 8192 / (18 x 32 x 16.7 MHz)), which is 2938 for 3.45 GHz, 3449 for 4.05 GHz and 3960 for 4.65 GHz |
| RING_DIV | input | From the retap cell |
| CAL, RANGE[1:0], CODE[6:0] | output | To the retap cell (CODE[6:0] to C6 to C0) |
| COUNT[15:0] | output | RING_DIV cycles in the gate at the final setting |
| DONE | output | High when the search has ended |
| STATUS[1:0] | output | 0 calibrated, 1 no ring, 2 harmonic ring, 3 target out of reach |

## 2. Results

The table below gives the worst figure of each row at each corner in the run of record, `.ci/run`
on a clean clone (commit 07fd8a8, 2026-12-22). doc/results.py made it from that run's
spec/values.csv. Every figure comes from the schematic: transistors with junction areas and
estimated wire loads. The rows that name the extracted array carry the schematic array's figures.
On the extracted array the calibrated rows of both channels fail at every corner, and at the code
that the search ends on the pulse bandwidth rows and the 3.45 GHz energy row fail too (section 5).
The ring, mismatch and 4.65 GHz rows have not been run on the extracted array. The calibrated rows
use the code that the search chose on the real-number line model, fitted to ring mode of the line
in place. A dash marks a corner where the row is not held: the mismatch rows, energy, the typical
function row and the logic rows are held at tt alone. "none" marks a row with no figure: the ring
rows were refused at every corner (below), the flow rows have no bench yet, and the 4.65 GHz
stretch row runs outside CI (section 4).

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| One lap of all 18 hops against the same wave's tap interval T1 to T16, every sample (R4) | at most 2000 ppm | 1.558e+04 | - | - | - | - |
| Bank span f(code 0)/f(code 127) at CH=1, RANGE=1 | at least 1.25 | 1.405 | 1.559 | 1.271 | 1.275 | 1.589 |
| Least bank step, bit 0 alone, in percent of f at code 0 | at most 0.3 % | 0.1154 | 0.1769 | 0.07047 | 0.06357 | 0.2088 |
| Smallest carry step of f(code) at 7-8, 15-16, 31-32 and 63-64 | at least 0.2 LSB | 4.868 | 3.726 | 5.931 | 7.761 | 3.194 |
| VBN ahead of a launch at 60 ns spacing against settled ring mode, both with the array running (18 ppm of t_d at 50 uV) | at most 50 uV | 18.8 | 17.85 | 24.75 | 22.1 | 17.15 |
| VBP ahead of a launch at 60 ns spacing against settled ring mode, both with the array running (238 ppm of t_d at 50 uV) | at most 50 uV | 5.75 | 15.4 | 24 | 14.85 | 1.2 |
| Phase margin of the VBN regulator with the idle array as its load; the four outer corners are the supply and temperature ends | at least 60 deg | 63.67 | 64.59 | 63.12 | 62.37 | 65.5 |
| Phase margin of the VBP regulator with the idle array as its load; the four outer corners are the supply and temperature ends | at least 60 deg | 74.24 | 70.26 | 77.77 | 69.01 | 79.01 |
| VBN undershoot after a 60 fC kick, in percent of the kick; a two-pole loop with 60 degrees of margin gives 8.8% | at most 8.8 % | 5.044 | 4.196 | 5.644 | 5.895 | 4.032 |
| VBP overshoot after a 40 fC kick, in percent of the kick; a two-pole loop with 60 degrees of margin gives 8.8% | at most 8.8 % | 0.4812 | 1.929 | 0 | 2.549 | 0 |
| Prescaler output period over input period, ring at 150 and 300 MHz | at least 31.97 at most 32.03 | 32 | 32 | 32 | 32 | 32 |
| Burst -10 dB bandwidth at the load, combiner and driver on 4.05 GHz tap edges | at least 500 MHz | 754.3 | 762.3 | 758.6 | 759.8 | 756.8 |
| Burst peak-to-peak at the load through the pad fixture, 4.05 GHz tap edges | at least 300 mV | 604.8 | 402 | 661.5 | 382.7 | 755 |
| Current pulses at the load over the launch and reset waves | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| Largest difference of tap-to-PULSEj delays, rising and falling edges apart | at most 0.3 ps | 0.0072 | 0.0074 | 0.0091 | 0.0044 | 0.0072 |
| Spread of tap-pair-to-switch-gate delays (pulse middles) over the eight legs on the held VBD, 300 ppm of f_c at 4.05 GHz | at most 0.3 ps | 0.1647 | 0.3794 | 0.1748 | 0.3554 | 0.1659 |
| Largest voltage from the switch drains to the source, gate or bulk of any leg's switch, pad fixture ringing included; 1.8 V devices stand at most the 1.98 V supply end | at most 1980 mV | 1411 | 1216 | 1499 | 1251 | 1443 |
| Ring entry: line flushed through the mux before the return stage takes over | at least 10 ns | 15.29 | 20.38 | 11.97 | 13.47 | 17.97 |
| Ring entry: pass gate off before the return stage drives N0 | at least 50 ps | 147.7 | 246.3 | 110.3 | 202.1 | 116.4 |
| Ring exit: return stage off before the pass gate drives N0 | at least 50 ps | 544.2 | 934.9 | 451.1 | 913.3 | 307.9 |
| Bias window held through a 30 ns TRIG until the reset wave has left the line | at least 90 % | 98.44 | 98.58 | 98.49 | 98.74 | 98.17 |
| Inserted BPSK delay against the mean tap interval, one pulse each way | at most 5 % | 1.284 | 1.828 | 2.119 | 3.438 | 0.5347 |
| N0 swing while BPSK toggles with TRIG low (R10) | at most 100 mV | 19.58 | 16.18 | 19.39 | 15.47 | 22.32 |
| Last tap swing while BPSK toggles with TRIG low (R10) | at most 100 mV | 0.0002475 | 0.0001401 | 0.0003798 | 0.0001972 | 0.0002745 |
| STATUS of the search on the model at the end of calibration, 3.45 GHz | at most 0 | 0 | 0 | 0 | 0 | 0 |
| STATUS of the search on the model at the end of calibration, 4.05 GHz | at most 0 | 0 | 0 | 0 | 0 | 0 |
| Calibrated centre frequency error, 3.45 GHz (extracted array, code from the model) | at most 6000 ppm | 2744 | 3767 | 6591 | 1640 | 22.92 |
| Calibrated centre frequency error, 4.05 GHz (extracted array, code from the model) | at most 6000 ppm | 1857 | 1098 | 7980 | 1367 | 9407 |
| Calibrated centre frequency error, 4.65 GHz (extracted array, code from the model) | at most 6000 ppm | none | none | none | none | none |
| Ring-mode estimate against pulse centre frequency, 3.45 GHz (extracted array) | at most 2000 ppm | none | none | none | none | none |
| Ring-mode estimate against pulse centre frequency, 4.05 GHz (extracted array) | at most 2000 ppm | none | none | none | none | none |
| Stage-delay mismatch sigma over nominal at 4.05 GHz, before trim (extracted array) | at most 0.02 | 0.0276 | - | - | - | - |
| DB-BPSK delay error against half an RF cycle, 3.45 GHz | at most 5 % | 0.2934 | 0.6078 | 1.342 | 1.389 | 0.5085 |
| DB-BPSK delay error against half an RF cycle, 4.05 GHz | at most 5 % | 0.6335 | 2.405 | 1.459 | 2.079 | 0.4227 |
| Pulse -10 dB bandwidth, 3.45 GHz | at least 500 MHz | 634.7 | 667.6 | 641.3 | 623.2 | 640 |
| Pulse -10 dB bandwidth, 4.05 GHz | at least 500 MHz | 745.2 | 735.4 | 754.4 | 733.8 | 759.4 |
| Output peak-to-peak into 50 ohm, 3.45 GHz | at least 300 mV | 618.2 | 469.8 | 716.6 | 405.3 | 825.5 |
| Output peak-to-peak into 50 ohm, 4.05 GHz | at least 300 mV | 619.3 | 471.8 | 719.6 | 407.5 | 834.5 |
| Energy per pulse at 16.7 MHz PRF, all blocks, 3.45 GHz | at most 100 pJ | 85.61 | - | - | - | - |
| Energy per pulse at 16.7 MHz PRF, all blocks, 4.05 GHz | at most 100 pJ | 80.39 | - | - | - | - |
| Whole circuit on transistors at typical: RF cycles in the 4.05 GHz burst | exactly 8 | 8 | - | - | - | - |
| Whole circuit on transistors: RF cycles in the 4.05 GHz burst | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| Ring start-up from the rest state to full-swing oscillation, 3.45 GHz code | at most 10 ns | 0.5737 | 0.6411 | 0.5261 | 0.6444 | 0.5229 |
| Model centre frequency against transistors at the 3.45 GHz calibration code | at most 2000 ppm | 2798 | 3087 | 5069 | 1520 | 3283 |
| Model centre frequency against transistors at the 4.05 GHz calibration code | at most 2000 ppm | 3350 | 689.5 | 8210 | 341.3 | 6786 |
| Self-checking calibration bench around the model: failed checks | at most 0 | 0 | - | - | - | - |
| Outputs unknown after reset in Icarus | at most 0 | 0 | - | - | - | - |
| Routed logic: DRC, antenna and open-net violations | at most 0 | none | none | none | none | none |
| Logic setup slack, slow Liberty corner, 5% derate | at least 0 ns | none | none | none | none | none |
| Logic hold slack, slow Liberty corner, 5% derate | at least 0 ns | none | none | none | none | none |
| Logic setup slack, fast Liberty corner, 5% derate | at least 0 ns | none | none | none | none | none |
| Logic hold slack, fast Liberty corner, 5% derate | at least 0 ns | none | none | none | none | none |

The rows that are still unmet, and every part not built yet, are listed with their reasons in
signoff/pending, which CI prints. A regulator on each line rail now holds VBN and VBP in pulse
mode at PRF rate within 25 uV of settled ring mode, and the calibrated error fell from 11460 to
21810 ppm to the figures above, met at three or four corners of each channel. The ring estimate
is still refused everywhere, because in the bench's few ring periods the regulated rails still
settle from the ring's entry step (-287 to -850 ppm a period against 100). The remaining error
splits into the line part, the ring's stage delay 0.33 to 1.07% longer than the launch wave's
mean tap interval, and the shaping part, the burst centroid 0.29 to 0.75% below the rate of that
interval. The causes are the launch wave's own kick on the rails, the floating plates of the off
bits, and the different first and last hops of the pulse (design failure notes 28, 30 and 38).
The repairs tried so far, and reviews of the proposed ones, are in the design review document.

## 3. Use

Two commands do all the set-up on a fresh machine with the EDA tools of the image (ngspice,
Icarus Verilog, Yosys and signoff) and run the work. The first calibrates on the model and fires
the two pulses on transistors at the typical corner, printing every figure. It runs on one core
and took 23 CPU-minutes in a `signoff sim` run of 2026-12-21, on a commit before the rail
regulators. The second passes the tests, which run pytest and `signoff run`
whole on each configuration in signoff/.

```
make setup demo
make setup test
```

`signoff` is the project's sign-off tool and a tool that the project needs. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints.

The run of record, `.ci/run` on a clean clone of commit 07fd8a8 on 8 cores with an empty HOME
(2026-12-22), ended SIGNOFF OPEN on signoff/retap.toml and SIGNOFF PASS on the array's own
configuration (section 5). 37 of 51 specification items passed, the 14 open items are all pending
rows, and the planted fault was caught. CI took 27.6 minutes of wall time and 197 CPU minutes, and
the machine held at most 11.6 GB in use, sampled every 10 s (0.34 GB before the run). That is over
the 180 CPU-minute budget, so it stands in the pending list (ci_time). The calibration bench is the
largest part. At each corner it fits the model with two ring runs of the array and fires each
channel in a ring run and a pulse run of the whole circuit, each of 35 to 50 ns at about 8
CPU-seconds a ns with the step held at 5 ps, where a 10 ps step moved the ring period by 500 to 630
ppm (design failure note 32). The benches whose figures are differences within one run (the
mismatch samples and the BPSK delay) run at 10 ps, the pulse bench at 3.1 ps, and the planted BPSK
fault reruns a 5 ns bench of its own. The CI run of 0a46818, whose files differ from the run of
record only in the bias bench and the documents, gave every figure of the results table to the same
four digits except the two bias hold rows, whose bench changed. The calibration bench's figures
therefore agree at every corner.

Two longer sweeps are make targets outside CI, and their results are recorded in section 4.
`make stretch` runs the calibration bench on the 4.65 GHz stretch channel alone at every corner,
and `make crossings` runs each block's short bench at the three crossings beyond the locked
corners (fast and hot at 1.62 V, slow and hot with high R and C, fast and cold with low R and C).

## 4. Longer sweeps

The 4.65 GHz stretch channel was run at every corner by `make stretch` with STRETCH_CHANNELS set
to all three channels, on commit 7ef58e4 (2026-12-21), one corner per clone. That commit
predates the longer flush RC and the refusal of a ring whose rails sit away from pulse mode, and
the 3.45 and 4.05 GHz figures of the same runs served as the preview of the run of record. The
table below gives the 4.65 GHz figures. The stretch row gates nothing, and its limit is 6000 ppm.
At ss_cold and ss_hot_low the search ended at RANGE 3, code 0 with STATUS 3 (target out of reach).

| Figure | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|
| RANGE, CODE, STATUS | 3, 43, 0 | 3, 0, 3 | 3, 67, 0 | 3, 0, 3 | 1, 70, 0 |
| Centroid (MHz) | 4764 | 4682 | 4799 | 4658 | 4789 |
| Calibrated error (ppm) | 24450 | 6883 | 31970 | 1727 | 29840 |
| Model against transistors (ppm) | 22730 | 21110 | 31120 | 21310 | 29190 |
| Ring against pulse (ppm) | refused, drift 109 ppm | 11250 | refused, drift 217 ppm | 13560 | 20050 |
| Line, ring stage delay against the tap interval (ppm) | 19460 | 14670 | 23700 | 16720 | 23020 |
| Shaping, centroid against the tap interval (ppm) | -3534 | -3248 | -2457 | -2921 | -2502 |
| BPSK error against half an RF cycle (%) | 2.31 | 5.20 | 2.62 | 2.42 | 1.19 |
| -10 dB bandwidth (MHz) | 878 | 857 | 890 | 851 | 895 |
| Peak-to-peak at the load (mV) | 626 | 480 | 704 | 414 | 820 |
| RF cycles | 8 | 8 | 8 | 8 | 8 |
| Energy per pulse (pJ) | 62.1 | 48.9 | 84.5 | 49.0 | 76.2 |

`make crossings` ran on the same commit. Every row of the stage, bias, control, prescaler,
pulse and BPSK benches held at the three crossings except these:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| Fast and cold with low R and C (ff, 1.98 V, -20 C) | flush_time | 9.12 ns | at least 10 ns |
| Fast and hot at 1.62 V | pulse_vbd_spread | 0.407 ps | at most 0.3 ps |
| Slow and hot with high R and C (ss, 1.62 V, 85 C) | pulse_vbd_spread | 0.355 ps | at most 0.3 ps |

The flush RC was then made 20% longer, and the control bench read 10.73 ns at that crossing and
11.97 to 20.38 ns at the five corners (`signoff sim` of the control bench, 2026-12-21). The
pulse_vbd_spread row is pending at the locked corners for the same cause (design failure note
22).

## 5. The stage array drawn

layout/stage_array.py draws the array with klayout.db: one stage cell placed 25 times in one
orientation, in two rows (ED, D, D', L0, T1 to T8 and a dummy; EB, B, R, T16 to T9 and a
dummy), with every ring hop, the turn and the crossed return included, given the same met2 and
met3 run. The banks use one 1 um MIM square throughout, and bits 4 to 6 are separate squares.
The picture below is made by layout/plot.py from the GDS that `make layout` builds; the GDS is
never committed.

![stage array](doc/stage_array.png)

The array signs off on its own configuration, signoff/stage_array.toml. The figures below come
from that configuration in the run of record (07fd8a8, 2026-12-22), which ended SIGNOFF PASS.

| Item | Result |
|---|---|
| Size | 1389.1 by 145.3 um, stage 105.9 by 49.8 um |
| DRC | clean in the kit's KLayout deck and in Magic's full rules |
| LVS | matched (2528 devices, 57 ports) |
| Extraction | capacitance, on the reduced netlist that the configuration takes |
| Hop capacitance spread, every ring hop (R1) | 0.681 fF (at most 1 fF) |
| Planted layout fault (one hop 20 um longer) | caught by the hop spread row |

Magic extracts every finger as a device, so layout/reduce.py merges the fingers and parallel
capacitors into the netlist that the configuration takes. Each hop node carries 53.9 fF of
extracted wiring against the 5 fF that the schematic estimates, and a ring of the bare extracted
array at code 0 ran 84% slower than the bare schematic array at tt (design failure notes 35, 36
and 40).

On the extracted array the line reaches neither channel at any RANGE and CODE at any corner. The
search therefore ends out of reach (STATUS 3) at its fastest setting, RANGE 3 and CODE 0, and
the calibrated rows of both channels fail at every corner. At that setting the pulse -10 dB
bandwidth falls below 500 MHz at every corner but ff_cold_high with the 3.45 GHz channel and at
ss_cold and ss_hot_low with the 4.05 GHz channel, and the energy per pulse at typical exceeds
100 pJ with the 3.45 GHz channel. The drawn bank is not monotonic. At tt with the 4.05 GHz
channel and RANGE 1, bit 2 alone lengthens the stage delay less than bit 1 alone, and the step
from code 7 to code 8 goes the wrong way. The stage needs a new floorplan, and until it has one
the calibration, ring and mismatch rows run on the schematic array.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, the array and top levels, and the array's estimated wire loads |
| benches/ | ngspice decks of the block benches, their shared loads, the whole-circuit template |
| retap/ | Calibration bench, measurements, search runner |
| rtl/, model/ | Calibration logic and the real-number line model |
| layout/ | Array layout script, netlist reducer, layout plot |
| tests/ | pytest tests, logic benches, test cases, planted faults |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| doc/ | Design review, design failure notes, results table script, layout picture |
