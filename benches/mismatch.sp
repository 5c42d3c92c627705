* mismatch.sp  mid-line stage delay of the array with device mismatch

* ==============================================================================
* mismatch.sp  mid-line stage delay of the array
* ==============================================================================
.include "spice/stage_array.spice"
.param mc_mm_switch=1
.option klu

* CH=1, RANGE=1, code 64
.param half=1.6n edge=50p

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vref  0 {vdd}
iref  vref  iref 20u
rref  vref  iref 10meg

ven   enx   0 {vdd}
ren   enx   en 1k
vch0  ch0x  0 {vdd}
vch1  ch1x  0 0
vrg0  rg0x  0 {vdd}
vrg1  rg1x  0 0
rch0  ch0x  ch0 1k
rch1  ch1x  ch1 1k
rrg0  rg0x  rg0 1k
rrg1  rg1x  rg1 1k

vcl   clx   0 0
vch   chx   0 {vdd}
rcl   clx   cl 1k
rch   chx   chi 1k

* pulse mode: R off, line driven at N0 as the mux pass gates would
vroe  roex  0 0
vrob  robx  0 {vdd}
rroe  roex  ring_oe 1k
rrob  robx  ring_oeb 1k

vlp   lpx   0 0
vln   lnx   0 {vdd}
rlp   lpx   lip 1k
rln   lnx   lin 1k

* ------------------------------------------------------------------------------
* Line input
* ------------------------------------------------------------------------------
* The first launch only settles the floating bottom plates of the off bits.
vinp  inpx  0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd} {0.1n+half} {vdd} {0.1n+half+edge} 0
+                 {0.1n+2*half} 0 {0.1n+2*half+edge} {vdd})
vinn  innx  0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 {0.1n+half} 0 {0.1n+half+edge} {vdd}
+                 {0.1n+2*half} {vdd} {0.1n+2*half+edge} 0)
rinp  inpx  n0p 500
rinn  innx  n0n 500

* ------------------------------------------------------------------------------
* Bias and array
* ------------------------------------------------------------------------------
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vdd 0 bias

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn cl cl cl cl cl cl chi vdd 0 stage_array

* tap receivers on every tap, as the combiner presents them
.subckt receiver tap vdd vss
xn1 mid tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends receiver

xr0p  t0p  vdd 0 receiver
xr0n  t0n  vdd 0 receiver
xr1p  t1p  vdd 0 receiver
xr1n  t1n  vdd 0 receiver
xr2p  t2p  vdd 0 receiver
xr2n  t2n  vdd 0 receiver
xr3p  t3p  vdd 0 receiver
xr3n  t3n  vdd 0 receiver
xr4p  t4p  vdd 0 receiver
xr4n  t4n  vdd 0 receiver
xr5p  t5p  vdd 0 receiver
xr5n  t5n  vdd 0 receiver
xr6p  t6p  vdd 0 receiver
xr6n  t6n  vdd 0 receiver
xr7p  t7p  vdd 0 receiver
xr7n  t7n  vdd 0 receiver
xr8p  t8p  vdd 0 receiver
xr8n  t8n  vdd 0 receiver
xr9p  t9p  vdd 0 receiver
xr9n  t9n  vdd 0 receiver
xr10p t10p vdd 0 receiver
xr10n t10n vdd 0 receiver
xr11p t11p vdd 0 receiver
xr11n t11n vdd 0 receiver
xr12p t12p vdd 0 receiver
xr12n t12n vdd 0 receiver
xr13p t13p vdd 0 receiver
xr13n t13n vdd 0 receiver
xr14p t14p vdd 0 receiver
xr14n t14n vdd 0 receiver
xr15p t15p vdd 0 receiver
xr15n t15n vdd 0 receiver
xr16p t16p vdd 0 receiver
xr16n t16n vdd 0 receiver
xr17p t17p vdd 0 receiver
xr17n t17n vdd 0 receiver

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* T8 drives N9 from N8. Its delay is taken on the reset and the second launch,
* both sides, and the mean over T1 to T8 is printed beside it.
.tran 1p {0.1n+2*half+1.8n} 0 5p

.control
set noaskquit
run
let half_vdd = v(vdd)[0]/2
meas tran ap8  when v(xarray.n8p)=$&half_vdd cross=2
meas tran ap9  when v(xarray.n9p)=$&half_vdd cross=2
meas tran bp8  when v(xarray.n8p)=$&half_vdd cross=3
meas tran bp9  when v(xarray.n9p)=$&half_vdd cross=3
meas tran an8  when v(xarray.n8n)=$&half_vdd cross=2
meas tran an9  when v(xarray.n9n)=$&half_vdd cross=2
meas tran bn8  when v(xarray.n8n)=$&half_vdd cross=3
meas tran bn9  when v(xarray.n9n)=$&half_vdd cross=3
meas tran ap1  when v(xarray.n1p)=$&half_vdd cross=2
meas tran bp1  when v(xarray.n1p)=$&half_vdd cross=3
meas tran an1  when v(xarray.n1n)=$&half_vdd cross=2
meas tran bn1  when v(xarray.n1n)=$&half_vdd cross=3
let stage_delay_ps = ((ap9-ap8)+(bp9-bp8)+(an9-an8)+(bn9-bn8))/4*1e12
let line_mean_ps = ((ap9-ap1)+(bp9-bp1)+(an9-an1)+(bn9-bn1))/32*1e12
let stage_over_line = stage_delay_ps/line_mean_ps
echo "stage_delay_ps = $&stage_delay_ps"
echo "line_mean_ps = $&line_mean_ps"
echo "stage_over_line = $&stage_over_line"
.endc

.end
