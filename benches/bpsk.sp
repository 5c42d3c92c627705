bpsk: inserted delay and a still line while TRIG is low
* ==============================================================================
* bpsk.sp  DB-BPSK bench on the whole circuit in pulse mode
* ==============================================================================
.include spice/stage_array.spice
.include spice/retap.spice

* ------------------------------------------------------------------ supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
iiref vdd iref 20u
rsref vdd iref 10meg

* ------------------------------------------------------------------ inputs
* TRIG high at the operating point, low at 1 ns. Once the reset wave has left the line, BPSK
* toggles twice while TRIG is low (R10), then a pulse with BPSK low at 14 ns and one with BPSK
* high at 29 ns.
vtrig trig_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0 29n 0 29.1n {vdd} 34n {vdd} 34.1n 0)
rtrig trig_s trig 200
vbpsk bpsk_s 0 pwl(0 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0 25n 0 25.1n {vdd})
rbpsk bpsk_s bpsk 200
vcal cal_s 0 0
rcal cal_s cal 200

* 4.05 GHz channel at mid range and mid code
vch0 ch0_s 0 {vdd}
rch0 ch0_s ch0 1k
vch1 ch1_s 0 0
rch1 ch1_s ch1 1k
vrg0 rg0_s 0 {vdd}
rrg0 rg0_s range0 1k
vrg1 rg1_s 0 0
rrg1 rg1_s range1 1k
vc0 c0_s 0 0
rc0 c0_s c0 1k
vc1 c1_s 0 0
rc1 c1_s c1 1k
vc2 c2_s 0 0
rc2 c2_s c2 1k
vc3 c3_s 0 0
rc3 c3_s c3 1k
vc4 c4_s 0 0
rc4 c4_s c4 1k
vc5 c5_s 0 0
rc5 c5_s c5 1k
vc6 c6_s 0 {vdd}
rc6 c6_s c6 1k

* ------------------------------------------------------------------ device and loads
xdut vdd 0 vdrv iref trig bpsk ch0 ch1 cal range0 range1 c0 c1 c2 c3 c4 c5 c6 rfout ring_div retap
cpad rfout 0 0.3p
lbond rfout bond 1n
rbond bond load 1.27
rload load vdrv 50
xcount ring_div 0 0 vdd vdd ring_div_b sky130_fd_sc_hd__inv_1

.save v(xdut.n0p) v(xdut.tap1n) v(xdut.tap16p) v(trig) v(load)
.tran 1p 35n 0 5p

* ------------------------------------------------------------------ still line while TRIG is low
.meas tran n0_still pp v(xdut.n0p) from=8.5n to=13.5n
.meas tran tap16_still pp v(xdut.tap16p) from=8.5n to=13.5n
.meas tran n0_still_mv param='n0_still*1e3'
.meas tran tap16_still_mv param='tap16_still*1e3'

* ------------------------------------------------------------------ inserted delay
* N0P falls on the launch wave; tap 1's N side and tap 16's P side rise on it.
.meas tran launch_low trig v(trig) val={vdd/2} td=13n rise=1 targ v(xdut.n0p) val={vdd/2} td=13n fall=1
.meas tran launch_high trig v(trig) val={vdd/2} td=28n rise=1 targ v(xdut.n0p) val={vdd/2} td=28n fall=1
.meas tran tap1 when v(xdut.tap1n)={vdd/2} rise=1 from=14n
.meas tran tap16 when v(xdut.tap16p)={vdd/2} rise=1 from=14n
.meas tran stage_ps param='(tap16-tap1)/15*1e12'
.meas tran inserted_ps param='(launch_high-launch_low)*1e12'
.meas tran delay_err_pct param='abs(inserted_ps-stage_ps)/stage_ps*100'
.end
