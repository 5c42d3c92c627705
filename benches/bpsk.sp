bpsk: inserted delay of the BPSK branch
* ==============================================================================
* bpsk.sp  DB-BPSK block bench on control, mux, array and combiner
* ==============================================================================
.include benches/bpsk_fixture.cir

* ------------------------------------------------------------------ schedule
* TRIG is high at the operating point, so the reset wave settles the floating bank plates on
* every node before a measured launch. The low periods run 3 ns past the shortest TRIG low,
* because N0P settles for several ns after the reset wave kicks it through the disabled return
* stage. BPSK toggles once in the first low period, and both measured launches see the same
* history (13 ns low, the last BPSK edge 2.5 ns before TRIG), because low periods of 13 and
* 10 ns ahead of the two launches moved the inserted delay by about 1% of a stage.
.param trig_fall   = 1n
.param bpsk_up     = 10n
.param bpsk_down   = 11.5n
.param rise_low    = 14n
.param fall_low    = 19n
.param bpsk_high   = 29.5n
.param rise_high   = 32n
.param stop        = 39n
.csparam rise_low   = {rise_low}
.csparam rise_high  = {rise_high}

* ------------------------------------------------------------------ supplies
vvdd  vdd    0 {vdd}
iiref vdd    iref 20u
rsref vdd    iref 10meg

* ------------------------------------------------------------------ inputs
* 100 ps edges through 200 ohm. A pulse with BPSK low, then one with BPSK high.
vtrig trig_s 0 pwl(0 {vdd} {trig_fall} {vdd} {trig_fall+100p} 0 {rise_low} 0 {rise_low+100p} {vdd}
+                  {fall_low} {vdd} {fall_low+100p} 0 {rise_high} 0 {rise_high+100p} {vdd})
rtrig trig_s trig 200
vbpsk bpsk_s 0 pwl(0 0 {bpsk_up} 0 {bpsk_up+100p} {vdd} {bpsk_down} {vdd} {bpsk_down+100p} 0
+                  {bpsk_high} 0 {bpsk_high+100p} {vdd})
rbpsk bpsk_s bpsk 200
vcal  cal_s  0 0
rcal  cal_s  cal 200

* ------------------------------------------------------------------ analysis
* The inserted delay is a difference of crossings in one run, so the step's own error cancels:
* a 10 ps step moved it by 0.023 and 0.001 points of percent against 5 ps at tt and ss_hot_low.
.tran 1p {stop} 0 10p

.control
save v(vdd) v(trig) v(t16p)
+ v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(t5p) v(t5n) v(t6p) v(t6n)
+ v(t7p) v(t7n) v(t8p) v(t8n) v(t9p) v(t9n) v(t10p) v(t10n) v(t11p) v(t11n) v(t12p) v(t12n)
+ v(t13p) v(t13n) v(t14p) v(t14n) v(t15p) v(t15n) v(t16n)
run
let half_vdd = v(vdd)[0]/2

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
