* ==============================================================================
* line_loads.cir  taps, combiner, driver leg inputs and prescaler of the line benches
* ==============================================================================
* Every line bench loads its taps as the top level does: tap wire, the combiner, its pulse
* wires into the driver legs' gates, and RING into the prescaler.

* ------------------------------------------------------------------ driver leg inputs
* Load of one pad driver leg on PULSEj and on VBD. Drains sit on the rails, because only the
* gates load the combiner and the bias cell here.
.subckt leg_input IN VBD VDD VSS
xpf1 VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xnf1 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xps1 VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xns1 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnst VSS VBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5  ad=0.464 as=0.464 pd=3.78  ps=3.78
xcs  VSS VBD VSS VSS sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
.ends leg_input

* ------------------------------------------------------------------ combiner and its loads
xcomb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 pulse7 pulse8 last ring vdd 0 combiner

* tap wire to the combiner, as in the top level
cwt0p  t0p  0 2f
cwt0n  t0n  0 2f
cwt1p  t1p  0 2f
cwt1n  t1n  0 2f
cwt2p  t2p  0 2f
cwt2n  t2n  0 2f
cwt3p  t3p  0 2f
cwt3n  t3n  0 2f
cwt4p  t4p  0 2f
cwt4n  t4n  0 2f
cwt5p  t5p  0 2f
cwt5n  t5n  0 2f
cwt6p  t6p  0 2f
cwt6n  t6n  0 2f
cwt7p  t7p  0 2f
cwt7n  t7n  0 2f
cwt8p  t8p  0 2f
cwt8n  t8n  0 2f
cwt9p  t9p  0 2f
cwt9n  t9n  0 2f
cwt10p t10p 0 2f
cwt10n t10n 0 2f
cwt11p t11p 0 2f
cwt11n t11n 0 2f
cwt12p t12p 0 2f
cwt12n t12n 0 2f
cwt13p t13p 0 2f
cwt13n t13n 0 2f
cwt14p t14p 0 2f
cwt14n t14n 0 2f
cwt15p t15p 0 2f
cwt15n t15n 0 2f
cwt16p t16p 0 2f
cwt16n t16n 0 2f
cwt17p t17p 0 2f
cwt17n t17n 0 2f

* pulse wires into the driver legs, RING into the prescaler
cwp1 pulse1 0 6f
cwp2 pulse2 0 6f
cwp3 pulse3 0 6f
cwp4 pulse4 0 6f
cwp5 pulse5 0 6f
cwp6 pulse6 0 6f
cwp7 pulse7 0 6f
cwp8 pulse8 0 6f
xleg1 pulse1 vbd vdd 0 leg_input
xleg2 pulse2 vbd vdd 0 leg_input
xleg3 pulse3 vbd vdd 0 leg_input
xleg4 pulse4 vbd vdd 0 leg_input
xleg5 pulse5 vbd vdd 0 leg_input
xleg6 pulse6 vbd vdd 0 leg_input
xleg7 pulse7 vbd vdd 0 leg_input
xleg8 pulse8 vbd vdd 0 leg_input
cwlast last 0 5f
cwring ring 0 5f
xpre ring ring_div vdd 0 prescaler
cwdiv ring_div 0 5f
