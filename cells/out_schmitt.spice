.subckt out_schmitt MUXOUT OUT VCTRLP VCTRLN VDD VSS

* starvers of the line's 0.5u x 1u finger
* the trip current at ff 1.32 v 70 c is about 1.3 ua in the slow range, so the starvers are sized to stay in
* triode at the trip at every corner and set only the drive once the input is well past it
xps sp VCTRLP VDD VDD sg13_lv_pmos w=100u l=1u ng=200 $ 200 fingers
xns sn VCTRLN VSS VSS sg13_lv_nmos w=120u l=1u ng=240 $ 240 fingers, the nmos stack pulls harder at ff

* input stacks
* the trip points are where the two stacks carry equal current, so they follow the p/n device ratio and vdd/2;
* eight minimum-length devices keep the trip current and the crowbar of a slow edge low
xp1 sp MUXOUT p1 VDD sg13_lv_pmos w=0.35u l=0.13u $ width centres the trip points on vdd/2
xp2 p1 MUXOUT p2 VDD sg13_lv_pmos w=0.35u l=0.13u
xp3 p2 MUXOUT p3 VDD sg13_lv_pmos w=0.35u l=0.13u
xp4 p3 MUXOUT p4 VDD sg13_lv_pmos w=0.35u l=0.13u
xp5 p4 MUXOUT p5 VDD sg13_lv_pmos w=0.35u l=0.13u
xp6 p5 MUXOUT p6 VDD sg13_lv_pmos w=0.35u l=0.13u
xp7 p6 MUXOUT p7 VDD sg13_lv_pmos w=0.35u l=0.13u
xp8 p7 MUXOUT y VDD sg13_lv_pmos w=0.35u l=0.13u
xn8 y MUXOUT n7 VSS sg13_lv_nmos w=0.15u l=0.13u
xn7 n7 MUXOUT n6 VSS sg13_lv_nmos w=0.15u l=0.13u
xn6 n6 MUXOUT n5 VSS sg13_lv_nmos w=0.15u l=0.13u
xn5 n5 MUXOUT n4 VSS sg13_lv_nmos w=0.15u l=0.13u
xn4 n4 MUXOUT n3 VSS sg13_lv_nmos w=0.15u l=0.13u
xn3 n3 MUXOUT n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xn2 n2 MUXOUT n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1 n1 MUXOUT sn VSS sg13_lv_nmos w=0.15u l=0.13u

* hysteresis
* a short across five of the eight pmos, or four of the eight nmos, strengthens the stack that holds y and moves
* the next trip outwards. c follows the input, so the pmos short is on while the input is low
xsp sp c p5 VDD sg13_lv_pmos w=0.3u l=0.13u
xsn n4 c sn VSS sg13_lv_nmos w=0.15u l=0.13u $ four of eight, since the switch acts after the trip and widens it

* regeneration
* the shorts are driven from c, behind a and b. Driven from a, y and a swung together within one 8 ns step at ff
* tap 15 and newton diverged. Now y passes the first inverter's threshold on the input alone, and the loop closes
* once b has switched, on c's starved ramp
xcy y VSS cap_cmim w=1.8u l=1.8u $ about 5 ff
xca a VSS cap_cmim w=1.8u l=1.8u $ about 5 ff
xcc c VSS cap_cmim w=1.8u l=1.8u $ about 5 ff

* restoring inverters
* the first is starved, so that a ramps over several steps at a current that follows the bias. Its slow ramp costs
* crowbar in the second inverter, which 24 fingers cut by about 40 % against 16
xpsa spa VCTRLP VDD VDD sg13_lv_pmos w=12u l=1u ng=24 $ 24 fingers
xnsa sna VCTRLN VSS VSS sg13_lv_nmos w=12u l=1u ng=24
xpa a y spa VDD sg13_lv_pmos w=0.3u l=0.13u
xna a y sna VSS sg13_lv_nmos w=0.15u l=0.13u
xpb b a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnb b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpc OUT b VDD VDD sg13_lv_pmos w=2u l=0.13u
xnc OUT b VSS VSS sg13_lv_nmos w=1u l=0.13u

* feedback copy of a
xpsc spc VCTRLP VDD VDD sg13_lv_pmos w=4u l=1u ng=8 $ 8 fingers
xnsc snc VCTRLN VSS VSS sg13_lv_nmos w=4u l=1u ng=8
xpcc c b spc VDD sg13_lv_pmos w=0.3u l=0.13u
xncc c b snc VSS sg13_lv_nmos w=0.15u l=0.13u

* wire estimates
cwsp sp VSS 1f $ strap along the starver row
cwsn sn VSS 1f
cwspa spa VSS 0.5f
cwsna sna VSS 0.5f
cwp1 p1 VSS 0.1f
cwp2 p2 VSS 0.1f
cwp3 p3 VSS 0.1f
cwp4 p4 VSS 0.1f
cwp5 p5 VSS 0.2f
cwp6 p6 VSS 0.1f
cwp7 p7 VSS 0.1f
cwn1 n1 VSS 0.1f
cwn2 n2 VSS 0.1f
cwn3 n3 VSS 0.1f
cwn4 n4 VSS 0.2f
cwn5 n5 VSS 0.1f
cwn6 n6 VSS 0.1f
cwn7 n7 VSS 0.1f
cwy y VSS 0.5f
cwspc spc VSS 0.5f
cwsnc snc VSS 0.5f
cwa a VSS 0.5f
cwb b VSS 0.5f
cwc c VSS 0.8f $ runs to both shorts
cwout OUT VSS 2f
.ends out_schmitt
