.subckt gyre_cell a y vctrlp vctrln vdd vss wn=1u nn=2 wp1=2u wp2=2u np=1

* first inverter
* l=1u starvers: a longer channel stores charge that dumps onto the node and does not scale with the bias
xps1 pa1 vctrlp vdd vdd sg13_lv_pmos w=wp1 l=1u ng=np
* stacked minimum-length inner devices cut off-state leakage at ff 70 c
xpi1a pm1 a pa1 vdd sg13_lv_pmos w=0.5u l=0.13u
xpi1b x a pm1 vdd sg13_lv_pmos w=0.5u l=0.13u
xni1b x a nm1 vss sg13_lv_nmos w=0.5u l=0.13u
xni1a nm1 a na1 vss sg13_lv_nmos w=0.5u l=0.13u
* nmos current per um grows with finger width in this kit, so nmos starvers keep fingers near 0.5u
xns1 na1 vctrln vss vss sg13_lv_nmos w=wn l=1u ng=nn
* node capacitor, same on every node
xcx x vss cap_cmim w=1.5u l=1.5u

* second inverter
xps2 pa2 vctrlp vdd vdd sg13_lv_pmos w=wp2 l=1u ng=np
xpi2a pm2 x pa2 vdd sg13_lv_pmos w=0.5u l=0.13u
xpi2b y x pm2 vdd sg13_lv_pmos w=0.5u l=0.13u
xni2b y x nm2 vss sg13_lv_nmos w=0.5u l=0.13u
xni2a nm2 x na2 vss sg13_lv_nmos w=0.5u l=0.13u
xns2 na2 vctrln vss vss sg13_lv_nmos w=wn l=1u ng=nn
xcy y vss cap_cmim w=1.5u l=1.5u

* wire estimates
cwx x vss 1f
cwy y vss 1f
cwpa1 pa1 vss 0.2f
cwpm1 pm1 vss 0.1f
cwnm1 nm1 vss 0.1f
cwna1 na1 vss 0.2f
cwpa2 pa2 vss 0.2f
cwpm2 pm2 vss 0.1f
cwnm2 nm2 vss 0.1f
cwna2 na2 vss 0.2f
.ends gyre_cell

.subckt chain IN N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 VCTRLP VCTRLN VDD VSS

* starver widths fitted at OUT at tt with the typical code by benches/fit_chain.py, which rewrites the lines below
* wp1 is the pmos of the first inverter, so it sets the falling edge, and wp2 the rising one

* lead cells, 52.1 ns, shortened by the bias-scaled delay of mux and buffer
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell wn=12.800u nn=26 wp1=22.11u wp2=29.05u np=7
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.403u nn=29 wp1=24.88u wp2=32.66u np=8
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.403u nn=29 wp1=24.21u wp2=31.78u np=8
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.403u nn=29 wp1=24.52u wp2=32.21u np=8

* last cell of each tap, one sixth of the tap delay
* tap 1, 41.7 ns
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell wn=16.804u nn=34 wp1=28.18u wp2=37.03u np=9
* taps 2 to 16, 50 ns x 1.2^(k-2)
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell wn=13.872u nn=28 wp1=25.06u wp2=29.36u np=7
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell wn=12.083u nn=24 wp1=22.60u wp2=25.97u np=6
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell wn=10.425u nn=21 wp1=19.87u wp2=22.87u np=6
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.945u nn=18 wp1=18.08u wp2=19.90u np=5
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.314u nn=17 wp1=14.94u wp2=17.68u np=4
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell wn=7.651u nn=15 wp1=13.15u wp2=15.13u np=4
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.096u nn=12 wp1=13.40u wp2=13.57u np=4
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell wn=5.420u nn=11 wp1=10.71u wp2=11.93u np=3
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.697u nn=9 wp1=9.46u wp2=10.30u np=3
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.087u nn=8 wp1=8.33u wp2=9.27u np=3
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.324u nn=7 wp1=7.62u wp2=7.94u np=2
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.238u nn=6 wp1=5.48u wp2=6.49u np=2
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.479u nn=5 wp1=5.57u wp2=5.67u np=2
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.488u nn=5 wp1=3.74u wp2=4.75u np=2
* 642 ns, the unit cell: its starvers match the bias diodes
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.706u nn=3 wp1=4.39u wp2=4.08u np=1

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell wn=1.000u nn=2 wp1=2u wp2=2u np=1
.ends chain
