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
xc1 IN N1 VCTRLP VCTRLN VDD VSS gyre_cell wn=10.459u nn=21 wp1=20.26u wp2=21.17u np=5
xc2 N1 N2 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.768u nn=24 wp1=22.81u wp2=23.80u np=6
xc3 N2 N3 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.768u nn=24 wp1=22.18u wp2=23.16u np=6
xc4 N3 N4 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.768u nn=24 wp1=22.48u wp2=23.47u np=6

* last cell of each tap, one sixth of the tap delay
* tap 1, 41.7 ns
xc5 N4 N5 VCTRLP VCTRLN VDD VSS gyre_cell wn=13.731u nn=27 wp1=25.83u wp2=26.97u np=6
* taps 2 to 16, 50 ns x 1.2^(k-2)
xc6 N5 N6 VCTRLP VCTRLN VDD VSS gyre_cell wn=11.505u nn=23 wp1=22.86u wp2=22.12u np=6
xc7 N6 N7 VCTRLP VCTRLN VDD VSS gyre_cell wn=9.814u nn=20 wp1=20.31u wp2=19.07u np=5
xc8 N7 N8 VCTRLP VCTRLN VDD VSS gyre_cell wn=8.529u nn=17 wp1=17.97u wp2=16.93u np=4
xc9 N8 N9 VCTRLP VCTRLN VDD VSS gyre_cell wn=7.326u nn=15 wp1=16.37u wp2=14.79u np=4
xc10 N9 N10 VCTRLP VCTRLN VDD VSS gyre_cell wn=6.555u nn=13 wp1=12.67u wp2=12.96u np=3
xc11 N10 N11 VCTRLP VCTRLN VDD VSS gyre_cell wn=5.947u nn=12 wp1=10.88u wp2=11.03u np=3
xc12 N11 N12 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.791u nn=10 wp1=11.59u wp2=9.67u np=3
xc13 N12 N13 VCTRLP VCTRLN VDD VSS gyre_cell wn=4.211u nn=8 wp1=8.99u wp2=8.58u np=2
xc14 N13 N14 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.611u nn=7 wp1=7.86u wp2=7.33u np=2
xc15 N14 N15 VCTRLP VCTRLN VDD VSS gyre_cell wn=3.052u nn=6 wp1=6.93u wp2=6.24u np=2
xc16 N15 N16 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.457u nn=5 wp1=6.19u wp2=5.34u np=2
xc17 N16 N17 VCTRLP VCTRLN VDD VSS gyre_cell wn=2.351u nn=5 wp1=4.17u wp2=4.50u np=2
xc18 N17 N18 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.800u nn=4 wp1=4.55u wp2=3.67u np=2
xc19 N18 N19 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.754u nn=4 wp1=2.85u wp2=3.13u np=1
* 642 ns, the unit cell: its starvers match the bias diodes
xc20 N19 N20 VCTRLP VCTRLN VDD VSS gyre_cell wn=1.255u nn=3 wp1=3.57u wp2=2.70u np=1

* load cell gives N20 the same gates as every other node
xload N20 nload VCTRLP VCTRLN VDD VSS gyre_cell wn=1.000u nn=2 wp1=2u wp2=2u np=1
.ends chain
