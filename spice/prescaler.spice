* ==============================================================================
* prescaler.spice  TSPC divide-by-32 ring prescaler
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC toggle stage
* ------------------------------------------------------------------------------
* The last stage holds each clock phase for up to 53 ns at a 150 MHz ring, and
* at ff, 85 C the floating x node leaked high within 40 ns and double-toggled.
* Weak keepers hold x low while CK is high and hold s through the buffer, so
* a stage still divides at 300 ns phases there.

.subckt prescaler_toggle CK Q VDD VSS

* input latch, data is the stage state s
xm1 a  s  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
xm2 x  CK a   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
xm3 x  s  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single pull-down, minimum
xk1 x  y  kx  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, loses to x high at evaluation
xk2 kx CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper off in precharge, minimum

* precharge and evaluate
xm4 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within half a 300 MHz period
xm5 y  x  b   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
xm6 b  CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled

* output latch
xm7 s  y  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ beats keeper xk4 at ss, 1.62 V
xm8 s  CK c   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
xm9 c  y  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
xk3 s  Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, long
xk4 s  Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, long

* buffer to the next stage
xm10 Q s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharp edges into five clock gates
xm11 Q s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ balanced with xm10
.ends prescaler_toggle

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------

.subckt prescaler IN OUT VDD VSS

xs1 IN q1 VDD VSS prescaler_toggle
xs2 q1 q2 VDD VSS prescaler_toggle
xs3 q2 q3 VDD VSS prescaler_toggle
xs4 q3 q4 VDD VSS prescaler_toggle
xs5 q4 q5 VDD VSS prescaler_toggle

* stage hops
cw1 q1 VSS 1f
cw2 q2 VSS 1f
cw3 q3 VSS 1f
cw4 q4 VSS 1f

* output driver
xm1 o1  q5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the last stage
xm2 o1  q5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the last stage
xm3 OUT o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ route to the counter, about 20 fF
xm4 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ route to the counter, about 20 fF
.ends prescaler
