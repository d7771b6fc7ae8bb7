.subckt tap_mux N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20
+ SEL3 SEL2 SEL1 SEL0 MUXOUT VDD VSS

* select complements
xsel0_inv sel0_b SEL0 VDD VSS sg13g2_inv_1 $ unit cell, select is static
xsel1_inv sel1_b SEL1 VDD VSS sg13g2_inv_1
xsel2_inv sel2_b SEL2 VDD VSS sg13g2_inv_1
xsel3_inv sel3_b SEL3 VDD VSS sg13g2_inv_1

* slot decode, sel1:sel0
xslot1 slot1 SEL1 SEL0 VDD VSS sg13g2_nor2_1
xslot2 slot2 SEL1 sel0_b VDD VSS sg13g2_nor2_1
xslot3 slot3 sel1_b SEL0 VDD VSS sg13g2_nor2_1
xslot4 slot4 sel1_b sel0_b VDD VSS sg13g2_nor2_1

* group decode, sel3:sel2
xgroup1 group1 SEL3 SEL2 VDD VSS sg13g2_nor2_1
xgroup2 group2 SEL3 sel2_b VDD VSS sg13g2_nor2_1
xgroup3 group3 sel3_b SEL2 VDD VSS sg13g2_nor2_1
xgroup4 group4 sel3_b sel2_b VDD VSS sg13g2_nor2_1
xgroup1_inv group1_b group1 VDD VSS sg13g2_inv_1
xgroup2_inv group2_b group2 VDD VSS sg13g2_inv_1
xgroup3_inv group3_b group3 VDD VSS sg13g2_inv_1
xgroup4_inv group4_b group4 VDD VSS sg13g2_inv_1

* tap enables
xtap1_nand tap1_en_b group1 slot1 VDD VSS sg13g2_nand2_1
xtap1_inv tap1_en tap1_en_b VDD VSS sg13g2_inv_1
xtap2_nand tap2_en_b group1 slot2 VDD VSS sg13g2_nand2_1
xtap2_inv tap2_en tap2_en_b VDD VSS sg13g2_inv_1
xtap3_nand tap3_en_b group1 slot3 VDD VSS sg13g2_nand2_1
xtap3_inv tap3_en tap3_en_b VDD VSS sg13g2_inv_1
xtap4_nand tap4_en_b group1 slot4 VDD VSS sg13g2_nand2_1
xtap4_inv tap4_en tap4_en_b VDD VSS sg13g2_inv_1
xtap5_nand tap5_en_b group2 slot1 VDD VSS sg13g2_nand2_1
xtap5_inv tap5_en tap5_en_b VDD VSS sg13g2_inv_1
xtap6_nand tap6_en_b group2 slot2 VDD VSS sg13g2_nand2_1
xtap6_inv tap6_en tap6_en_b VDD VSS sg13g2_inv_1
xtap7_nand tap7_en_b group2 slot3 VDD VSS sg13g2_nand2_1
xtap7_inv tap7_en tap7_en_b VDD VSS sg13g2_inv_1
xtap8_nand tap8_en_b group2 slot4 VDD VSS sg13g2_nand2_1
xtap8_inv tap8_en tap8_en_b VDD VSS sg13g2_inv_1
xtap9_nand tap9_en_b group3 slot1 VDD VSS sg13g2_nand2_1
xtap9_inv tap9_en tap9_en_b VDD VSS sg13g2_inv_1
xtap10_nand tap10_en_b group3 slot2 VDD VSS sg13g2_nand2_1
xtap10_inv tap10_en tap10_en_b VDD VSS sg13g2_inv_1
xtap11_nand tap11_en_b group3 slot3 VDD VSS sg13g2_nand2_1
xtap11_inv tap11_en tap11_en_b VDD VSS sg13g2_inv_1
xtap12_nand tap12_en_b group3 slot4 VDD VSS sg13g2_nand2_1
xtap12_inv tap12_en tap12_en_b VDD VSS sg13g2_inv_1
xtap13_nand tap13_en_b group4 slot1 VDD VSS sg13g2_nand2_1
xtap13_inv tap13_en tap13_en_b VDD VSS sg13g2_inv_1
xtap14_nand tap14_en_b group4 slot2 VDD VSS sg13g2_nand2_1
xtap14_inv tap14_en tap14_en_b VDD VSS sg13g2_inv_1
xtap15_nand tap15_en_b group4 slot3 VDD VSS sg13g2_nand2_1
xtap15_inv tap15_en tap15_en_b VDD VSS sg13g2_inv_1
xtap16_nand tap16_en_b group4 slot4 VDD VSS sg13g2_nand2_1
xtap16_inv tap16_en tap16_en_b VDD VSS sg13g2_inv_1

* dummy inputs, held off
xdummy1_na N1 VSS dummy1_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ same as a tap input
xdummy1_nb dummy1_nmid VSS dummy_line VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy1_pa N1 VDD dummy1_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy1_pb dummy1_pmid VDD dummy_line VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy2_na N2 VSS dummy2_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy2_nb dummy2_nmid VSS dummy_line VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy2_pa N2 VDD dummy2_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy2_pb dummy2_pmid VDD dummy_line VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy3_na N3 VSS dummy3_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy3_nb dummy3_nmid VSS dummy_line VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy3_pa N3 VDD dummy3_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy3_pb dummy3_pmid VDD dummy_line VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy4_na N4 VSS dummy4_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy4_nb dummy4_nmid VSS dummy_line VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdummy4_pa N4 VDD dummy4_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xdummy4_pb dummy4_pmid VDD dummy_line VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* group 1 inputs
xtap1_na N5 tap1_en tap1_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, stacked for leakage
xtap1_nb tap1_nmid tap1_en line1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap1_pa N5 tap1_en_b tap1_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap1_pb tap1_pmid tap1_en_b line1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap2_na N6 tap2_en tap2_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap2_nb tap2_nmid tap2_en line1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap2_pa N6 tap2_en_b tap2_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap2_pb tap2_pmid tap2_en_b line1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap3_na N7 tap3_en tap3_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap3_nb tap3_nmid tap3_en line1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap3_pa N7 tap3_en_b tap3_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap3_pb tap3_pmid tap3_en_b line1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap4_na N8 tap4_en tap4_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap4_nb tap4_nmid tap4_en line1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap4_pa N8 tap4_en_b tap4_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap4_pb tap4_pmid tap4_en_b line1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* group 2 inputs
xtap5_na N9 tap5_en tap5_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap5_nb tap5_nmid tap5_en line2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap5_pa N9 tap5_en_b tap5_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap5_pb tap5_pmid tap5_en_b line2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap6_na N10 tap6_en tap6_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap6_nb tap6_nmid tap6_en line2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap6_pa N10 tap6_en_b tap6_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap6_pb tap6_pmid tap6_en_b line2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap7_na N11 tap7_en tap7_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap7_nb tap7_nmid tap7_en line2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap7_pa N11 tap7_en_b tap7_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap7_pb tap7_pmid tap7_en_b line2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap8_na N12 tap8_en tap8_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap8_nb tap8_nmid tap8_en line2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap8_pa N12 tap8_en_b tap8_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap8_pb tap8_pmid tap8_en_b line2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* group 3 inputs
xtap9_na N13 tap9_en tap9_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap9_nb tap9_nmid tap9_en line3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap9_pa N13 tap9_en_b tap9_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap9_pb tap9_pmid tap9_en_b line3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap10_na N14 tap10_en tap10_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap10_nb tap10_nmid tap10_en line3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap10_pa N14 tap10_en_b tap10_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap10_pb tap10_pmid tap10_en_b line3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap11_na N15 tap11_en tap11_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap11_nb tap11_nmid tap11_en line3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap11_pa N15 tap11_en_b tap11_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap11_pb tap11_pmid tap11_en_b line3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap12_na N16 tap12_en tap12_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap12_nb tap12_nmid tap12_en line3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap12_pa N16 tap12_en_b tap12_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap12_pb tap12_pmid tap12_en_b line3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* group 4 inputs
xtap13_na N17 tap13_en tap13_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap13_nb tap13_nmid tap13_en line4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap13_pa N17 tap13_en_b tap13_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap13_pb tap13_pmid tap13_en_b line4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap14_na N18 tap14_en tap14_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap14_nb tap14_nmid tap14_en line4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap14_pa N18 tap14_en_b tap14_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap14_pb tap14_pmid tap14_en_b line4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap15_na N19 tap15_en tap15_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap15_nb tap15_nmid tap15_en line4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap15_pa N19 tap15_en_b tap15_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap15_pb tap15_pmid tap15_en_b line4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap16_na N20 tap16_en tap16_nmid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap16_nb tap16_nmid tap16_en line4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xtap16_pa N20 tap16_en_b tap16_pmid VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xtap16_pb tap16_pmid tap16_en_b line4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* group switches
xline1_n MUXOUT group1 line1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ wider only loads the tap inputs
xline1_p MUXOUT group1_b line1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos for hole mobility
xline2_n MUXOUT group2 line2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xline2_p MUXOUT group2_b line2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xline3_n MUXOUT group3 line3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xline3_p MUXOUT group3_b line3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xline4_n MUXOUT group4 line4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xline4_p MUXOUT group4_b line4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* chain node stubs
cn1 N1 VSS 0.5f $ short stub
cn2 N2 VSS 0.5f
cn3 N3 VSS 0.5f
cn4 N4 VSS 0.5f
cn5 N5 VSS 0.5f
cn6 N6 VSS 0.5f
cn7 N7 VSS 0.5f
cn8 N8 VSS 0.5f
cn9 N9 VSS 0.5f
cn10 N10 VSS 0.5f
cn11 N11 VSS 0.5f
cn12 N12 VSS 0.5f
cn13 N13 VSS 0.5f
cn14 N14 VSS 0.5f
cn15 N15 VSS 0.5f
cn16 N16 VSS 0.5f
cn17 N17 VSS 0.5f
cn18 N18 VSS 0.5f
cn19 N19 VSS 0.5f
cn20 N20 VSS 0.5f

* select wiring
csel0 SEL0 VSS 1f $ input route to the decode
csel1 SEL1 VSS 1f
csel2 SEL2 VSS 1f
csel3 SEL3 VSS 1f
csel0_b sel0_b VSS 0.5f $ local
csel1_b sel1_b VSS 0.5f
csel2_b sel2_b VSS 0.5f
csel3_b sel3_b VSS 0.5f
cslot1 slot1 VSS 2f $ runs past all four groups
cslot2 slot2 VSS 2f
cslot3 slot3 VSS 2f
cslot4 slot4 VSS 2f
cgroup1 group1 VSS 1f $ four enables and one switch
cgroup2 group2 VSS 1f
cgroup3 group3 VSS 1f
cgroup4 group4 VSS 1f
cgroup1_b group1_b VSS 0.5f
cgroup2_b group2_b VSS 0.5f
cgroup3_b group3_b VSS 0.5f
cgroup4_b group4_b VSS 0.5f
ctap1_en tap1_en VSS 0.5f
ctap1_en_b tap1_en_b VSS 0.5f
ctap2_en tap2_en VSS 0.5f
ctap2_en_b tap2_en_b VSS 0.5f
ctap3_en tap3_en VSS 0.5f
ctap3_en_b tap3_en_b VSS 0.5f
ctap4_en tap4_en VSS 0.5f
ctap4_en_b tap4_en_b VSS 0.5f
ctap5_en tap5_en VSS 0.5f
ctap5_en_b tap5_en_b VSS 0.5f
ctap6_en tap6_en VSS 0.5f
ctap6_en_b tap6_en_b VSS 0.5f
ctap7_en tap7_en VSS 0.5f
ctap7_en_b tap7_en_b VSS 0.5f
ctap8_en tap8_en VSS 0.5f
ctap8_en_b tap8_en_b VSS 0.5f
ctap9_en tap9_en VSS 0.5f
ctap9_en_b tap9_en_b VSS 0.5f
ctap10_en tap10_en VSS 0.5f
ctap10_en_b tap10_en_b VSS 0.5f
ctap11_en tap11_en VSS 0.5f
ctap11_en_b tap11_en_b VSS 0.5f
ctap12_en tap12_en VSS 0.5f
ctap12_en_b tap12_en_b VSS 0.5f
ctap13_en tap13_en VSS 0.5f
ctap13_en_b tap13_en_b VSS 0.5f
ctap14_en tap14_en VSS 0.5f
ctap14_en_b tap14_en_b VSS 0.5f
ctap15_en tap15_en VSS 0.5f
ctap15_en_b tap15_en_b VSS 0.5f
ctap16_en tap16_en VSS 0.5f
ctap16_en_b tap16_en_b VSS 0.5f

* stack midpoints
cdummy1_nmid dummy1_nmid VSS 0.1f $ shared diffusion only
cdummy1_pmid dummy1_pmid VSS 0.1f
cdummy2_nmid dummy2_nmid VSS 0.1f
cdummy2_pmid dummy2_pmid VSS 0.1f
cdummy3_nmid dummy3_nmid VSS 0.1f
cdummy3_pmid dummy3_pmid VSS 0.1f
cdummy4_nmid dummy4_nmid VSS 0.1f
cdummy4_pmid dummy4_pmid VSS 0.1f
ctap1_nmid tap1_nmid VSS 0.1f
ctap1_pmid tap1_pmid VSS 0.1f
ctap2_nmid tap2_nmid VSS 0.1f
ctap2_pmid tap2_pmid VSS 0.1f
ctap3_nmid tap3_nmid VSS 0.1f
ctap3_pmid tap3_pmid VSS 0.1f
ctap4_nmid tap4_nmid VSS 0.1f
ctap4_pmid tap4_pmid VSS 0.1f
ctap5_nmid tap5_nmid VSS 0.1f
ctap5_pmid tap5_pmid VSS 0.1f
ctap6_nmid tap6_nmid VSS 0.1f
ctap6_pmid tap6_pmid VSS 0.1f
ctap7_nmid tap7_nmid VSS 0.1f
ctap7_pmid tap7_pmid VSS 0.1f
ctap8_nmid tap8_nmid VSS 0.1f
ctap8_pmid tap8_pmid VSS 0.1f
ctap9_nmid tap9_nmid VSS 0.1f
ctap9_pmid tap9_pmid VSS 0.1f
ctap10_nmid tap10_nmid VSS 0.1f
ctap10_pmid tap10_pmid VSS 0.1f
ctap11_nmid tap11_nmid VSS 0.1f
ctap11_pmid tap11_pmid VSS 0.1f
ctap12_nmid tap12_nmid VSS 0.1f
ctap12_pmid tap12_pmid VSS 0.1f
ctap13_nmid tap13_nmid VSS 0.1f
ctap13_pmid tap13_pmid VSS 0.1f
ctap14_nmid tap14_nmid VSS 0.1f
ctap14_pmid tap14_pmid VSS 0.1f
ctap15_nmid tap15_nmid VSS 0.1f
ctap15_pmid tap15_pmid VSS 0.1f
ctap16_nmid tap16_nmid VSS 0.1f
ctap16_pmid tap16_pmid VSS 0.1f

* group lines and output
cline1 line1 VSS 3f $ spans four taps
cline2 line2 VSS 3f
cline3 line3 VSS 3f
cline4 line4 VSS 3f
cdummy_line dummy_line VSS 3f $ same as a group line
cmuxout MUXOUT VSS 2f $ four switches to the trigger
.ends
