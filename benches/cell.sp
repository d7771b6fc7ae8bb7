* cell: middle of three equal cells over a current sweep, c20 and c5 in both ranges, c5 fast also at code 31
.include benches/typical_code.inc
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one bias per row, bench current drawn from IREF through its source impedance
iref_s20 vbench iref_s20 20n
riref_s20 iref_s20 0 1g
ciref_s20 iref_s20 0 1p
iref_f20 vbench iref_f20 20n
riref_f20 iref_f20 0 1g
ciref_f20 iref_f20 0 1p
iref_s5 vbench iref_s5 20n
riref_s5 iref_s5 0 1g
ciref_s5 iref_s5 0 1p
iref_f5 vbench iref_f5 20n
riref_f5 iref_f5 0 1g
ciref_f5 iref_f5 0 1p
iref_g5 vbench iref_g5 20n
riref_g5 iref_g5 0 1g
ciref_g5 iref_g5 0 1p

* trim code and range as static levels
vtrim4_s20 trim4_s20 0 {vdd*(floor(code_slow/16)-2*floor(code_slow/32))}
vtrim3_s20 trim3_s20 0 {vdd*(floor(code_slow/8)-2*floor(code_slow/16))}
vtrim2_s20 trim2_s20 0 {vdd*(floor(code_slow/4)-2*floor(code_slow/8))}
vtrim1_s20 trim1_s20 0 {vdd*(floor(code_slow/2)-2*floor(code_slow/4))}
vtrim0_s20 trim0_s20 0 {vdd*(floor(code_slow/1)-2*floor(code_slow/2))}
vtrimh_s20 trimh_s20 0 {vdd}
vrange_s20 range_s20 0 0
vtrim4_f20 trim4_f20 0 {vdd*(floor(code_fast/16)-2*floor(code_fast/32))}
vtrim3_f20 trim3_f20 0 {vdd*(floor(code_fast/8)-2*floor(code_fast/16))}
vtrim2_f20 trim2_f20 0 {vdd*(floor(code_fast/4)-2*floor(code_fast/8))}
vtrim1_f20 trim1_f20 0 {vdd*(floor(code_fast/2)-2*floor(code_fast/4))}
vtrim0_f20 trim0_f20 0 {vdd*(floor(code_fast/1)-2*floor(code_fast/2))}
vtrimh_f20 trimh_f20 0 {vdd}
vrange_f20 range_f20 0 {vdd}
vtrim4_s5 trim4_s5 0 {vdd*(floor(code_slow/16)-2*floor(code_slow/32))}
vtrim3_s5 trim3_s5 0 {vdd*(floor(code_slow/8)-2*floor(code_slow/16))}
vtrim2_s5 trim2_s5 0 {vdd*(floor(code_slow/4)-2*floor(code_slow/8))}
vtrim1_s5 trim1_s5 0 {vdd*(floor(code_slow/2)-2*floor(code_slow/4))}
vtrim0_s5 trim0_s5 0 {vdd*(floor(code_slow/1)-2*floor(code_slow/2))}
vtrimh_s5 trimh_s5 0 {vdd}
vrange_s5 range_s5 0 0
vtrim4_f5 trim4_f5 0 {vdd*(floor(code_fast/16)-2*floor(code_fast/32))}
vtrim3_f5 trim3_f5 0 {vdd*(floor(code_fast/8)-2*floor(code_fast/16))}
vtrim2_f5 trim2_f5 0 {vdd*(floor(code_fast/4)-2*floor(code_fast/8))}
vtrim1_f5 trim1_f5 0 {vdd*(floor(code_fast/2)-2*floor(code_fast/4))}
vtrim0_f5 trim0_f5 0 {vdd*(floor(code_fast/1)-2*floor(code_fast/2))}
vtrimh_f5 trimh_f5 0 {vdd}
vrange_f5 range_f5 0 {vdd}
vtrim4_g5 trim4_g5 0 {vdd*(floor(31/16)-2*floor(31/32))}
vtrim3_g5 trim3_g5 0 {vdd*(floor(31/8)-2*floor(31/16))}
vtrim2_g5 trim2_g5 0 {vdd*(floor(31/4)-2*floor(31/8))}
vtrim1_g5 trim1_g5 0 {vdd*(floor(31/2)-2*floor(31/4))}
vtrim0_g5 trim0_g5 0 {vdd*(floor(31/1)-2*floor(31/2))}
vtrimh_g5 trimh_g5 0 {vdd}
vrange_g5 range_g5 0 {vdd}

xdac_s20 iref_s20 trim4_s20 trim3_s20 trim2_s20 trim1_s20 trim0_s20 trimh_s20 range_s20 vp_s20 vn_s20 vdd 0 bias_dac
xdac_f20 iref_f20 trim4_f20 trim3_f20 trim2_f20 trim1_f20 trim0_f20 trimh_f20 range_f20 vp_f20 vn_f20 vdd 0 bias_dac
xdac_s5 iref_s5 trim4_s5 trim3_s5 trim2_s5 trim1_s5 trim0_s5 trimh_s5 range_s5 vp_s5 vn_s5 vdd 0 bias_dac
xdac_f5 iref_f5 trim4_f5 trim3_f5 trim2_f5 trim1_f5 trim0_f5 trimh_f5 range_f5 vp_f5 vn_f5 vdd 0 bias_dac
xdac_g5 iref_g5 trim4_g5 trim3_g5 trim2_g5 trim1_g5 trim0_g5 trimh_g5 range_g5 vp_g5 vn_g5 vdd 0 bias_dac

* inputs, edges in eight pieces to keep ngspice's step short across the buffer
vin_s20 in_s20 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 4100n {vdd} 4100.25n {vdd*0.875} 4100.5n {vdd*0.75} 4100.75n {vdd*0.625} 4101n {vdd*0.5} 4101.25n {vdd*0.375} 4101.5n {vdd*0.25} 4101.75n {vdd*0.125} 4102n 0)
xbuf_s20 s200 in_s20 vdd 0 sg13g2_buf_1
vin_f20 in_f20 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 1100n {vdd} 1100.25n {vdd*0.875} 1100.5n {vdd*0.75} 1100.75n {vdd*0.625} 1101n {vdd*0.5} 1101.25n {vdd*0.375} 1101.5n {vdd*0.25} 1101.75n {vdd*0.125} 1102n 0)
xbuf_f20 f200 in_f20 vdd 0 sg13g2_buf_1
vin_s5 in_s5 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 400n {vdd} 400.25n {vdd*0.875} 400.5n {vdd*0.75} 400.75n {vdd*0.625} 401n {vdd*0.5} 401.25n {vdd*0.375} 401.5n {vdd*0.25} 401.75n {vdd*0.125} 402n 0)
xbuf_s5 s50 in_s5 vdd 0 sg13g2_buf_1
vin_f5 in_f5 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 200n {vdd} 200.25n {vdd*0.875} 200.5n {vdd*0.75} 200.75n {vdd*0.625} 201n {vdd*0.5} 201.25n {vdd*0.375} 201.5n {vdd*0.25} 201.75n {vdd*0.125} 202n 0)
xbuf_f5 f50 in_f5 vdd 0 sg13g2_buf_1
vin_g5 in_g5 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 200n {vdd} 200.25n {vdd*0.875} 200.5n {vdd*0.75} 200.75n {vdd*0.625} 201n {vdd*0.5} 201.25n {vdd*0.375} 201.5n {vdd*0.25} 201.75n {vdd*0.125} 202n 0)
xbuf_g5 g50 in_g5 vdd 0 sg13g2_buf_1

* cells, sizes copied from the chain by benches/fit_chain.py --sync
xs20_1 s200 s201 vp_s20 vn_s20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xs20_2 s201 s202 vp_s20 vn_s20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xs20_3 s202 s203 vp_s20 vn_s20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xf20_1 f200 f201 vp_f20 vn_f20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xf20_2 f201 f202 vp_f20 vn_f20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xf20_3 f202 f203 vp_f20 vn_f20 vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xs5_1 s50 s51 vp_s5 vn_s5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xs5_2 s51 s52 vp_s5 vn_s5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xs5_3 s52 s53 vp_s5 vn_s5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xf5_1 f50 f51 vp_f5 vn_f5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xf5_2 f51 f52 vp_f5 vn_f5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xf5_3 f52 f53 vp_f5 vn_f5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xg5_1 g50 g51 vp_g5 vn_g5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xg5_2 g51 g52 vp_g5 vn_g5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xg5_3 g52 g53 vp_g5 vn_g5 vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u

.control
let c20_slow_ns = 0
let c20_fast_ns = 0
let c5_slow_ns = 0
let c5_fast_ns = 0
let c5_fast31_ns = 0
let c20_slow_skew_pct = 0
let c5_fast_skew_pct = 0
save v(s201) v(s202) v(f201) v(f202) v(s51) v(s52) v(f51) v(f52) v(g51) v(g52)

* fast rows on a fine step, then the slow rows
tran 0.05n 260n
meas tran f5_rise trig v(f51) val=$&vhalf rise=1 targ v(f52) val=$&vhalf rise=1
meas tran f5_fall trig v(f51) val=$&vhalf fall=1 targ v(f52) val=$&vhalf fall=1
meas tran g5_rise trig v(g51) val=$&vhalf rise=1 targ v(g52) val=$&vhalf rise=1
meas tran g5_fall trig v(g51) val=$&vhalf fall=1 targ v(g52) val=$&vhalf fall=1
let const.c5_fast_ns = (f5_rise + f5_fall)*0.5e9
let const.c5_fast31_ns = (g5_rise + g5_fall)*0.5e9
let const.c5_fast_skew_pct = 100*(f5_fall/f5_rise - 1)
tran 1n 9000n
meas tran s20_rise trig v(s201) val=$&vhalf rise=1 targ v(s202) val=$&vhalf rise=1
meas tran s20_fall trig v(s201) val=$&vhalf fall=1 targ v(s202) val=$&vhalf fall=1
meas tran f20_rise trig v(f201) val=$&vhalf rise=1 targ v(f202) val=$&vhalf rise=1
meas tran f20_fall trig v(f201) val=$&vhalf fall=1 targ v(f202) val=$&vhalf fall=1
meas tran s5_rise trig v(s51) val=$&vhalf rise=1 targ v(s52) val=$&vhalf rise=1
meas tran s5_fall trig v(s51) val=$&vhalf fall=1 targ v(s52) val=$&vhalf fall=1
let const.c20_slow_ns = (s20_rise + s20_fall)*0.5e9
let const.c20_fast_ns = (f20_rise + f20_fall)*0.5e9
let const.c5_slow_ns = (s5_rise + s5_fall)*0.5e9
let const.c20_slow_skew_pct = 100*(s20_fall/s20_rise - 1)

* delay times current, against c20 in the slow range: the fast range carries four times the current,
* and code 31 the dac ratio, which the dac bench measures
setplot const
let c5_slow_over_c20 = c5_slow_ns/c20_slow_ns
let c20_fast_over_slow = 4*c20_fast_ns/c20_slow_ns
let c5_fast_over_slow = 4*c5_fast_ns/c5_slow_ns
print c20_slow_ns c20_fast_ns c5_slow_ns c5_fast_ns c5_fast31_ns c5_slow_over_c20 c20_fast_over_slow c5_fast_over_slow c20_slow_skew_pct c5_fast_skew_pct
.endc

.end
