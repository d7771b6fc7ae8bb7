* chain_taps: tap-to-tap steps of the drawn chain, slow range, typical code
.include benches/typical_code.inc
.param code={code_slow}
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bench current into IREF through its source impedance
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p

* trim code as static levels through kit buffers
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
vtrimh trimh_src 0 {vdd}
vrangen rangen 0 {vdd}
xbtrim4 trim4 trim4_src vdd 0 sg13g2_buf_1
xbtrim3 trim3 trim3_src vdd 0 sg13g2_buf_1
xbtrim2 trim2 trim2_src vdd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_src vdd 0 sg13g2_buf_1
xbtrim0 trim0 trim0_src vdd 0 sg13g2_buf_1
xbtrimh trimh trimh_src vdd 0 sg13g2_buf_1
* an inverter holds RANGE low, and it also brings in the kit cell that bias_dac uses
xirange range rangen vdd 0 sg13g2_inv_1

xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac

* starting guess for the bias, as in the line benches: without it the operating point fails at ss
.nodeset v(vctrln)=0.12 v(vctrlp)={vdd-0.25} v(iref)=0.45

* input edges in eight pieces, to keep ngspice's step short across the buffer
vin in_src 0 pwl(0 0
+ 100n 0 100.25n {vdd*0.125} 100.5n {vdd*0.25} 100.75n {vdd*0.375} 101n {vdd*0.5} 101.25n {vdd*0.625} 101.5n {vdd*0.75} 101.75n {vdd*0.875} 102n {vdd}
+ 8000n {vdd} 8000.25n {vdd*0.875} 8000.5n {vdd*0.75} 8000.75n {vdd*0.625} 8001n {vdd*0.5} 8001.25n {vdd*0.375} 8001.5n {vdd*0.25} 8001.75n {vdd*0.125} 8002n 0)
xbin in in_src vdd 0 sg13g2_buf_1

xchain in n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 vctrlp vctrln vdd 0 chain

.control
save v(in) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20)
* edges 7.9 us apart and a 16 us stop cover tap 16 up to twice its nominal 3852 ns
tran 1n 16u 0 5n

foreach node 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  meas tran rise$node trig v(in) val=$&vhalf rise=1 targ v(n$node) val=$&vhalf rise=1
  meas tran fall$node trig v(in) val=$&vhalf fall=1 targ v(n$node) val=$&vhalf fall=1
end

* worst step against the 1.2 progression, tap k is node k+4
let step_off_pct = 0
set previous = 5
foreach node 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let off_rise = 100*abs(rise$node/rise$previous - 1.2)
  let off_fall = 100*abs(fall$node/fall$previous - 1.2)
  if off_rise > step_off_pct
    let step_off_pct = off_rise
  end
  if off_fall > step_off_pct
    let step_off_pct = off_fall
  end
  set previous = $node
end

let tap1_rise_ns = rise5*1e9
let tap16_rise_ns = rise20*1e9
let tap16_fall_ns = fall20*1e9
print tap1_rise_ns tap16_rise_ns tap16_fall_ns step_off_pct
.endc

.end
