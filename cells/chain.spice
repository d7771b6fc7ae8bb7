.subckt gyre_cell a y vctrlp vctrln vdd vss nn=2 wp=2u np=1

* first inverter
* l=1u starvers: a longer channel stores charge that dumps onto the node and does not scale with the bias
xps1 pa1 vctrlp vdd vdd sg13_lv_pmos w=wp l=1u ng=np
* stacked minimum-length inner devices cut off-state leakage at ff 70 c
xpi1a pm1 a pa1 vdd sg13_lv_pmos w=0.5u l=0.13u
xpi1b x a pm1 vdd sg13_lv_pmos w=0.5u l=0.13u
xni1b x a nm1 vss sg13_lv_nmos w=0.5u l=0.13u
xni1a nm1 a na1 vss sg13_lv_nmos w=0.5u l=0.13u
* nmos current per um grows with finger width in this kit, so every nmos starver is 0.5u fingers
xns1 na1 vctrln vss vss sg13_lv_nmos w={0.5e-6*nn} l=1u ng=nn
* node capacitor, same on every node
xcx x vss cap_cmim w=1.5u l=1.5u

* second inverter
xps2 pa2 vctrlp vdd vdd sg13_lv_pmos w=wp l=1u ng=np
xpi2a pm2 x pa2 vdd sg13_lv_pmos w=0.5u l=0.13u
xpi2b y x pm2 vdd sg13_lv_pmos w=0.5u l=0.13u
xni2b y x nm2 vss sg13_lv_nmos w=0.5u l=0.13u
xni2a nm2 x na2 vss sg13_lv_nmos w=0.5u l=0.13u
xns2 na2 vctrln vss vss sg13_lv_nmos w={0.5e-6*nn} l=1u ng=nn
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

* nn sets the nmos starver current in units of I_dac / 2 and is a whole number of fingers;
* wp rounds the pmos side so that 1/I_n + 1/I_p gives the cell delay exactly

* lead cells, 52.1 ns, shortened by the bias-scaled delay of mux and buffer
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell nn=16 wp=15.84u np=4
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell nn=18 wp=17.82u np=4
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell nn=18 wp=17.33u np=4
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell nn=18 wp=17.57u np=4

* last cell of each tap, one sixth of the tap delay
* tap 1, 41.7 ns
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell nn=21 wp=20.18u np=5
* taps 2 to 16, 50 ns x 1.2^(k-2)
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell nn=18 wp=17.59u np=4
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell nn=16 wp=16.04u np=4
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell nn=14 wp=14.31u np=4
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell nn=12 wp=12.74u np=3
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell nn=11 wp=10.75u np=3
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell nn=10 wp=9.21u np=3
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell nn=8 wp=8.83u np=2
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell nn=7 wp=7.30u np=2
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell nn=6 wp=6.30u np=2
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell nn=5 wp=5.39u np=2
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell nn=4 wp=4.68u np=2
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell nn=4 wp=3.68u np=1
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell nn=3 wp=3.41u np=1
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell nn=3 wp=2.55u np=1
* 642 ns, the unit cell: its starvers match the bias diodes
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell nn=2 wp=2.47u np=1

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell nn=2 wp=2u np=1
.ends chain
