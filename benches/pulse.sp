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
* after the shortest TRIG. Both waves repeat once a PRF period. With rise=1 the P side rises on
* the launch wave, with rise=0 it falls, so that the taps alternate as along the line.
.subckt tap_edges TP TN at=0 rise=1
vp  sp 0 pulse({vdd*(1-rise)} {vdd*rise} {at} 30p 30p {hold} {period})
rp  sp TP 2k
cwp TP 0 2f
vn  sn 0 pulse({vdd*rise} {vdd*(1-rise)} {at} 30p 30p {hold} {period})
rn  sn TN 2k
cwn TN 0 2f
.ends tap_edges

xt0  t0p t0n tap_edges at={launch+0*td} rise=1
xt1  t1p t1n tap_edges at={launch+1*td} rise=0
xt2  t2p t2n tap_edges at={launch+2*td} rise=1
xt3  t3p t3n tap_edges at={launch+3*td} rise=0
xt4  t4p t4n tap_edges at={launch+4*td} rise=1
xt5  t5p t5n tap_edges at={launch+5*td} rise=0
xt6  t6p t6n tap_edges at={launch+6*td} rise=1
xt7  t7p t7n tap_edges at={launch+7*td} rise=0
xt8  t8p t8n tap_edges at={launch+8*td} rise=1
xt9  t9p t9n tap_edges at={launch+9*td} rise=0
xt10 t10p t10n tap_edges at={launch+10*td} rise=1
xt11 t11p t11n tap_edges at={launch+11*td} rise=0
xt12 t12p t12n tap_edges at={launch+12*td} rise=1
xt13 t13p t13n tap_edges at={launch+13*td} rise=0
xt14 t14p t14n tap_edges at={launch+14*td} rise=1
xt15 t15p t15n tap_edges at={launch+15*td} rise=0
xt16 t16p t16n tap_edges at={launch+16*td} rise=1
xt17 t17p t17n tap_edges at={launch+17*td} rise=0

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
.save v(load) v(t1p) v(t2p) v(t3p) v(t4p) v(t5p) v(t6p) v(t7p) v(t8p) v(t9p) v(t10p) v(t11p)
+ v(t12p) v(t13p) v(t14p) v(t15p) v(t16p) v(pulse1) v(pulse2) v(pulse3) v(pulse4) v(pulse5)
+ v(pulse6) v(pulse7) v(pulse8) i(vdd) i(vdrv) v(vbd) v(xdrv.xleg1.gate) v(xdrv.xleg2.gate)
+ v(xdrv.xleg3.gate) v(xdrv.xleg4.gate) v(xdrv.xleg5.gate) v(xdrv.xleg6.gate) v(xdrv.xleg7.gate)
+ v(xdrv.xleg8.gate) i(vbias) v(en) v(rfout) v(xdrv.drains) v(xdrv.xleg1.tail) v(xdrv.xleg2.tail)
+ v(xdrv.xleg3.tail) v(xdrv.xleg4.tail) v(xdrv.xleg5.tail) v(xdrv.xleg6.tail) v(xdrv.xleg7.tail)
+ v(xdrv.xleg8.tail)
* The largest step does not divide the stop time: in ngbehavior hsa, 1 ps steps ending exactly
* on the stop time leave a last step of 1e-24 s and abort the run. A 3.1 ps step moved the spread
* by 2 fs and the centroid by 5 ppm against 0.9 ps at tt, at less than a third of the time.
.tran 1p 72n 0 3.1p

.control
set wr_singlescale
run
wrdata pulse.txt v(load) v(t1p) v(t2p) v(t3p) v(t4p) v(t5p) v(t6p) v(t7p) v(t8p) v(t9p) v(t10p)
+ v(t11p) v(t12p) v(t13p) v(t14p) v(t15p) v(t16p) v(pulse1) v(pulse2) v(pulse3) v(pulse4)
+ v(pulse5) v(pulse6) v(pulse7) v(pulse8) i(vdd) i(vdrv) v(vbd) v(xdrv.xleg1.gate)
+ v(xdrv.xleg2.gate) v(xdrv.xleg3.gate) v(xdrv.xleg4.gate) v(xdrv.xleg5.gate) v(xdrv.xleg6.gate)
+ v(xdrv.xleg7.gate) v(xdrv.xleg8.gate) i(vbias) v(en) v(rfout) v(xdrv.drains) v(xdrv.xleg1.tail)
+ v(xdrv.xleg2.tail) v(xdrv.xleg3.tail) v(xdrv.xleg4.tail) v(xdrv.xleg5.tail) v(xdrv.xleg6.tail)
+ v(xdrv.xleg7.tail) v(xdrv.xleg8.tail)
quit
.endc

.end
