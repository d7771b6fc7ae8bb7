* mismatch: tap 16 at the typical code, slow range, no re-trim
.include cells/gyre_ladder.spice
.include benches/typical_code.inc
.param code={code_slow} trimh=1 rng=0
.include benches/fixture.inc

* a tenth of ngspice's default gmin across the junctions: with the default, sample 30 fails its operating point
.option gmin=1e-13

* 2 ns edges, each drawn in eight pieces to keep ngspice's step short across the input buffer
vin in_src 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5}
+ 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 5102n {vdd} 5102.25n {vdd*0.875} 5102.5n {vdd*0.75} 5102.75n {vdd*0.625} 5103n {vdd*0.5}
+ 5103.25n {vdd*0.375} 5103.5n {vdd*0.25} 5103.75n {vdd*0.125} 5104n 0)
vsel3 sel3_src 0 {vdd}
vsel2 sel2_src 0 {vdd}
vsel1 sel1_src 0 {vdd}
vsel0 sel0_src 0 {vdd}

.tran 5n 10.2u
.save v(in) v(out)

.meas tran rise_s trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran fall_s trig v(in) val='vdd/2' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran tap16_rise_ns param='rise_s*1e9'
.meas tran tap16_fall_ns param='fall_s*1e9'
.end
