* ==============================================================================
* bpsk_fixture.cir  control, mux, array and combiner of the BPSK benches
* ==============================================================================
.include spice/stage_array.spice
.include spice/stage_array_wires.spice

* ------------------------------------------------------------------ settings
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

* ------------------------------------------------------------------ mux and array
xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
cwlip lip 0 5f
cwlin lin 0 5f

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn low low low low low low high vdd 0 stage_array_wired

* ------------------------------------------------------------------ taps and their loads
.include benches/line_loads.cir
