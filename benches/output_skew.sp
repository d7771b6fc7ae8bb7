* output_skew: rise minus fall of the mux path and out_schmitt at the slopes of fast tap 1 and slow tap 16
.include benches/typical_code.inc
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* fast tap 1: c4 and c5 copies in the fast range, c6 as the load of n5
iref_fast vbench iref_fast 20n
riref_fast iref_fast 0 1g
ciref_fast iref_fast 0 1p
vtrim4_fast trim4_fast 0 {vdd*(floor(code_fast/16)-2*floor(code_fast/32))}
vtrim3_fast trim3_fast 0 {vdd*(floor(code_fast/8)-2*floor(code_fast/16))}
vtrim2_fast trim2_fast 0 {vdd*(floor(code_fast/4)-2*floor(code_fast/8))}
vtrim1_fast trim1_fast 0 {vdd*(floor(code_fast/2)-2*floor(code_fast/4))}
vtrim0_fast trim0_fast 0 {vdd*(floor(code_fast/1)-2*floor(code_fast/2))}
vtrimh_fast trimh_fast 0 {vdd}
vrange_fast range_fast 0 {vdd}
xdac_fast iref_fast trim4_fast trim3_fast trim2_fast trim1_fast trim0_fast trimh_fast range_fast vctrlp_fast vctrln_fast vdd 0 bias_dac
cwvp_fast vctrlp_fast 0 30f
cwvn_fast vctrln_fast 0 30f
vin_fast in_src_fast 0 pwl(0 0 20n 0 20.25n {vdd*0.125} 20.5n {vdd*0.25} 20.75n {vdd*0.375} 21n {vdd*0.5} 21.25n {vdd*0.625} 21.5n {vdd*0.75} 21.75n {vdd*0.875} 22n {vdd} 220n {vdd} 220.25n {vdd*0.875} 220.5n {vdd*0.75} 220.75n {vdd*0.625} 221n {vdd*0.5} 221.25n {vdd*0.375} 221.5n {vdd*0.25} 221.75n {vdd*0.125} 222n 0)
xbin_fast in_fast in_src_fast vbench 0 sg13g2_buf_1
xc4_fast in_fast n4_fast vctrlp_fast vctrln_fast vdd 0 gyre_cell wn=16.50u nn=33 wp=16.50u np=33 wi=1u wpi=2u
xc5_fast n4_fast n5_fast vctrlp_fast vctrln_fast vdd 0 gyre_cell wn=20.50u nn=41 wp=21.50u np=43 wi=1u wpi=2u
xc6_fast n5_fast n6_load_fast vctrlp_fast vctrln_fast vdd 0 gyre_cell wn=13.50u nn=27 wp=13.50u np=27

* other chain nodes at alternating rails, tap 1 selected
vm1_fast m1_fast 0 0
vm2_fast m2_fast 0 {vdd}
vm3_fast m3_fast 0 0
vm4_fast m4_fast 0 {vdd}
vm6_fast m6_fast 0 {vdd}
vm7_fast m7_fast 0 0
vm8_fast m8_fast 0 {vdd}
vm9_fast m9_fast 0 0
vm10_fast m10_fast 0 {vdd}
vm11_fast m11_fast 0 0
vm12_fast m12_fast 0 {vdd}
vm13_fast m13_fast 0 0
vm14_fast m14_fast 0 {vdd}
vm15_fast m15_fast 0 0
vm16_fast m16_fast 0 {vdd}
vm17_fast m17_fast 0 0
vm18_fast m18_fast 0 {vdd}
vm19_fast m19_fast 0 0
vm20_fast m20_fast 0 {vdd}
vsel3_fast sel3_fast 0 0
vsel2_fast sel2_fast 0 0
vsel1_fast sel1_fast 0 0
vsel0_fast sel0_fast 0 0
xmux_fast m1_fast m2_fast m3_fast m4_fast n5_fast m6_fast m7_fast m8_fast m9_fast m10_fast
+ m11_fast m12_fast m13_fast m14_fast m15_fast m16_fast m17_fast m18_fast m19_fast m20_fast sel3_fast sel2_fast sel1_fast sel0_fast muxout_fast vdd 0 tap_mux
xout_fast muxout_fast out_fast vctrlp_fast vctrln_fast vdd 0 out_schmitt
xload_fast out_load_fast out_fast vbench 0 sg13g2_buf_2
cload_fast out_fast 0 10f

* slow tap 16: c19 and c20 copies in the slow range, the load cell on n20
iref_slow vbench iref_slow 20n
riref_slow iref_slow 0 1g
ciref_slow iref_slow 0 1p
vtrim4_slow trim4_slow 0 {vdd*(floor(code_slow/16)-2*floor(code_slow/32))}
vtrim3_slow trim3_slow 0 {vdd*(floor(code_slow/8)-2*floor(code_slow/16))}
vtrim2_slow trim2_slow 0 {vdd*(floor(code_slow/4)-2*floor(code_slow/8))}
vtrim1_slow trim1_slow 0 {vdd*(floor(code_slow/2)-2*floor(code_slow/4))}
vtrim0_slow trim0_slow 0 {vdd*(floor(code_slow/1)-2*floor(code_slow/2))}
vtrimh_slow trimh_slow 0 {vdd}
vrange_slow range_slow 0 0
xdac_slow iref_slow trim4_slow trim3_slow trim2_slow trim1_slow trim0_slow trimh_slow range_slow vctrlp_slow vctrln_slow vdd 0 bias_dac
cwvp_slow vctrlp_slow 0 30f
cwvn_slow vctrln_slow 0 30f
vin_slow in_src_slow 0 pwl(0 0 20n 0 20.25n {vdd*0.125} 20.5n {vdd*0.25} 20.75n {vdd*0.375} 21n {vdd*0.5} 21.25n {vdd*0.625} 21.5n {vdd*0.75} 21.75n {vdd*0.875} 22n {vdd} 3000n {vdd} 3000.25n {vdd*0.875} 3000.5n {vdd*0.75} 3000.75n {vdd*0.625} 3001n {vdd*0.5} 3001.25n {vdd*0.375} 3001.5n {vdd*0.25} 3001.75n {vdd*0.125} 3002n 0)
xbin_slow in_slow in_src_slow vbench 0 sg13g2_buf_1
xc19_slow in_slow n19_slow vctrlp_slow vctrln_slow vdd 0 gyre_cell wn=1.76u nn=4 wp=1.76u np=4
xc20_slow n19_slow n20_slow vctrlp_slow vctrln_slow vdd 0 gyre_cell wn=1.47u nn=3 wp=1.47u np=3
xload_cell_slow n20_slow n21_load_slow vctrlp_slow vctrln_slow vdd 0 gyre_cell

* other chain nodes at alternating rails, tap 16 selected
vm1_slow m1_slow 0 0
vm2_slow m2_slow 0 {vdd}
vm3_slow m3_slow 0 0
vm4_slow m4_slow 0 {vdd}
vm5_slow m5_slow 0 0
vm6_slow m6_slow 0 {vdd}
vm7_slow m7_slow 0 0
vm8_slow m8_slow 0 {vdd}
vm9_slow m9_slow 0 0
vm10_slow m10_slow 0 {vdd}
vm11_slow m11_slow 0 0
vm12_slow m12_slow 0 {vdd}
vm13_slow m13_slow 0 0
vm14_slow m14_slow 0 {vdd}
vm15_slow m15_slow 0 0
vm16_slow m16_slow 0 {vdd}
vm17_slow m17_slow 0 0
vm18_slow m18_slow 0 {vdd}
vm19_slow m19_slow 0 0
vsel3_slow sel3_slow 0 {vdd}
vsel2_slow sel2_slow 0 {vdd}
vsel1_slow sel1_slow 0 {vdd}
vsel0_slow sel0_slow 0 {vdd}
xmux_slow m1_slow m2_slow m3_slow m4_slow m5_slow m6_slow m7_slow m8_slow m9_slow m10_slow
+ m11_slow m12_slow m13_slow m14_slow m15_slow m16_slow m17_slow m18_slow m19_slow n20_slow sel3_slow sel2_slow sel1_slow sel0_slow muxout_slow vdd 0 tap_mux
xout_slow muxout_slow out_slow vctrlp_slow vctrln_slow vdd 0 out_schmitt
xload_slow out_load_slow out_slow vbench 0 sg13g2_buf_2
cload_slow out_slow 0 10f

.control
save v(n5_fast) v(out_fast) v(n20_slow) v(out_slow)
tran 0.1n 6u 0 5n

* tap node at half supply to out at half supply
meas tran fast_rise trig v(n5_fast) val=$&vhalf rise=1 targ v(out_fast) val=$&vhalf rise=1
meas tran fast_fall trig v(n5_fast) val=$&vhalf fall=1 targ v(out_fast) val=$&vhalf fall=1
meas tran slow_rise trig v(n20_slow) val=$&vhalf rise=1 targ v(out_slow) val=$&vhalf rise=1
meas tran slow_fall trig v(n20_slow) val=$&vhalf fall=1 targ v(out_slow) val=$&vhalf fall=1

* skew against the tap's nominal, 62.5 ns fast tap 1 and 3851.8 ns slow tap 16
let fast_rise_ns = fast_rise*1e9
let fast_fall_ns = fast_fall*1e9
let slow_rise_ns = slow_rise*1e9
let slow_fall_ns = slow_fall*1e9
let fast_skew_pct = 100*(fast_rise - fast_fall)/62.5e-9
let slow_skew_pct = 100*(slow_rise - slow_fall)/3851.8e-9
print fast_rise_ns fast_fall_ns fast_skew_pct slow_rise_ns slow_fall_ns slow_skew_pct
.endc

.end
