* ==============================================================================
* combiner.spice  tap receivers and edge-to-pulse gates
* ==============================================================================

* ------------------------------------------------------------------ local gates
* Junction areas: ad = w*0.29, pd = 2*(w+0.29) for a single finger. Pull-ups are two to three
* times the pull-downs, because the kit's PMOS gives about a third of the NMOS current at
* 1.62 V and -20 C, and a pulse must not shrink on its way through the gates at any corner.

.subckt combiner_receiver A Y VDD VSS
* small enough that the tap buffer sees about 4 fF
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends combiner_receiver

.subckt combiner_nand A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* A starts the pulse, so its pull-down sits next to the output
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends combiner_nand

.subckt combiner_gate A B Y VDD VSS
xnand A B nand VDD VSS combiner_nand
* Taper at a fanout near 2 into the pulse wire and the driver leg, about 20 fF. Edges near
* 20 ps keep a pulse of one stage delay from shrinking on its way to the switch.
xp1 y1 nand VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y1 nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 y2 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 nf=2 l=0.15 ad=0.6525 as=1.305 pd=5.08 ps=10.16
xn2 y2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp3 Y y2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 nf=2 l=0.15 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xn3 Y y2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 nf=2 l=0.15 ad=0.3625 as=0.725 pd=3.08 ps=6.16
.ends combiner_gate

* ==============================================================================
.subckt combiner TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N
+ TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ PULSE1 PULSE2 PULSE3 PULSE4 PULSE5 PULSE6 PULSE7 PULSE8 LAST RING VDD VSS

* ------------------------------------------------------------------ tap receivers
* Every tap side gets the same receiver, and every receiver drives one NAND input, so that
* every stage of the line carries the same load on both outputs.
xr0p TAP0P r0p VDD VSS combiner_receiver
xr0n TAP0N r0n VDD VSS combiner_receiver
xr1p TAP1P r1p VDD VSS combiner_receiver
xr1n TAP1N r1n VDD VSS combiner_receiver
xr2p TAP2P r2p VDD VSS combiner_receiver
xr2n TAP2N r2n VDD VSS combiner_receiver
xr3p TAP3P r3p VDD VSS combiner_receiver
xr3n TAP3N r3n VDD VSS combiner_receiver
xr4p TAP4P r4p VDD VSS combiner_receiver
xr4n TAP4N r4n VDD VSS combiner_receiver
xr5p TAP5P r5p VDD VSS combiner_receiver
xr5n TAP5N r5n VDD VSS combiner_receiver
xr6p TAP6P r6p VDD VSS combiner_receiver
xr6n TAP6N r6n VDD VSS combiner_receiver
xr7p TAP7P r7p VDD VSS combiner_receiver
xr7n TAP7N r7n VDD VSS combiner_receiver
xr8p TAP8P r8p VDD VSS combiner_receiver
xr8n TAP8N r8n VDD VSS combiner_receiver
xr9p TAP9P r9p VDD VSS combiner_receiver
xr9n TAP9N r9n VDD VSS combiner_receiver
xr10p TAP10P r10p VDD VSS combiner_receiver
xr10n TAP10N r10n VDD VSS combiner_receiver
xr11p TAP11P r11p VDD VSS combiner_receiver
xr11n TAP11N r11n VDD VSS combiner_receiver
xr12p TAP12P r12p VDD VSS combiner_receiver
xr12n TAP12N r12n VDD VSS combiner_receiver
xr13p TAP13P r13p VDD VSS combiner_receiver
xr13n TAP13N r13n VDD VSS combiner_receiver
xr14p TAP14P r14p VDD VSS combiner_receiver
xr14n TAP14N r14n VDD VSS combiner_receiver
xr15p TAP15P r15p VDD VSS combiner_receiver
xr15n TAP15N r15n VDD VSS combiner_receiver
xr16p TAP16P r16p VDD VSS combiner_receiver
xr16n TAP16N r16n VDD VSS combiner_receiver
xr17p TAP17P r17p VDD VSS combiner_receiver
xr17n TAP17N r17n VDD VSS combiner_receiver

* ------------------------------------------------------------------ pulse gates
* PULSEj = s(2j-1) AND NOT s(2j). The P-side receiver output of tap k equals TAPkN, which
* rises on the launch wave for odd k and falls for even k, so the reset wave finds every
* gate already off.
xg1 r1p r2p PULSE1 VDD VSS combiner_gate
xg2 r3p r4p PULSE2 VDD VSS combiner_gate
xg3 r5p r6p PULSE3 VDD VSS combiner_gate
xg4 r7p r8p PULSE4 VDD VSS combiner_gate
xg5 r9p r10p PULSE5 VDD VSS combiner_gate
xg6 r11p r12p PULSE6 VDD VSS combiner_gate
xg7 r13p r14p PULSE7 VDD VSS combiner_gate
xg8 r15p r16p PULSE8 VDD VSS combiner_gate

* ------------------------------------------------------------------ LAST and RING
* The N-side receiver output of tap k equals TAPkP, so LAST follows s16 and RING follows TAP0P.
xglast r16n VDD LAST VDD VSS combiner_gate
xgring r0n VDD RING VDD VSS combiner_gate

* ------------------------------------------------------------------ dummy gate loads
xd0p r0p VDD d0p VDD VSS combiner_nand
xd1n r1n VDD d1n VDD VSS combiner_nand
xd2n r2n VDD d2n VDD VSS combiner_nand
xd3n r3n VDD d3n VDD VSS combiner_nand
xd4n r4n VDD d4n VDD VSS combiner_nand
xd5n r5n VDD d5n VDD VSS combiner_nand
xd6n r6n VDD d6n VDD VSS combiner_nand
xd7n r7n VDD d7n VDD VSS combiner_nand
xd8n r8n VDD d8n VDD VSS combiner_nand
xd9n r9n VDD d9n VDD VSS combiner_nand
xd10n r10n VDD d10n VDD VSS combiner_nand
xd11n r11n VDD d11n VDD VSS combiner_nand
xd12n r12n VDD d12n VDD VSS combiner_nand
xd13n r13n VDD d13n VDD VSS combiner_nand
xd14n r14n VDD d14n VDD VSS combiner_nand
xd15n r15n VDD d15n VDD VSS combiner_nand
xd17p r17p VDD d17p VDD VSS combiner_nand
xd17n r17n VDD d17n VDD VSS combiner_nand

.ends combiner
