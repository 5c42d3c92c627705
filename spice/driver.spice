* ==============================================================================
* driver.spice  current-mode pad driver, eight switched legs
* ==============================================================================

* ------------------------------------------------------------------------------
* One leg
* ------------------------------------------------------------------------------
* Multi-finger devices put their drains inside: with nf fingers of width wf, the drain has
* nf/2 stripes and the source nf/2+1, each 0.29 um long.

.subckt driver_leg IN VBD DRAINS VDRV VSS

* pulse shaper
* The leg conducts only while a fast and a slow copy of IN are both high. The slow copy's
* falling edge is starved by a device on VBD, so its lag comes from a mirrored current rather
* than from a gate delay, which grows by half at 1.62 V and -20 C. At 4.05 GHz the lag trims
* the switch gate pulse to 0.6 to 0.9 t_d, which flattens the spectral slope of the burst
* and pulls its centroid back towards 1/(2 t_d), at less charge for the same swing.

* fast copy
xpf1  fast1  IN     VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ fanout near 2 into the off input of the gate
xnf1  fast1  IN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58  ps=2.58   $ fanout near 2 into the off input of the gate
xpf2  fast2  fast1  VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=6     l=0.15  nf=2  ad=0.87   as=1.74   pd=6.58  ps=13.16  $ drives the off input of the gate
xnf2  fast2  fast1  VSS    VSS    sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58  ps=4.58   $ drives the off input of the gate

* slow copy
xps1  slow1  IN     VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=1.5   l=0.15        ad=0.435  as=0.435  pd=3.58  ps=3.58   $ small, so the starved fall sets the lag
xns1  slow1  IN     starve VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small, so the starved fall sets the lag
xnst  starve VBD    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1.6   l=0.5         ad=0.464  as=0.464  pd=3.78  ps=3.78   $ long, so the lag does not hinge on narrow-width Vt
xps2  slow2  slow1  VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ sharpens the starved ramp
xns2  slow2  slow1  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58  ps=2.58   $ sharpens the starved ramp

* gate of both copies
* The fast copy switches the leg off, so its pull-up is the strong one. The slow copy switches
* it on, so its pull-down sits next to the output.
xpa   mid    fast2  VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ strong pull-up, ends the pulse
xpb   mid    slow2  VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58  ps=1.58   $ only restores the node after the fast copy
xnb   mid    slow2  stack  VSS    sky130_fd_pr__nfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ next to the output, starts the pulse
xna   stack  fast2  VSS    VSS    sky130_fd_pr__nfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ series pair of the gate

* gate driver
* Pull-ups are three times the pull-downs, so every edge up to the switch gate stays near 20 ps.
xpa1  drv1   mid    VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=3     l=0.15        ad=0.87   as=0.87   pd=6.58  ps=6.58   $ taper at a fanout near 2.5
xna1  drv1   mid    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58  ps=2.58   $ taper at a fanout near 2.5
xpa2  drv2   drv1   VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=7.5   l=0.15  nf=2  ad=1.0875 as=2.175  pd=8.08  ps=16.16  $ taper at a fanout near 2.5
xna2  drv2   drv1   VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=0.15  nf=2  ad=0.3625 as=0.725  pd=3.08  ps=6.16   $ taper at a fanout near 2.5
xpa3  gate   drv2   VDRV   VDRV   sky130_fd_pr__pfet_01v8     w=18    l=0.15  nf=4  ad=2.61   as=3.915  pd=19.16 ps=28.74  $ drives the switch gate, about 20 ps
xna3  gate   drv2   VSS    VSS    sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2  ad=0.87   as=1.74   pd=6.58  ps=13.16  $ drives the switch gate, about 20 ps

* switch and sink
* The switch is a low-threshold device: the short gate pulse at 1.62 V and -20 C must still lift
* it well clear of the sink. Below the cascode the sink runs in triode with a few hundred mV
* across it, so it is twice the width that 10 mA would need in saturation.
xsw   DRAINS gate   tail   VSS    sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15  nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9   $ low threshold, light load on the pre-driver
xcs   tail   VBD    VSS    VSS    sky130_fd_pr__nfet_01v8     w=128   l=0.15  nf=32 ad=18.56  as=19.14  pd=137.28 ps=141.57 $ triode under the cascode, keeps 300 mV at 1.62 V and 85 C

.ends driver_leg

* ------------------------------------------------------------------------------
* Eight legs
* ------------------------------------------------------------------------------
.subckt driver PULSE1 PULSE2 PULSE3 PULSE4 PULSE5 PULSE6 PULSE7 PULSE8 VBD RFOUT VDRV VSS

* pad cascode
* The pad fixture rings RFOUT above VDRV after every pulse, beyond what a 1.8 V drain may stand.
* A thick-oxide cascode with its gate on VDRV takes that swing and holds the switch drains
* below VDRV less its threshold. The legs never overlap, so one cascode serves all eight.
xcas  RFOUT  VDRV   DRAINS VSS    sky130_fd_pr__nfet_g5v0d10v5 w=384  l=0.5   nf=64 ad=55.68  as=57.42  pd=402.56 ps=415.14 $ wide, so its VGS at 10 mA leaves the legs their headroom at 1.62 V

* legs
* The pulses never overlap, so one leg at a time pulls RFOUT down.
xleg1 PULSE1 VBD DRAINS VDRV VSS driver_leg
xleg2 PULSE2 VBD DRAINS VDRV VSS driver_leg
xleg3 PULSE3 VBD DRAINS VDRV VSS driver_leg
xleg4 PULSE4 VBD DRAINS VDRV VSS driver_leg
xleg5 PULSE5 VBD DRAINS VDRV VSS driver_leg
xleg6 PULSE6 VBD DRAINS VDRV VSS driver_leg
xleg7 PULSE7 VBD DRAINS VDRV VSS driver_leg
xleg8 PULSE8 VBD DRAINS VDRV VSS driver_leg

.ends driver
