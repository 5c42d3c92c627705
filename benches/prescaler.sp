prescaler divide ratio
* ==============================================================================
* prescaler.sp  divide ratio of the TSPC prescaler
* ==============================================================================
* The ring frequency fin is set by the row's at list.

vdd vdd 0 {vdd}

* ring tap driver
vclk src 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fin - 50p} {1/fin})
rsrc src gate 1k
xd1p mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n mid gate 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p in  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2n in  mid  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwin in 0 5f

* prescaler
xdut in out vdd 0 prescaler

* counter input
cwout out 0 15f
xlp load out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln load out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* A 20 ps step is enough here, because the ratio is an integer and a miss is
* a whole input period. The output is timed from its second crossing, so any
* state that the operating point leaves is allowed.
.tran 1p {70/fin} 0 20p

.meas tran tin   trig v(in)  val={vdd/2} rise=10  targ v(in)  val={vdd/2} rise=42
.meas tran tout  trig v(out) val={vdd/2} cross=2 targ v(out) val={vdd/2} cross=4
.meas tran ratio param='32*tout/tin'

.save v(in) v(out)
.end
