* leakage: off-state current onto a c20 output node, from the cell and its mux input, input held at each rail, typical code, slow range
.include benches/typical_code.inc
.param code={code_slow} trimh=1
.csparam vdd_level={vdd}

vdd vdd 0 {vdd}

* bench current into IREF through its source impedance
vbench vbench 0 {vdd}
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p

* trim code and range as static levels
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrimh trimh 0 {vdd*trimh}
vrange range 0 0

xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac

* c20 cell on its own rails
vin a 0 0
vcell_vdd vdd cell_vdd 0
vcell_vss cell_vss 0 0
xcell a y vctrlp vctrln cell_vdd cell_vss gyre_cell wn=1.47u nn=3 wp=1.47u np=3

* the mux input on the c20 node, tap 13 selected, so that group 4's line is driven to the rail opposite the
* node through N17 and the off tap-16 stack sees the whole supply
vmux y n20 0
vsel3 sel3 0 {vdd}
vsel2 sel2 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 0
vn17 n17 0 {vdd}
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 0
vn4 n4 0 {vdd}
vn5 n5 0 0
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
vn18 n18 0 {vdd}
vn19 n19 0 0
xmux n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20
+ sel3 sel2 sel1 sel0 muxout vdd 0 tap_mux
cmuxout muxout 0 10f

* copy of the c20 nmos starver, drain at half supply as at the middle of a falling edge
vsense sense 0 {vdd/2}
xsense sense vctrln 0 0 sg13_lv_nmos w=1.47u l=1u ng=3

.control
let i_c20 = 0
let leak_low = 0
let leak_high = 0
let quiet_low = 0
let quiet_high = 0
let mux_low = 0
let mux_high = 0

* node leakage is the drain terminal current of the off device at the output, that is the stack's
* channel current plus the drain junction, gate and gidl current of that device;
* the quiet rail current also carries the other inverter's off stack, so it is an upper bound only
op
let const.i_c20 = -i(vsense)
let const.leak_low = abs(@n.xcell.xpi2b.nsg13_lv_pmos[ide])
let const.quiet_low = max(i(vcell_vdd), i(vcell_vss))
let const.mux_low = abs(i(vmux))

alter vin dc = $&vdd_level
alter vn17 dc = 0
op
let const.leak_high = abs(@n.xcell.xni2b.nsg13_lv_nmos[ide])
let const.quiet_high = max(i(vcell_vdd), i(vcell_vss))
let const.mux_high = abs(i(vmux))

setplot const
let i_c20_na = i_c20*1e9
let leak_low_na = leak_low*1e9
let leak_high_na = leak_high*1e9
let node_leak_na = max(leak_low_na, leak_high_na)
let node_leak_pct = 100*node_leak_na/i_c20_na
let quiet_na = max(quiet_low, quiet_high)*1e9

* the mux input's share apart, then the node's total at its worse rail
let mux_leak_na = max(mux_low, mux_high)*1e9
let mux_leak_pct = 100*mux_leak_na/i_c20_na
let total_leak_na = max(leak_low_na + mux_low*1e9, leak_high_na + mux_high*1e9)
let total_leak_pct = 100*total_leak_na/i_c20_na
print i_c20_na leak_low_na leak_high_na node_leak_na node_leak_pct quiet_na
print mux_leak_na mux_leak_pct total_leak_na total_leak_pct
.endc

.end
