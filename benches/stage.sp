* stage.sp  stage delay in a loaded chain, with the bank code sweep
.param ch=1 rng=1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param sweep=1

* ==============================================================================
* stage.sp  stage delay in a loaded chain
* ==============================================================================
* The calibration script rewrites ch, rng and b0 to b6 above and sets sweep=0 to
* skip the code sweep. The sweep itself runs at CH=1 and RANGE=1.

.param wire=5f tapwire=3f
.param half=1.1n edge=50p

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vsw   sweep 0 {sweep}
vref  vref  0 {vdd}
iref  vref  iref 20u
rref  vref  iref 10meg

ven   enx   0 {vdd}
ren   enx   en 1k
vch0  ch0x  0 {vdd*(ch-2*floor(ch/2))}
vch1  ch1x  0 {vdd*floor(ch/2)}
vrg0  rg0x  0 {vdd*(rng-2*floor(rng/2))}
vrg1  rg1x  0 {vdd*floor(rng/2)}
rch0  ch0x  ch0 1k
rch1  ch1x  ch1 1k
rrg0  rg0x  rg0 1k
rrg1  rg1x  rg1 1k

vc0   c0x   0 {vdd*b0}
vc1   c1x   0 {vdd*b1}
vc2   c2x   0 {vdd*b2}
vc3   c3x   0 {vdd*b3}
vc4   c4x   0 {vdd*b4}
vc5   c5x   0 {vdd*b5}
vc6   c6x   0 {vdd*b6}
rc0   c0x   c0 1k
rc1   c1x   c1 1k
rc2   c2x   c2 1k
rc3   c3x   c3 1k
rc4   c4x   c4 1k
rc5   c5x   c5 1k
rc6   c6x   c6 1k

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias iref en ch0 ch1 rg0 rg1 vbp vbn vbd vdd 0 bias

* ------------------------------------------------------------------------------
* Chain input
* ------------------------------------------------------------------------------
* The first launch only settles the floating bottom plates of the off bits,
* which start from the operating point a long way from their running level, so
* the delay is taken on the reset and the second launch.
vinp  inpx  0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd} {0.1n+half} {vdd} {0.1n+half+edge} 0
+                 {0.1n+2*half} 0 {0.1n+2*half+edge} {vdd})
vinn  innx  0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 {0.1n+half} 0 {0.1n+half+edge} {vdd}
+                 {0.1n+2*half} {vdd} {0.1n+2*half+edge} 0)
rinp  inpx  n0p 500
rinn  innx  n0n 500

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
x1 n0p n0n n1p n1n t1p t1n vdd 0 vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage
x2 n1p n1n n2p n2n t2p t2n vdd 0 vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage
x3 n2p n2n n3p n3n t3p t3n vdd 0 vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage
x4 n3p n3n n4p n4n t4p t4n vdd 0 vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage
x5 n4p n4n n5p n5n t5p t5n vdd 0 vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage

* hop wires as in the array
cw1p n1p 0 {wire}
cw1n n1n 0 {wire}
cw2p n2p 0 {wire}
cw2n n2n 0 {wire}
cw3p n3p 0 {wire}
cw3n n3n 0 {wire}
cw4p n4p 0 {wire}
cw4n n4n 0 {wire}
cw5p n5p 0 {wire}
cw5n n5n 0 {wire}

* ------------------------------------------------------------------------------
* Tap receivers as the combiner presents them
* ------------------------------------------------------------------------------
* The combiner's receiver sizes, into one input of its gate
.subckt receiver tap vdd vss
xn1 mid tap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1 mid tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
.ends receiver

xr1p t1p vdd 0 receiver
xr1n t1n vdd 0 receiver
xr2p t2p vdd 0 receiver
xr2n t2n vdd 0 receiver
xr3p t3p vdd 0 receiver
xr3n t3n vdd 0 receiver
xr4p t4p vdd 0 receiver
xr4n t4n vdd 0 receiver
xr5p t5p vdd 0 receiver
xr5n t5n vdd 0 receiver
ct1p t1p 0 {tapwire}
ct1n t1n 0 {tapwire}
ct2p t2p 0 {tapwire}
ct2n t2n 0 {tapwire}
ct3p t3p 0 {tapwire}
ct3n t3n 0 {tapwire}
ct4p t4p 0 {tapwire}
ct4n t4n 0 {tapwire}
ct5p t5p 0 {tapwire}
ct5n t5n 0 {tapwire}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 1p 3.3n 0 5p

.control
set noaskquit

run
let half_vdd = v(vdd)[0]/2
let sweeping = v(sweep)[0]
meas tran tap1 when v(n1p)=$&half_vdd cross=2
meas tran tap4 when v(n4p)=$&half_vdd cross=2
meas tran tbp1 when v(n1p)=$&half_vdd cross=3
meas tran tbp4 when v(n4p)=$&half_vdd cross=3
meas tran tan1 when v(n1n)=$&half_vdd cross=2
meas tran tan4 when v(n4n)=$&half_vdd cross=2
meas tran tbn1 when v(n1n)=$&half_vdd cross=3
meas tran tbn4 when v(n4n)=$&half_vdd cross=3
* mean of twelve stage delays, stages 2 to 4, both sides and both waves
let td = ((tap4-tap1)+(tbp4-tbp1)+(tan4-tan1)+(tbn4-tbn1))/12
let td_ps = td*1e12
echo "td_ps = $&td_ps"

* ------------------------------------------------------------------------------
* Code sweep at CH=1, RANGE=1
* ------------------------------------------------------------------------------
* Vectors live in the const plot because every run opens a plot of its own.
if sweeping > 0.5
  alterparam ch=1
  alterparam rng=1
  setplot const
  let codes = vector(11)
  let codes[0] = 0
  let codes[1] = 127
  let codes[2] = 1
  let codes[3] = 7
  let codes[4] = 8
  let codes[5] = 15
  let codes[6] = 16
  let codes[7] = 31
  let codes[8] = 32
  let codes[9] = 63
  let codes[10] = 64
  let delays = vector(11)
  let i = 0
  while const.i < 11
    setplot const
    let code = codes[i]
    let bit0 = code % 2
    let bit1 = floor(code/2) % 2
    let bit2 = floor(code/4) % 2
    let bit3 = floor(code/8) % 2
    let bit4 = floor(code/16) % 2
    let bit5 = floor(code/32) % 2
    let bit6 = floor(code/64) % 2
    alterparam b0=$&bit0
    alterparam b1=$&bit1
    alterparam b2=$&bit2
    alterparam b3=$&bit3
    alterparam b4=$&bit4
    alterparam b5=$&bit5
    alterparam b6=$&bit6
    reset
    run
    let half_vdd = v(vdd)[0]/2
    meas tran tap1 when v(n1p)=$&half_vdd cross=2
    meas tran tap4 when v(n4p)=$&half_vdd cross=2
    meas tran tbp1 when v(n1p)=$&half_vdd cross=3
    meas tran tbp4 when v(n4p)=$&half_vdd cross=3
    meas tran tan1 when v(n1n)=$&half_vdd cross=2
    meas tran tan4 when v(n4n)=$&half_vdd cross=2
    meas tran tbn1 when v(n1n)=$&half_vdd cross=3
    meas tran tbn4 when v(n4n)=$&half_vdd cross=3
    let const.delays[const.i] = ((tap4-tap1)+(tbp4-tbp1)+(tan4-tan1)+(tbn4-tbn1))/12
    setplot const
    let i = i + 1
  end

  * frequency steps, least step from bit 0 alone
  setplot const
  let freq = 1/delays
  let lsb = freq[0] - freq[2]
  let span = freq[0]/freq[1]
  let lsb_pct = 100*lsb/freq[0]
  let carry = vector(4)
  let carry[0] = (freq[3] - freq[4])/lsb
  let carry[1] = (freq[5] - freq[6])/lsb
  let carry[2] = (freq[7] - freq[8])/lsb
  let carry[3] = (freq[9] - freq[10])/lsb
  let mono_lsb = vecmin(carry)
  let td_code0_ps = delays[0]*1e12
  let td_code1_ps = delays[2]*1e12
  let td_code127_ps = delays[1]*1e12
  let carry_7_8 = carry[0]
  let carry_15_16 = carry[1]
  let carry_31_32 = carry[2]
  let carry_63_64 = carry[3]
  echo "td_code0_ps = $&td_code0_ps"
  echo "td_code1_ps = $&td_code1_ps"
  echo "td_code127_ps = $&td_code127_ps"
  echo "carry_7_8_lsb = $&carry_7_8"
  echo "carry_15_16_lsb = $&carry_15_16"
  echo "carry_31_32_lsb = $&carry_31_32"
  echo "carry_63_64_lsb = $&carry_63_64"
  echo "span = $&span"
  echo "lsb_pct = $&lsb_pct"
  echo "mono_lsb = $&mono_lsb"
end
.endc

.end
