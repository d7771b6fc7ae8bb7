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
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell wn=12.824u nn=26 wp1=24.89u wp2=25.90u np=6
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.428u nn=29 wp1=28.03u wp2=29.12u np=7
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.428u nn=29 wp1=27.25u wp2=28.33u np=7
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell wn=14.428u nn=29 wp1=27.62u wp2=28.71u np=7

* last cell of each tap, one sixth of the tap delay
* tap 1, 41.7 ns
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell wn=16.835u nn=34 wp1=31.73u wp2=33.01u np=8
* taps 2 to 16, 50 ns x 1.2^(k-2)
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell wn=13.859u nn=28 wp1=27.93u wp2=26.28u np=7
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.797u nn=24 wp1=24.60u wp2=22.75u np=6
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell wn=10.194u nn=20 wp1=21.81u wp2=19.93u np=5
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.782u nn=18 wp1=19.49u wp2=17.82u np=5
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.062u nn=16 wp1=15.65u wp2=15.86u np=4
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell wn=7.400u nn=15 wp1=13.65u wp2=13.62u np=4
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.053u nn=12 wp1=14.43u wp2=12.42u np=4
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell wn=5.294u nn=11 wp1=11.36u wp2=10.72u np=3
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.594u nn=9 wp1=10.04u wp2=9.30u np=3
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.983u nn=8 wp1=8.89u wp2=8.27u np=2
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.275u nn=7 wp1=8.18u wp2=7.17u np=2
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.098u nn=6 wp1=5.66u wp2=5.76u np=2
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.430u nn=5 wp1=6.05u wp2=5.02u np=2
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.322u nn=5 wp1=3.89u wp2=3.99u np=1
* 642 ns, the unit cell: its starvers match the bias diodes
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.689u nn=3 wp1=4.91u wp2=3.57u np=2

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell wn=1.000u nn=2 wp1=2u wp2=2u np=1
.ends chain
