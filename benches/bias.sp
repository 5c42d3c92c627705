* bias.sp  bias rails over PRF-rate enable windows

* ==============================================================================
* bias.sp  bias rails over PRF-rate enable windows
* ==============================================================================
.include "spice/stage_array.spice"
.include "spice/stage_array_wires.spice"
.option reltol=1e-4 vntol=1e-9 abstol=1e-14 klu

* ring mode until ring_end, then one window per PRF period
.param ring_end=50n period=60n window=15n edge=100p count=34
.param lead=5n
.param last_launch={ring_end+count*period-window+lead}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vref  0 {vdd}
iref  vref  iref 20u
rref  vref  iref 10meg

ven   enx   0 pulse({vdd} 0 {ring_end} {edge} {edge} {period-window-edge} {period})
ren   enx   en 1k

vch0  ch0x  0 {vdd}
vch1  ch1x  0 0
vrg0  rg0x  0 {vdd}
vrg1  rg1x  0 0
rch0  ch0x  ch0 1k
rch1  ch1x  ch1 1k
rrg0  rg0x  rg0 1k
rrg1  rg1x  rg1 1k

* mid code 64
vcl   clx   0 0
vch   chx   0 {vdd}
rcl   clx   cl 1k
rch   chx   chi 1k

* ------------------------------------------------------------------------------
* Bias and its load, the idle array
* ------------------------------------------------------------------------------
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vdd 0 bias

vlp   lpx   0 0
vln   lnx   0 {vdd}
rlp   lpx   lip 1k
rln   lnx   lin 1k
rn0p  n0p   0   10k
rn0n  n0n   vdd 10k
vroe  roex  0 0
vrob  robx  0 {vdd}
rroe  roex  ring_oe 1k
rrob  robx  ring_oeb 1k

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn cl cl cl cl cl cl chi vdd 0 stage_array_wired

* driver sink gates are not known yet, so VBD carries only its own decoupling

* sample times, read back in the control section
vrs   ring_sample   0 {ring_end-1n}
vls   launch_sample 0 {last_launch}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vbn) v(vbp) v(vbd) v(en) v(ring_sample) v(launch_sample)
.tran 100p {last_launch+1n} 0 1n

.control
set noaskquit
run
let t_ring = v(ring_sample)[0]
let t_launch = v(launch_sample)[0]
meas tran vbn_ring find v(vbn) at=$&t_ring
meas tran vbp_ring find v(vbp) at=$&t_ring
meas tran vbd_ring find v(vbd) at=$&t_ring
meas tran vbn_last find v(vbn) at=$&t_launch
meas tran vbp_last find v(vbp) at=$&t_launch
meas tran vbd_last find v(vbd) at=$&t_launch
let vbn_shift_uv = abs(vbn_last - vbn_ring)*1e6
let vbp_shift_uv = abs(vbp_last - vbp_ring)*1e6
let vbd_shift_uv = abs(vbd_last - vbd_ring)*1e6
echo "vbn_shift_uv = $&vbn_shift_uv"
echo "vbp_shift_uv = $&vbp_shift_uv"
echo "vbd_shift_uv = $&vbd_shift_uv"
.endc

.end
