v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -340 0 0 0.4 0.4 {}
T {lna.sch  PTAT-biased LNA and TIA} -400 -300 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
T {Input stage} -400 -160 0 0 0.3 0.3 {}
T {----------------------------------------} -400 -130 0 0 0.3 0.3 {}
T {Replica bias} -400 240 0 0 0.3 0.3 {}
T {----------------------------------------} -400 270 0 0 0.3 0.3 {}
T {Transimpedance stage} -400 640 0 0 0.3 0.3 {}
T {----------------------------------------} -400 670 0 0 0.3 0.3 {}
T {Q3 bias} -400 1040 0 0 0.3 0.3 {}
T {----------------------------------------} -400 1070 0 0 0.3 0.3 {}
T {half of Q1a, Nx=5: 0.75 mA at low density} 40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a_1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=TIA_IN}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=RF_IN}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=RF_E}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {second half, so area mismatch averages} 440 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1a_2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 420 -30 0 1 {name=p5 sig_type=std_logic lab=TIA_IN}
C {lab_pin.sym} 380 0 0 0 {name=p6 sig_type=std_logic lab=RF_IN}
C {lab_pin.sym} 420 30 0 1 {name=p7 sig_type=std_logic lab=RF_E}
C {lab_pin.sym} 420 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {0.65 pF: gm1 Le/C from 30 ohm slow-hot to 59 ohm fast-cold} 840 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C_BE model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p9 sig_type=std_logic lab=RF_IN}
C {lab_pin.sym} 800 30 0 1 {name=p10 sig_type=std_logic lab=RF_E}
T {0.1 pF: centres the L_b resonance} 1240 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C_B model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p11 sig_type=std_logic lab=RF_IN}
C {lab_pin.sym} 1200 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {100 ohm across the bond wire keeps pad-plane resistance positive} 1640 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R_DAMP w=2e-6 l=28.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=p13 sig_type=std_logic lab=RF_E}
C {lab_pin.sym} 1600 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {replica half, 50 uA} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1b_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=p15 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} -20 400 0 0 {name=p16 sig_type=std_logic lab=REPLICA_BASE}
C {lab_pin.sym} 20 430 0 1 {name=p17 sig_type=std_logic lab=REPLICA_EMITTER}
C {lab_pin.sym} 20 400 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {replica half, 50 uA} 440 320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q1b_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 1 {name=p19 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 380 400 0 0 {name=p20 sig_type=std_logic lab=REPLICA_BASE}
C {lab_pin.sym} 420 430 0 1 {name=p21 sig_type=std_logic lab=REPLICA_EMITTER}
C {lab_pin.sym} 420 400 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {343 ohm: VT ln3 for 150 vs 50 uA per emitter} 840 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 800 400 0 0 {name=R_E1B w=2e-6 l=96e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=p23 sig_type=std_logic lab=REPLICA_EMITTER}
C {lab_pin.sym} 800 430 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {15 x R_B1: cancels the Q1a base current drop} 1240 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R_B1B w=0.5e-6 l=231e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=p25 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 1200 430 0 1 {name=p26 sig_type=std_logic lab=REPLICA_BASE}
T {8 kohm: bias feed, adds under 0.1 dB of noise} 1640 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R_B1 w=0.5e-6 l=15.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=p27 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 1600 430 0 1 {name=p28 sig_type=std_logic lab=RF_IN}
T {1.4 pF: shunts replica noise away from the base} 2040 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=C_REPLICA model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=p29 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 2000 430 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {378 ohm: carries Q1a current at 27 C} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=R_L1 w=2e-6 l=107.8e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=p31 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 0 830 0 1 {name=p32 sig_type=std_logic lab=TIA_IN}
T {Nx=8: 2.8 mA, far below ikf} 440 720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 770 0 1 {name=p33 sig_type=std_logic lab=TIA_OUT}
C {lab_pin.sym} 380 800 0 0 {name=p34 sig_type=std_logic lab=TIA_IN}
C {lab_pin.sym} 420 830 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {69 ohm: loaded Z_T near 45 ohm} 840 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 800 800 0 0 {name=R_F w=8e-6 l=77.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 1 {name=p37 sig_type=std_logic lab=TIA_OUT}
C {lab_pin.sym} 800 830 0 1 {name=p38 sig_type=std_logic lab=TIA_IN}
T {3 pF: 34 ohm at 1575 MHz into the mixer base} 1240 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C_OUT model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=p39 sig_type=std_logic lab=TIA_OUT}
C {lab_pin.sym} 1200 830 0 1 {name=p40 sig_type=std_logic lab=OUT}
T {Nx=4 diode sinks I_LNA2} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1170 0 1 {name=p41 sig_type=std_logic lab=I_LNA2}
C {lab_pin.sym} -20 1200 0 0 {name=p42 sig_type=std_logic lab=I_LNA2}
C {lab_pin.sym} 20 1230 0 1 {name=p43 sig_type=std_logic lab=MIRROR_EMITTER_B}
C {lab_pin.sym} 20 1200 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {Nx=1: 25 uA into the PMOS mirror} 440 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 1 {name=p45 sig_type=std_logic lab=MIRROR_GATE}
C {lab_pin.sym} 380 1200 0 0 {name=p46 sig_type=std_logic lab=I_LNA2}
C {lab_pin.sym} 420 1230 0 1 {name=p47 sig_type=std_logic lab=MIRROR_EMITTER_C}
C {lab_pin.sym} 420 1200 0 1 {name=p48 sig_type=std_logic lab=VSS}
T {lv diode at 25 uA, because hv PMOS needs over 1.2 V VSG} 840 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p49 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 780 1200 0 0 {name=p50 sig_type=std_logic lab=MIRROR_GATE}
C {lab_pin.sym} 820 1230 0 1 {name=p51 sig_type=std_logic lab=MIRROR_GATE}
C {lab_pin.sym} 820 1200 0 1 {name=p52 sig_type=std_logic lab=VREG}
T {115 times M1: 2.8 mA PTAT into Q3, 23 fingers of 8.08 um, widened 7.7 % for M1's narrow finger} 1240 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M2 l=0.5u w=185.84u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p53 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1180 1200 0 0 {name=p54 sig_type=std_logic lab=MIRROR_GATE}
C {lab_pin.sym} 1220 1230 0 1 {name=p55 sig_type=std_logic lab=TIA_OUT}
C {lab_pin.sym} 1220 1200 0 1 {name=p56 sig_type=std_logic lab=VREG}
T {2.4 pF: filters mirror noise before M2} 1640 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C_GATE model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=p57 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1600 1230 0 1 {name=p58 sig_type=std_logic lab=MIRROR_GATE}
T {1.06 kohm: 100 mV swamps npn area mismatch} 2040 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R_E3B w=1e-6 l=3.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=p59 sig_type=std_logic lab=MIRROR_EMITTER_B}
C {lab_pin.sym} 2000 1230 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {4 x R_E3B for the 4:1 split} 2440 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R_E3C w=1e-6 l=16.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 1 {name=p61 sig_type=std_logic lab=MIRROR_EMITTER_C}
C {lab_pin.sym} 2400 1230 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p100 lab=VREG}
C {iopin.sym} -400 -180 0 0 {name=p101 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p102 lab=RF_IN}
C {iopin.sym} -400 -140 0 0 {name=p103 lab=RF_E}
C {ipin.sym} -400 -120 0 0 {name=p104 lab=I_LNA1}
C {ipin.sym} -400 -100 0 0 {name=p105 lab=I_LNA2}
C {opin.sym} -400 -80 0 0 {name=p106 lab=OUT}
