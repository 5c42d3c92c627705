* ==============================================================================
* bias.spice  line bias and gated driver bias
* ==============================================================================

.subckt bias IREF EN CH0 CH1 RANGE0 RANGE1 VBP VBN VBD VDD VSS

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xnir0 r0b    RANGE0 VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpir0 r0b    RANGE0 VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xnir1 r1b    RANGE1 VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpir1 r1b    RANGE1 VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xnic0 c0b    CH0    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpic0 c0b    CH0    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xnic1 c1b    CH1    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpic1 c1b    CH1    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic

* ------------------------------------------------------------------------------
* Enable delay and phases
* ------------------------------------------------------------------------------
* The VBD switch closes about 3.5 ns after the driver branch starts, after the launch
* burst at tt, and opens before it stops, so the diode meets the rail only once settled.
* EN falling passes the chain within a few gate delays, so the branch stops soon after.
xnd1  e1     EN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=1.5        ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ long and weak, sets the delay
xpd1  e1     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ fast on EN fall
xcd1  e1     VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                        $ delay load
xnd2  e2     e1     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpd2  e2     e1     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xnd3  e3     e2     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=1.5        ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ long and weak, sets the delay
xpd3  e3     e2     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ fast on EN fall
xcd3  e3     VSS    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                        $ delay load
xnd4  ed     e3     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpd4  ed     e3     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic

* switch phase: EN and delayed EN
xnsa  sb     EN     sx     VSS    sky130_fd_pr__nfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ series pair of the NAND
xnsb  sx     ed     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ series pair of the NAND
xpsa  sb     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xpsb  sb     ed     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic
xnsi  s      sb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpsi  s      sb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26       $ minimum logic

* branch phase: EN or delayed EN
xnba  bb     EN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xnbb  bb     ed     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum logic
xpba  bx     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94  ps=3.94       $ series pair of the NOR
xpbb  bb     ed     bx     VDD    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94  ps=3.94       $ series pair of the NOR

* ------------------------------------------------------------------------------
* Reference and range branch
* ------------------------------------------------------------------------------
* Only the driver branch is gated. VBN and VBP are regulated at all times,
* because a line rail held on its decoupling drifted by several microvolts per
* pulse window from switch charge and mirror settling, which gathered to more
* than 100 uV over 2 us of PRF windows.
xna   IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=25    l=4    nf=4  ad=3.625  as=5.438  pd=26.16 ps=39.24      $ IREF diode, 20 uA, long for matching

xnr   ra     IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=5.5   l=4          ad=1.595  as=1.595  pd=11.58 ps=11.58      $ 22 of 100 units, 4.4 uA
xnr0  ra0    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=4          ad=0.145  as=0.145  pd=1.58  ps=1.58       $ 2 units, RANGE0
xnr1  ra1    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=4          ad=0.29   as=0.29   pd=2.58  ps=2.58       $ 4 units, RANGE1
xtr0n ra0    RANGE0 ra     VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 5 uA
xtr0p ra0    r0b    ra     VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 5 uA
xtr1n ra1    RANGE1 ra     VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 5 uA
xtr1p ra1    r1b    ra     VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 5 uA
xpb   ra     ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=54    l=2    nf=8  ad=7.83   as=9.787  pd=56.32 ps=70.4       $ range diode, 27 units, long for matching

* ------------------------------------------------------------------------------
* Channel branch and VBN diode
* ------------------------------------------------------------------------------
* 23, 4 and 8 units against 27 in the range diode, at 0.95 of a 2:1 copy, so
* that the tt line sits near mid-code on every channel
xpc   VBN    ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=87.4  l=2    nf=12 ad=12.67  as=14.79  pd=90.88 ps=106        $ 23 units at 1.9:1
xpc0  ca0    ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=15.2  l=2    nf=2  ad=2.204  as=4.408  pd=15.78 ps=31.56      $ 4 units, CH0
xpc1  ca1    ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=30.4  l=2    nf=4  ad=4.408  as=6.612  pd=31.56 ps=47.34      $ 8 units, CH1
xtc0n ca0    CH0    VBN    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc0p ca0    c0b    VBN    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc1n ca1    CH1    VBN    VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc1p ca1    c1b    VBN    VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA

* Four nfets in series take the place of one diode of w=0.48, l=0.5, which the
* line nfet starving devices are 200 times. The stack has sixteen times the gate
* area of that diode, which brings down the mismatch of the whole line current.
xnc1  VBN    VBN    nc1    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN diode
xnc2  nc1    VBN    nc2    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN diode
xnc3  nc2    VBN    nc3    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN diode
xnc4  nc3    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN diode

* ------------------------------------------------------------------------------
* VBP diode
* ------------------------------------------------------------------------------
* copy of the VBN diode current, same stack
xnp1  VBP    VBN    np1    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN diode
xnp2  np1    VBN    np2    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN diode
xnp3  np2    VBN    np3    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN diode
xnp4  np3    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN diode

* Sixteen pfets of minimum length in series, each in its own well tied to its
* source, take the place of a single diode of w=0.64, l=0.18 and give the same
* VBP at tt. A single diode of that size spread VBP by about 27 mV sigma, and
* stacks of l=0.18 devices spread the line current too far over the corners.
xpp1  pp1    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp2  pp2    VBP    pp1    pp1    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp3  pp3    VBP    pp2    pp2    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp4  pp4    VBP    pp3    pp3    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp5  pp5    VBP    pp4    pp4    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp6  pp6    VBP    pp5    pp5    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp7  pp7    VBP    pp6    pp6    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp8  pp8    VBP    pp7    pp7    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp9  pp9    VBP    pp8    pp8    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp10 pp10   VBP    pp9    pp9    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp11 pp11   VBP    pp10   pp10   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp12 pp12   VBP    pp11   pp11   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp13 pp13   VBP    pp12   pp12   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp14 pp14   VBP    pp13   pp13   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp15 pp15   VBP    pp14   pp14   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode
xpp16 VBP    VBP    pp15   pp15   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP diode

* ------------------------------------------------------------------------------
* Driver bias
* ------------------------------------------------------------------------------
* The pfet mirror runs at l = 0.5 in whole units of 1 um, so that it saturates with
* 0.3 V across it at 1.62 V. The reference is 10 uA, because its gm must restore
* the mirror gate within a few nanoseconds after the branch switch kicks it.
xnf   fa     IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=12.5  l=4          ad=3.625  as=3.625  pd=25.58 ps=25.58      $ 50 of 100 units, 10 uA
xpf   fa     fa     VDD    VDD    sky130_fd_pr__pfet_01v8     w=2     l=0.5  nf=2  ad=0.29   as=0.58   pd=2.58  ps=5.16       $ 2 units, reference diode
xpe   da     fa     VDD    VDD    sky130_fd_pr__pfet_01v8     w=29    l=0.5  nf=29 ad=4.06   as=4.35   pd=36.12 ps=38.7       $ 29 units, 130 uA with the finger loss
xte   da     bb     vd     VDD    sky130_fd_pr__pfet_01v8     w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74      $ branch switch, 20 mV at 130 uA

* Two diodes of the driver sink's density (130 uA/um at l = 0.15), each in its own
* instance so that their mismatch averages.
xne1  vd     vd     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58  ps=1.58       $ VBD diode, 65 uA
xne2  vd     vd     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58  ps=1.58       $ VBD diode, 65 uA

* ------------------------------------------------------------------------------
* Driver rail switch
* ------------------------------------------------------------------------------
* A transmission gate, because a lone low-threshold nfet barely conducts with its
* gate at 1.62 V and the rail near 1.27 V. The pfet carries the high rail at the
* slow corners and the nfet the low one at the fast corners, and their channel
* charges partly cancel when the gate opens.
xsn   vd     s      VBD    VSS    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58       $ passes the low rail
xsp   vd     sb     VBD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.15       ad=0.29   as=0.29   pd=2.58  ps=2.58       $ passes the high rail

* ------------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------------
xcbn  VBN    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF decoupling
xcbp  VBP    VDD    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF decoupling
xcbd  VBD    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF decoupling

.ends bias
