ctrl: lead time, window and ring entry
* ==============================================================================
* ctrl.sp  control block bench
* ==============================================================================

* ------------------------------------------------------------------ supplies and inputs
vdd vdd 0 {vdd}
* TRIG 5 ns high at 2 ns and 30 ns high at 45 ns, CAL high from 12 ns to 40 ns,
* 100 ps edges through 200 ohm
vtrig trig_s 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 45n 0 45.1n {vdd} 75n {vdd} 75.1n 0)
rtrig trig_s trig 200
vcal cal_s 0 pwl(0 0 12n 0 12.1n {vdd} 40n {vdd} 40.1n 0)
rcal cal_s cal 200
vbpsk bpsk_s 0 0
rbpsk bpsk_s bpsk 200
* LAST stands in for the line: it follows LAUNCH about 3 ns later
vlast last_s 0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 49n 0 49.1n {vdd} 79n {vdd} 79.1n 0)
rlast last_s last 1k

* ------------------------------------------------------------------ device and next-stage loads
xdut trig bpsk cal last en launch pass_d pass_dp ring_oe ring_oeb vdd 0 ctrl

* EN into the bias cell's switches, at the 4.05 GHz setting
iiref vdd iref 20u
rsref vdd iref 10meg
xbias iref en vdd 0 vdd 0 vbp vbn vbd vdd 0 bias

* LAUNCH and the selects into the mux, whose pass gates drive N0 from static branch outputs
xmux launch pass_d pass_dp lip lin dp dn dpp dpn n0p n0n vdd 0 bpsk_mux
rdp dp 0 10k
rdn dn vdd 10k
rdpp dpp 0 10k
rdpn dpn vdd 10k

* RING_OE and RING_OEB into the return stage's own enable devices, its input held still
xr n17p n17n n0n n0p tap17p tap17n ring_oe ring_oeb vbp vbn 0 0 0 0 0 0 vdd vdd 0 stage
rn17p n17p vdd 10k
rn17n n17n 0 10k

* estimated wire, as in the top level
cwen en 0 5f
cwlaunch launch 0 5f
cwpd pass_d 0 5f
cwpdp pass_dp 0 5f
cwoe ring_oe 0 5f
cwoeb ring_oeb 0 5f
cwn0p n0p 0 5f
cwn0n n0n 0 5f

.tran 5p 85n 0 5p
.meas tran lead trig v(trig) val={vdd/2} rise=1 targ v(launch) val={vdd/2} rise=1
.meas tran en_on trig v(trig) val={vdd/2} rise=1 targ v(en) val={vdd/2} rise=1
.meas tran en_off trig v(last) val={vdd/2} fall=1 targ v(en) val={vdd/2} fall=1
.meas tran flush trig v(cal) val={vdd/2} rise=1 targ v(ring_oe) val={vdd/2} rise=1
.meas tran bbm_entry trig v(pass_d) val={vdd/2} fall=1 targ v(ring_oe) val={vdd/2} rise=1
.meas tran bbm_exit trig v(ring_oe) val={vdd/2} fall=1 targ v(pass_d) val={vdd/2} rise=1
* A TRIG held high past the burst keeps the window open for the reset wave.
.meas tran en_long_min min v(en) from=46.5n to=79n
.meas tran en_long_off trig v(last) val={vdd/2} fall=2 targ v(en) val={vdd/2} fall=3
.meas tran en_hold_pct param='en_long_min/vdd*100'
.meas tran en_long_off_ps param='en_long_off*1e12'
.meas tran lead_ns param='lead*1e9'
.meas tran en_on_ps param='en_on*1e12'
.meas tran en_off_ps param='en_off*1e12'
.meas tran flush_ns param='flush*1e9'
.meas tran bbm_entry_ps param='bbm_entry*1e12'
.meas tran bbm_exit_ps param='bbm_exit*1e12'
.end
