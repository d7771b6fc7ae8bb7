* power: slow-range line power at the typical code, 100 kHz on IN, tap 16 selected, each block on its own supply
.include benches/typical_code.inc
.param code={code_slow} trimh=1 rng=0

* one supply source per block, so the split is read from each; the buffers and the load run from vbench
vdd_bias vdd_bias 0 {vdd}
vdd_chain vdd_chain 0 {vdd}
vdd_mux vdd_mux 0 {vdd}
vdd_out vdd_out 0 {vdd}
vbench vbench 0 {vdd}

* bench current into IREF through its source impedance
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p

* trim code and range as static levels
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
vtrimh trimh_src 0 {vdd*trimh}
vrange range_src 0 {vdd*rng}
vsel3 sel3_src 0 {vdd}
vsel2 sel2_src 0 {vdd}
vsel1 sel1_src 0 {vdd}
vsel0 sel0_src 0 {vdd}

* 100 khz with 2 ns edges, each drawn in eight pieces to keep ngspice's step short across the input buffer
vin in_src 0 pwl(0 0
+ 500n 0 500.25n {vdd*0.125} 500.5n {vdd*0.25} 500.75n {vdd*0.375} 501n {vdd*0.5}
+ 501.25n {vdd*0.625} 501.5n {vdd*0.75} 501.75n {vdd*0.875} 502n {vdd}
+ 5500n {vdd} 5500.25n {vdd*0.875} 5500.5n {vdd*0.75} 5500.75n {vdd*0.625} 5501n {vdd*0.5}
+ 5501.25n {vdd*0.375} 5501.5n {vdd*0.25} 5501.75n {vdd*0.125} 5502n 0
+ 10500n 0) r=500n

* every digital input through a kit buffer
xbin in in_src vbench 0 sg13g2_buf_1
xbsel3 sel3 sel3_src vbench 0 sg13g2_buf_1
xbsel2 sel2 sel2_src vbench 0 sg13g2_buf_1
xbsel1 sel1 sel1_src vbench 0 sg13g2_buf_1
xbsel0 sel0 sel0_src vbench 0 sg13g2_buf_1
xbtrim4 trim4 trim4_src vbench 0 sg13g2_buf_1
xbtrim3 trim3 trim3_src vbench 0 sg13g2_buf_1
xbtrim2 trim2 trim2_src vbench 0 sg13g2_buf_1
xbtrim1 trim1 trim1_src vbench 0 sg13g2_buf_1
xbtrim0 trim0 trim0_src vbench 0 sg13g2_buf_1
xbtrimh trimh trimh_src vbench 0 sg13g2_buf_1
xbrange range range_src vbench 0 sg13g2_buf_1

* the blocks of cells/gyre_ladder.spice, as connected there
xbias iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd_bias 0 bias_dac
xchain in n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 vctrlp vctrln vdd_chain 0 chain
xmux n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 sel3 sel2 sel1 sel0 muxout vdd_mux 0 tap_mux
xout muxout out vctrlp vctrln vdd_out 0 out_schmitt
cwvp vctrlp 0 30f
cwvn vctrln 0 30f

* load: the next stage's buffer and its wiring
xload out_load out vbench 0 sg13g2_buf_2
cload out 0 10f

.tran 5n 25.5u
.save v(in) v(out) i(vdd_bias) i(vdd_chain) i(vdd_mux) i(vdd_out)

* two whole periods after the first edge has run the length of the chain
.meas tran bias_a avg i(vdd_bias) from=5.5u to=25.5u
.meas tran chain_a avg i(vdd_chain) from=5.5u to=25.5u
.meas tran mux_a avg i(vdd_mux) from=5.5u to=25.5u
.meas tran out_a avg i(vdd_out) from=5.5u to=25.5u
.meas tran bias_nw param='-bias_a*vdd*1e9'
.meas tran chain_nw param='-chain_a*vdd*1e9'
.meas tran mux_nw param='-mux_a*vdd*1e9'
.meas tran schmitt_nw param='-out_a*vdd*1e9'
.meas tran line_nw param='-(bias_a+chain_a+mux_a+out_a)*vdd*1e9'
.end
