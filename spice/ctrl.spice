* ==============================================================================
* ctrl.spice  pulse window, launch and ring entry control
* ==============================================================================

* ------------------------------------------------------------------ local gates
* Minimum-length gates at 0.42/0.84 um, ad = w*0.29, pd = 2*(w+0.29).

.subckt ctrl_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair doubled to match the single pull-up
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctrl_nand2

.subckt ctrl_nor2 A B Y VDD VSS
* series pair doubled to match the single pull-down
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_nor2

* Slow inverter for the lead chain: long channel and a MIM load give about 0.2 ns a stage.
.subckt ctrl_slow A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc Y VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ctrl_slow

* ==============================================================================
.subckt ctrl TRIG BPSK CAL LAST EN LAUNCH PASS_D PASS_DP RING_OE RING_OEB VDD VSS

* ------------------------------------------------------------------ input buffers
xtrig1 TRIG trig_b VDD VSS ctrl_inv
xtrig2 trig_b trig_i VDD VSS ctrl_inv
xcal1 CAL cal_b VDD VSS ctrl_inv
xcal2 cal_b cal_i VDD VSS ctrl_inv
xbpsk1 BPSK bpsk_b VDD VSS ctrl_inv
xbpsk2 bpsk_b bpsk_i VDD VSS ctrl_inv

* ------------------------------------------------------------------ lead time
* The launch trails TRIG so the bias window is open before the edge enters the line.
xlead1 trig_i lead1 VDD VSS ctrl_slow
xlead2 lead1 lead2 VDD VSS ctrl_slow
xlaunch1 lead2 launch_b VDD VSS ctrl_inv
* launch drives the mux converter and the window gate
xlaunch2 launch_b LAUNCH VDD VSS ctrl_inv

* ------------------------------------------------------------------ line busy
* Busy while the last tap disagrees with TRIG, so the window also covers the reset wave.
xlast1 LAST last1 VDD VSS ctrl_inv
xlast2 last1 last2 VDD VSS ctrl_inv
xlast3 last2 last3 VDD VSS ctrl_inv
xlast4 last3 last_d VDD VSS ctrl_inv
xx1 trig_i last_d x_ab VDD VSS ctrl_nand2
xx2 trig_i x_ab x_a VDD VSS ctrl_nand2
xx3 last_d x_ab x_b VDD VSS ctrl_nand2
xx4 x_a x_b busy VDD VSS ctrl_nand2

* ------------------------------------------------------------------ bias window
* LAUNCH bridges the gap between TRIG falling and the busy gate seeing it.
xen1 cal_i trig_i en_a VDD VSS ctrl_nor2
xen2 LAUNCH busy en_b VDD VSS ctrl_nor2
xen3 en_a en_b EN VDD VSS ctrl_nand2

* ------------------------------------------------------------------ ring entry flush
* CAL charges the RC through about 90 kohm of high-resistance poly into 0.2 pF, so the line is
* flushed through the mux for at least 10 ns before the return stage takes over, fast and cold
* with low R and C included. The node is discharged at once when CAL falls, so pulse mode
* returns within a few gate delays.
xrflush cal_i rc VSS sky130_fd_pr__res_high_po w=0.35 l=96
xcflush rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdis rc cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm1 rc rm_b VDD VSS ctrl_inv
xrm2 rm_b rm VDD VSS ctrl_inv

* ------------------------------------------------------------------ mux select
* Break before make in both directions. The pass gates close on rm and the return stage follows
* through the enable buffers. At ring exit the pass gates stay locked until the return stage's
* own enable nets show both its footers and its headers off, so the handover waits for their
* slow edges on R's large devices instead of racing them.
xfree1 rm RING_OE free VDD VSS ctrl_nor2
xfree2 free RING_OEB lock VDD VSS ctrl_nand2
xsel1 bpsk_i lock PASS_D VDD VSS ctrl_nor2
xsel2 bpsk_b lock PASS_DP VDD VSS ctrl_nor2

* ------------------------------------------------------------------ return stage enables
xoe1 rm oe1 VDD VSS ctrl_inv
xoe2 oe1 oe2 VDD VSS ctrl_inv
xoe3 cal_i oe2 oe_nand VDD VSS ctrl_nand2
xoe4 oe_nand oe_mid VDD VSS ctrl_inv
* RING_OEB drives the two 64 um header gates of R, about 0.25 pF
xpob RING_OEB oe_mid VDD VDD sky130_fd_pr__pfet_01v8 w=6 nf=2 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 0.1 ns edge into 0.25 pF
xnob RING_OEB oe_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up, as the gates above
* RING_OE drives the two 16 um footer gates of R, about 0.07 pF, two gates after oe_mid as well
xoe5 oe_mid oe_inv VDD VSS ctrl_inv
xpoe RING_OE oe_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.1 ns edge into 0.07 pF
xnoe RING_OE oe_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up

.ends ctrl
