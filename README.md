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
            IREF  CH[1:0] RANGE[1:0]                      CODE[6:0] (all 23 stages)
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

## 2. Results

The table below gives the figures of the specification rows at the typical corner, from the run
named in the last column. Schematic means transistors with junction areas and estimated wire
loads; the array is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Figure at tt | Source | Run |
|---|---|---|---|---|
| RF cycles in the 4.05 GHz burst | exactly 8 | 8 | schematic | `make demo` (signoff sim, cal bench, tt), 2026-12-20 |
| Calibrated centre frequency, 3.45 GHz | within 6000 ppm | 3046 ppm | schematic, code from the model | same |
| Calibrated centre frequency, 4.05 GHz | within 6000 ppm | 2737 ppm | schematic, code from the model | same |
| Ring estimate against pulse, 3.45 GHz | within 2000 ppm | 15030 ppm | schematic | same |
| Ring estimate against pulse, 4.05 GHz | within 2000 ppm | 15349 ppm | schematic | same |
| DB-BPSK delay error, 3.45 GHz | within 5% | 4.41 % | schematic | same |
| DB-BPSK delay error, 4.05 GHz | within 5% | 0.79 % | schematic | same |
| -10 dB bandwidth, 3.45 GHz | at least 500 MHz | 642 MHz | schematic | same |
| -10 dB bandwidth, 4.05 GHz | at least 500 MHz | 753 MHz | schematic | same |
| Output peak-to-peak, 3.45 GHz | at least 300 mV | 463 mV | schematic | same |
| Output peak-to-peak, 4.05 GHz | at least 300 mV | 465 mV | schematic | same |
| Energy per pulse, 3.45 GHz | at most 100 pJ | 63.7 pJ | schematic | same |
| Energy per pulse, 4.05 GHz | at most 100 pJ | 60.1 pJ | schematic | same |
| Ring start-up, 3.45 GHz code | at most 10 ns | 0.48 ns | schematic | same |
| Model against transistors, 3.45 GHz | within 2000 ppm | 1114 ppm | model and schematic | same |
| Model against transistors, 4.05 GHz | within 2000 ppm | 2718 ppm | model and schematic | same |

The whole circuit runs at tt, ss_cold and ff_hot. At ss_hot_low and ff_cold_high it does not
start yet, so every calibration row is pending. The other corners, the mismatch run (stage delay
sigma 1.87% of the mean over 30 samples in the signoff run of 2026-12-20, limit 2%) and the rows still unmet are printed by
`signoff run` and listed in signoff/pending with their reasons.

## 3. Use

Two commands do all the set-up on a fresh machine with the EDA tools of the image (ngspice,
Icarus Verilog, Yosys and signoff) and run the work. The first calibrates on the model and fires
the two pulses on transistors at the typical corner, printing every figure. The second passes the
tests, which run pytest and `signoff run` whole on each configuration in signoff/.

```
make setup demo
make setup test
```

`signoff` is the project's sign-off tool and a tool that the project needs. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints.

`signoff run` took 58 minutes of wall time on 8 cores in the run of 2026-12-20 (355 CPU minutes),
so CI (`.ci/run`) takes about an hour there. That is over the plan's 30 minutes and would pass
120 minutes on 2 cores, so it stands in the pending list.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the array and top levels |
| benches/ | ngspice decks of the block benches, the whole-circuit template |
| retap/ | Calibration bench, BPSK bench, measurements, search runner |
| rtl/, model/ | Calibration logic and the real-number line model |
| tests/ | pytest tests, logic benches, test cases, planted faults |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review, design failure notes, results table script |
