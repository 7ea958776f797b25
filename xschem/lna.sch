v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -1120 0 0 0.4 0.4 {}
T {lna.sch  PTAT-biased LNA and TIA} 0 -1080 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 -1040 0 0 0.4 0.4 {}
T {Input stage} 0 -320 0 0 0.3 0.3 {}
T {----------------------------------------} 0 -290 0 0 0.3 0.3 {}
T {Replica bias} 0 380 0 0 0.3 0.3 {}
T {----------------------------------------} 0 410 0 0 0.3 0.3 {}
T {Transimpedance stage} 1900 -440 0 0 0.3 0.3 {}
T {----------------------------------------} 1900 -410 0 0 0.3 0.3 {}
T {Q3 bias} 1000 -960 0 0 0.3 0.3 {}
T {----------------------------------------} 1000 -930 0 0 0.3 0.3 {}
T {three of Q1a's six units, Nx=2: twelve emitters keep r_b low} 810 -12 0 0 0.15 0.15 {}
T {other three units: each is its own area draw} 1210 -12 0 0 0.15 0.15 {}
T {0.65 pF: gm1 Le/C from 30 ohm slow-hot to 59 ohm fast-cold} 600 200 0 0 0.15 0.15 {}
T {65 fF: centres the L_b resonance} 270 -60 0 1 0.15 0.15 {}
T {100 ohm across the bond wire keeps pad-plane resistance positive} 1270 170 0 0 0.15 0.15 {}
T {8 kohm: bias feed, adds under 0.1 dB of noise} 390 140 0 1 0.15 0.15 {}
T {1.4 pF: shunts replica noise away from the base} 220 570 0 1 0.15 0.15 {}
T {15 x R_B1: cancels the Q1a base current drop} 920 650 0 0 0.15 0.15 {}
T {two replica units, 33 uA each} 570 690 0 1 0.15 0.15 {}
T {third replica unit, its own area draw} 1410 688 0 0 0.15 0.15 {}
T {400 ohm: VT ln 3.75 for 125 vs 33 uA per emitter, with its joints} 1550 810 0 0 0.15 0.15 {}
T {Nx=8: 2.8 mA, far below ikf} 1700 60 0 0 0.15 0.15 {}
T {378 ohm with its joints: carries Q1a current at 27 C} 1500 -145 0 0 0.15 0.15 {}
T {70 ohm with its joints: loaded Z_T near 45 ohm, the longest its row takes} 1850 -300 0 0 0.15 0.15 {}
T {3 pF: 34 ohm at 1575 MHz into the mixer base} 2000 10 0 0 0.15 0.15 {}
T {lv diode at 25 uA, because hv PMOS needs over 1.2 V VSG} 1220 -640 0 1 0.15 0.15 {}
T {115 times M1: 2.8 mA PTAT into Q3, 23 fingers of 8.08 um, widened 7.7 % for M1's narrow finger} 1900 -600 0 0 0.15 0.15 {}
T {2.4 pF: filters mirror noise before M2} 1560 -760 0 0 0.15 0.15 {}
T {Nx=1: 25 uA into the PMOS mirror} 1410 -392 0 0 0.15 0.15 {}
T {Nx=4 diode sinks I_LNA2} 960 -500 0 1 0.15 0.15 {}
T {4 x R_E3B for the 4:1 split} 1160 -130 0 0 0.15 0.15 {}
T {1.06 kohm: 100 mV swamps npn area mismatch} 1030 -230 0 1 0.15 0.15 {}
C {iopin.sym} 100 -820 0 1 {name=p100 lab=VREG}
C {iopin.sym} 100 1000 0 1 {name=p101 lab=VSS}
C {iopin.sym} 100 0 0 1 {name=p102 lab=RF_IN}
C {iopin.sym} 970 320 1 0 {name=p103 lab=RF_E}
C {ipin.sym} 100 500 0 0 {name=p104 lab=I_LNA1}
C {ipin.sym} 100 -460 0 0 {name=p105 lab=I_LNA2}
C {opin.sym} 2120 -20 0 0 {name=p106 lab=OUT}
C {lab_pin.sym} 200 1000 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q1a_1[2:0] model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q1a_2[2:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1250 -80 0 0 {name=l4 sig_type=std_logic lab=TIA_IN}
C {lab_wire.sym} 970 250 0 0 {name=l5 sig_type=std_logic lab=RF_E}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=C_BE model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 30 0 0 {name=C_B model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 60 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1120 200 0 0 {name=R_DAMP w=2e-6 l=28.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 230 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 420 90 2 1 {name=R_B1 w=0.5e-6 l=15.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 330 500 0 0 {name=l8 sig_type=std_logic lab=I_LNA1}
C {sg13g2_pr/cap_cmim.sym} 250 530 0 0 {name=C_REPLICA model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 560 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R_B1B w=0.5e-6 l=231e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 700 700 0 1 {name=Q1b_1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 700 0 0 {name=Q1b_2[0:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 700 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 700 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1060 700 0 0 {name=l12 sig_type=std_logic lab=REPLICA_BASE}
C {sg13g2_pr/rsil.sym} 1400 840 0 0 {name=R_E1B w=2e-6 l=112.25e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 780 0 0 {name=l14 sig_type=std_logic lab=REPLICA_EMITTER}
C {sg13g2_pr/npn13G2.sym} 1800 -80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1820 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -50 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1480 -200 0 0 {name=R_L1 w=2e-6 l=107.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -300 0 1 {name=l17 sig_type=std_logic lab=VREG}
C {sg13g2_pr/rsil.sym} 1620 -250 0 0 {name=R_F w=8e-6 l=77.75e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1980 -100 0 0 {name=C_OUT model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -560 0 1 {name=M1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -560 0 0 {name=M2 l=0.5u w=185.84u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -560 0 0 {name=l18 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1820 -560 0 1 {name=l19 sig_type=std_logic lab=VREG}
C {lab_wire.sym} 1720 -560 0 0 {name=l20 sig_type=std_logic lab=MIRROR_GATE}
C {sg13g2_pr/cap_cmim.sym} 1660 -680 0 0 {name=C_GATE model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1820 -200 0 0 {name=l21 sig_type=std_logic lab=TIA_OUT}
C {sg13g2_pr/npn13G2.sym} 1300 -380 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 -380 0 1 {name=Q3b model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 -380 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -380 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 -460 0 0 {name=l24 sig_type=std_logic lab=I_LNA2}
C {sg13g2_pr/rppd.sym} 1320 -250 0 0 {name=R_E3C w=1e-6 l=16.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1060 -250 0 0 {name=R_E3B w=1e-6 l=3.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -220 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -220 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -315 0 0 {name=l27 sig_type=std_logic lab=MIRROR_EMITTER_C}
C {lab_pin.sym} 1060 -315 0 0 {name=l28 sig_type=std_logic lab=MIRROR_EMITTER_B}
N 100 1000 200 1000 {}
N 100 0 300 0 {}
N 300 0 420 0 {}
N 420 0 560 0 {}
N 560 0 640 0 {}
N 640 0 680 0 {}
N 640 -140 640 0 {}
N 640 -140 1040 -140 {}
N 1040 -140 1040 0 {}
N 1040 0 1080 0 {}
N 720 -80 720 -30 {}
N 720 -80 1120 -80 {}
N 1120 -80 1480 -80 {}
N 1480 -80 1620 -80 {}
N 1620 -80 1780 -80 {}
N 1120 -80 1120 -30 {}
N 720 30 720 80 {}
N 720 80 970 80 {}
N 970 80 1120 80 {}
N 1120 30 1120 80 {}
N 970 80 970 180 {}
N 970 180 970 320 {}
N 560 0 560 90 {}
N 560 150 560 180 {}
N 560 180 970 180 {}
N 1120 80 1120 170 {}
N 420 0 420 60 {}
N 420 120 420 500 {}
N 100 500 250 500 {}
N 250 500 420 500 {}
N 420 500 680 500 {}
N 680 500 900 500 {}
N 900 500 1320 500 {}
N 900 500 900 570 {}
N 900 630 900 700 {}
N 720 700 900 700 {}
N 900 700 1280 700 {}
N 680 500 680 670 {}
N 1320 500 1320 670 {}
N 680 730 680 780 {}
N 680 780 1320 780 {}
N 1320 780 1400 780 {}
N 1320 730 1320 780 {}
N 1400 780 1400 810 {}
N 1480 -300 1480 -230 {}
N 1480 -170 1480 -80 {}
N 1620 -320 1620 -280 {}
N 1620 -320 1820 -320 {}
N 1620 -220 1620 -80 {}
N 1820 -160 1980 -160 {}
N 1980 -160 1980 -130 {}
N 1980 -70 1980 -20 {}
N 1980 -20 2120 -20 {}
N 100 -820 1320 -820 {}
N 1320 -820 1660 -820 {}
N 1660 -820 1820 -820 {}
N 1320 -820 1320 -590 {}
N 1820 -820 1820 -590 {}
N 1360 -560 1440 -560 {}
N 1440 -560 1660 -560 {}
N 1660 -560 1780 -560 {}
N 1320 -530 1320 -500 {}
N 1320 -500 1440 -500 {}
N 1440 -560 1440 -500 {}
N 1660 -820 1660 -710 {}
N 1660 -650 1660 -560 {}
N 1820 -530 1820 -320 {}
N 1820 -320 1820 -160 {}
N 1820 -160 1820 -110 {}
N 1320 -500 1320 -410 {}
N 1100 -380 1170 -380 {}
N 1170 -380 1280 -380 {}
N 1060 -460 1060 -410 {}
N 1060 -460 1170 -460 {}
N 1170 -460 1170 -380 {}
N 100 -460 1060 -460 {}
N 1320 -350 1320 -280 {}
N 1060 -350 1060 -280 {}
