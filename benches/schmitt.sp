* out_schmitt thresholds, edges and crowbar on a slow ramp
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

* slow ramp through a tap's source impedance and selected-path load
vramp ramp 0 pwl(0 0 1u 0 11u {vdd} 13u {vdd} 23u 0 25u 0)
rsrc ramp muxout 100k
cmux muxout 0 13f
xdut muxout out vctrlp vctrln vsch 0 out_schmitt
xload out_load out vbench 0 sg13g2_buf_2
cload out 0 10f
.control
save v(muxout) v(out) i(vsch)
tran 2n 25u
meas tran vth_rise find v(muxout) when v(out)='vdd_level/2' rise=1
meas tran vth_fall find v(muxout) when v(out)='vdd_level/2' fall=1
meas tran out_rise_ns trig v(out) val='0.1*vdd_level' rise=1 targ v(out) val='0.9*vdd_level' rise=1
meas tran out_fall_ns trig v(out) val='0.9*vdd_level' fall=1 targ v(out) val='0.1*vdd_level' fall=1
meas tran charge integ i(vsch) from=0.5u to=25u
let hysteresis_mv = (vth_rise - vth_fall)*1000
let centre_mv = ((vth_rise + vth_fall)/2 - vdd_level/2)*1000
let edge_fj = -charge*vdd_level*1e15/2
let rise_ns = out_rise_ns*1e9
let fall_ns = out_fall_ns*1e9
print hysteresis_mv centre_mv edge_fj rise_ns fall_ns
.endc
.end
