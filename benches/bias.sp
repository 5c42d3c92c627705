* bias.sp  line rails in ring mode and over uneven PRF launches

* ==============================================================================
* bias.sp  line rails in ring mode and over uneven PRF launches
* ==============================================================================
.include "spice/stage_array.spice"
.include "spice/stage_array_wires.spice"

* Against reltol 1e-4 and a 5 ps step at tt, reltol 1e-3 and a 500 ps step moved
* the held rails by at most 2 uV and the kick by 3%, for a sixth of the CPU time.
.option reltol=1e-3 klu

* CH=1, RANGE=1, code 64. One wave and its reset, the ring closed until
* ring_end, then launches spaced 60, 60, 40 and 90 ns, each in its own window.
.param half=1.6n edge=50p gap=0.2n
.param close={0.1n+half+2.9n}
.param ring_end=110n first=20n lead=5n trig=5n window=15n
.param launch1={ring_end+first}
.param launch2={launch1+60n}
.param launch3={launch2+60n}
.param launch4={launch3+40n}
.param launch5={launch4+90n}
.param tmax=500p

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The bias cell has its own supply source, so that its current can be read.
vdd   vdd   0 {vdd}
vddb  vddb  0 {vdd}
vref  vref  0 {vdd}
iref  vref  iref 20u
rref  vref  iref 10meg

* EN is high through ring mode, then for each window
venc  enc   0   pwl(0 {vdd} {ring_end} {vdd} {ring_end+edge} 0)
venw  enx   enc pwl(0 0
+ {launch1-lead} 0 {launch1-lead+edge} {vdd} {launch1-lead+window} {vdd} {launch1-lead+window+edge} 0
+ {launch2-lead} 0 {launch2-lead+edge} {vdd} {launch2-lead+window} {vdd} {launch2-lead+window+edge} 0
+ {launch3-lead} 0 {launch3-lead+edge} {vdd} {launch3-lead+window} {vdd} {launch3-lead+window+edge} 0
+ {launch4-lead} 0 {launch4-lead+edge} {vdd} {launch4-lead+window} {vdd} {launch4-lead+window+edge} 0
+ {launch5-lead} 0 {launch5-lead+edge} {vdd} {launch5-lead+window} {vdd} {launch5-lead+window+edge} 0)
ren   enx   en  1k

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

* ------------------------------------------------------------------------------
* Line input and ring closure
* ------------------------------------------------------------------------------
* The pass gate from D opens again after the return stage is off, as at ring exit.
vlaunchs lnchs 0     pwl(0 0 0.1n 0 {0.1n+edge} {vdd} {0.1n+half} {vdd} {0.1n+half+edge} 0)
vlaunchw lnchx lnchs pwl(0 0
+ {launch1} 0 {launch1+edge} {vdd} {launch1+trig} {vdd} {launch1+trig+edge} 0
+ {launch2} 0 {launch2+edge} {vdd} {launch2+trig} {vdd} {launch2+trig+edge} 0
+ {launch3} 0 {launch3+edge} {vdd} {launch3+trig} {vdd} {launch3+trig+edge} 0
+ {launch4} 0 {launch4+edge} {vdd} {launch4+trig} {vdd} {launch4+trig+edge} 0
+ {launch5} 0 {launch5+edge} {vdd})
rlaunch  lnchx launch 200
vpassd   passx 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0
+                    {ring_end+gap} 0 {ring_end+gap+edge} {vdd})
rpassd   passx pass_d 200
vpassdp  passpx 0 0
rpassdp  passpx pass_dp 200
vroe     roex  0 pwl(0 0 {close+gap} 0 {close+gap+edge} {vdd} {ring_end} {vdd} {ring_end+edge} 0)
rroe     roex  ring_oe 200
vrob     robx  0 pwl(0 {vdd} {close+gap} {vdd} {close+gap+edge} 0 {ring_end} 0 {ring_end+edge} {vdd})
rrob     robx  ring_oeb 200

xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
cwlip lip 0 5f
cwlin lin 0 5f

* ------------------------------------------------------------------------------
* Bias, array and combiner
* ------------------------------------------------------------------------------
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vddb 0 bias

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn cl cl cl cl cl cl chi vdd 0 stage_array_wired

* taps and their loads as at the top level, driver leg gates on VBD included
.include benches/line_loads.cir

* times read back in the control section
vtr   time_ring 0 {ring_end}
vt1   time_l1   0 {launch1}
vt2   time_l2   0 {launch2}
vt3   time_l3   0 {launch3}
vt4   time_l4   0 {launch4}
vt5   time_l5   0 {launch5}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vbn) v(vbp) v(vdd) i(vddb) i(vref) v(t8p) v(t1p) v(t16p)
+ v(time_ring) v(time_l1) v(time_l2) v(time_l3) v(time_l4) v(time_l5)
.tran 100p {launch5+0.5n} 0 {tmax}

.control
set noaskquit
run
let vhalf = v(vdd)[0]/2
let t_ring = v(time_ring)[0]

* settled ring mode, two halves of two whole periods each, ending in the last period
let ring_p = t_ring-30n
meas tran ring_p0 when v(t8p)=$&vhalf rise=1 td=$&ring_p
meas tran ring_p1 when v(t8p)=$&vhalf rise=2 td=$&ring_p
let ring_a = t_ring-5.1*(ring_p1-ring_p0)
meas tran ring_t0 when v(t8p)=$&vhalf rise=1 td=$&ring_a
meas tran ring_t1 when v(t8p)=$&vhalf rise=3 td=$&ring_a
meas tran ring_t2 when v(t8p)=$&vhalf rise=5 td=$&ring_a
meas tran vbn_ring1 avg v(vbn) from=$&ring_t0 to=$&ring_t1
meas tran vbn_ring2 avg v(vbn) from=$&ring_t1 to=$&ring_t2
meas tran vbp_ring1 avg v(vbp) from=$&ring_t0 to=$&ring_t1
meas tran vbp_ring2 avg v(vbp) from=$&ring_t1 to=$&ring_t2
let vbn_ring = (vbn_ring1+vbn_ring2)/2
let vbp_ring = (vbp_ring1+vbp_ring2)/2
let ring_period_ns = (ring_t2-ring_t0)/4*1e9

* rails ahead of each launch, 2 ns averages
let t_l1 = v(time_l1)[0]
let t_l2 = v(time_l2)[0]
let t_l3 = v(time_l3)[0]
let t_l4 = v(time_l4)[0]
let t_l5 = v(time_l5)[0]
let a_l1 = t_l1-2n
let a_l2 = t_l2-2n
let a_l3 = t_l3-2n
let a_l4 = t_l4-2n
let a_l5 = t_l5-2n
let b_l3 = t_l3-4n
meas tran vbn_l1 avg v(vbn) from=$&a_l1 to=$&t_l1
meas tran vbn_l2 avg v(vbn) from=$&a_l2 to=$&t_l2
meas tran vbn_l3 avg v(vbn) from=$&a_l3 to=$&t_l3
meas tran vbn_l4 avg v(vbn) from=$&a_l4 to=$&t_l4
meas tran vbn_l5 avg v(vbn) from=$&a_l5 to=$&t_l5
meas tran vbp_l1 avg v(vbp) from=$&a_l1 to=$&t_l1
meas tran vbp_l2 avg v(vbp) from=$&a_l2 to=$&t_l2
meas tran vbp_l3 avg v(vbp) from=$&a_l3 to=$&t_l3
meas tran vbp_l4 avg v(vbp) from=$&a_l4 to=$&t_l4
meas tran vbp_l5 avg v(vbp) from=$&a_l5 to=$&t_l5
meas tran vbn_l3_early avg v(vbn) from=$&b_l3 to=$&a_l3
meas tran vbp_l3_early avg v(vbp) from=$&b_l3 to=$&a_l3

* the launch wave's own kick, from T1 to T16 of the third launch
meas tran kick_a when v(t1p)=$&vhalf cross=1 td=$&t_l3
meas tran kick_b when v(t16p)=$&vhalf cross=1 td=$&t_l3
meas tran vbn_top max v(vbn) from=$&kick_a to=$&kick_b
meas tran vbn_bot min v(vbn) from=$&kick_a to=$&kick_b
meas tran vbp_top max v(vbp) from=$&kick_a to=$&kick_b
meas tran vbp_bot min v(vbp) from=$&kick_a to=$&kick_b
let td_ppm = -0.35*(v(vbn)-vbn_l3)*1e6+4.75*(v(vbp)-vbp_l3)*1e6
meas tran td_top max td_ppm from=$&kick_a to=$&kick_b
meas tran td_bot min td_ppm from=$&kick_a to=$&kick_b

* bias cell current, ring mode and idle between windows
let idle_a = t_l3-20n
let idle_b = t_l3-10n
meas tran ivdd_ring avg i(vddb) from=$&ring_t0 to=$&ring_t2
meas tran iref_ring avg i(vref) from=$&ring_t0 to=$&ring_t2
meas tran ivdd_idle avg i(vddb) from=$&idle_a to=$&idle_b
meas tran iref_idle avg i(vref) from=$&idle_a to=$&idle_b

* figures
let vbn_shift_uv = abs(vbn_l3-vbn_ring)*1e6
let vbp_shift_uv = abs(vbp_l3-vbp_ring)*1e6
let vbn_ring_drift_uv = abs(vbn_ring2-vbn_ring1)*1e6
let vbp_ring_drift_uv = abs(vbp_ring2-vbp_ring1)*1e6
let vbn_prf_drift_uv = abs(vbn_l3-vbn_l2)*1e6
let vbp_prf_drift_uv = abs(vbp_l3-vbp_l2)*1e6
let vbn_launch_drift_uv = abs(vbn_l3-vbn_l3_early)*1e6
let vbp_launch_drift_uv = abs(vbp_l3-vbp_l3_early)*1e6
let vbn_l2_uv = (vbn_l2-vbn_ring)*1e6
let vbn_l3_uv = (vbn_l3-vbn_ring)*1e6
let vbn_l4_uv = (vbn_l4-vbn_ring)*1e6
let vbn_l5_uv = (vbn_l5-vbn_ring)*1e6
let vbp_l2_uv = (vbp_l2-vbp_ring)*1e6
let vbp_l3_uv = (vbp_l3-vbp_ring)*1e6
let vbp_l4_uv = (vbp_l4-vbp_ring)*1e6
let vbp_l5_uv = (vbp_l5-vbp_ring)*1e6
let vbn_spread_uv = (max(vbn_l2, max(vbn_l3, max(vbn_l4, vbn_l5))) - min(vbn_l2, min(vbn_l3, min(vbn_l4, vbn_l5))))*1e6
let vbp_spread_uv = (max(vbp_l2, max(vbp_l3, max(vbp_l4, vbp_l5))) - min(vbp_l2, min(vbp_l3, min(vbp_l4, vbp_l5))))*1e6
let td_l2_ppm = -0.35*vbn_l2_uv+4.75*vbp_l2_uv
let td_l3_ppm = -0.35*vbn_l3_uv+4.75*vbp_l3_uv
let td_l4_ppm = -0.35*vbn_l4_uv+4.75*vbp_l4_uv
let td_l5_ppm = -0.35*vbn_l5_uv+4.75*vbp_l5_uv
let td_spread_ppm = max(td_l2_ppm, max(td_l3_ppm, max(td_l4_ppm, td_l5_ppm))) - min(td_l2_ppm, min(td_l3_ppm, min(td_l4_ppm, td_l5_ppm)))
let vbn_kick_uv = max(vbn_top-vbn_l3, vbn_l3-vbn_bot)*1e6
let vbp_kick_uv = max(vbp_top-vbp_l3, vbp_l3-vbp_bot)*1e6
let kick_ppm = max(td_top, -td_bot)
let ibias_ring_ua = -(ivdd_ring+iref_ring)*1e6
let ibias_idle_ua = -(ivdd_idle+iref_idle)*1e6
echo "vbn_shift_uv = $&vbn_shift_uv"
echo "vbp_shift_uv = $&vbp_shift_uv"
echo "ring_period_ns = $&ring_period_ns"
echo "vbn_ring_drift_uv = $&vbn_ring_drift_uv"
echo "vbp_ring_drift_uv = $&vbp_ring_drift_uv"
echo "vbn_prf_drift_uv = $&vbn_prf_drift_uv"
echo "vbp_prf_drift_uv = $&vbp_prf_drift_uv"
echo "vbn_launch_drift_uv = $&vbn_launch_drift_uv"
echo "vbp_launch_drift_uv = $&vbp_launch_drift_uv"
echo "vbn_l2_uv = $&vbn_l2_uv"
echo "vbn_l3_uv = $&vbn_l3_uv"
echo "vbn_l4_uv = $&vbn_l4_uv"
echo "vbn_l5_uv = $&vbn_l5_uv"
echo "vbp_l2_uv = $&vbp_l2_uv"
echo "vbp_l3_uv = $&vbp_l3_uv"
echo "vbp_l4_uv = $&vbp_l4_uv"
echo "vbp_l5_uv = $&vbp_l5_uv"
echo "vbn_spread_uv = $&vbn_spread_uv"
echo "vbp_spread_uv = $&vbp_spread_uv"
echo "td_spread_ppm = $&td_spread_ppm"
echo "vbn_kick_uv = $&vbn_kick_uv"
echo "vbp_kick_uv = $&vbp_kick_uv"
echo "kick_ppm = $&kick_ppm"
echo "ibias_ring_ua = $&ibias_ring_ua"
echo "ibias_idle_ua = $&ibias_idle_ua"
.endc

.end
