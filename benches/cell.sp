* cell: middle of three c20 cells in the slow range and of three c5 cells in the fast range, typical code
.include benches/typical_code.inc
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}

* one bias per row, bench current into IREF through its source impedance
vbench vbench 0 {vdd}
iref_slow vbench iref_slow 20n
riref_slow iref_slow 0 1g
ciref_slow iref_slow 0 1p
iref_fast vbench iref_fast 20n
riref_fast iref_fast 0 1g
ciref_fast iref_fast 0 1p

* trim code and range as static levels, each row at its own typical code
vtrim4_slow trim4_slow 0 {vdd*(floor(code_slow/16)-2*floor(code_slow/32))}
vtrim3_slow trim3_slow 0 {vdd*(floor(code_slow/8)-2*floor(code_slow/16))}
vtrim2_slow trim2_slow 0 {vdd*(floor(code_slow/4)-2*floor(code_slow/8))}
vtrim1_slow trim1_slow 0 {vdd*(floor(code_slow/2)-2*floor(code_slow/4))}
vtrim0_slow trim0_slow 0 {vdd*(floor(code_slow/1)-2*floor(code_slow/2))}
vtrimh_slow trimh_slow 0 {vdd}
vtrim4_fast trim4_fast 0 {vdd*(floor(code_fast/16)-2*floor(code_fast/32))}
vtrim3_fast trim3_fast 0 {vdd*(floor(code_fast/8)-2*floor(code_fast/16))}
vtrim2_fast trim2_fast 0 {vdd*(floor(code_fast/4)-2*floor(code_fast/8))}
vtrim1_fast trim1_fast 0 {vdd*(floor(code_fast/2)-2*floor(code_fast/4))}
vtrim0_fast trim0_fast 0 {vdd*(floor(code_fast/1)-2*floor(code_fast/2))}
vtrimh_fast trimh_fast 0 {vdd}
vslow range_slow 0 0
vfast range_fast 0 {vdd}

xdac_slow iref_slow trim4_slow trim3_slow trim2_slow trim1_slow trim0_slow trimh_slow range_slow vp_slow vn_slow vdd 0 bias_dac
xdac_fast iref_fast trim4_fast trim3_fast trim2_fast trim1_fast trim0_fast trimh_fast range_fast vp_fast vn_fast vdd 0 bias_dac

* c20 row
* edges in eight pieces, to keep ngspice's step short across the buffer
vin_slow in_slow_src 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 3100n {vdd} 3100.25n {vdd*0.875} 3100.5n {vdd*0.75} 3100.75n {vdd*0.625} 3101n {vdd*0.5} 3101.25n {vdd*0.375} 3101.5n {vdd*0.25} 3101.75n {vdd*0.125} 3102n 0)
xbuf_slow s0 in_slow_src vdd 0 sg13g2_buf_1
xs1 s0 s1 vp_slow vn_slow vdd 0 gyre_cell wn=1.706u nn=3 wp1=4.39u wp2=4.08u np=1
xs2 s1 s2 vp_slow vn_slow vdd 0 gyre_cell wn=1.706u nn=3 wp1=4.39u wp2=4.08u np=1
xs3 s2 s3 vp_slow vn_slow vdd 0 gyre_cell wn=1.706u nn=3 wp1=4.39u wp2=4.08u np=1

* c5 row
vin_fast in_fast_src 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 300n {vdd} 300.25n {vdd*0.875} 300.5n {vdd*0.75} 300.75n {vdd*0.625} 301n {vdd*0.5} 301.25n {vdd*0.375} 301.5n {vdd*0.25} 301.75n {vdd*0.125} 302n 0)
xbuf_fast f0 in_fast_src vdd 0 sg13g2_buf_1
xf1 f0 f1 vp_fast vn_fast vdd 0 gyre_cell wn=16.804u nn=34 wp1=28.18u wp2=37.03u np=9
xf2 f1 f2 vp_fast vn_fast vdd 0 gyre_cell wn=16.804u nn=34 wp1=28.18u wp2=37.03u np=9
xf3 f2 f3 vp_fast vn_fast vdd 0 gyre_cell wn=16.804u nn=34 wp1=28.18u wp2=37.03u np=9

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
