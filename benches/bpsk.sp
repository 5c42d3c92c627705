bpsk: inserted delay and a still line while TRIG is low
* ==============================================================================
* bpsk.sp  DB-BPSK block bench on control, mux, array and combiner
* ==============================================================================
.include spice/stage_array.spice

* ------------------------------------------------------------------ schedule
* TRIG is high at the operating point, so the reset wave settles the floating bank plates on
* every node before a measured launch. The low periods run 3 ns past the shortest TRIG low,
* because N0P settles for several ns after the reset wave kicks it through the disabled return
* stage, and the still window must follow that. Both measured launches see the same history
* (13 ns low, the last BPSK edge 2.5 ns before TRIG), because low periods of 13 and 10 ns
* ahead of the two launches moved the inserted delay by about 1% of a stage.
.param trig_fall   = 1n
.param bpsk_up     = 10n
.param bpsk_down   = 11.5n
.param still_from  = 9.5n
.param still_to    = 14n
.param rise_low    = 14n
.param fall_low    = 19n
.param bpsk_high   = 29.5n
.param rise_high   = 32n
.param stop        = 39n
.csparam still_from = {still_from}
.csparam still_to   = {still_to}
.csparam rise_low   = {rise_low}
.csparam rise_high  = {rise_high}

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

* ------------------------------------------------------------------ supplies
vvdd  vdd    0 {vdd}
iiref vdd    iref 20u
rsref vdd    iref 10meg

* ------------------------------------------------------------------ inputs
* 100 ps edges through 200 ohm. BPSK toggles twice while TRIG is low and the reset wave has
* left the line (R10), then a pulse with BPSK low and one with BPSK high.
vtrig trig_s 0 pwl(0 {vdd} {trig_fall} {vdd} {trig_fall+100p} 0 {rise_low} 0 {rise_low+100p} {vdd}
+                  {fall_low} {vdd} {fall_low+100p} 0 {rise_high} 0 {rise_high+100p} {vdd})
rtrig trig_s trig 200
vbpsk bpsk_s 0 pwl(0 0 {bpsk_up} 0 {bpsk_up+100p} {vdd} {bpsk_down} {vdd} {bpsk_down+100p} 0
+                  {bpsk_high} 0 {bpsk_high+100p} {vdd})
rbpsk bpsk_s bpsk 200
vcal  cal_s  0 0
rcal  cal_s  cal 200

* 4.05 GHz channel, RANGE 1, code 64
vch0  ch0_s  0 {vdd}
rch0  ch0_s  ch0 1k
vch1  ch1_s  0 0
rch1  ch1_s  ch1 1k
vrg0  rg0_s  0 {vdd}
rrg0  rg0_s  range0 1k
vrg1  rg1_s  0 0
rrg1  rg1_s  range1 1k
vlow  low_s  0 0
rlow  low_s  low 1k
vhigh high_s 0 {vdd}
rhigh high_s high 1k

* ------------------------------------------------------------------ bias and control
xbias iref en ch0 ch1 range0 range1 vbp vbn vbd vdd 0 bias
xctrl trig bpsk cal last en launch pass_d pass_dp ring_oe ring_oeb vdd 0 ctrl
cwen     en       0 5f
cwlaunch launch   0 5f
cwpd     pass_d   0 5f
cwpdp    pass_dp  0 5f
cwoe     ring_oe  0 5f
cwoeb    ring_oeb 0 5f
cwlast   last     0 5f

* ------------------------------------------------------------------ mux and array
xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
cwlip lip 0 5f
cwlin lin 0 5f

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn low low low low low low high vdd 0 stage_array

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
cwring ring 0 5f
xpre ring ring_div vdd 0 prescaler
cwdiv ring_div 0 5f

* ------------------------------------------------------------------ analysis
.tran 1p {stop} 0 5p

.control
save v(vdd) v(trig) v(n0p) v(n0n) v(t16p)
+ v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(t5p) v(t5n) v(t6p) v(t6n)
+ v(t7p) v(t7n) v(t8p) v(t8n) v(t9p) v(t9n) v(t10p) v(t10n) v(t11p) v(t11n) v(t12p) v(t12n)
+ v(t13p) v(t13n) v(t14p) v(t14n) v(t15p) v(t15n) v(t16n)
run
let half_vdd = v(vdd)[0]/2

* still line while TRIG is low
meas tran n0_still pp v(n0p) from=$&still_from to=$&still_to
meas tran tap16_still pp v(t16p) from=$&still_from to=$&still_to
let n0_still_mv = n0_still*1e3
let tap16_still_mv = tap16_still*1e3
echo "n0_still_mv = $&n0_still_mv"
echo "tap16_still_mv = $&tap16_still_mv"

* launch waves
* Every tap side is timed from its own pulse's TRIG edge on the first crossing after it. A
* crossing that is not found leaves its sentinel, and the delay figures are then not printed.
meas tran trig_low when v(trig)=$&half_vdd rise=1 from=$&rise_low
meas tran trig_high when v(trig)=$&half_vdd rise=1 from=$&rise_high
let inserted_sum = 0
let first_sum = 0
let last_sum = 0
let found = 0
foreach side p n
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let cross_low = -1
    let cross_high = -1
    meas tran cross_low when v(t$tap$side)=$&half_vdd cross=1 from=$&trig_low
    meas tran cross_high when v(t$tap$side)=$&half_vdd cross=1 from=$&trig_high
    if cross_low > 0 & cross_high > 0
      let found = found + 1
      let inserted_sum = inserted_sum + (cross_high - trig_high) - (cross_low - trig_low)
      if $tap = 1
        let first_sum = first_sum + cross_low + cross_high
      end
      if $tap = 16
        let last_sum = last_sum + cross_low + cross_high
      end
    end
  end
end
let stage_ps = (last_sum - first_sum)/4/15*1e12
if found < 32
  echo "bpsk: $&found of 32 tap sides crossed on both launch waves"
else
  if stage_ps <= 0
    echo "bpsk: tap 16 crossed ahead of tap 1, so no single launch wave ran down the line"
  else
    let inserted_ps = inserted_sum/32*1e12
    let delay_err_pct = abs(inserted_ps - stage_ps)/stage_ps*100
    echo "stage_ps = $&stage_ps"
    echo "inserted_ps = $&inserted_ps"
    echo "delay_err_pct = $&delay_err_pct"
  end
end
.endc

.end
