.subckt gyre_ladder IN OUT SEL3 SEL2 SEL1 SEL0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE IREF VDD VSS
xbias IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE VCTRLP VCTRLN VDD VSS bias_dac
xchain IN N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 VCTRLP VCTRLN VDD VSS chain
xmux N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 SEL3 SEL2 SEL1 SEL0 MUXOUT VDD VSS tap_mux
xout MUXOUT OUT VCTRLP VCTRLN VDD VSS out_schmitt

* bias lines run the length of the chain
cwvp VCTRLP VSS 30f
cwvn VCTRLN VSS 30f
.ends gyre_ladder
