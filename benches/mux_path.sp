* mux_path
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}

* select, code 15 then code 0 (tap 1), edges in eight pieces
vsel3 sel3_in 0 pwl(0 {vdd} 5n {vdd} 5.25n {vdd*0.875} 5.5n {vdd*0.75} 5.75n {vdd*0.625} 6n {vdd*0.5} 6.25n {vdd*0.375} 6.5n {vdd*0.25} 6.75n {vdd*0.125} 7n 0)
vsel2 sel2_in 0 pwl(0 {vdd} 5n {vdd} 5.25n {vdd*0.875} 5.5n {vdd*0.75} 5.75n {vdd*0.625} 6n {vdd*0.5} 6.25n {vdd*0.375} 6.5n {vdd*0.25} 6.75n {vdd*0.125} 7n 0)
vsel1 sel1_in 0 pwl(0 {vdd} 5n {vdd} 5.25n {vdd*0.875} 5.5n {vdd*0.75} 5.75n {vdd*0.625} 6n {vdd*0.5} 6.25n {vdd*0.375} 6.5n {vdd*0.25} 6.75n {vdd*0.125} 7n 0)
vsel0 sel0_in 0 pwl(0 {vdd} 5n {vdd} 5.25n {vdd*0.875} 5.5n {vdd*0.75} 5.75n {vdd*0.625} 6n {vdd*0.5} 6.25n {vdd*0.375} 6.5n {vdd*0.25} 6.75n {vdd*0.125} 7n 0)
xsel3 sel3 sel3_in vdd 0 sg13g2_buf_1
xsel2 sel2 sel2_in vdd 0 sg13g2_buf_1
xsel1 sel1 sel1_in vdd 0 sg13g2_buf_1
xsel0 sel0 sel0_in vdd 0 sg13g2_buf_1

* tap 1, 11 ns ramps in eight pieces through a small source resistance
vtap tap_in 0 pwl(0 0 20n 0 21.375n {vdd*0.125} 22.75n {vdd*0.25} 24.125n {vdd*0.375} 25.5n {vdd*0.5} 26.875n {vdd*0.625} 28.25n {vdd*0.75} 29.625n {vdd*0.875} 31n {vdd}
+ 60n {vdd} 61.375n {vdd*0.875} 62.75n {vdd*0.75} 64.125n {vdd*0.625} 65.5n {vdd*0.5} 66.875n {vdd*0.375} 68.25n {vdd*0.25} 69.625n {vdd*0.125} 71n 0)
rtap tap_in n5 1k
cchain n5 0 11f

* other chain nodes at alternating rails
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 0
vn4 n4 0 {vdd}
vn6 n6 0 {vdd}
vn7 n7 0 0
vn8 n8 0 {vdd}
vn9 n9 0 0
vn10 n10 0 {vdd}
vn11 n11 0 0
vn12 n12 0 {vdd}
vn13 n13 0 0
vn14 n14 0 {vdd}
vn15 n15 0 0
vn16 n16 0 {vdd}
vn17 n17 0 0
vn18 n18 0 {vdd}
vn19 n19 0 0
vn20 n20 0 {vdd}

xmux n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20
+ sel3 sel2 sel1 sel0 muxout vdd 0 tap_mux

* the real trigger, biased from the dac in the fast range at its typical code, and its own load
.include benches/typical_code.inc
vbench vbench 0 {vdd}
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p
vt4 trim4 0 {vdd*(floor(code_fast/16)-2*floor(code_fast/32))}
vt3 trim3 0 {vdd*(floor(code_fast/8)-2*floor(code_fast/16))}
vt2 trim2 0 {vdd*(floor(code_fast/4)-2*floor(code_fast/8))}
vt1 trim1 0 {vdd*(floor(code_fast/2)-2*floor(code_fast/4))}
vt0 trim0 0 {vdd*(code_fast-2*floor(code_fast/2))}
vth trimh 0 {vdd}
vrange range 0 {vdd}
xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac
cwvp vctrlp 0 30f
cwvn vctrln 0 30f
xtrigger muxout out vctrlp vctrln vdd 0 out_schmitt
xload out_load out vbench 0 sg13g2_buf_2
cload out 0 10f

.control
tran 10p 90n 0 20p

* lag at half supply, after the select has settled
meas tran lag_rise trig v(n5) val=$&vhalf rise=1 targ v(muxout) val=$&vhalf td=15n rise=1
meas tran lag_fall trig v(n5) val=$&vhalf fall=1 targ v(muxout) val=$&vhalf td=40n fall=1
let lag_rise_ns = lag_rise*1e9
let lag_fall_ns = lag_fall*1e9
print lag_rise_ns
print lag_fall_ns
.endc

.end
