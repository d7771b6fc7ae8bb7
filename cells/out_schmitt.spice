.subckt out_schmitt MUXOUT OUT VCTRLP VCTRLN VDD VSS

* starvers of sixteen and twenty 0.5u fingers, five and seven c20 starvers, so a slow tap edge draws no
* more than that as crowbar
* the trip points are a fight of the two starved currents, and the pmos width centres them on vdd/2 at tt;
* the centre moves about 9 mv per 1 % of pmos width and follows the p/n current ratio at other corners
xps sp VCTRLP VDD VDD sg13_lv_pmos w=7.84u l=1u ng=16
xns sn VCTRLN VSS VSS sg13_lv_nmos w=10u l=1u ng=20

* schmitt stack
xp1 pm MUXOUT sp VDD sg13_lv_pmos w=0.3u l=1u
xp2 y MUXOUT pm VDD sg13_lv_pmos w=0.3u l=1u
xn2 y MUXOUT nm VSS sg13_lv_nmos w=0.15u l=1u
xn1 nm MUXOUT sn VSS sg13_lv_nmos w=0.15u l=1u

* feedback returns to the starved rails, so the hysteresis current is also limited
* l=4u sets the hysteresis near 140 mV at tt
xfp sn y pm VDD sg13_lv_pmos w=0.15u l=4u
xfn sp y nm VSS sg13_lv_nmos w=0.15u l=4u

* restoring inverters, long first stage to hold its crowbar on the schmitt edge
xpa a y VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xna a y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xpb b a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnb b a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpc OUT b VDD VDD sg13_lv_pmos w=2u l=0.13u
xnc OUT b VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire estimates
cwsp sp VSS 0.3f
cwsn sn VSS 0.3f
cwpm pm VSS 0.1f
cwnm nm VSS 0.1f
cwy y VSS 0.5f
cwa a VSS 0.5f
cwb b VSS 0.5f
cwout OUT VSS 2f
.ends out_schmitt
