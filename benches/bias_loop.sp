* bias_loop.sp  loop gain of the line rail regulators

* ==============================================================================
* bias_loop.sp  loop gain of the line rail regulators
* ==============================================================================
.include "spice/stage_array.spice"
.include "spice/stage_array_wires.spice"
.option klu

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

* A small-signal current into each reference node drives the regulator as a
* unity-gain follower. The loop gain is T/(1-T), where T is the rail over its
* reference, because sense and reference gates enter the pair alike.
iinjn 0 xbias.vbnr dc 0 ac 0
iinjp 0 xbias.vbpr dc 0 ac 0

* Charge kicks of about the launch wave's size (60 fC on VBN, 40 fC on VBP) for the
* transient. A two-pole loop with 60 degrees of margin recovers from a kick with an
* undershoot of 8.8% of its height, so more than that counts as ringing.
ikickn 0 vbn pulse(0 30u 20n 100p 100p 2n 1)
ikickp vbp 0 pulse(0 20u 320n 100p 100p 2n 1)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set noaskquit
op
let vbn_offset_mv = (v(vbn)-v(xbias.vbnr))*1e3
let vbp_offset_mv = (v(vbp)-v(xbias.vbpr))*1e3
echo "vbn_offset_mv = $&vbn_offset_mv"
echo "vbp_offset_mv = $&vbp_offset_mv"

alter iinjn acmag=1u
ac dec 40 1k 10g
let loop_n = (v(vbn)/v(xbias.vbnr))/(1-v(vbn)/v(xbias.vbnr))
let loop_n_db = db(loop_n)
let loop_n_deg = 180/pi*cph(loop_n)
meas ac ugf_vbn when loop_n_db=0
meas ac phase_vbn find loop_n_deg at=ugf_vbn
meas ac gain_vbn find loop_n_db at=1e3
let pm_vbn_deg = 180+phase_vbn
let ugf_vbn_mhz = ugf_vbn/1e6
echo "pm_vbn_deg = $&pm_vbn_deg"
echo "ugf_vbn_mhz = $&ugf_vbn_mhz"
echo "gain_vbn_db = $&gain_vbn"

alter iinjn acmag=0
alter iinjp acmag=1u
ac dec 40 1k 10g
let loop_p = (v(vbp)/v(xbias.vbpr))/(1-v(vbp)/v(xbias.vbpr))
let loop_p_db = db(loop_p)
let loop_p_deg = 180/pi*cph(loop_p)
meas ac ugf_vbp when loop_p_db=0
meas ac phase_vbp find loop_p_deg at=ugf_vbp
meas ac gain_vbp find loop_p_db at=1e3

let pm_vbp_deg = 180+phase_vbp
let ugf_vbp_mhz = ugf_vbp/1e6
echo "pm_vbp_deg = $&pm_vbp_deg"
echo "ugf_vbp_mhz = $&ugf_vbp_mhz"
echo "gain_vbp_db = $&gain_vbp"

tran 0.5n 620n 0 0.5n
meas tran vbn_base avg v(vbn) from=10n to=20n
meas tran vbn_peak max v(vbn) from=20n to=300n
meas tran vbn_dip min v(vbn) from=20n to=300n
meas tran vbp_base avg v(vbp) from=310n to=320n
meas tran vbp_peak min v(vbp) from=320n to=600n
meas tran vbp_dip max v(vbp) from=320n to=600n
let vbn_kick_mv = (vbn_peak-vbn_base)*1e3
let vbp_kick_mv = (vbp_base-vbp_peak)*1e3
let vbn_ring_pct = max(0, 100*(vbn_base-vbn_dip)/(vbn_peak-vbn_base))
let vbp_ring_pct = max(0, 100*(vbp_dip-vbp_base)/(vbp_base-vbp_peak))
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "vbn_ring_pct = $&vbn_ring_pct"
echo "vbp_ring_pct = $&vbp_ring_pct"
.endc

.end
