* ==============================================================================
* retap.spice  top level of the retap impulse generator
* ==============================================================================
* Estimated wire loads: 2 fF for about 10 um of tap wire to the combiner, 6 fF for about
* 30 um from the combiner to the pad driver, 5 fF on the long control nets, on LIP and LIN and
* on RING_DIV. The array carries its own estimated loads until its extracted view is simulated.

.subckt retap VDD VSS VDRV IREF TRIG BPSK CH0 CH1 CAL RANGE0 RANGE1 C0 C1 C2 C3 C4 C5 C6 RFOUT RING_DIV

* ------------------------------------------------------------------ bias and control
xbias IREF EN CH0 CH1 RANGE0 RANGE1 VBP VBN VBD VDD VSS bias
xctrl TRIG BPSK CAL LAST EN LAUNCH PASS_D PASS_DP RING_OE RING_OEB VDD VSS ctrl
cwen EN VSS 5f
cwlaunch LAUNCH VSS 5f
cwpd PASS_D VSS 5f
cwpdp PASS_DP VSS 5f
cwoe RING_OE VSS 5f
cwoeb RING_OEB VSS 5f
cwlast LAST VSS 5f

* ------------------------------------------------------------------ line
xmux LAUNCH PASS_D PASS_DP LIP LIN DP DN DPP DPN N0P N0N VDD VSS bpsk_mux
cwlip LIP VSS 5f
cwlin LIN VSS 5f
xarray LIP LIN N0P N0N DP DN DPP DPN
+ TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ RING_OE RING_OEB VBP VBN C0 C1 C2 C3 C4 C5 C6 VDD VSS stage_array_wired

* ------------------------------------------------------------------ combiner and driver
xcomb TAP0P TAP0N TAP1P TAP1N TAP2P TAP2N TAP3P TAP3N TAP4P TAP4N TAP5P TAP5N TAP6P TAP6N TAP7P TAP7N TAP8P TAP8N TAP9P TAP9N TAP10P TAP10N TAP11P TAP11N TAP12P TAP12N TAP13P TAP13N TAP14P TAP14N TAP15P TAP15N TAP16P TAP16N TAP17P TAP17N
+ PULSE1 PULSE2 PULSE3 PULSE4 PULSE5 PULSE6 PULSE7 PULSE8 LAST RING VDD VSS combiner
cwt0p TAP0P VSS 2f
cwt0n TAP0N VSS 2f
cwt1p TAP1P VSS 2f
cwt1n TAP1N VSS 2f
cwt2p TAP2P VSS 2f
cwt2n TAP2N VSS 2f
cwt3p TAP3P VSS 2f
cwt3n TAP3N VSS 2f
cwt4p TAP4P VSS 2f
cwt4n TAP4N VSS 2f
cwt5p TAP5P VSS 2f
cwt5n TAP5N VSS 2f
cwt6p TAP6P VSS 2f
cwt6n TAP6N VSS 2f
cwt7p TAP7P VSS 2f
cwt7n TAP7N VSS 2f
cwt8p TAP8P VSS 2f
cwt8n TAP8N VSS 2f
cwt9p TAP9P VSS 2f
cwt9n TAP9N VSS 2f
cwt10p TAP10P VSS 2f
cwt10n TAP10N VSS 2f
cwt11p TAP11P VSS 2f
cwt11n TAP11N VSS 2f
cwt12p TAP12P VSS 2f
cwt12n TAP12N VSS 2f
cwt13p TAP13P VSS 2f
cwt13n TAP13N VSS 2f
cwt14p TAP14P VSS 2f
cwt14n TAP14N VSS 2f
cwt15p TAP15P VSS 2f
cwt15n TAP15N VSS 2f
cwt16p TAP16P VSS 2f
cwt16n TAP16N VSS 2f
cwt17p TAP17P VSS 2f
cwt17n TAP17N VSS 2f
xdrv PULSE1 PULSE2 PULSE3 PULSE4 PULSE5 PULSE6 PULSE7 PULSE8 VBD RFOUT VDRV VSS driver
cwp1 PULSE1 VSS 6f
cwp2 PULSE2 VSS 6f
cwp3 PULSE3 VSS 6f
cwp4 PULSE4 VSS 6f
cwp5 PULSE5 VSS 6f
cwp6 PULSE6 VSS 6f
cwp7 PULSE7 VSS 6f
cwp8 PULSE8 VSS 6f

* ------------------------------------------------------------------ prescaler
xpre RING RING_DIV VDD VSS prescaler
cwring RING VSS 5f
cwdiv RING_DIV VSS 5f

.ends retap
