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

The table below gives the worst figure of each row at each corner in the run of record, `.ci/run`
on a clean clone (@RUN@). It is made by doc/results.py from that run's spec/values.csv. Every
figure comes from the schematic: transistors with junction areas and estimated wire loads. The
array is not drawn yet, so no figure comes from an extracted layout, and the calibrated rows use
the code that the search chose on the real-number line model. A dash marks a corner where the
row does not run: energy is held at tt alone, and CI runs the 4.65 GHz stretch channel at tt
alone (`make stretch` runs it at every corner).

@TABLE@

The rows that are still unmet, and every part not built yet, are listed with their reasons in
signoff/pending, which CI prints. The largest open item is the ring estimate: the ring's stage
delay is about 2% longer than the launch wave's mean tap interval, and the burst centroid sits
0.5 to 1.1% below that interval. The calibration bench prints both parts (the line and shaping
figures), and doc/notes.rst keeps the design failures met so far.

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

@CITIME@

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
