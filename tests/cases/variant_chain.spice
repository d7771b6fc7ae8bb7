.subckt gyre_cell a y vctrlp vctrln vdd vss wn=0.5u nn=1 wp=0.5u np=1 wi=0.5u wpi=1u

* first inverter
* starvers at the rails: their sources sit on the supply, so a drop across the inner devices does not
* change their current, and l=1u keeps the charge of an idle starver small
xps1 pa1 vctrlp vdd vdd sg13_lv_pmos w=wp l=1u ng=np
* stacked minimum-length inner devices cut off-state leakage at ff 70 c
xpi1a pm1 a pa1 vdd sg13_lv_pmos w=wpi l=0.13u
xpi1b x a pm1 vdd sg13_lv_pmos w=wpi l=0.13u
xni1b x a nm1 vss sg13_lv_nmos w=wi l=0.13u
xni1a nm1 a na1 vss sg13_lv_nmos w=wi l=0.13u
xns1 na1 vctrln vss vss sg13_lv_nmos w=wn l=1u ng=nn
xcx x vss cap_cmim w=1.5u l=1.5u
* dummy mux input, so that x carries the same load as y
xdxna x vss dxn vss sg13_lv_nmos w=0.15u l=0.13u
xdxnb dxn vss dx vss sg13_lv_nmos w=0.15u l=0.13u
xdxpa x vdd dxp vdd sg13_lv_pmos w=0.15u l=0.13u
xdxpb dxp vdd dx vdd sg13_lv_pmos w=0.15u l=0.13u

* second inverter, the same devices, so each edge crosses one n-limited and one p-limited node
xps2 pa2 vctrlp vdd vdd sg13_lv_pmos w=wp l=1u ng=np
xpi2a pm2 x pa2 vdd sg13_lv_pmos w=wpi l=0.13u
xpi2b y x pm2 vdd sg13_lv_pmos w=wpi l=0.13u
xni2b y x nm2 vss sg13_lv_nmos w=wi l=0.13u
xni2a nm2 x na2 vss sg13_lv_nmos w=wi l=0.13u
xns2 na2 vctrln vss vss sg13_lv_nmos w=wn l=1u ng=nn
xcy y vss cap_cmim w=1.5u l=1.5u
.ends gyre_cell

.subckt chain IN N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 VCTRLP VCTRLN VDD VSS

* starver widths follow the cell current, two 0.5u fingers of nmos and of pmos per c20 current, fitted by
* benches/fit_chain.py, which rewrites the lines below

* c1 to c4, 52.1 ns, inner devices doubled with c5 for the fast range at ss
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell wn=19.00u nn=38 wp=19.00u np=38 wi=1u wpi=2u
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell wn=19.00u nn=38 wp=19.00u np=38 wi=1u wpi=2u
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell wn=19.00u nn=38 wp=19.00u np=38 wi=1u wpi=2u
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell wn=19.00u nn=38 wp=19.00u np=38 wi=1u wpi=2u

* last cell of each tap, one sixth of the tap delay
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell wn=23.50u nn=47 wp=24.50u np=49 wi=1u wpi=2u
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.79u nn=29 wp=14.79u np=29
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.50u nn=23 wp=11.50u np=23
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell wn=9.80u nn=20 wp=9.80u np=20
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.50u nn=17 wp=8.50u np=17
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell wn=7.35u nn=15 wp=7.35u np=15
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.50u nn=13 wp=6.37u np=13
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell wn=5.50u nn=11 wp=5.50u np=11
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.80u nn=10 wp=4.80u np=10
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.08u nn=8 wp=4.08u np=8
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.50u nn=7 wp=3.50u np=7
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.00u nn=6 wp=3.00u np=6
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.50u nn=5 wp=2.50u np=5
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.12u nn=4 wp=2.16u np=4
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.80u nn=4 wp=1.80u np=4
* 642 ns: the bias diodes are sized for two 0.5u x 1u starver fingers at this cell's current, which the fit then scaled
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.50u nn=3 wp=1.50u np=3

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell
.ends chain
