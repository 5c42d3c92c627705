bpsk_still: a still line while BPSK toggles with TRIG low
* ==============================================================================
* bpsk_still.sp  BPSK toggling on a line at rest
* ==============================================================================
.include benches/bpsk_fixture.cir

* ------------------------------------------------------------------ schedule
* The operating point holds TRIG low, so the line and N0 sit at rest when BPSK toggles. The
* swings are millivolts against a 100 mV row, so a 10 ps step is fine here.
.param bpsk_up     = 1n
.param bpsk_down   = 2.5n
.param still_from  = 0.5n
.param still_to    = 5n
.csparam still_from = {still_from}
.csparam still_to   = {still_to}

* ------------------------------------------------------------------ supplies
vvdd  vdd    0 {vdd}
iiref vdd    iref 20u
rsref vdd    iref 10meg

* ------------------------------------------------------------------ inputs
* 100 ps edges through 200 ohm
vtrig trig_s 0 0
rtrig trig_s trig 200
vbpsk bpsk_s 0 pwl(0 0 {bpsk_up} 0 {bpsk_up+100p} {vdd} {bpsk_down} {vdd} {bpsk_down+100p} 0)
rbpsk bpsk_s bpsk 200
vcal  cal_s  0 0
rcal  cal_s  cal 200

* ------------------------------------------------------------------ analysis
.tran 1p {still_to} 0 10p

.control
save v(n0p) v(t16p)
run
meas tran n0_still pp v(n0p) from=$&still_from to=$&still_to
meas tran tap16_still pp v(t16p) from=$&still_from to=$&still_to
let n0_still_mv = n0_still*1e3
let tap16_still_mv = tap16_still*1e3
echo "n0_still_mv = $&n0_still_mv"
echo "tap16_still_mv = $&tap16_still_mv"
.endc

.end
