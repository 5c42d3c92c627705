ring mode of the array alone, for simulation cost
* ==============================================================================
* ring_cost.sp  ring mode of the bare array for simulation cost
* ==============================================================================
* The fields between at-signs name the model header and the array netlist. The
* bias voltages are those of the bias cell at CH=1, RANGE=1, tt.
.include @header@
.include @netlist@
.option rshunt=1e10 klu

* ------------------------------------------------------------------ supplies and bias
vdd   vdd   0 {vdd}
vbn   vbn   0 0.916
vbp   vbp   0 0.762
vroe  ring_oe  0 {vdd}
vrob  ring_oeb 0 0

* ------------------------------------------------------------------ code 0
vc0   c0    0 0
vc1   c1    0 0
vc2   c2    0 0
vc3   c3    0 0
vc4   c4    0 0
vc5   c5    0 0
vc6   c6    0 0

* ------------------------------------------------------------------ branch held still
vlip  lip   0 0
vlin  lin   0 {vdd}

* ------------------------------------------------------------------ start kick
* The transient starts from zero rather than from an operating point, which
* Magic's flat netlist did not always reach. The off bits' floating plates then
* start at 0 V, and the schematic's period came out 1.1% shorter than from its
* operating point, so only periods from this deck are compared. A short
* current pulse into N0P sets the wave's polarity.
ikick 0 n0p pwl(0 0 20p 0 30p 300u 80p 300u 90p 0)

xarray lip lin n0p n0n dp dn dpp dpn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n t17p t17n
+ ring_oe ring_oeb vbp vbn c0 c1 c2 c3 c4 c5 c6 vdd 0 stage_array

* ------------------------------------------------------------------ period
.save v(n0p) v(n0n)
* one thread, so that CPU seconds of different netlists compare
.tran 1p @stop@ 0 5p uic
.control
set num_threads=1
run
rusage all
let diff = v(n0p) - v(n0n)
meas tran rise_a when diff=0 rise=1 td=3n
meas tran rise_b when diff=0 rise=2 td=3n
let period = rise_b - rise_a
print period
.endc
.end
