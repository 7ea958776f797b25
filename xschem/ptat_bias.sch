v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ptat_bias.sch  PTAT bias with trim, enable and BIAS_OK
----------------------------------------------------------------} -600 -700 0 0 0.3 0.3 {}
T {4 units of Nx=2: the 1 of the 8:1 area ratio} -80 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {4 units of Nx=4: a quarter of the 64 emitters} 320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2a[3:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VR}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 units of Nx=4: a quarter of the 64 emitters} 720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2b[3:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {4 units of Nx=4: a quarter of the 64 emitters} 1120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2c[3:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {4 units of Nx=4: a quarter of the 64 emitters} 1520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q2d[3:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {76 % of the conductance at code 100} 1920 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=R_PTAT w=0.5e-6 l=259.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2000 30 0 1 {name=l22 sig_type=std_logic lab=VE}
T {1 x 6 % of I_PTAT} -80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R_TRIM0 w=0.5e-6 l=3279e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=VR}
C {lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=T0}
T {W scales with leg, Ron under 4 %} 320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M_TRIM0 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 sig_type=std_logic lab=T0}
C {lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 420 430 0 1 {name=l27 sig_type=std_logic lab=VE}
C {lab_pin.sym} 420 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {2 x 6 % of I_PTAT} 720 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 400 0 0 {name=R_TRIM1 w=0.5e-6 l=1639.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l29 sig_type=std_logic lab=VR}
C {lab_pin.sym} 800 430 0 1 {name=l30 sig_type=std_logic lab=T1}
T {W scales with leg, Ron under 4 %} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M_TRIM1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l31 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1180 400 0 0 {name=l32 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1220 430 0 1 {name=l33 sig_type=std_logic lab=VE}
C {lab_pin.sym} 1220 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {4 x 6 % of I_PTAT} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 400 0 0 {name=R_TRIM2 w=0.5e-6 l=819e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l35 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1600 430 0 1 {name=l36 sig_type=std_logic lab=T2}
T {W scales with leg, Ron under 4 %} 1920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M_TRIM2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1980 400 0 0 {name=l38 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2020 430 0 1 {name=l39 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2020 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {in R_PTAT only: Q1 keeps VCN low at turn-off, 40 Ohm} -80 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M_EN l=0.45u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l41 sig_type=std_logic lab=VE}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {short and wide: VCN low enough for 2.4 V} 320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MN_A l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 380 800 0 0 {name=l46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 830 0 1 {name=l47 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 800 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2x wider: holds Q2 collector above VB} 720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MN_B l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 sig_type=std_logic lab=YB}
C {lab_pin.sym} 780 800 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 830 0 1 {name=l51 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {gate at VBAT: guards MN_B in standby} 1120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MN_PB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l53 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1180 800 0 0 {name=l54 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1220 830 0 1 {name=l55 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1220 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {long L for mirror accuracy} 1520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MP_A l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l57 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 800 0 0 {name=l58 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1620 830 0 1 {name=l59 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1620 800 0 1 {name=l60 sig_type=std_logic lab=VBAT}
T {VBAT-referred cascode} 1920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MC1_A l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l61 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1980 800 0 0 {name=l62 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 2020 830 0 1 {name=l63 sig_type=std_logic lab=ZA}
C {lab_pin.sym} 2020 800 0 1 {name=l64 sig_type=std_logic lab=VBAT}
T {VSS-referred guard cascode} -80 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MC2_A l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=ZA}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VBAT}
T {reference, matches MP_A} 320 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP_B l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VBAT}
T {low-voltage cascode diode} 720 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MC1_B l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=VBAT}
T {Nx=8: copies I_PTAT for VCPB} 1120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {matches MN_B} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN_X l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l81 sig_type=std_logic lab=YX}
C {lab_pin.sym} 1580 1200 0 0 {name=l82 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1620 1230 0 1 {name=l83 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1620 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {guards MN_X in standby} 1920 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MN_PX l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l85 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 1980 1200 0 0 {name=l86 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2020 1230 0 1 {name=l87 sig_type=std_logic lab=YX}
C {lab_pin.sym} 2020 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {W/4: 0.3 V across the mains} -80 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MP_X l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l89 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} -20 1600 0 0 {name=l90 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 20 1630 0 1 {name=l91 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 20 1600 0 1 {name=l92 sig_type=std_logic lab=VBAT}
T {weak pull-up from EN} 320 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MP_SU l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l93 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 1600 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1630 0 1 {name=l95 sig_type=std_logic lab=SU}
C {lab_pin.sym} 420 1600 0 1 {name=l96 sig_type=std_logic lab=EN}
T {releases SU near half current} 720 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MN_SS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l97 sig_type=std_logic lab=SU}
C {lab_pin.sym} 780 1600 0 0 {name=l98 sig_type=std_logic lab=VS}
C {lab_pin.sym} 820 1630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {kick on the reference diode} 1120 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MN_K1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l101 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1180 1600 0 0 {name=l102 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1220 1630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {kick on the cascode bias} 1520 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MN_K2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l105 sig_type=std_logic lab=YX}
C {lab_pin.sym} 1580 1600 0 0 {name=l106 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1620 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {m=5: 5 x I_PTAT} 1920 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=MP_LNA1 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l109 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1980 1600 0 0 {name=l110 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2020 1630 0 1 {name=l111 sig_type=std_logic lab=X_LNA1}
C {lab_pin.sym} 2020 1600 0 1 {name=l112 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} -80 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MC1_LNA1 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l113 sig_type=std_logic lab=X_LNA1}
C {lab_pin.sym} -20 2000 0 0 {name=l114 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 20 2030 0 1 {name=l115 sig_type=std_logic lab=Z_LNA1}
C {lab_pin.sym} 20 2000 0 1 {name=l116 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} 320 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MC2_LNA1 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l117 sig_type=std_logic lab=Z_LNA1}
C {lab_pin.sym} 380 2000 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2030 0 1 {name=l119 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 420 2000 0 1 {name=l120 sig_type=std_logic lab=VBAT}
T {m=5: 5 x I_PTAT} 720 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MP_LNA2 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l121 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 780 2000 0 0 {name=l122 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 820 2030 0 1 {name=l123 sig_type=std_logic lab=X_LNA2}
C {lab_pin.sym} 820 2000 0 1 {name=l124 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} 1120 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MC1_LNA2 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l125 sig_type=std_logic lab=X_LNA2}
C {lab_pin.sym} 1180 2000 0 0 {name=l126 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 1220 2030 0 1 {name=l127 sig_type=std_logic lab=Z_LNA2}
C {lab_pin.sym} 1220 2000 0 1 {name=l128 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} 1520 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=MC2_LNA2 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l129 sig_type=std_logic lab=Z_LNA2}
C {lab_pin.sym} 1580 2000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2030 0 1 {name=l131 sig_type=std_logic lab=I_LNA2}
C {lab_pin.sym} 1620 2000 0 1 {name=l132 sig_type=std_logic lab=VBAT}
T {m=5: 5 x I_PTAT} 1920 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MP_MIX l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l133 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1980 2000 0 0 {name=l134 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2020 2030 0 1 {name=l135 sig_type=std_logic lab=X_MIX}
C {lab_pin.sym} 2020 2000 0 1 {name=l136 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} -80 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MC1_MIX l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l137 sig_type=std_logic lab=X_MIX}
C {lab_pin.sym} -20 2400 0 0 {name=l138 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 20 2430 0 1 {name=l139 sig_type=std_logic lab=Z_MIX}
C {lab_pin.sym} 20 2400 0 1 {name=l140 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} 320 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MC2_MIX l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l141 sig_type=std_logic lab=Z_MIX}
C {lab_pin.sym} 380 2400 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2430 0 1 {name=l143 sig_type=std_logic lab=I_MIX}
C {lab_pin.sym} 420 2400 0 1 {name=l144 sig_type=std_logic lab=VBAT}
T {m=1: 1 x I_PTAT} 720 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MP_EA l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l145 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 780 2400 0 0 {name=l146 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 820 2430 0 1 {name=l147 sig_type=std_logic lab=X_EA}
C {lab_pin.sym} 820 2400 0 1 {name=l148 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} 1120 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MC1_EA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l149 sig_type=std_logic lab=X_EA}
C {lab_pin.sym} 1180 2400 0 0 {name=l150 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 1220 2430 0 1 {name=l151 sig_type=std_logic lab=Z_EA}
C {lab_pin.sym} 1220 2400 0 1 {name=l152 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} 1520 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MC2_EA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l153 sig_type=std_logic lab=Z_EA}
C {lab_pin.sym} 1580 2400 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2430 0 1 {name=l155 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 1620 2400 0 1 {name=l156 sig_type=std_logic lab=VBAT}
T {m=1: 1 x I_PTAT} 1920 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MP_S l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l157 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1980 2400 0 0 {name=l158 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2020 2430 0 1 {name=l159 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 2020 2400 0 1 {name=l160 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} -80 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MC1_S l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l161 sig_type=std_logic lab=X_S}
C {lab_pin.sym} -20 2800 0 0 {name=l162 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 20 2830 0 1 {name=l163 sig_type=std_logic lab=Z_S}
C {lab_pin.sym} 20 2800 0 1 {name=l164 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} 320 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2800 0 0 {name=MC2_S l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l165 sig_type=std_logic lab=Z_S}
C {lab_pin.sym} 380 2800 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2830 0 1 {name=l167 sig_type=std_logic lab=VS}
C {lab_pin.sym} 420 2800 0 1 {name=l168 sig_type=std_logic lab=VBAT}
T {70 kOhm: 1.4 V at full current} 720 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2800 0 0 {name=R_S w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2770 0 1 {name=l169 sig_type=std_logic lab=VS}
C {lab_pin.sym} 800 2830 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {83 kOhm: 1.65 V high, 0 V in standby} 1120 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=R_BO w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l171 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1200 2830 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {half width: I_PTAT/2} 1520 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2800 0 0 {name=MP_N l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l173 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 2800 0 0 {name=l174 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1620 2830 0 1 {name=l175 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1620 2800 0 1 {name=l176 sig_type=std_logic lab=VBAT}
T {cascode} 1920 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2800 0 0 {name=MC1_N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l177 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1980 2800 0 0 {name=l178 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 2020 2830 0 1 {name=l179 sig_type=std_logic lab=Z_N}
C {lab_pin.sym} 2020 2800 0 1 {name=l180 sig_type=std_logic lab=VBAT}
T {guard cascode} -80 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MC2_N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l181 sig_type=std_logic lab=Z_N}
C {lab_pin.sym} -20 3200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3230 0 1 {name=l183 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 3200 0 1 {name=l184 sig_type=std_logic lab=VBAT}
T {trips near half of I_PTAT} 320 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3200 0 0 {name=MN_T l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l185 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 3200 0 0 {name=l186 sig_type=std_logic lab=VS}
C {lab_pin.sym} 420 3230 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {holds N1 while MN_T is off} 720 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3200 0 0 {name=MN_CL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l189 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 3200 0 0 {name=l190 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 3230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3200 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {m=4: sinks 2 I_PTAT, holds BIAS_OK low} 1120 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3200 0 0 {name=MN_O l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l193 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1180 3200 0 0 {name=l194 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 3230 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3200 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {m=1: 1 x I_PTAT} 1520 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3200 0 0 {name=MP_BO l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l197 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1580 3200 0 0 {name=l198 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1620 3230 0 1 {name=l199 sig_type=std_logic lab=X_BO}
C {lab_pin.sym} 1620 3200 0 1 {name=l200 sig_type=std_logic lab=VBAT}
T {cascode for supply rejection} 1920 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3200 0 0 {name=MC1_BO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 1 {name=l201 sig_type=std_logic lab=X_BO}
C {lab_pin.sym} 1980 3200 0 0 {name=l202 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 2020 3230 0 1 {name=l203 sig_type=std_logic lab=Z_BO}
C {lab_pin.sym} 2020 3200 0 1 {name=l204 sig_type=std_logic lab=VBAT}
T {gate at VSS: splits standby voltage} -80 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MC2_BO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l205 sig_type=std_logic lab=Z_BO}
C {lab_pin.sym} -20 3600 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3630 0 1 {name=l207 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 20 3600 0 1 {name=l208 sig_type=std_logic lab=VBAT}
T {gate line} 320 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3600 0 0 {name=C_WIRE1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 3570 0 1 {name=l209 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 400 3630 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {route to load} 720 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3600 0 0 {name=C_WIRE2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 3570 0 1 {name=l211 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 800 3630 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {route to load} 1120 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=C_WIRE3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 1 {name=l213 sig_type=std_logic lab=I_LNA1}
C {lab_pin.sym} 1200 3630 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {route to load} 1520 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3600 0 0 {name=C_WIRE4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 1 {name=l215 sig_type=std_logic lab=I_LNA2}
C {lab_pin.sym} 1600 3630 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {route to load} 1920 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3600 0 0 {name=C_WIRE5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 1 {name=l217 sig_type=std_logic lab=I_MIX}
C {lab_pin.sym} 2000 3630 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {route to load} -80 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=C_WIRE6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 1 {name=l219 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 0 4030 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {route to load} 320 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4000 0 0 {name=C_WIRE7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 3970 0 1 {name=l221 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 400 4030 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=TRIM2}
C {opin.sym} -600 -280 0 0 {name=p7 lab=I_LNA1}
C {opin.sym} -600 -260 0 0 {name=p8 lab=I_LNA2}
C {opin.sym} -600 -240 0 0 {name=p9 lab=I_MIX}
C {opin.sym} -600 -220 0 0 {name=p10 lab=I_EA}
C {opin.sym} -600 -200 0 0 {name=p11 lab=BIAS_OK}
