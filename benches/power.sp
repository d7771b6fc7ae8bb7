* power: slow-range line power at the typical code, 100 kHz on IN, tap 16 selected
.include cells/gyre_ladder.spice
.include benches/typical_code.inc
.param code={code_slow} trimh=1 rng=0
.include benches/fixture.inc

* 100 khz with 2 ns edges, each drawn in eight pieces to keep ngspice's step short across the input buffer
vin in_src 0 pwl(0 0
+ 500n 0 500.25n {vdd*0.125} 500.5n {vdd*0.25} 500.75n {vdd*0.375} 501n {vdd*0.5}
+ 501.25n {vdd*0.625} 501.5n {vdd*0.75} 501.75n {vdd*0.875} 502n {vdd}
+ 5500n {vdd} 5500.25n {vdd*0.875} 5500.5n {vdd*0.75} 5500.75n {vdd*0.625} 5501n {vdd*0.5}
+ 5501.25n {vdd*0.375} 5501.5n {vdd*0.25} 5501.75n {vdd*0.125} 5502n 0
+ 10500n 0) r=500n
vsel3 sel3_src 0 {vdd}
vsel2 sel2_src 0 {vdd}
vsel1 sel1_src 0 {vdd}
vsel0 sel0_src 0 {vdd}

.tran 5n 25.5u
.save v(in) v(out) i(vdd)

* two whole periods after the first edge has run the length of the chain
.meas tran supply_a avg i(vdd) from=5.5u to=25.5u
.meas tran line_nw param='-supply_a*vdd*1e9'
.end
