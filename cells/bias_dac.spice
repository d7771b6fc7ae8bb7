.subckt bias_dac IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE VCTRLP VCTRLN VDD VSS

* the mirror is pmos: an nmos finger at 0.39 na sits at vgs = 19 mv at ff 70 c, far out of saturation as a diode
* every finger is 0.3u x 20u, so all ratios are finger counts and area gives 0.9 mv of vt mismatch a finger

* reference diode, n0 + typical code = 52 fingers in the slow range, 13 in the fast range
xref IREF IREF VDD VDD sg13_lv_pmos w=3.9u l=20u ng=13
xrefs refs IREF VDD VDD sg13_lv_pmos w=11.7u l=20u ng=39
* range switch drops 39 fingers; its drop at 15 na is microvolts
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

* nmos diode, 0.5u fingers and length as in the chain: twice the c20 starver, because the starvers see more drain voltage
xdn VCTRLN VCTRLN VSS VSS sg13_lv_nmos w=2u l=1u ng=4
* dump diode, a replica so that the dump sits at the output's voltage
xdd dump dump VSS VSS sg13_lv_nmos w=2u l=1u ng=4

* pmos diode fed by a copy of I_dac, same length as the chain's pmos starvers
xmn VCTRLP VCTRLN VSS VSS sg13_lv_nmos w=2u l=1u ng=4
xdp VCTRLP VCTRLP VDD VDD sg13_lv_pmos w=4u l=1u ng=1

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
.ends bias_dac
