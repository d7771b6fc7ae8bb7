* the second finger is written source first but keeps the first one's junctions, so it is not the same device
.subckt cell vss
X0 vss g na vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=1u
X1 na g vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=1u
.ends cell
