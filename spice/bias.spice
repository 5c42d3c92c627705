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
* Channel branch and VBN reference diode
* ------------------------------------------------------------------------------
* 23, 4 and 8 units against 27 in the range diode, at 0.95 of a 2:1 copy, so
* that the tt line sits near mid-code on every channel
xpc   vbnr   ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=87.4  l=2    nf=12 ad=12.67  as=14.79  pd=90.88 ps=106        $ 23 units at 1.9:1
xpc0  ca0    ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=15.2  l=2    nf=2  ad=2.204  as=4.408  pd=15.78 ps=31.56      $ 4 units, CH0
xpc1  ca1    ra     VDD    VDD    sky130_fd_pr__pfet_01v8     w=30.4  l=2    nf=4  ad=4.408  as=6.612  pd=31.56 ps=47.34      $ 8 units, CH1
xtc0n ca0    CH0    vbnr   VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc0p ca0    c0b    vbnr   VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc1n ca1    CH1    vbnr   VSS    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA
xtc1p ca1    c1b    vbnr   VDD    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42       $ minimum switch, 10 uA

* Four nfets in series take the place of one diode of w=0.48, l=0.5, which the
* line nfet starving devices are 200 times. The stack has sixteen times the gate
* area of that diode, which brings down the mismatch of the whole line current.
xnc1  vbnr   vbnr   nc1    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN reference diode
xnc2  nc1    vbnr   nc2    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN reference diode
xnc3  nc2    vbnr   nc3    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN reference diode
xnc4  nc3    vbnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, VBN reference diode

* ------------------------------------------------------------------------------
* VBP reference diode
* ------------------------------------------------------------------------------
* copy of the VBN diode current, same stack
xnp1  vbpr   vbnr   np1    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN reference
xnp2  np1    vbnr   np2    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN reference
xnp3  np2    vbnr   np3    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN reference
xnp4  np3    vbnr   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.5        ad=0.58   as=0.58   pd=4.58  ps=4.58       $ stack segment, copies the VBN reference

* Sixteen pfets of minimum length in series, each in its own well tied to its
* source, take the place of a single diode of w=0.64, l=0.18 and give the same
* VBP at tt. A single diode of that size spread VBP by about 27 mV sigma, and
* stacks of l=0.18 devices spread the line current too far over the corners.
xpp1  pp1    vbpr   VDD    VDD    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp2  pp2    vbpr   pp1    pp1    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp3  pp3    vbpr   pp2    pp2    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp4  pp4    vbpr   pp3    pp3    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp5  pp5    vbpr   pp4    pp4    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp6  pp6    vbpr   pp5    pp5    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp7  pp7    vbpr   pp6    pp6    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp8  pp8    vbpr   pp7    pp7    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp9  pp9    vbpr   pp8    pp8    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp10 pp10   vbpr   pp9    pp9    sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp11 pp11   vbpr   pp10   pp10   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp12 pp12   vbpr   pp11   pp11   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp13 pp13   vbpr   pp12   pp12   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp14 pp14   vbpr   pp13   pp13   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp15 pp15   vbpr   pp14   pp14   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode
xpp16 vbpr   vbpr   pp15   pp15   sky130_fd_pr__pfet_01v8     w=11    l=0.15       ad=3.19   as=3.19   pd=22.58 ps=22.58      $ stack segment, VBP reference diode

* ------------------------------------------------------------------------------
* Rail regulator bias
* ------------------------------------------------------------------------------
xnq   pb     IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=4          ad=0.725  as=0.725  pd=5.58  ps=5.58       $ 10 units, 2 uA
xpq   pb     pb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=1          ad=1.16   as=1.16   pd=8.58  ps=8.58       $ pfet reference diode, 2 uA

* ------------------------------------------------------------------------------
* VBN regulator
* ------------------------------------------------------------------------------
* The amplifier holds VBN on its reference diode. The line gates move up to
* 200 fC on the rail at each launch and at ring entry, which a few uA of diode
* current restored only over microseconds. Each load diode carries about a
* quarter of its side's current beside a copied source, so the push-pull
* output copies it many times and the loop gain stays high at a small current.
* The rail's gates and decoupling set the dominant pole. The tail is nearly
* twice that of the first cut, because each launch wave leaves about 1 mV on
* VBN, and at 10 MHz of loop bandwidth 70 uV of it was still there at the next
* launch 60 ns later (fast and hot).
xnat  tn     IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=22.5  l=4    nf=3  ad=2.175  as=4.35   pd=15.58 ps=31.16      $ 90 units, 18 uA tail
xna1  ga     VBN    tn     VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=2  ad=2.9    as=5.8    pd=20.58 ps=41.16      $ sense side, weak inversion for gm
xna2  gb     vbnr   tn     VSS    sky130_fd_pr__nfet_01v8     w=20    l=1    nf=2  ad=2.9    as=5.8    pd=20.58 ps=41.16      $ reference side, as the sense side
xpa1  ga     ga     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58       $ load diode, 2 uA
xpa2  gb     gb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58       $ load diode, 2 uA
xpas1 ga     pb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=16    l=1    nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74      $ takes about 7 of the 9 uA
xpas2 gb     pb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=16    l=1    nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74      $ takes about 7 of the 9 uA
xpam  ha     ga     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58       $ copies the sense-side diode
xnam  ha     ha     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5        ad=0.145  as=0.145  pd=1.58  ps=1.58       $ turns it to the nfet side
xpao  VBN    gb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=28    l=0.5  nf=28 ad=4.06   as=4.35   pd=36.12 ps=38.7       $ pull-up, 28 diode fingers, 52 uA
xnao  VBN    ha     VSS    VSS    sky130_fd_pr__nfet_01v8     w=14    l=0.5  nf=28 ad=2.03   as=2.175  pd=22.12 ps=23.7       $ pull-down, 28 diode fingers, 52 uA

* ------------------------------------------------------------------------------
* VBP regulator
* ------------------------------------------------------------------------------
* The mirror image of the VBN regulator. The pair is of minimum length and
* sits in its own well, because the pfet threshold rises steeply with l and
* the tail must keep its headroom at 1.62 V and the slow cold corner. Its
* steal sources copy one tail finger, so that the half finger left in each
* diode does not depend on the ratio of pfet to nfet currents.
xpbt  tp     pb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=36    l=1    nf=9  ad=4.64   as=5.8    pd=34.32 ps=42.9       $ 9 reference fingers, 16 uA tail
xpbc  sr     pb     VDD    VDD    sky130_fd_pr__pfet_01v8     w=4     l=1          ad=1.16   as=1.16   pd=8.58  ps=8.58       $ one reference finger
xnbc  sr     sr     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=2          ad=0.58   as=0.58   pd=4.58  ps=4.58       $ copy diode, so that the steal follows the tail
xpb1  ka     VBP    tp     tp     sky130_fd_pr__pfet_01v8     w=40    l=0.15 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74      $ sense side, short for a low threshold
xpb2  kb     vbpr   tp     tp     sky130_fd_pr__pfet_01v8     w=40    l=0.15 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74      $ reference side, as the sense side
xnb1  ka     ka     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5        ad=0.145  as=0.145  pd=1.58  ps=1.58       $ load diode, 0.7 uA
xnb2  kb     kb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5        ad=0.145  as=0.145  pd=1.58  ps=1.58       $ load diode, 0.7 uA
xnbs1 ka     sr     VSS    VSS    sky130_fd_pr__nfet_01v8     w=8     l=2    nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74      $ 4 copy fingers, 44% of the tail
xnbs2 kb     sr     VSS    VSS    sky130_fd_pr__nfet_01v8     w=8     l=2    nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74      $ 4 copy fingers, 44% of the tail
xnbm  ma     ka     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5        ad=0.145  as=0.145  pd=1.58  ps=1.58       $ copies the sense-side diode
xpbm  ma     ma     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1     l=0.5        ad=0.29   as=0.29   pd=2.58  ps=2.58       $ turns it to the pfet side
xnbo  VBP    kb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=16    l=0.5  nf=32 ad=2.32   as=2.465  pd=25.28 ps=26.86      $ pull-down, 32 diode fingers, 22 uA
xpbo  VBP    ma     VDD    VDD    sky130_fd_pr__pfet_01v8     w=32    l=0.5  nf=32 ad=4.64   as=4.93   pd=41.28 ps=43.86      $ pull-up, 32 diode fingers, 22 uA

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
xcbn  VBN    VSS    sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                                      $ about 10 pF, with the gates, against launch kicks
xcbnr vbnr   VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF, filters the reference
xcbp  VBP    VDD    sky130_fd_pr__cap_mim_m3_1 w=100 l=100                                                                    $ about 20 pF, with the gates, against launch kicks
xcbpr vbpr   VDD    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF, filters the reference
xcbd  VBD    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                      $ about 1 pF decoupling

.ends bias
