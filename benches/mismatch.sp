* mismatch.sp  mid-line stage delay of the array with device mismatch

* ==============================================================================
* mismatch.sp  mid-line stage delay of the array
* ==============================================================================
.include "spice/stage_array.spice"
.include "spice/stage_array_wires.spice"
.param mc_mm_switch=1
.option klu

* CH=1, RANGE=1, code 64
.param half=1.6n edge=50p
.param close={0.1n+2*half+2.9n} gap=0.2n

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

* ------------------------------------------------------------------------------
* Line input and ring closure
* ------------------------------------------------------------------------------
* LAUNCH rises, falls and rises again. The first wave only settles the floating bottom plates
* of the off bits. Once the third wave has left the line, the pass gate from D opens and R is
* enabled, as at ring entry, so R launches a fourth wave into N0 that makes one lap of all
* 18 hops.
vlaunch lnchx 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd} {0.1n+half} {vdd} {0.1n+half+edge} 0
+                   {0.1n+2*half} 0 {0.1n+2*half+edge} {vdd})
rlaunch lnchx launch 200
vpassd  passx 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
rpassd  passx pass_d 200
vpassdp passpx 0 0
rpassdp passpx pass_dp 200
vroe    roex  0 pwl(0 0 {close+gap} 0 {close+gap+edge} {vdd})
rroe    roex  ring_oe 200
vrob    robx  0 pwl(0 {vdd} {close+gap} {vdd} {close+gap+edge} 0)
rrob    robx  ring_oeb 200

xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
cwlip lip 0 5f
cwlin lin 0 5f

* ------------------------------------------------------------------------------
* Bias and array
* ------------------------------------------------------------------------------
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vdd 0 bias

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn cl cl cl cl cl cl chi vdd 0 stage_array_wired

* taps and their loads as at the top level
.include benches/line_loads.cir

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* T8 drives N9 from N8. Its delay is taken on the reset and the second launch,
* both sides, and the mean over T1 to T8 is printed beside it. The fourth wave's lap through
* all 18 hops from R is held against its own tap interval from T1 to T16, as the ring
* estimate of calibration against the pulse.
* Both figures compare hops of the same run, so the step's own error cancels: a 10 ps step moved
* the lap against the tap interval by 5 and 32 ppm and the stage sigma by 0.1% against 5 ps on
* the first two samples, at 60% of the time.
.tran 1p {0.1n+2*half+7.1n} 0 10p

.control
set noaskquit
run
let half_vdd = v(vdd)[0]/2
meas tran ap8  when v(xarray.xcore.n8p)=$&half_vdd cross=2
meas tran ap9  when v(xarray.xcore.n9p)=$&half_vdd cross=2
meas tran bp8  when v(xarray.xcore.n8p)=$&half_vdd cross=3
meas tran bp9  when v(xarray.xcore.n9p)=$&half_vdd cross=3
meas tran an8  when v(xarray.xcore.n8n)=$&half_vdd cross=2
meas tran an9  when v(xarray.xcore.n9n)=$&half_vdd cross=2
meas tran bn8  when v(xarray.xcore.n8n)=$&half_vdd cross=3
meas tran bn9  when v(xarray.xcore.n9n)=$&half_vdd cross=3
meas tran ap1  when v(xarray.xcore.n1p)=$&half_vdd cross=2
meas tran bp1  when v(xarray.xcore.n1p)=$&half_vdd cross=3
meas tran an1  when v(xarray.xcore.n1n)=$&half_vdd cross=2
meas tran bn1  when v(xarray.xcore.n1n)=$&half_vdd cross=3
let stage_delay_ps = ((ap9-ap8)+(bp9-bp8)+(an9-an8)+(bn9-bn8))/4*1e12
let line_mean_ps = ((ap9-ap1)+(bp9-bp1)+(an9-an1)+(bn9-bn1))/32*1e12
let stage_over_line = stage_delay_ps/line_mean_ps
echo "stage_delay_ps = $&stage_delay_ps"
echo "line_mean_ps = $&line_mean_ps"
echo "stage_over_line = $&stage_over_line"

* lap of the fourth wave at N0 against its tap interval, both sides
meas tran lp1 when v(n0p)=$&half_vdd cross=4
meas tran lp2 when v(n0p)=$&half_vdd cross=5
meas tran ln1 when v(n0n)=$&half_vdd cross=4
meas tran ln2 when v(n0n)=$&half_vdd cross=5
meas tran c1p when v(t1p)=$&half_vdd cross=4
meas tran c1n when v(t1n)=$&half_vdd cross=4
meas tran c16p when v(t16p)=$&half_vdd cross=4
meas tran c16n when v(t16n)=$&half_vdd cross=4
let lap_hop = ((lp2-lp1)+(ln2-ln1))/2/18
let tap_hop = ((c16p-c1p)+(c16n-c1n))/2/15
let ring_pulse_ppm = abs(lap_hop/tap_hop-1)*1e6
let lap_hop_ps = lap_hop*1e12
let tap_hop_ps = tap_hop*1e12
echo "lap_hop_ps = $&lap_hop_ps"
echo "tap_hop_ps = $&tap_hop_ps"
echo "ring_pulse_ppm = $&ring_pulse_ppm"
.endc

.end
