.subckt gyre_cell a y vctrlp vctrln vdd vss wn=0.5u nn=1 wp=0.5u np=1 wi=0.5u wpi=1u li=0.13u

* first inverter
* starvers at the rails: their sources sit on the supply, so a drop across the inner devices does not
* change their current. narrow long fingers (0.15u x 3.33u) keep the drain charge per unit current small
xps1 pa1 vctrlp vdd vdd sg13_lv_pmos w=wp l=3.33u ng=np
* stacked inner devices cut off-state leakage at ff 70 c. from c10 on they are 0.3u long (li), which
* brings their current density nearer the early cells' and holds c10 to c20 over the corners
xpi1a pm1 a pa1 vdd sg13_lv_pmos w=wpi l=li
xpi1b x a pm1 vdd sg13_lv_pmos w=wpi l=li
xni1b x a nm1 vss sg13_lv_nmos w=wi l=li
xni1a nm1 a na1 vss sg13_lv_nmos w=wi l=li
xns1 na1 vctrln vss vss sg13_lv_nmos w=wn l=3.33u ng=nn
xcx x vss cap_cmim w=1.5u l=1.5u
* dummy mux input, so that x carries the same load as y
xdxna x vss dxn vss sg13_lv_nmos w=0.15u l=0.13u
xdxnb dxn vss dx vss sg13_lv_nmos w=0.15u l=0.13u
xdxpa x vdd dxp vdd sg13_lv_pmos w=0.15u l=0.13u
xdxpb dxp vdd dx vdd sg13_lv_pmos w=0.15u l=0.13u

* second inverter, the same devices, so each edge crosses one n-limited and one p-limited node
xps2 pa2 vctrlp vdd vdd sg13_lv_pmos w=wp l=3.33u ng=np
xpi2a pm2 x pa2 vdd sg13_lv_pmos w=wpi l=li
xpi2b y x pm2 vdd sg13_lv_pmos w=wpi l=li
xni2b y x nm2 vss sg13_lv_nmos w=wi l=li
xni2a nm2 x na2 vss sg13_lv_nmos w=wi l=li
xns2 na2 vctrln vss vss sg13_lv_nmos w=wn l=3.33u ng=nn
xcy y vss cap_cmim w=1.5u l=1.5u
.ends gyre_cell

.subckt chain IN N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 VCTRLP VCTRLN VDD VSS

* starver widths follow the cell current in fingers of 0.15u or a little more, fitted by
* benches/fit_chain.py, which rewrites the lines below

* c1 to c4, 52.1 ns, inner devices doubled with c5 for the fast range at ss
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.30u nn=42 wp=6.30u np=42 wi=1u wpi=2u
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.30u nn=42 wp=6.30u np=42 wi=1u wpi=2u
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.30u nn=42 wp=6.30u np=42 wi=1u wpi=2u
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.30u nn=42 wp=6.30u np=42 wi=1u wpi=2u

* last cell of each tap, one sixth of the tap delay
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell wn=7.20u nn=48 wp=7.50u np=50 wi=1u wpi=2u
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.90u nn=26 wp=3.90u np=26
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.60u nn=24 wp=3.60u np=24
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.45u nn=23 wp=3.45u np=23
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.45u nn=23 wp=3.45u np=23
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.30u nn=22 wp=3.30u np=22 li=0.3u
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.85u nn=19 wp=2.85u np=19 li=0.3u
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.55u nn=17 wp=2.55u np=17 li=0.3u
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.10u nn=14 wp=2.10u np=14 li=0.3u
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.80u nn=12 wp=1.80u np=12 li=0.3u
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.50u nn=10 wp=1.50u np=10 li=0.3u
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.35u nn=9 wp=1.35u np=9 li=0.3u
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.05u nn=7 wp=1.05u np=7 li=0.3u
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell wn=0.90u nn=6 wp=0.90u np=6 li=0.3u
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell wn=0.75u nn=5 wp=0.75u np=5 li=0.3u
* 642 ns: 4 fingers a starver, the area that tap 16's mismatch needs
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell wn=0.60u nn=4 wp=0.60u np=4 li=0.3u

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell wn=0.15u wp=0.15u li=0.3u
.ends chain
