whole retap circuit: ring entry and ring mode, or two pulses
* ==============================================================================
* whole.cir  whole-circuit template of the calibration bench
* ==============================================================================
* The calibration bench fills the fields between at-signs for each channel and corner.

.include @header@
.include @netlist@
.include @root@/spice/stage_array.spice
.include @root@/spice/stage_array_wires.spice
.include @root@/spice/retap.spice
.option rshunt=1e10 klu

* ------------------------------------------------------------------ supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
* Reference current from the bench, with 10 Mohm of source resistance.
iiref vdd iref 20u
rsref vdd iref 10meg

* ------------------------------------------------------------------ control inputs
* TRIG starts high so the operating point holds a flushed line, then falls at 0.2 ns.
* 100 ps edges through 200 ohm, as from a logic output.
vtrig trig_s 0 pwl(@trig@)
rtrig trig_s trig 200
vbpsk bpsk_s 0 pwl(@bpsk@)
rbpsk bpsk_s bpsk 200
vcal cal_s 0 pwl(@cal@)
rcal cal_s cal 200

* ------------------------------------------------------------------ static settings
vch0 ch0_s 0 {@ch0@*vdd}
rch0 ch0_s ch0 1k
vch1 ch1_s 0 {@ch1@*vdd}
rch1 ch1_s ch1 1k
vrg0 rg0_s 0 {@range0@*vdd}
rrg0 rg0_s range0 1k
vrg1 rg1_s 0 {@range1@*vdd}
rrg1 rg1_s range1 1k
vc0 c0_s 0 {@c0@*vdd}
rc0 c0_s c0 1k
vc1 c1_s 0 {@c1@*vdd}
rc1 c1_s c1 1k
vc2 c2_s 0 {@c2@*vdd}
rc2 c2_s c2 1k
vc3 c3_s 0 {@c3@*vdd}
rc3 c3_s c3 1k
vc4 c4_s 0 {@c4@*vdd}
rc4 c4_s c4 1k
vc5 c5_s 0 {@c5@*vdd}
rc5 c5_s c5 1k
vc6 c6_s 0 {@c6@*vdd}
rc6 c6_s c6 1k

* ------------------------------------------------------------------ device
xdut vdd 0 vdrv iref trig bpsk ch0 ch1 cal range0 range1 c0 c1 c2 c3 c4 c5 c6 rfout ring_div retap

* ------------------------------------------------------------------ pad fixture
* 0.3 pF pad, 1.0 nH bond wire with 1.27 ohm (Q of 20 at 4.05 GHz), 50 ohm load to VDRV.
cpad rfout 0 0.3p
lbond rfout bond 1n
rbond bond load 1.27
rload load vdrv 50

* ------------------------------------------------------------------ counter input
xcount ring_div 0 0 vdd vdd ring_div_b sky130_fd_sc_hd__inv_1

.save v(load) v(trig) v(xdut.tap0p) v(xdut.ring_oe) i(vvdd) i(vvdrv)
+ v(xdut.tap1p) v(xdut.tap1n) v(xdut.tap16p) v(xdut.tap16n)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.xarray.xcore.xt8.p3)
.tran 1p @stop@ 0 @step@
.control
run
wrdata @waves@ v(load) v(trig) v(xdut.tap0p) v(xdut.ring_oe) i(vvdd) i(vvdrv)
+ v(xdut.tap1p) v(xdut.tap1n) v(xdut.tap16p) v(xdut.tap16n)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.xarray.xcore.xt8.p3)
.endc
.end
