* ==============================================================================
* stage.spice  differential current-starved delay stage with bank
* ==============================================================================

.subckt stage INP INN OUTP OUTN TAPP TAPN OE OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS

* ------------------------------------------------------------------------------
* Output enable
* ------------------------------------------------------------------------------
xnep  sp   OE   VSS VSS sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  $ main and regeneration current, small drop
xpep  tp   OEB  VDD VDD sky130_fd_pr__pfet_01v8 w=64    l=0.15 nf=8  ad=9.28   as=11.6   pd=66.32  ps=82.9   $ main and regeneration current, small drop
xnen  sn   OE   VSS VSS sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  $ main and regeneration current, small drop
xpen  tn   OEB  VDD VDD sky130_fd_pr__pfet_01v8 w=64    l=0.15 nf=8  ad=9.28   as=11.6   pd=66.32  ps=82.9   $ main and regeneration current, small drop

* ------------------------------------------------------------------------------
* Main inverters
* ------------------------------------------------------------------------------
* The pfets stay near minimum length, because their threshold rises steeply
* with l and the stack must work from 1.62 V.
xnsp  ap   VBN  sp  VSS sky130_fd_pr__nfet_01v8 w=96    l=0.5  nf=8  ad=13.92  as=17.4   pd=98.32  ps=122.9  $ starving, 2 mA, area for matching
xnwp  OUTP INP  ap  VSS sky130_fd_pr__nfet_01v8 w=9     l=0.15 nf=2  ad=1.305  as=2.61   pd=9.58   ps=19.16  $ passes 2 mA from a mid-rail input
xpwp  OUTP INP  bp  VDD sky130_fd_pr__pfet_01v8 w=32    l=0.15 nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   $ passes 2 mA from a mid-rail input
xpsp  bp   VBP  tp  VDD sky130_fd_pr__pfet_01v8 w=128   l=0.18 nf=16 ad=18.56  as=20.88  pd=132.6  ps=149.2  $ starving, 2 mA, area for matching

xnsn  an   VBN  sn  VSS sky130_fd_pr__nfet_01v8 w=96    l=0.5  nf=8  ad=13.92  as=17.4   pd=98.32  ps=122.9  $ starving, 2 mA, area for matching
xnwn  OUTN INN  an  VSS sky130_fd_pr__nfet_01v8 w=9     l=0.15 nf=2  ad=1.305  as=2.61   pd=9.58   ps=19.16  $ passes 2 mA from a mid-rail input
xpwn  OUTN INN  bn  VDD sky130_fd_pr__pfet_01v8 w=32    l=0.15 nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   $ passes 2 mA from a mid-rail input
xpsn  bn   VBP  tn  VDD sky130_fd_pr__pfet_01v8 w=128   l=0.18 nf=16 ad=18.56  as=20.88  pd=132.6  ps=149.2  $ starving, 2 mA, area for matching

* ------------------------------------------------------------------------------
* Regeneration
* ------------------------------------------------------------------------------
xnrp  cp   VBN  sp  VSS sky130_fd_pr__nfet_01v8 w=24    l=0.5  nf=2  ad=3.48   as=6.96   pd=24.58  ps=49.16  $ quarter of the main starving current
xnqp  OUTP OUTN cp  VSS sky130_fd_pr__nfet_01v8 w=2.25  l=0.15       ad=0.6525 as=0.6525 pd=5.08   ps=5.08   $ quarter of the main switch
xpqp  OUTP OUTN dp  VDD sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ quarter of the main switch
xprp  dp   VBP  tp  VDD sky130_fd_pr__pfet_01v8 w=32    l=0.18 nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74  $ quarter of the main starving current

xnrn  cn   VBN  sn  VSS sky130_fd_pr__nfet_01v8 w=24    l=0.5  nf=2  ad=3.48   as=6.96   pd=24.58  ps=49.16  $ quarter of the main starving current
xnqn  OUTN OUTP cn  VSS sky130_fd_pr__nfet_01v8 w=2.25  l=0.15       ad=0.6525 as=0.6525 pd=5.08   ps=5.08   $ quarter of the main switch
xpqn  OUTN OUTP dn  VDD sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ quarter of the main switch
xprn  dn   VBP  tn  VDD sky130_fd_pr__pfet_01v8 w=32    l=0.18 nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74  $ quarter of the main starving current

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------
xntp  ep   OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, light load on the line node
xptp  ep   OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum, light load on the line node
xnup  TAPP ep   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ drives the combiner input and tap run
xpup  TAPP ep   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ drives the combiner input and tap run

xntn  en   OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, light load on the line node
xptn  en   OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum, light load on the line node
xnun  TAPN en   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ drives the combiner input and tap run
xpun  TAPN en   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ drives the combiner input and tap run

* ------------------------------------------------------------------------------
* Bank on OUTP
* ------------------------------------------------------------------------------
* Switches sit on the bottom plates, so an off bit leaves only its plate
* parasitic in series with its squares. The floating plates settle over the
* first edges after a code change or power-up. Bits 4 to 6 are separate squares,
* so that each draws its own mismatch as drawn squares do.
xc0p1 OUTP p0a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p2 p0a  p0b  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p3 p0b  p0c  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p4 p0c  p0d  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p5 p0d  p0e  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p6 p0e  p0f  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p7 p0f  p0g  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0p8 p0g  p0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs0p  p0   C0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ wide on purpose, trims the least step at high C

xc1p1 OUTP p1a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1p2 p1a  p1b  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1p3 p1b  p1c  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1p4 p1c  p1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs1p  p1   C1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, least plate parasitic

xc2p1 OUTP p2a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc2p2 p2a  p2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs2p  p2   C2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, least plate parasitic

xc3p  OUTP p3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs3p  p3   C3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65  l=0.15       ad=0.1885 as=0.1885 pd=1.88   ps=1.88   $ 0.65 um per square, R_on C under 5 ps
xc4p1 OUTP p4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc4p2 OUTP p4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs4p  p4   C4   VSS VSS sky130_fd_pr__nfet_01v8 w=1.3   l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 0.65 um per square, R_on C under 5 ps
xc5p1 OUTP p5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5p2 OUTP p5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5p3 OUTP p5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5p4 OUTP p5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs5p  p5   C5   VSS VSS sky130_fd_pr__nfet_01v8 w=2.6   l=0.15       ad=0.754  as=0.754  pd=5.78   ps=5.78   $ 0.65 um per square, R_on C under 5 ps
xc6p1 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p2 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p3 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p4 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p5 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p6 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p7 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6p8 OUTP p6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs6p  p6   C6   VSS VSS sky130_fd_pr__nfet_01v8 w=5.2   l=0.15       ad=1.508  as=1.508  pd=10.98  ps=10.98  $ 0.65 um per square, R_on C under 5 ps

* ------------------------------------------------------------------------------
* Bank on OUTN
* ------------------------------------------------------------------------------
xc0n1 OUTN n0a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n2 n0a  n0b  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n3 n0b  n0c  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n4 n0c  n0d  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n5 n0d  n0e  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n6 n0e  n0f  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n7 n0f  n0g  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc0n8 n0g  n0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs0n  n0   C0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ wide on purpose, trims the least step at high C

xc1n1 OUTN n1a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1n2 n1a  n1b  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1n3 n1b  n1c  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc1n4 n1c  n1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs1n  n1   C1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, least plate parasitic

xc2n1 OUTN n2a  sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc2n2 n2a  n2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs2n  n2   C2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, least plate parasitic

xc3n  OUTN n3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs3n  n3   C3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65  l=0.15       ad=0.1885 as=0.1885 pd=1.88   ps=1.88   $ 0.65 um per square, R_on C under 5 ps
xc4n1 OUTN n4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc4n2 OUTN n4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs4n  n4   C4   VSS VSS sky130_fd_pr__nfet_01v8 w=1.3   l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 0.65 um per square, R_on C under 5 ps
xc5n1 OUTN n5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5n2 OUTN n5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5n3 OUTN n5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc5n4 OUTN n5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs5n  n5   C5   VSS VSS sky130_fd_pr__nfet_01v8 w=2.6   l=0.15       ad=0.754  as=0.754  pd=5.78   ps=5.78   $ 0.65 um per square, R_on C under 5 ps
xc6n1 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n2 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n3 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n4 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n5 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n6 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n7 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xc6n8 OUTN n6   sky130_fd_pr__cap_mim_m3_1 w=1 l=1      $ unit square
xs6n  n6   C6   VSS VSS sky130_fd_pr__nfet_01v8 w=5.2   l=0.15       ad=1.508  as=1.508  pd=10.98  ps=10.98  $ 0.65 um per square, R_on C under 5 ps

.ends stage
