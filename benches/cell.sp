* cell: middle of three c20 cells in the slow range and of three c5 cells in the fast range, typical code
.include benches/typical_code.inc
.param code={code_slow} trimh=1
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}

* one bias per row, bench current drawn from IREF through its source impedance
iref_slow iref_slow 0 20n
riref_slow iref_slow 0 1g
ciref_slow iref_slow 0 1p
iref_fast iref_fast 0 20n
riref_fast iref_fast 0 1g
ciref_fast iref_fast 0 1p

* trim code and range as static levels
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrimh trimh 0 {vdd*trimh}
vslow range_slow 0 0
vfast range_fast 0 {vdd}

xdac_slow iref_slow trim4 trim3 trim2 trim1 trim0 trimh range_slow vp_slow vn_slow vdd 0 bias_dac
xdac_fast iref_fast trim4 trim3 trim2 trim1 trim0 trimh range_fast vp_fast vn_fast vdd 0 bias_dac

* c20 row
vin_slow in_slow_src 0 pwl(0 0 100n 0 102n {vdd} 3100n {vdd} 3102n 0)
xbuf_slow s0 in_slow_src vdd 0 sg13g2_buf_1
xs1 s0 s1 vp_slow vn_slow vdd 0 gyre_cell wn=1.255u nn=3 wp1=3.57u wp2=2.70u np=1
xs2 s1 s2 vp_slow vn_slow vdd 0 gyre_cell wn=1.255u nn=3 wp1=3.57u wp2=2.70u np=1
xs3 s2 s3 vp_slow vn_slow vdd 0 gyre_cell wn=1.255u nn=3 wp1=3.57u wp2=2.70u np=1

* c5 row
vin_fast in_fast_src 0 pwl(0 0 100n 0 102n {vdd} 300n {vdd} 302n 0)
xbuf_fast f0 in_fast_src vdd 0 sg13g2_buf_1
xf1 f0 f1 vp_fast vn_fast vdd 0 gyre_cell wn=13.731u nn=27 wp1=25.83u wp2=26.97u np=6
xf2 f1 f2 vp_fast vn_fast vdd 0 gyre_cell wn=13.731u nn=27 wp1=25.83u wp2=26.97u np=6
xf3 f2 f3 vp_fast vn_fast vdd 0 gyre_cell wn=13.731u nn=27 wp1=25.83u wp2=26.97u np=6

.control
let c5_fast_ns = 0
let c20_slow_ns = 0
save v(s1) v(s2) v(f1) v(f2)

* the c5 edges need a finer time step than the c20 edges
tran 0.2n 400n
meas tran c5_rise_s trig v(f1) val=$&vhalf rise=1 targ v(f2) val=$&vhalf rise=1
meas tran c5_fall_s trig v(f1) val=$&vhalf fall=1 targ v(f2) val=$&vhalf fall=1
let const.c5_fast_ns = (c5_rise_s + c5_fall_s)*0.5e9

tran 2n 6u
meas tran c20_rise_s trig v(s1) val=$&vhalf rise=1 targ v(s2) val=$&vhalf rise=1
meas tran c20_fall_s trig v(s1) val=$&vhalf fall=1 targ v(s2) val=$&vhalf fall=1
let const.c20_slow_ns = (c20_rise_s + c20_fall_s)*0.5e9

* deviation of the c5 to c20 delay ratio from the design's 10.417 ns to 642 ns
setplot const
let ratio_pct = 100*(c5_fast_ns/c20_slow_ns)/(10.417/642) - 100
print c20_slow_ns c5_fast_ns ratio_pct
.endc

.end
