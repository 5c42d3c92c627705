pulse: combiner and pad driver on 4.05 GHz tap edges
* ==============================================================================
* pulse.sp  combiner and pad driver bench with the pad fixture
* ==============================================================================

.param td     = 123.5p
.param launch = {1n-15p}
.param hold   = 5n
.param period = 60n

* ------------------------------------------------------------------ supplies
vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdrv}
vbias vddb  0 {vdd}

* ------------------------------------------------------------------ tap edges
* Each tap side is a 30 ps edge through 2 kohm, about a tap buffer's output, with 2 fF of tap
* wire. The launch wave leaves tap k at 1 ns + k*td and the reset wave follows 5 ns later,
* after the shortest TRIG. Both waves repeat once a PRF period.
vt0p s0p 0 pulse(0 {vdd} {launch+0*td} 30p 30p {hold} {period})
rt0p s0p t0p 2k
cwt0p t0p 0 2f
vt0n s0n 0 pulse({vdd} 0 {launch+0*td} 30p 30p {hold} {period})
rt0n s0n t0n 2k
cwt0n t0n 0 2f
vt1p s1p 0 pulse({vdd} 0 {launch+1*td} 30p 30p {hold} {period})
rt1p s1p t1p 2k
cwt1p t1p 0 2f
vt1n s1n 0 pulse(0 {vdd} {launch+1*td} 30p 30p {hold} {period})
rt1n s1n t1n 2k
cwt1n t1n 0 2f
vt2p s2p 0 pulse(0 {vdd} {launch+2*td} 30p 30p {hold} {period})
rt2p s2p t2p 2k
cwt2p t2p 0 2f
vt2n s2n 0 pulse({vdd} 0 {launch+2*td} 30p 30p {hold} {period})
rt2n s2n t2n 2k
cwt2n t2n 0 2f
vt3p s3p 0 pulse({vdd} 0 {launch+3*td} 30p 30p {hold} {period})
rt3p s3p t3p 2k
cwt3p t3p 0 2f
vt3n s3n 0 pulse(0 {vdd} {launch+3*td} 30p 30p {hold} {period})
rt3n s3n t3n 2k
cwt3n t3n 0 2f
vt4p s4p 0 pulse(0 {vdd} {launch+4*td} 30p 30p {hold} {period})
rt4p s4p t4p 2k
cwt4p t4p 0 2f
vt4n s4n 0 pulse({vdd} 0 {launch+4*td} 30p 30p {hold} {period})
rt4n s4n t4n 2k
cwt4n t4n 0 2f
vt5p s5p 0 pulse({vdd} 0 {launch+5*td} 30p 30p {hold} {period})
rt5p s5p t5p 2k
cwt5p t5p 0 2f
vt5n s5n 0 pulse(0 {vdd} {launch+5*td} 30p 30p {hold} {period})
rt5n s5n t5n 2k
cwt5n t5n 0 2f
vt6p s6p 0 pulse(0 {vdd} {launch+6*td} 30p 30p {hold} {period})
rt6p s6p t6p 2k
cwt6p t6p 0 2f
vt6n s6n 0 pulse({vdd} 0 {launch+6*td} 30p 30p {hold} {period})
rt6n s6n t6n 2k
cwt6n t6n 0 2f
vt7p s7p 0 pulse({vdd} 0 {launch+7*td} 30p 30p {hold} {period})
rt7p s7p t7p 2k
cwt7p t7p 0 2f
vt7n s7n 0 pulse(0 {vdd} {launch+7*td} 30p 30p {hold} {period})
rt7n s7n t7n 2k
cwt7n t7n 0 2f
vt8p s8p 0 pulse(0 {vdd} {launch+8*td} 30p 30p {hold} {period})
rt8p s8p t8p 2k
cwt8p t8p 0 2f
vt8n s8n 0 pulse({vdd} 0 {launch+8*td} 30p 30p {hold} {period})
rt8n s8n t8n 2k
cwt8n t8n 0 2f
vt9p s9p 0 pulse({vdd} 0 {launch+9*td} 30p 30p {hold} {period})
rt9p s9p t9p 2k
cwt9p t9p 0 2f
vt9n s9n 0 pulse(0 {vdd} {launch+9*td} 30p 30p {hold} {period})
rt9n s9n t9n 2k
cwt9n t9n 0 2f
vt10p s10p 0 pulse(0 {vdd} {launch+10*td} 30p 30p {hold} {period})
rt10p s10p t10p 2k
cwt10p t10p 0 2f
vt10n s10n 0 pulse({vdd} 0 {launch+10*td} 30p 30p {hold} {period})
rt10n s10n t10n 2k
cwt10n t10n 0 2f
vt11p s11p 0 pulse({vdd} 0 {launch+11*td} 30p 30p {hold} {period})
rt11p s11p t11p 2k
cwt11p t11p 0 2f
vt11n s11n 0 pulse(0 {vdd} {launch+11*td} 30p 30p {hold} {period})
rt11n s11n t11n 2k
cwt11n t11n 0 2f
vt12p s12p 0 pulse(0 {vdd} {launch+12*td} 30p 30p {hold} {period})
rt12p s12p t12p 2k
cwt12p t12p 0 2f
vt12n s12n 0 pulse({vdd} 0 {launch+12*td} 30p 30p {hold} {period})
rt12n s12n t12n 2k
cwt12n t12n 0 2f
vt13p s13p 0 pulse({vdd} 0 {launch+13*td} 30p 30p {hold} {period})
rt13p s13p t13p 2k
cwt13p t13p 0 2f
vt13n s13n 0 pulse(0 {vdd} {launch+13*td} 30p 30p {hold} {period})
rt13n s13n t13n 2k
cwt13n t13n 0 2f
vt14p s14p 0 pulse(0 {vdd} {launch+14*td} 30p 30p {hold} {period})
rt14p s14p t14p 2k
cwt14p t14p 0 2f
vt14n s14n 0 pulse({vdd} 0 {launch+14*td} 30p 30p {hold} {period})
rt14n s14n t14n 2k
cwt14n t14n 0 2f
vt15p s15p 0 pulse({vdd} 0 {launch+15*td} 30p 30p {hold} {period})
rt15p s15p t15p 2k
cwt15p t15p 0 2f
vt15n s15n 0 pulse(0 {vdd} {launch+15*td} 30p 30p {hold} {period})
rt15n s15n t15n 2k
cwt15n t15n 0 2f
vt16p s16p 0 pulse(0 {vdd} {launch+16*td} 30p 30p {hold} {period})
rt16p s16p t16p 2k
cwt16p t16p 0 2f
vt16n s16n 0 pulse({vdd} 0 {launch+16*td} 30p 30p {hold} {period})
rt16n s16n t16n 2k
cwt16n t16n 0 2f
vt17p s17p 0 pulse({vdd} 0 {launch+17*td} 30p 30p {hold} {period})
rt17p s17p t17p 2k
cwt17p t17p 0 2f
vt17n s17n 0 pulse(0 {vdd} {launch+17*td} 30p 30p {hold} {period})
rt17n s17n t17n 2k
cwt17n t17n 0 2f

* ------------------------------------------------------------------ driver bias
* The bias cell makes VBD as in the whole circuit, on its own supply so that its current can be
* read apart. CH and RANGE are those of 4.05 GHz at tt (CH 1, RANGE 2).
iref  vddb  iref  20u
rref  vddb  iref  10meg
vch0  ch0x  0     {vdd}
vch1  ch1x  0     0
vrg0  rg0x  0     0
vrg1  rg1x  0     {vdd}
rch0  ch0x  ch0   1k
rch1  ch1x  ch1   1k
rrg0  rg0x  rg0   1k
rrg1  rg1x  rg1   1k

* EN as the control block drives it: up 0.27 ns after TRIG, 0.7 ns ahead of the launch and
* about 1 ns ahead of tap 0, and down 0.33 ns after the reset wave leaves tap 17. EN is high
* at the operating point, as after calibration, so the first window holds a regulated VBD and
* the second one, a PRF period later, fires on VBD held through the idle time.
.param en_off = {launch+hold+17*td+0.35n}
.param en_on  = {period+launch-1n}
ven   enx   0     pwl(0 {vdd} {en_off} {vdd} {en_off+100p} 0 {en_on} 0 {en_on+100p} {vdd}
+                     {period+en_off} {vdd} {period+en_off+100p} 0)
ren   enx   en    1k
cen   en    0     10f

xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vddb 0 bias

* ------------------------------------------------------------------ device under test
xcomb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 pulse7 pulse8 last ring vdd 0 combiner
xdrv pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 pulse7 pulse8 vbd rfout vdrv 0 driver

* ------------------------------------------------------------------ wire and next-stage loads
cwp1 pulse1 0 6f
cwp2 pulse2 0 6f
cwp3 pulse3 0 6f
cwp4 pulse4 0 6f
cwp5 pulse5 0 6f
cwp6 pulse6 0 6f
cwp7 pulse7 0 6f
cwp8 pulse8 0 6f
* LAST into a control gate, RING into the prescaler's first clock input
cwlast last 0 5f
xplast last_b last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnlast last_b last 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwring ring 0 15f

* ------------------------------------------------------------------ pad fixture
cpad rfout 0 0.3p
lbond rfout bond 1n
rbond bond load 1.27
rload load vdrv 50

* ------------------------------------------------------------------ run
* The largest step does not divide the stop time: in ngbehavior hsa, 1 ps steps ending exactly
* on the stop time leave a last step of 1e-24 s and abort the run.
.tran 1p 72n 0 0.9p

.control
set wr_singlescale
run
wrdata pulse.txt v(load) v(t1p) v(t2p) v(t3p) v(t4p) v(t5p) v(t6p) v(t7p) v(t8p) v(t9p) v(t10p)
+ v(t11p) v(t12p) v(t13p) v(t14p) v(t15p) v(t16p) v(pulse1) v(pulse2) v(pulse3) v(pulse4)
+ v(pulse5) v(pulse6) v(pulse7) v(pulse8) i(vdd) i(vdrv) v(vbd) v(xdrv.xleg1.gate)
+ v(xdrv.xleg2.gate) v(xdrv.xleg3.gate) v(xdrv.xleg4.gate) v(xdrv.xleg5.gate) v(xdrv.xleg6.gate)
+ v(xdrv.xleg7.gate) v(xdrv.xleg8.gate) i(vbias) v(en)
quit
.endc

.end
