* mismatch: tap 16 at the typical code, slow range, no re-trim
.include cells/gyre_ladder.spice
.include benches/typical_code.inc
.param code={code_slow} trimh=1 rng=0
.include benches/fixture.inc

vin in_src 0 pulse(0 {vdd} 100n 2n 2n 5000n 20u)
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
