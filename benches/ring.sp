ring mode of the line in place, for the model's loading
* ==============================================================================
* ring.sp  ring mode of the line in place
* ==============================================================================
* The calibration bench fills the fields between at-signs for each code and corner.

.include @header@
.include @netlist@
.include @root@/spice/stage_array.spice
.include @root@/spice/stage_array_wires.spice
.option rshunt=1e10 klu

.param edge=50p gap=0.2n
.param launch_at=@launch@ close=@close@

* ------------------------------------------------------------------ supplies
vdd   vdd   0 {vdd}
vref  vref  0 {vdd}
iref  vref  iref 20u
rref  vref  iref 10meg

* ------------------------------------------------------------------ settings
ven   en_s  0 {vdd}
ren   en_s  en 1k
vch0  ch0_s 0 {@ch0@*vdd}
rch0  ch0_s ch0 1k
vch1  ch1_s 0 {@ch1@*vdd}
rch1  ch1_s ch1 1k
vrg0  rg0_s 0 {@range0@*vdd}
rrg0  rg0_s rg0 1k
vrg1  rg1_s 0 {@range1@*vdd}
rrg1  rg1_s rg1 1k
vc0   c0_s  0 {@c0@*vdd}
rc0   c0_s  c0 1k
vc1   c1_s  0 {@c1@*vdd}
rc1   c1_s  c1 1k
vc2   c2_s  0 {@c2@*vdd}
rc2   c2_s  c2 1k
vc3   c3_s  0 {@c3@*vdd}
rc3   c3_s  c3 1k
vc4   c4_s  0 {@c4@*vdd}
rc4   c4_s  c4 1k
vc5   c5_s  0 {@c5@*vdd}
rc5   c5_s  c5 1k
vc6   c6_s  0 {@c6@*vdd}
rc6   c6_s  c6 1k

* ------------------------------------------------------------------ ring entry
* One wave enters through the mux from D. Once it has left N17 the pass gate opens and R is
* enabled break-before-make, as the control block does at the end of its flush, and R closes
* the ring.
vlaunch lnch_s 0 pwl(0 0 {launch_at} 0 {launch_at+edge} {vdd})
rlaunch lnch_s launch 200
vpassd  pass_s 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
rpassd  pass_s pass_d 200
vpassdp passp_s 0 0
rpassdp passp_s pass_dp 200
vroe    roe_s 0 pwl(0 0 {close+gap} 0 {close+gap+edge} {vdd})
rroe    roe_s ring_oe 200
vrob    rob_s 0 pwl(0 {vdd} {close+gap} {vdd} {close+gap+edge} 0)
rrob    rob_s ring_oeb 200

* ------------------------------------------------------------------ line
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vdd 0 bias
xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
cwlip lip 0 5f
cwlin lin 0 5f

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage_array_wired

* ------------------------------------------------------------------ taps and their loads
.include @root@/benches/line_loads.cir

.save v(t0p) v(vbn) v(vbp)
.tran 1p @stop@ 0 @step@
.control
run
wrdata @waves@ v(t0p) v(vbn) v(vbp)
.endc
.end
