* ==============================================================================
* stage_array.spice  ring, BPSK branch stages and end dummies
* ==============================================================================

.subckt stage_array LIP LIN N0P N0N DP DN DPP DPN
+ TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N
+ TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N
+ TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
xl0  N0P  N0N  N1P  N1N  TAP0P  TAP0N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt1  N1P  N1N  N2P  N2N  TAP1P  TAP1N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt2  N2P  N2N  N3P  N3N  TAP2P  TAP2N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt3  N3P  N3N  N4P  N4N  TAP3P  TAP3N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt4  N4P  N4N  N5P  N5N  TAP4P  TAP4N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt5  N5P  N5N  N6P  N6N  TAP5P  TAP5N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt6  N6P  N6N  N7P  N7N  TAP6P  TAP6N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt7  N7P  N7N  N8P  N8N  TAP7P  TAP7N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt8  N8P  N8N  N9P  N9N  TAP8P  TAP8N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt9  N9P  N9N  N10P N10N TAP9P  TAP9N  VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt10 N10P N10N N11P N11N TAP10P TAP10N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt11 N11P N11N N12P N12N TAP11P TAP11N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt12 N12P N12N N13P N13N TAP12P TAP12N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt13 N13P N13N N14P N14N TAP13P TAP13N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt14 N14P N14N N15P N15N TAP14P TAP14N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt15 N15P N15N N16P N16N TAP15P TAP15N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xt16 N16P N16N N17P N17N TAP16P TAP16N VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

* return pair crossed into N0 to make the loop inverting
xr   N17P N17N N0N  N0P  TAP17P TAP17N RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

* ------------------------------------------------------------------------------
* BPSK branch
* ------------------------------------------------------------------------------
* Entry stages give D and B a line edge, because the converter's edges are slow and skewed
* and D lost more to them than B did. Their pairs are crossed, so the launch still pulls N0P low.
xed  LIP  LIN  EDN  EDP  edtp   edtn   VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xeb  LIP  LIN  EBN  EBP  ebtp   ebtn   VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

xd   EDP  EDN  DP   DN   dtp    dtn    VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

* B's pair crossed, so B and D' together do not invert
xb   EBP  EBN  BN   BP   btp    btn    VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xdd  BP   BN   DPP  DPN  ftp    ftn    VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

* ------------------------------------------------------------------------------
* End dummies
* ------------------------------------------------------------------------------
xe1  VSS  VDD  e1p  e1n  e1tp   e1tn   VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage
xe2  VSS  VDD  e2p  e2n  e2tp   e2tn   VDD VSS VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage

* ------------------------------------------------------------------------------
* Tap loads where no combiner input sits
* ------------------------------------------------------------------------------
xrnedtp redtp edtp VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpedtp redtp edtp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnedtn redtn edtn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpedtn redtn edtn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnebtp rebtp ebtp VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpebtp rebtp ebtp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnebtn rebtn ebtn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpebtn rebtn ebtn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrndtp  rdtp  dtp  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpdtp  rdtp  dtp  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrndtn  rdtn  dtn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpdtn  rdtn  dtn  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnbtp  rbtp  btp  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpbtp  rbtp  btp  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnbtn  rbtn  btn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpbtn  rbtn  btn  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnftp  rftp  ftp  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpftp  rftp  ftp  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrnftn  rftn  ftn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpftn  rftn  ftn  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrne1tp re1tp e1tp VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpe1tp re1tp e1tp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrne1tn re1tn e1tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpe1tn re1tn e1tn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrne2tp re2tp e2tp VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpe2tp re2tp e2tp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input
xrne2tn re2tn e2tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as a combiner input
xrpe2tn re2tn e2tn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ same as a combiner input

.ends stage_array
