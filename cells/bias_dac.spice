.subckt bias_dac IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE VCTRLP VCTRLN VDD VSS

* the mirror is pmos: an nmos finger at 0.39 na sits at vgs = 19 mv at ff 70 c, far out of saturation as a diode
* every finger is 0.3u x 20u, so all ratios are finger counts and area gives 0.9 mv of vt mismatch a finger

* reference diode, n0 + typical code = 60 fingers in the slow range, 15 in the fast range
* the typical code sits at 19 so that the span reaches ss 1.08 v 0 c at code 4 and ff 1.32 v 70 c at code 25
xref IREF IREF VDD VDD sg13_lv_pmos w=4.5u l=20u ng=15
xrefs refs IREF VDD VDD sg13_lv_pmos w=13.5u l=20u ng=45
* range switch drops 45 fingers, and its drop at 15 na is microvolts
xrange refs RANGE IREF VDD sg13_lv_pmos w=1u l=0.13u

* legs, always on and steered, so no unit is ever gated off
xleg0 d0 IREF VDD VDD sg13_lv_pmos w=12u l=20u ng=40
xleg16 d16 IREF VDD VDD sg13_lv_pmos w=4.8u l=20u ng=16
xleg8 d8 IREF VDD VDD sg13_lv_pmos w=2.4u l=20u ng=8
xleg4 d4 IREF VDD VDD sg13_lv_pmos w=1.2u l=20u ng=4
xleg2 d2 IREF VDD VDD sg13_lv_pmos w=0.6u l=20u ng=2
xleg1 d1 IREF VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
* half unit, two fingers in series
xlegha dha IREF VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
xleghb dh IREF dha VDD sg13_lv_pmos w=0.3u l=20u ng=1

* steering, the output and the dump sit within tens of millivolts, so an off switch has no volt across it
* nmos switches: both terminals near 0.2 v, gate at vss holds them 0.2 v below threshold
xon16 d16 TRIM4 VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdump16 d16 trim4n dump VSS sg13_lv_nmos w=0.3u l=0.13u
xon8 d8 TRIM3 VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdump8 d8 trim3n dump VSS sg13_lv_nmos w=0.3u l=0.13u
xon4 d4 TRIM2 VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdump4 d4 trim2n dump VSS sg13_lv_nmos w=0.3u l=0.13u
xon2 d2 TRIM1 VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdump2 d2 trim1n dump VSS sg13_lv_nmos w=0.3u l=0.13u
xon1 d1 TRIM0 VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdump1 d1 trim0n dump VSS sg13_lv_nmos w=0.3u l=0.13u
xonh dh TRIMH VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u
xdumph dh trimhn dump VSS sg13_lv_nmos w=0.3u l=0.13u
* n0 leg goes straight to the output through a matching switch
xon0 d0 VDD VCTRLN VSS sg13_lv_nmos w=0.3u l=0.13u

xinv4 trim4n TRIM4 VDD VSS sg13g2_inv_1
xinv3 trim3n TRIM3 VDD VSS sg13g2_inv_1
xinv2 trim2n TRIM2 VDD VSS sg13g2_inv_1
xinv1 trim1n TRIM1 VDD VSS sg13g2_inv_1
xinv0 trim0n TRIM0 VDD VSS sg13g2_inv_1
xinvh trimhn TRIMH VDD VSS sg13g2_inv_1

* nmos diode, ten 20u x 1u units in series: the w/l of 2u x 1u, twice the c20 starvers because the starvers
* see more drain voltage, with 200 um2 of gate so that its offset, common to every cell, stays near 0.3 mv
* the units keep the starvers' 1u length and 0.5u fingers, so the diode tracks them over the corners
xdn1 VCTRLN VCTRLN dn1 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn2 dn1 VCTRLN dn2 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn3 dn2 VCTRLN dn3 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn4 dn3 VCTRLN dn4 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn5 dn4 VCTRLN dn5 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn6 dn5 VCTRLN dn6 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn7 dn6 VCTRLN dn7 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn8 dn7 VCTRLN dn8 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn9 dn8 VCTRLN dn9 VSS sg13_lv_nmos w=20u l=1u ng=40
xdn10 dn9 VCTRLN VSS VSS sg13_lv_nmos w=20u l=1u ng=40
* dump diode, a replica so that the dump sits at the output's voltage
xdd1 dump dump dd1 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd2 dd1 dump dd2 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd3 dd2 dump dd3 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd4 dd3 dump dd4 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd5 dd4 dump dd5 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd6 dd5 dump dd6 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd7 dd6 dump dd7 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd8 dd7 dump dd8 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd9 dd8 dump dd9 VSS sg13_lv_nmos w=20u l=1u ng=40
xdd10 dd9 dump VSS VSS sg13_lv_nmos w=20u l=1u ng=40

* pmos diode fed by a copy of I_dac, both stacks of ten units as the nmos diode
xmn1 VCTRLP VCTRLN mn1 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn2 mn1 VCTRLN mn2 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn3 mn2 VCTRLN mn3 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn4 mn3 VCTRLN mn4 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn5 mn4 VCTRLN mn5 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn6 mn5 VCTRLN mn6 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn7 mn6 VCTRLN mn7 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn8 mn7 VCTRLN mn8 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn9 mn8 VCTRLN mn9 VSS sg13_lv_nmos w=20u l=1u ng=40
xmn10 mn9 VCTRLN VSS VSS sg13_lv_nmos w=20u l=1u ng=40
xdp1 VCTRLP VCTRLP dp1 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp2 dp1 VCTRLP dp2 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp3 dp2 VCTRLP dp3 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp4 dp3 VCTRLP dp4 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp5 dp4 VCTRLP dp5 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp6 dp5 VCTRLP dp6 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp7 dp6 VCTRLP dp7 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp8 dp7 VCTRLP dp8 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp9 dp8 VCTRLP dp9 VDD sg13_lv_pmos w=40u l=1u ng=10
xdp10 dp9 VCTRLP VDD VDD sg13_lv_pmos w=40u l=1u ng=10

* bias line decoupling, about 3 pf each
* edge kicks through the starvers' overlap rectify in the nanoamp diodes, so without these the bias drifts with activity
xcdn VCTRLN VSS cap_cmim w=44.7u l=44.7u
xcdp VCTRLP VDD cap_cmim w=44.7u l=44.7u

* wire estimates
cwref IREF VSS 20f
cwrefs refs VSS 2f
cwvn VCTRLN VSS 10f
cwdump dump VSS 10f
cwvp VCTRLP VSS 5f
cwd0 d0 VSS 2f
cwd16 d16 VSS 2f
cwd8 d8 VSS 2f
cwd4 d4 VSS 2f
cwd2 d2 VSS 2f
cwd1 d1 VSS 2f
cwdh dh VSS 2f
cwdha dha VSS 0.5f
cwt4 trim4n VSS 1f
cwt3 trim3n VSS 1f
cwt2 trim2n VSS 1f
cwt1 trim1n VSS 1f
cwt0 trim0n VSS 1f
cwth trimhn VSS 1f
* stack nodes
cwdn1 dn1 VSS 0.5f
cwdn2 dn2 VSS 0.5f
cwdn3 dn3 VSS 0.5f
cwdn4 dn4 VSS 0.5f
cwdn5 dn5 VSS 0.5f
cwdn6 dn6 VSS 0.5f
cwdn7 dn7 VSS 0.5f
cwdn8 dn8 VSS 0.5f
cwdn9 dn9 VSS 0.5f
cwdd1 dd1 VSS 0.5f
cwdd2 dd2 VSS 0.5f
cwdd3 dd3 VSS 0.5f
cwdd4 dd4 VSS 0.5f
cwdd5 dd5 VSS 0.5f
cwdd6 dd6 VSS 0.5f
cwdd7 dd7 VSS 0.5f
cwdd8 dd8 VSS 0.5f
cwdd9 dd9 VSS 0.5f
cwmn1 mn1 VSS 0.5f
cwmn2 mn2 VSS 0.5f
cwmn3 mn3 VSS 0.5f
cwmn4 mn4 VSS 0.5f
cwmn5 mn5 VSS 0.5f
cwmn6 mn6 VSS 0.5f
cwmn7 mn7 VSS 0.5f
cwmn8 mn8 VSS 0.5f
cwmn9 mn9 VSS 0.5f
cwdp1 dp1 VSS 0.5f
cwdp2 dp2 VSS 0.5f
cwdp3 dp3 VSS 0.5f
cwdp4 dp4 VSS 0.5f
cwdp5 dp5 VSS 0.5f
cwdp6 dp6 VSS 0.5f
cwdp7 dp7 VSS 0.5f
cwdp8 dp8 VSS 0.5f
cwdp9 dp9 VSS 0.5f
.ends bias_dac
