v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -400 -560 0 0 0.3 0.3 {}
T {mixer.sch   single-balanced mixer with degenerated Q4} -400 -530 0 0 0.3 0.3 {}
T {==================================================} -400 -500 0 0 0.3 0.3 {}
T {-- Transconductor and replica --} 0 -160 0 0 0.3 0.3 {}
T {-- Switching pair and LO --} 1600 140 0 0 0.3 0.3 {}
T {-- IF damping --} 0 1040 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p900 lab=VREG}
C {iopin.sym} -400 -180 0 0 {name=p901 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p902 lab=RF}
C {iopin.sym} -400 -140 0 0 {name=p903 lab=LO_IN}
C {iopin.sym} -400 -120 0 0 {name=p904 lab=IF_P}
C {iopin.sym} -400 -100 0 0 {name=p905 lab=IF_N}
C {iopin.sym} -400 -80 0 0 {name=p906 lab=I_MIX}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=e4a}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Q4 slice, 1 mA at 100 uA per emitter like Q4r} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=RF}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=e4b}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Q4 slice, 1 mA} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=RF}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=e4c}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Q4 slice, 1 mA} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R_E4Sa w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=e4a}
C {lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=m4a}
T {R_E4 rsil share, tracks 1/gm4} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R_E4Pa w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l15 sig_type=std_logic lab=m4a}
C {lab_pin.sym} 1600 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {R_E4 rppd share, sets the gain slope} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=R_E4Sb w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l17 sig_type=std_logic lab=e4b}
C {lab_pin.sym} 2000 30 0 1 {name=l18 sig_type=std_logic lab=m4b}
T {R_E4 rsil share} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R_E4Pb w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l19 sig_type=std_logic lab=m4b}
C {lab_pin.sym} 0 330 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {R_E4 rppd share} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=R_E4Sc w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l21 sig_type=std_logic lab=e4c}
C {lab_pin.sym} 400 330 0 1 {name=l22 sig_type=std_logic lab=m4c}
T {R_E4 rsil share} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R_E4Pc w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l23 sig_type=std_logic lab=m4c}
C {lab_pin.sym} 800 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {R_E4 rppd share} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q4r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 1 {name=l25 sig_type=std_logic lab=I_MIX}
C {lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=base_r}
C {lab_pin.sym} 1220 330 0 1 {name=l27 sig_type=std_logic lab=er}
C {lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {replica, 1/30 of Q4 at I_MIX} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 300 0 0 {name=R_ERs w=1e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l29 sig_type=std_logic lab=er}
C {lab_pin.sym} 1600 330 0 1 {name=l30 sig_type=std_logic lab=mr}
T {10 x slice R_E4Sa, w/10 scales contacts too} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R_ERp w=1e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l31 sig_type=std_logic lab=mr}
C {lab_pin.sym} 2000 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {10 x slice R_E4Pa} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R_BR w=0.5e-6 l=128e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 sig_type=std_logic lab=I_MIX}
C {lab_pin.sym} 0 630 0 1 {name=l34 sig_type=std_logic lab=base_r}
T {30 x R_B4, cancels Q4 base current drop} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R_B4 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l35 sig_type=std_logic lab=I_MIX}
C {lab_pin.sym} 400 630 0 1 {name=l36 sig_type=std_logic lab=RF}
T {2.2 kOhm, high against the LNA output} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=IF_P}
C {lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=b5}
C {lab_pin.sym} 820 630 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {switch, up to 3 mA near peak fT} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 570 0 1 {name=l41 sig_type=std_logic lab=IF_N}
C {lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1220 630 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {switch, mirror of Q5} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R_LO w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=l45 sig_type=std_logic lab=LO_IN}
C {lab_pin.sym} 1600 630 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {50 Ohm LO termination} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C_LO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l47 sig_type=std_logic lab=LO_IN}
C {lab_pin.sym} 2000 630 0 1 {name=l48 sig_type=std_logic lab=b5}
T {1.35 pF, small against Q5 input} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R_VBT w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l49 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 0 930 0 1 {name=l50 sig_type=std_logic lab=vb_lo}
T {VB_LO divider top, 1.1 kOhm} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R_VBB w=1e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l51 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 400 930 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {VB_LO = 1.36 V with base currents} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C_VB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l53 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 800 930 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {0.6 pF, quiet divider tap} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R_B5 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l55 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1200 930 0 1 {name=l56 sig_type=std_logic lab=b5}
T {2.2 kOhm, keeps LO off the tap} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R_B6 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l57 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1600 930 0 1 {name=l58 sig_type=std_logic lab=b6}
T {2.2 kOhm, equal to R_B5} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C_B6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l59 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2000 930 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {2.4 pF, Q6 base at AC ground} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R_CMP w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l200 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 2000 1230 0 1 {name=l201 sig_type=std_logic lab=IF_P}
T {2 kOhm: damps the common mode of the IF chokes} 2040 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R_CMN w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 1 {name=l202 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 2400 1230 0 1 {name=l203 sig_type=std_logic lab=IF_N}
T {2 kOhm: equal to R_CMP} 2440 1130 0 0 0.2 0.2 {}
