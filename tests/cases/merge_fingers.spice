* three fingers of one starver, the second written source first, a fourth of another width,
* an inner device, a capacitor and a wiring capacitor
.subckt cell a y vdd vss
X0 vss g na vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X1 na g vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=1u pre_layout=0
X2 vss g na vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X3 vss g na vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.51u l=1u pre_layout=0
X4 y a na vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 y vss cap_cmim l=1.5u w=1.5u
C0 y vss 1.2e-15
.ends cell
