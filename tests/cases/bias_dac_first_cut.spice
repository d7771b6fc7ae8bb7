.subckt bias_dac IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE VCTRLP VCTRLN VDD VSS

* the bench current enters IREF at the top of the reference stacks, and a follower holds the unit gates one
* short-channel gate voltage below it. a 0.39 na unit sits at 20 to 40 mv of vgs at ff 70 c, too little to
* saturate a cascode over a plain diode, so the follower lifts the reference drains clear of the gates instead.
* it also supplies the gates' tunnelling current (1 pa/um2 at 0.2 v) from vdd rather than from the bench
xfol VDD IREF ref VSS sg13_lv_nmos w=0.15u l=0.13u
* IREF and ref form a loop through the follower, so IREF gets the dominant pole: without this capacitor a
* step of bench current overshoots 60 % at tt
xct IREF VSS cap_cmim w=57.7u l=57.7u
* follower load, eight units as diodes
xsnkl1 snks1 ref VSS VSS sg13_lv_nmos w=1.2u l=10u ng=8
xsnkl2 snks2 ref snks1 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xsnkl3 snks3 ref snks2 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xsnkl4 ref ref snks3 VSS sg13_lv_nmos w=1.2u l=10u ng=8

* units: eight 0.15u x 10u segments in series on the one gate line ref, 12 um2 a unit. the upper four shield
* the lower four from the drain, and the follower keeps the reference drains high enough for that at ff.
* segments rather than one long device, because a longer sg13_lv channel has a lower threshold
* reference, 13 units always on
xral1 ras1 ref VSS VSS sg13_lv_nmos w=1.95u l=10u ng=13
xral2 ras2 ref ras1 VSS sg13_lv_nmos w=1.95u l=10u ng=13
xral3 ras3 ref ras2 VSS sg13_lv_nmos w=1.95u l=10u ng=13
xral4 rar ref ras3 VSS sg13_lv_nmos w=1.95u l=10u ng=13
xrac1 rau1 ref rar VSS sg13_lv_nmos w=1.95u l=10u ng=13
xrac2 rau2 ref rau1 VSS sg13_lv_nmos w=1.95u l=10u ng=13
xrac3 rau3 ref rau2 VSS sg13_lv_nmos w=1.95u l=10u ng=13
xrac4 IREF ref rau3 VSS sg13_lv_nmos w=1.95u l=10u ng=13
* reference, 39 units on IREF in the slow range and on vdd in the fast range, so the fast range has a quarter
xrbl1 rbs1 ref VSS VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbl2 rbs2 ref rbs1 VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbl3 rbs3 ref rbs2 VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbl4 rbr ref rbs3 VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbc1 rbu1 ref rbr VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbc2 rbu2 ref rbu1 VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbc3 rbu3 ref rbu2 VSS sg13_lv_nmos w=5.85u l=10u ng=39
xrbc4 rbt ref rbu3 VSS sg13_lv_nmos w=5.85u l=10u ng=39
* three-high minimum switches, because each sees a volt when off and leaks into IREF at ff 70 c
xrsn1 rbt rangen rsn1 VSS sg13_lv_nmos w=0.15u l=0.13u
xrsn2 rsn1 rangen rsn2 VSS sg13_lv_nmos w=0.15u l=0.13u
xrsn3 rsn2 rangen IREF VSS sg13_lv_nmos w=0.15u l=0.13u
xrsp1 rsp1 rangen VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xrsp2 rsp2 rangen rsp1 VDD sg13_lv_pmos w=0.15u l=0.13u
xrsp3 rbt rangen rsp2 VDD sg13_lv_pmos w=0.15u l=0.13u
xinvr rangen RANGE VDD VSS sg13g2_inv_1

* legs, n0 = 40 units straight to the pmos diode
xn0l1 n0s1 ref VSS VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0l2 n0s2 ref n0s1 VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0l3 n0s3 ref n0s2 VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0l4 n0r ref n0s3 VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0c1 n0u1 ref n0r VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0c2 n0u2 ref n0u1 VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0c3 n0u3 ref n0u2 VSS sg13_lv_nmos w=6.0u l=10u ng=40
xn0c4 VCTRLP ref n0u3 VSS sg13_lv_nmos w=6.0u l=10u ng=40
* trim4, 16 units
xt4l1 t4s1 ref VSS VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4l2 t4s2 ref t4s1 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4l3 t4s3 ref t4s2 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4l4 t4r ref t4s3 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4c1 t4u1 ref t4r VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4c2 t4u2 ref t4u1 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4c3 t4u3 ref t4u2 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xt4c4 d4 ref t4u3 VSS sg13_lv_nmos w=2.4u l=10u ng=16
* trim3, 8 units
xt3l1 t3s1 ref VSS VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3l2 t3s2 ref t3s1 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3l3 t3s3 ref t3s2 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3l4 t3r ref t3s3 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3c1 t3u1 ref t3r VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3c2 t3u2 ref t3u1 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3c3 t3u3 ref t3u2 VSS sg13_lv_nmos w=1.2u l=10u ng=8
xt3c4 d3 ref t3u3 VSS sg13_lv_nmos w=1.2u l=10u ng=8
* trim2, 4 units
xt2l1 t2s1 ref VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2l2 t2s2 ref t2s1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2l3 t2s3 ref t2s2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2l4 t2r ref t2s3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2c1 t2u1 ref t2r VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2c2 t2u2 ref t2u1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2c3 t2u3 ref t2u2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xt2c4 d2 ref t2u3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
* trim1, 2 units
xt1l1 t1s1 ref VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1l2 t1s2 ref t1s1 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1l3 t1s3 ref t1s2 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1l4 t1r ref t1s3 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1c1 t1u1 ref t1r VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1c2 t1u2 ref t1u1 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1c3 t1u3 ref t1u2 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xt1c4 d1 ref t1u3 VSS sg13_lv_nmos w=0.3u l=10u ng=2
* trim0, 1 unit
xt0l1 t0s1 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0l2 t0s2 ref t0s1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0l3 t0s3 ref t0s2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0l4 t0r ref t0s3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0c1 t0u1 ref t0r VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0c2 t0u2 ref t0u1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0c3 t0u3 ref t0u2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xt0c4 d0 ref t0u3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
* one unit always on the dump, so the dump diode never runs dry at code 31 with trimh
xdkl1 dks1 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkl2 dks2 ref dks1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkl3 dks3 ref dks2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkl4 dkr ref dks3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkc1 dku1 ref dkr VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkc2 dku2 ref dku1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkc3 dku3 ref dku2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xdkc4 dump ref dku3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
* trimh, one unit length doubled in both halves, so half the current at the same upper source voltage
xthl1 ths1 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl2 ths2 ref ths1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl3 ths3 ref ths2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl4 ths4 ref ths3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl5 ths5 ref ths4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl6 ths6 ref ths5 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl7 ths7 ref ths6 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthl8 thr ref ths7 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc1 thu1 ref thr VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc2 thu2 ref thu1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc3 thu3 ref thu2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc4 thu4 ref thu3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc5 thu5 ref thu4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc6 thu6 ref thu5 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc7 thu7 ref thu6 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xthc8 dh ref thu7 VSS sg13_lv_nmos w=0.15u l=10u ng=1

* steering: on to VCTRLP through an nmos, off to the dump through two pmos. the on switch may drop half a volt
* because the uppers stay saturated, and the off pair sees only the dump-to-VCTRLP difference.
* no inverters, because an sg13g2_inv_1 leaks about 1 na at tt
xon4 d4 TRIM4 VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoff4 d4 TRIM4 off4 VDD sg13_lv_pmos w=0.15u l=0.13u
xoffb4 off4 TRIM4 dump VDD sg13_lv_pmos w=0.15u l=0.13u
xon3 d3 TRIM3 VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoff3 d3 TRIM3 off3 VDD sg13_lv_pmos w=0.15u l=0.13u
xoffb3 off3 TRIM3 dump VDD sg13_lv_pmos w=0.15u l=0.13u
xon2 d2 TRIM2 VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoff2 d2 TRIM2 off2 VDD sg13_lv_pmos w=0.15u l=0.13u
xoffb2 off2 TRIM2 dump VDD sg13_lv_pmos w=0.15u l=0.13u
xon1 d1 TRIM1 VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoff1 d1 TRIM1 off1 VDD sg13_lv_pmos w=0.15u l=0.13u
xoffb1 off1 TRIM1 dump VDD sg13_lv_pmos w=0.15u l=0.13u
xon0 d0 TRIM0 VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoff0 d0 TRIM0 off0 VDD sg13_lv_pmos w=0.15u l=0.13u
xoffb0 off0 TRIM0 dump VDD sg13_lv_pmos w=0.15u l=0.13u
xonh dh TRIMH VCTRLP VSS sg13_lv_nmos w=0.15u l=0.13u
xoffh dh TRIMH offh VDD sg13_lv_pmos w=0.15u l=0.13u
xoffbh offh TRIMH dump VDD sg13_lv_pmos w=0.15u l=0.13u

* pmos diode: w/l 1 in sixteen stacked 16u x 1u rows of 0.5u fingers, the chain starvers' finger and
* length, 256 um2 so that its offset stays under a millivolt
xdp1 dp1 VCTRLP VDD VDD sg13_lv_pmos w=16u l=1u ng=32
xdp2 dp2 VCTRLP dp1 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp3 dp3 VCTRLP dp2 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp4 dp4 VCTRLP dp3 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp5 dp5 VCTRLP dp4 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp6 dp6 VCTRLP dp5 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp7 dp7 VCTRLP dp6 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp8 dp8 VCTRLP dp7 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp9 dp9 VCTRLP dp8 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp10 dp10 VCTRLP dp9 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp11 dp11 VCTRLP dp10 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp12 dp12 VCTRLP dp11 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp13 dp13 VCTRLP dp12 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp14 dp14 VCTRLP dp13 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp15 dp15 VCTRLP dp14 VDD sg13_lv_pmos w=16u l=1u ng=32
xdp16 VCTRLP VCTRLP dp15 VDD sg13_lv_pmos w=16u l=1u ng=32
* dump, a replica of the diode
xdd1 dd1 dump VDD VDD sg13_lv_pmos w=16u l=1u ng=32
xdd2 dd2 dump dd1 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd3 dd3 dump dd2 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd4 dd4 dump dd3 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd5 dd5 dump dd4 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd6 dd6 dump dd5 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd7 dd7 dump dd6 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd8 dd8 dump dd7 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd9 dd9 dump dd8 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd10 dd10 dump dd9 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd11 dd11 dump dd10 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd12 dd12 dump dd11 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd13 dd13 dump dd12 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd14 dd14 dump dd13 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd15 dd15 dump dd14 VDD sg13_lv_pmos w=16u l=1u ng=32
xdd16 dump dump dd15 VDD sg13_lv_pmos w=16u l=1u ng=32

* half copy of I_dac for the nmos diode, cascoded so that its drain stays near VCTRLP at every supply
xpc1 pc1 VCTRLP VDD VDD sg13_lv_pmos w=8u l=1u ng=16
xpc2 pc2 VCTRLP pc1 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc3 pc3 VCTRLP pc2 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc4 pc4 VCTRLP pc3 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc5 pc5 VCTRLP pc4 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc6 pc6 VCTRLP pc5 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc7 pc7 VCTRLP pc6 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc8 pc8 VCTRLP pc7 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc9 pc9 VCTRLP pc8 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc10 pc10 VCTRLP pc9 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc11 pc11 VCTRLP pc10 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc12 pc12 VCTRLP pc11 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc13 pc13 VCTRLP pc12 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc14 pc14 VCTRLP pc13 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc15 pc15 VCTRLP pc14 VDD sg13_lv_pmos w=8u l=1u ng=16
xpc16 pcd VCTRLP pc15 VDD sg13_lv_pmos w=8u l=1u ng=16
xpcc VCTRLN vcasp pcd VDD sg13_lv_pmos w=0.5u l=1u
* cascode gate, two pmos diodes over two units, so about two gate voltages below vdd
xvb1 vb1 vb1 VDD VDD sg13_lv_pmos w=0.3u l=1u
xvb2 vcasp vcasp vb1 VDD sg13_lv_pmos w=0.3u l=1u
xvbl1 vbs1 ref VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbl2 vbs2 ref vbs1 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbl3 vbs3 ref vbs2 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbl4 vbr ref vbs3 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbc1 vbu1 ref vbr VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbc2 vbu2 ref vbu1 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbc3 vbu3 ref vbu2 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xvbc4 vcasp ref vbu3 VSS sg13_lv_nmos w=0.3u l=10u ng=2

* nmos diode: w/l 0.81 in sixteen stacked 12.96u x 1u rows of 0.54u fingers, 207 um2. at half of I_dac it sets
* two 0.5u x 1u starver fingers with their drain at vdd/2 to about I_dac at tt 1.2 v
xdn1 dn1 VCTRLN VSS VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn2 dn2 VCTRLN dn1 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn3 dn3 VCTRLN dn2 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn4 dn4 VCTRLN dn3 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn5 dn5 VCTRLN dn4 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn6 dn6 VCTRLN dn5 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn7 dn7 VCTRLN dn6 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn8 dn8 VCTRLN dn7 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn9 dn9 VCTRLN dn8 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn10 dn10 VCTRLN dn9 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn11 dn11 VCTRLN dn10 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn12 dn12 VCTRLN dn11 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn13 dn13 VCTRLN dn12 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn14 dn14 VCTRLN dn13 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn15 dn15 VCTRLN dn14 VSS sg13_lv_nmos w=12.96u l=1u ng=24
xdn16 VCTRLN VCTRLN dn15 VSS sg13_lv_nmos w=12.96u l=1u ng=24

* bias line decoupling, about 3 pf each
* edge kicks through the starvers' overlap rectify in the nanoamp diodes, so without these the bias drifts with activity
xcdn VCTRLN VSS cap_cmim w=44.7u l=44.7u
xcdp VCTRLP VDD cap_cmim w=44.7u l=44.7u

* wire estimates
cwiref IREF VSS 20f
cwref ref VSS 20f
cwrbt rbt VSS 3f
cwrangen rangen VSS 1f
cwvctrlp VCTRLP VSS 10f
cwvctrln VCTRLN VSS 10f
cwdump dump VSS 10f
cwpcd pcd VSS 2f
cwvcasp vcasp VSS 2f
cwvb1 vb1 VSS 0.5f
cwd4 d4 VSS 2f
cwd3 d3 VSS 2f
cwd2 d2 VSS 2f
cwd1 d1 VSS 2f
cwd0 d0 VSS 2f
cwdh dh VSS 2f
* stack nodes
cwrsn1 rsn1 VSS 0.2f
cwrsn2 rsn2 VSS 0.2f
cwrsp1 rsp1 VSS 0.2f
cwrsp2 rsp2 VSS 0.2f
cwsnks1 snks1 VSS 0.2f
cwsnks2 snks2 VSS 0.2f
cwsnks3 snks3 VSS 0.2f
cwras1 ras1 VSS 0.2f
cwras2 ras2 VSS 0.2f
cwras3 ras3 VSS 0.2f
cwrau1 rau1 VSS 0.2f
cwrau2 rau2 VSS 0.2f
cwrau3 rau3 VSS 0.2f
cwrar rar VSS 0.2f
cwrbs1 rbs1 VSS 0.2f
cwrbs2 rbs2 VSS 0.2f
cwrbs3 rbs3 VSS 0.2f
cwrbu1 rbu1 VSS 0.2f
cwrbu2 rbu2 VSS 0.2f
cwrbu3 rbu3 VSS 0.2f
cwrbr rbr VSS 0.2f
cwn0s1 n0s1 VSS 0.2f
cwn0s2 n0s2 VSS 0.2f
cwn0s3 n0s3 VSS 0.2f
cwn0u1 n0u1 VSS 0.2f
cwn0u2 n0u2 VSS 0.2f
cwn0u3 n0u3 VSS 0.2f
cwn0r n0r VSS 0.2f
cwt4s1 t4s1 VSS 0.2f
cwt4s2 t4s2 VSS 0.2f
cwt4s3 t4s3 VSS 0.2f
cwt4u1 t4u1 VSS 0.2f
cwt4u2 t4u2 VSS 0.2f
cwt4u3 t4u3 VSS 0.2f
cwt4r t4r VSS 0.2f
cwt3s1 t3s1 VSS 0.2f
cwt3s2 t3s2 VSS 0.2f
cwt3s3 t3s3 VSS 0.2f
cwt3u1 t3u1 VSS 0.2f
cwt3u2 t3u2 VSS 0.2f
cwt3u3 t3u3 VSS 0.2f
cwt3r t3r VSS 0.2f
cwt2s1 t2s1 VSS 0.2f
cwt2s2 t2s2 VSS 0.2f
cwt2s3 t2s3 VSS 0.2f
cwt2u1 t2u1 VSS 0.2f
cwt2u2 t2u2 VSS 0.2f
cwt2u3 t2u3 VSS 0.2f
cwt2r t2r VSS 0.2f
cwt1s1 t1s1 VSS 0.2f
cwt1s2 t1s2 VSS 0.2f
cwt1s3 t1s3 VSS 0.2f
cwt1u1 t1u1 VSS 0.2f
cwt1u2 t1u2 VSS 0.2f
cwt1u3 t1u3 VSS 0.2f
cwt1r t1r VSS 0.2f
cwt0s1 t0s1 VSS 0.2f
cwt0s2 t0s2 VSS 0.2f
cwt0s3 t0s3 VSS 0.2f
cwt0u1 t0u1 VSS 0.2f
cwt0u2 t0u2 VSS 0.2f
cwt0u3 t0u3 VSS 0.2f
cwt0r t0r VSS 0.2f
cwdks1 dks1 VSS 0.2f
cwdks2 dks2 VSS 0.2f
cwdks3 dks3 VSS 0.2f
cwdku1 dku1 VSS 0.2f
cwdku2 dku2 VSS 0.2f
cwdku3 dku3 VSS 0.2f
cwdkr dkr VSS 0.2f
cwths1 ths1 VSS 0.2f
cwths2 ths2 VSS 0.2f
cwths3 ths3 VSS 0.2f
cwths4 ths4 VSS 0.2f
cwths5 ths5 VSS 0.2f
cwths6 ths6 VSS 0.2f
cwths7 ths7 VSS 0.2f
cwthu1 thu1 VSS 0.2f
cwthu2 thu2 VSS 0.2f
cwthu3 thu3 VSS 0.2f
cwthu4 thu4 VSS 0.2f
cwthu5 thu5 VSS 0.2f
cwthu6 thu6 VSS 0.2f
cwthu7 thu7 VSS 0.2f
cwthr thr VSS 0.2f
cwoff4 off4 VSS 0.2f
cwoff3 off3 VSS 0.2f
cwoff2 off2 VSS 0.2f
cwoff1 off1 VSS 0.2f
cwoff0 off0 VSS 0.2f
cwoffh offh VSS 0.2f
cwvbs1 vbs1 VSS 0.2f
cwvbs2 vbs2 VSS 0.2f
cwvbs3 vbs3 VSS 0.2f
cwvbu1 vbu1 VSS 0.2f
cwvbu2 vbu2 VSS 0.2f
cwvbu3 vbu3 VSS 0.2f
cwvbr vbr VSS 0.2f
cwdp1 dp1 VSS 0.2f
cwdp2 dp2 VSS 0.2f
cwdp3 dp3 VSS 0.2f
cwdd1 dd1 VSS 0.2f
cwdd2 dd2 VSS 0.2f
cwdd3 dd3 VSS 0.2f
cwpc1 pc1 VSS 0.2f
cwpc2 pc2 VSS 0.2f
cwpc3 pc3 VSS 0.2f
cwdn1 dn1 VSS 0.2f
cwdn2 dn2 VSS 0.2f
cwdn3 dn3 VSS 0.2f
cwdn4 dn4 VSS 0.2f
cwdn5 dn5 VSS 0.2f
cwdn6 dn6 VSS 0.2f
cwdn7 dn7 VSS 0.2f
cwdp4 dp4 VSS 0.2f
cwdp5 dp5 VSS 0.2f
cwdp6 dp6 VSS 0.2f
cwdp7 dp7 VSS 0.2f
cwdd4 dd4 VSS 0.2f
cwdd5 dd5 VSS 0.2f
cwdd6 dd6 VSS 0.2f
cwdd7 dd7 VSS 0.2f
cwpc4 pc4 VSS 0.2f
cwpc5 pc5 VSS 0.2f
cwpc6 pc6 VSS 0.2f
cwpc7 pc7 VSS 0.2f
cwdn8 dn8 VSS 0.2f
cwdn9 dn9 VSS 0.2f
cwdn10 dn10 VSS 0.2f
cwdn11 dn11 VSS 0.2f
cwdn12 dn12 VSS 0.2f
cwdn13 dn13 VSS 0.2f
cwdn14 dn14 VSS 0.2f
cwdn15 dn15 VSS 0.2f
cwdp8 dp8 VSS 0.2f
cwdp9 dp9 VSS 0.2f
cwdp10 dp10 VSS 0.2f
cwdp11 dp11 VSS 0.2f
cwdp12 dp12 VSS 0.2f
cwdp13 dp13 VSS 0.2f
cwdp14 dp14 VSS 0.2f
cwdp15 dp15 VSS 0.2f
cwdd8 dd8 VSS 0.2f
cwdd9 dd9 VSS 0.2f
cwdd10 dd10 VSS 0.2f
cwdd11 dd11 VSS 0.2f
cwdd12 dd12 VSS 0.2f
cwdd13 dd13 VSS 0.2f
cwdd14 dd14 VSS 0.2f
cwdd15 dd15 VSS 0.2f
cwpc8 pc8 VSS 0.2f
cwpc9 pc9 VSS 0.2f
cwpc10 pc10 VSS 0.2f
cwpc11 pc11 VSS 0.2f
cwpc12 pc12 VSS 0.2f
cwpc13 pc13 VSS 0.2f
cwpc14 pc14 VSS 0.2f
cwpc15 pc15 VSS 0.2f
.ends bias_dac
