* out_schmitt thresholds, edges and power on slow edges
.include benches/typical_code.inc
.csparam vdd_level={vdd}

* bias from the dac at the typical code, schmitt on its own supply
vdd vdd 0 {vdd}
vsch vsch 0 {vdd}
vbench vbench 0 {vdd}
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p
vt4 trim4 0 {vdd*(floor(code_slow/16)-2*floor(code_slow/32))}
vt3 trim3 0 {vdd*(floor(code_slow/8)-2*floor(code_slow/16))}
vt2 trim2 0 {vdd*(floor(code_slow/4)-2*floor(code_slow/8))}
vt1 trim1 0 {vdd*(floor(code_slow/2)-2*floor(code_slow/4))}
vt0 trim0 0 {vdd*(code_slow-2*floor(code_slow/2))}
vth trimh 0 {vdd}
vrange range 0 0
xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac
cwvp vctrlp 0 30f
cwvn vctrln 0 30f

* 10 us ramps for the trip points, then one 100 kHz period with 640 ns edges, the slew of a c20 node
vramp ramp 0 pwl(0 0 1u 0 2.25u {vdd*0.125} 3.5u {vdd*0.25} 4.75u {vdd*0.375} 6u {vdd*0.5} 7.25u {vdd*0.625}
+ 8.5u {vdd*0.75} 9.75u {vdd*0.875} 11u {vdd} 13u {vdd} 14.25u {vdd*0.875} 15.5u {vdd*0.75} 16.75u {vdd*0.625}
+ 18u {vdd*0.5} 19.25u {vdd*0.375} 20.5u {vdd*0.25} 21.75u {vdd*0.125} 23u 0 26u 0 26.08u {vdd*0.125}
+ 26.16u {vdd*0.25} 26.24u {vdd*0.375} 26.32u {vdd*0.5} 26.4u {vdd*0.625} 26.48u {vdd*0.75} 26.56u {vdd*0.875}
+ 26.64u {vdd} 31u {vdd} 31.08u {vdd*0.875} 31.16u {vdd*0.75} 31.24u {vdd*0.625} 31.32u {vdd*0.5}
+ 31.4u {vdd*0.375} 31.48u {vdd*0.25} 31.56u {vdd*0.125} 31.64u 0 36u 0)

* tap source impedance and the selected path's load
rsrc ramp muxout 100k
cmux muxout 0 13f
xdut muxout out vctrlp vctrln vsch 0 out_schmitt
xload out_load out vbench 0 sg13g2_buf_2
cload out 0 10f

.control
save v(muxout) v(out) i(vsch)
tran 2n 36u

* trip points and output edges on the slow ramps
meas tran vth_rise find v(muxout) when v(out)='vdd_level/2' rise=1
meas tran vth_fall find v(muxout) when v(out)='vdd_level/2' fall=1
meas tran out_rise trig v(out) val='0.1*vdd_level' rise=1 targ v(out) val='0.9*vdd_level' rise=1
meas tran out_fall trig v(out) val='0.9*vdd_level' fall=1 targ v(out) val='0.1*vdd_level' fall=1

* the fast period must switch as well, otherwise its energy means nothing
meas tran t_second_rise when v(out)='vdd_level/2' rise=2
meas tran t_second_fall when v(out)='vdd_level/2' fall=2
meas tran period_charge integ i(vsch) from=25.5u to=35.5u

let hysteresis_mv = (vth_rise - vth_fall)*1000
let centre_mv = ((vth_rise + vth_fall)/2 - vdd_level/2)*1000
let rise_ns = out_rise*1e9
let fall_ns = out_fall*1e9
let edge_fj = -period_charge*vdd_level*1e15/2
let power_nw = -period_charge*vdd_level*1e5*1e9
print hysteresis_mv centre_mv rise_ns fall_ns edge_fj power_nw
.endc
.end
