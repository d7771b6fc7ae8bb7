.subckt out_schmitt MUXOUT OUT VCTRLP VCTRLN VDD VSS

* starvers
* about twenty c20 units each, balanced so that both limit alike where the stack current exceeds them at ff
* the ff centre follows their ratio, about 20 mv per 5 % of pmos width
xps sp VCTRLP VDD VDD sg13_lv_pmos w=82u l=1u ng=20
xns sn VCTRLN VSS VSS sg13_lv_nmos w=40u l=1u ng=80

* input stacks
* the trip points are the balance of the two stacks, so they follow vdd/2 and not the bias
* minimum-length devices keep the input capacitance low and stay near weak inversion at vdd/2
xpin1 y MUXOUT pm1 VDD sg13_lv_pmos w=0.45u l=0.13u $ three times the nmos centres the trip at tt
xpin2 pm1 MUXOUT pm2 VDD sg13_lv_pmos w=0.45u l=0.13u
xpin3 pm2 MUXOUT pm3 VDD sg13_lv_pmos w=0.45u l=0.13u
xpin4 pm3 MUXOUT pm4 VDD sg13_lv_pmos w=0.45u l=0.13u
xpin5 pm4 MUXOUT pm5 VDD sg13_lv_pmos w=0.45u l=0.13u
xpin6 pm5 MUXOUT pm6 VDD sg13_lv_pmos w=0.45u l=0.13u
xpin7 pm6 MUXOUT sp VDD sg13_lv_pmos w=0.45u l=0.13u
xnin1 y MUXOUT nm1 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin2 nm1 MUXOUT nm2 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin3 nm2 MUXOUT nm3 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin4 nm3 MUXOUT nm4 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin5 nm4 MUXOUT nm5 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin6 nm5 MUXOUT nm6 VSS sg13_lv_nmos w=0.15u l=0.13u
xnin7 nm6 MUXOUT sn VSS sg13_lv_nmos w=0.15u l=0.13u

* hysteresis
* the switch on the side that must win next shorts five of its seven devices, a strength ratio near 3
xpshort pm2 a sp VDD sg13_lv_pmos w=0.6u l=0.13u
xnshort nm2 a sn VSS sg13_lv_nmos w=0.3u l=0.13u

* restoring inverters, a also drives the hysteresis switches
xpa a y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xna a y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpb b a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnb b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpc OUT b VDD VDD sg13_lv_pmos w=2u l=0.13u $ buf_2 input and 10 ff under 2 ns at ss
xnc OUT b VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire estimates
cwsp sp VSS 0.3f
cwsn sn VSS 0.3f
cwpm1 pm1 VSS 0.05f
cwpm2 pm2 VSS 0.1f
cwpm3 pm3 VSS 0.05f
cwpm4 pm4 VSS 0.05f
cwpm5 pm5 VSS 0.05f
cwpm6 pm6 VSS 0.05f
cwnm1 nm1 VSS 0.05f
cwnm2 nm2 VSS 0.1f
cwnm3 nm3 VSS 0.05f
cwnm4 nm4 VSS 0.05f
cwnm5 nm5 VSS 0.05f
cwnm6 nm6 VSS 0.05f
cwy y VSS 0.5f
cwa a VSS 0.5f
cwb b VSS 0.5f
cwout OUT VSS 2f
.ends out_schmitt
