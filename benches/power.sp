* power: slow-range line power at the typical code, 100 kHz on IN, tap 16 selected
.include cells/gyre_ladder.spice
.include benches/typical_code.inc
.param code={code_slow} trimh=1 rng=0
.include benches/fixture.inc

vin in_src 0 pulse(0 {vdd} 500n 2n 2n 4998n 10u)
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
