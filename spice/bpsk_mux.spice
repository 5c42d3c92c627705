* ==============================================================================
* bpsk_mux.spice  TRIG converter and DB-BPSK pass gates into N0
* ==============================================================================

* ------------------------------------------------------------------ local gates
.subckt mux_inv A Y VDD VSS wn=0.42 wp=0.84
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mux_inv

* Transmission gate from a branch into N0. It adds about 74 ps from a stage output at tt
* (design failure note 30).
.subckt mux_tg A Y G GB VDD VSS
xn A G Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A GB Y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux_tg

* ==============================================================================
.subckt bpsk_mux LAUNCH PASS_D PASS_DP LIP LIN DP DN DPP DPN N0P N0N VDD VSS

* ------------------------------------------------------------------ single-ended to differential
* Three inverters against two, then a weak cross-coupled pair pulls the crossings together.
xa1 LAUNCH a1 VDD VSS mux_inv wn=0.42 wp=0.84
xa2 a1 a2 VDD VSS mux_inv wn=0.84 wp=1.68
* each output drives the inputs of D and B
xa3 a2 LIN VDD VSS mux_inv wn=1.68 wp=3.36
xb1 LAUNCH b1 VDD VSS mux_inv wn=0.42 wp=0.84
xb2 b1 LIP VDD VSS mux_inv wn=1.68 wp=3.36
xk1 LIP LIN VDD VSS mux_inv wn=0.42 wp=0.84
xk2 LIN LIP VDD VSS mux_inv wn=0.42 wp=0.84

* ------------------------------------------------------------------ select complements
xs1 PASS_D pass_d_b VDD VSS mux_inv wn=0.84 wp=1.68
xs2 PASS_DP pass_dp_b VDD VSS mux_inv wn=0.84 wp=1.68

* ------------------------------------------------------------------ pass gates into N0
xtdp DP N0P PASS_D pass_d_b VDD VSS mux_tg
xtdn DN N0N PASS_D pass_d_b VDD VSS mux_tg
xtpp DPP N0P PASS_DP pass_dp_b VDD VSS mux_tg
xtpn DPN N0N PASS_DP pass_dp_b VDD VSS mux_tg

.ends bpsk_mux
