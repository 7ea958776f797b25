v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ptat_bias.sch  PTAT bias with trim, enable and BIAS_OK
----------------------------------------------------------------} 0 -1400 0 0 0.3 0.3 {}
T {-- Delta-VBE core and mirror --} 300 -1120 0 0 0.3 0.3 {}
T {-- Trim and enable --} 300 -60 0 0 0.3 0.3 {}
T {-- Cascode bias --} 2200 -1120 0 0 0.3 0.3 {}
T {-- Start-up --} 2900 -1120 0 0 0.3 0.3 {}
T {-- Output mirrors --} 3500 -1120 0 0 0.3 0.3 {}
T {-- BIAS_OK detector --} 5300 -1120 0 0 0.3 0.3 {}
T {m=2: 2:1 current ratio, so Delta VBE = VT ln 8} 490 -910 0 1 0.2 0.2 {}
T {VBAT-referred cascode, m=2 with MP_A} 490 -770 0 1 0.2 0.2 {}
T {VSS-referred guard cascode, m=2 with MP_A} 490 -630 0 1 0.2 0.2 {}
T {reference, one of MP_A's two units} 1090 -912 0 0 0.2 0.2 {}
T {low-voltage cascode diode} 1090 -772 0 0 0.2 0.2 {}
T {gate at VBAT: guards MN_B in standby} 1090 -572 0 0 0.2 0.2 {}
T {gate line} 900 -570 0 0 0.2 0.2 {}
T {short and wide: VCN low enough for 2.4 V} 490 -430 0 1 0.2 0.2 {}
T {2x wider: holds Q2 collector above VB} 1090 -432 0 0 0.2 0.2 {}
T {kick on the reference diode} 1610 -432 0 0 0.2 0.2 {}
T {8 units of Nx=2: the 1 of the 4:1 area ratio} 540 -130 0 1 0.2 0.2 {}
T {8 units of Nx=2: a quarter of the 64 emitters} 980 -90 0 0 0.2 0.2 {}
T {8 units of Nx=2: a quarter of the 64 emitters} 1330 -90 0 0 0.2 0.2 {}
T {8 units of Nx=2: a quarter of the 64 emitters} 1680 -90 0 0 0.2 0.2 {}
T {8 units of Nx=2: a quarter of the 64 emitters} 2030 -90 0 0 0.2 0.2 {}
T {76 % of the conductance at code 100} 970 40 0 1 0.2 0.2 {}
T {1 x 6 % of I_PTAT} 1550 30 0 0 0.2 0.2 {}
T {W scales with leg, Ron under 4 %} 1490 240 0 0 0.2 0.2 {}
T {2 x 6 % of I_PTAT} 1950 30 0 0 0.2 0.2 {}
T {W scales with leg, Ron under 4 %} 1890 240 0 0 0.2 0.2 {}
T {4 x 6 % of I_PTAT} 2350 30 0 0 0.2 0.2 {}
T {W scales with leg, Ron under 4 %} 2290 240 0 0 0.2 0.2 {}
T {in R_PTAT only: Q1 keeps VCN low at turn-off, 40 Ohm} 1090 470 0 0 0.2 0.2 {}
T {W/4: 0.3 V across the mains} 2490 -912 0 0 0.2 0.2 {}
T {guards MN_X in standby} 2490 -572 0 0 0.2 0.2 {}
T {matches MN_B} 2490 -432 0 0 0.2 0.2 {}
T {Nx=8: copies I_PTAT for VCPB} 2490 -212 0 0 0.2 0.2 {}
T {route to load} 2550 -760 0 0 0.2 0.2 {}
T {kick on the cascode bias} 2890 -432 0 0 0.2 0.2 {}
T {weak pull-up from EN} 3190 -772 0 0 0.2 0.2 {}
T {releases SU near half current} 3190 -632 0 0 0.2 0.2 {}
T {m=5: 5 x I_PTAT} 3710 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 3710 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 3710 -632 0 0 0.2 0.2 {}
T {route to load} 3800 -420 0 0 0.2 0.2 {}
T {m=5: 5 x I_PTAT} 4160 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 4160 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 4160 -632 0 0 0.2 0.2 {}
T {route to load} 4250 -420 0 0 0.2 0.2 {}
T {m=5: 5 x I_PTAT} 4610 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 4610 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 4610 -632 0 0 0.2 0.2 {}
T {route to load} 4700 -420 0 0 0.2 0.2 {}
T {m=1: 1 x I_PTAT} 5060 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 5060 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 5060 -632 0 0 0.2 0.2 {}
T {route to load} 5150 -420 0 0 0.2 0.2 {}
T {m=1: 1 x I_PTAT} 5510 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 5510 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 5510 -632 0 0 0.2 0.2 {}
T {70 kOhm: 1.4 V at full current} 5600 -400 0 0 0.2 0.2 {}
T {half width: I_PTAT/2} 5960 -912 0 0 0.2 0.2 {}
T {cascode} 5960 -772 0 0 0.2 0.2 {}
T {guard cascode} 5960 -632 0 0 0.2 0.2 {}
T {trips near half of I_PTAT} 5810 -220 0 1 0.2 0.2 {}
T {holds N1 while MN_T is off} 6150 -220 0 0 0.2 0.2 {}
T {m=1: 1 x I_PTAT} 6410 -912 0 0 0.2 0.2 {}
T {cascode for supply rejection} 6410 -772 0 0 0.2 0.2 {}
T {gate at VSS: splits standby voltage} 6410 -632 0 0 0.2 0.2 {}
T {m=4: sinks 2 I_PTAT, holds BIAS_OK low} 6410 -250 0 0 0.2 0.2 {}
T {83 kOhm: 1.65 V high, 0 V in standby} 6500 -410 0 0 0.2 0.2 {}
T {route to load} 6650 -540 0 0 0.2 0.2 {}
C {iopin.sym} 200 -1000 0 1 {name=p1 lab=VBAT}
C {iopin.sym} 200 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 440 0 0 {name=p3 lab=EN}
C {ipin.sym} 1280 200 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} 1680 200 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 2080 200 0 0 {name=p6 lab=TRIM2}
C {opin.sym} 3620 -300 1 0 {name=p7 lab=I_LNA1}
C {opin.sym} 4070 -300 1 0 {name=p8 lab=I_LNA2}
C {opin.sym} 4520 -300 1 0 {name=p9 lab=I_MIX}
C {opin.sym} 4970 -300 1 0 {name=p10 lab=I_EA}
C {opin.sym} 6780 -500 0 0 {name=p11 lab=BIAS_OK}
C {lab_pin.sym} 300 600 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -900 0 1 {name=MP_A l=4u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -760 0 1 {name=MC1_A l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -620 0 1 {name=MC2_A l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -900 0 0 {name=MP_B l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -760 0 0 {name=MC1_B l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -560 0 0 {name=MN_PB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -900 0 0 {name=l2 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 600 -760 0 0 {name=l3 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 600 -620 0 0 {name=l4 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1000 -900 0 1 {name=l5 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1000 -760 0 1 {name=l6 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1000 -560 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -820 0 0 {name=l8 sig_type=std_logic lab=XA}
C {lab_wire.sym} 1000 -820 0 0 {name=l9 sig_type=std_logic lab=XB}
C {lab_wire.sym} 600 -680 0 0 {name=l10 sig_type=std_logic lab=ZA}
C {lab_wire.sym} 720 -760 0 0 {name=l11 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 640 -620 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 -690 0 0 {name=l13 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 960 -560 0 0 {name=l14 sig_type=std_logic lab=VBAT}
C {sg13g2_pr/cap_cpara.sym} 880 -660 0 0 {name=C_WIRE1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 880 -630 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -420 0 1 {name=MN_A l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -420 0 0 {name=MN_B l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -420 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -420 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -530 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 1000 -470 0 0 {name=l19 sig_type=std_logic lab=YB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -420 0 0 {name=MN_K1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -420 0 0 {name=l20 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1520 -390 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -420 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 580 -200 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 600 -200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -170 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -260 0 0 {name=l25 sig_type=std_logic lab=VB}
C {lab_wire.sym} 1000 -320 0 0 {name=l26 sig_type=std_logic lab=X2}
C {sg13g2_pr/npn13G2.sym} 980 -200 0 0 {name=Q2a[7:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 960 -200 0 0 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1330 -200 0 0 {name=Q2b[7:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1310 -200 0 0 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1350 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 -200 0 0 {name=Q2c[7:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1660 -200 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1700 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2030 -200 0 0 {name=Q2d[7:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2010 -200 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2050 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1175 -120 0 0 {name=l35 sig_type=std_logic lab=VR}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=R_PTAT w=0.5e-6 l=259.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1200 300 0 0 {name=l36 sig_type=std_logic lab=VE}
C {sg13g2_pr/rsil.sym} 1400 60 0 0 {name=R_TRIM0 w=0.5e-6 l=3279e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 200 0 0 {name=M_TRIM0 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1400 140 0 0 {name=l37 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1400 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1800 60 0 0 {name=R_TRIM1 w=0.5e-6 l=1639.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 0 0 {name=M_TRIM1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1800 140 0 0 {name=l39 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 60 0 0 {name=R_TRIM2 w=0.5e-6 l=819e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=M_TRIM2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2200 140 0 0 {name=l41 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2200 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 440 0 0 {name=M_EN l=0.45u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 470 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -900 0 0 {name=MP_X l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -560 0 0 {name=MN_PX l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -420 0 0 {name=MN_X l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2380 -200 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2400 -900 0 1 {name=l45 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2400 -560 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -420 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -170 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2400 -640 0 0 {name=l50 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 2360 -560 0 0 {name=l51 sig_type=std_logic lab=VBAT}
C {lab_wire.sym} 2400 -470 0 0 {name=l52 sig_type=std_logic lab=YX}
C {lab_pin.sym} 2360 -420 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 2400 -310 0 0 {name=l54 sig_type=std_logic lab=VX}
C {lab_pin.sym} 2360 -200 0 0 {name=l55 sig_type=std_logic lab=VB}
C {sg13g2_pr/cap_cpara.sym} 2500 -790 0 0 {name=C_WIRE2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 -760 1 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -420 0 0 {name=MN_K2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -420 0 0 {name=l57 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2800 -390 1 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 -420 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -760 0 0 {name=MP_SU l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -620 0 0 {name=MN_SS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -830 0 1 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3100 -760 0 1 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3060 -760 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3100 -690 0 0 {name=l63 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3060 -620 0 0 {name=l64 sig_type=std_logic lab=VS}
C {lab_pin.sym} 3100 -590 1 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 -620 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -900 0 0 {name=MP_LNA1 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -760 0 0 {name=MC1_LNA1 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -620 0 0 {name=MC2_LNA1 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -900 0 1 {name=l67 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3620 -760 0 1 {name=l68 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3620 -620 0 1 {name=l69 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3580 -900 0 0 {name=l70 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 3580 -760 0 0 {name=l71 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 3580 -620 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3620 -820 0 0 {name=l73 sig_type=std_logic lab=X_LNA1}
C {lab_wire.sym} 3620 -680 0 0 {name=l74 sig_type=std_logic lab=Z_LNA1}
C {sg13g2_pr/cap_cpara.sym} 3770 -470 0 0 {name=C_WIRE3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3770 -440 1 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -900 0 0 {name=MP_LNA2 l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -760 0 0 {name=MC1_LNA2 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -620 0 0 {name=MC2_LNA2 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 -900 0 1 {name=l76 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4070 -760 0 1 {name=l77 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4070 -620 0 1 {name=l78 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4030 -900 0 0 {name=l79 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 4030 -760 0 0 {name=l80 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 4030 -620 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4070 -820 0 0 {name=l82 sig_type=std_logic lab=X_LNA2}
C {lab_wire.sym} 4070 -680 0 0 {name=l83 sig_type=std_logic lab=Z_LNA2}
C {sg13g2_pr/cap_cpara.sym} 4220 -470 0 0 {name=C_WIRE4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4220 -440 1 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -900 0 0 {name=MP_MIX l=4u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -760 0 0 {name=MC1_MIX l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -620 0 0 {name=MC2_MIX l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -900 0 1 {name=l85 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4520 -760 0 1 {name=l86 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4520 -620 0 1 {name=l87 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4480 -900 0 0 {name=l88 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 4480 -760 0 0 {name=l89 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 4480 -620 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4520 -820 0 0 {name=l91 sig_type=std_logic lab=X_MIX}
C {lab_wire.sym} 4520 -680 0 0 {name=l92 sig_type=std_logic lab=Z_MIX}
C {sg13g2_pr/cap_cpara.sym} 4670 -470 0 0 {name=C_WIRE5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4670 -440 1 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 -900 0 0 {name=MP_EA l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 -760 0 0 {name=MC1_EA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4950 -620 0 0 {name=MC2_EA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4970 -900 0 1 {name=l94 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4970 -760 0 1 {name=l95 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4970 -620 0 1 {name=l96 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 4930 -900 0 0 {name=l97 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 4930 -760 0 0 {name=l98 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 4930 -620 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4970 -820 0 0 {name=l100 sig_type=std_logic lab=X_EA}
C {lab_wire.sym} 4970 -680 0 0 {name=l101 sig_type=std_logic lab=Z_EA}
C {sg13g2_pr/cap_cpara.sym} 5120 -470 0 0 {name=C_WIRE6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5120 -440 1 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -900 0 0 {name=MP_S l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -760 0 0 {name=MC1_S l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -620 0 0 {name=MC2_S l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -900 0 1 {name=l103 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5420 -760 0 1 {name=l104 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5420 -620 0 1 {name=l105 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5380 -900 0 0 {name=l106 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 5380 -760 0 0 {name=l107 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 5380 -620 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5420 -820 0 0 {name=l109 sig_type=std_logic lab=X_S}
C {lab_wire.sym} 5420 -680 0 0 {name=l110 sig_type=std_logic lab=Z_S}
C {lab_wire.sym} 5420 -400 0 0 {name=l111 sig_type=std_logic lab=VS}
C {sg13g2_pr/rppd.sym} 5570 -470 0 0 {name=R_S w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5570 -440 1 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 -900 0 0 {name=MP_N l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 -760 0 0 {name=MC1_N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 -620 0 0 {name=MC2_N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5870 -900 0 1 {name=l113 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5870 -760 0 1 {name=l114 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5870 -620 0 1 {name=l115 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 5830 -900 0 0 {name=l116 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 5830 -760 0 0 {name=l117 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 5830 -620 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5870 -820 0 0 {name=l119 sig_type=std_logic lab=X_N}
C {lab_wire.sym} 5870 -680 0 0 {name=l120 sig_type=std_logic lab=Z_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 -300 0 0 {name=MN_T l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6110 -300 0 1 {name=MN_CL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 5970 -400 0 0 {name=l121 sig_type=std_logic lab=N1}
C {lab_pin.sym} 5870 -270 1 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5870 -300 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6090 -270 1 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6090 -300 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -900 0 0 {name=MP_BO l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -760 0 0 {name=MC1_BO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -620 0 0 {name=MC2_BO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -900 0 1 {name=l126 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 6320 -760 0 1 {name=l127 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 6320 -620 0 1 {name=l128 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 6280 -900 0 0 {name=l129 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 6280 -760 0 0 {name=l130 sig_type=std_logic lab=VCPB}
C {lab_pin.sym} 6280 -620 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 6320 -820 0 0 {name=l132 sig_type=std_logic lab=X_BO}
C {lab_wire.sym} 6320 -680 0 0 {name=l133 sig_type=std_logic lab=Z_BO}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -300 0 0 {name=MN_O l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -270 1 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -300 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6470 -470 0 0 {name=R_BO w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 6620 -470 0 0 {name=C_WIRE7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6470 -440 1 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 -440 1 0 {name=l137 sig_type=std_logic lab=VSS}
N 200 600 300 600 {}
N 200 -1000 600 -1000 {}
N 600 -1000 1000 -1000 {}
N 1000 -1000 2400 -1000 {}
N 2400 -1000 3620 -1000 {}
N 3620 -1000 4070 -1000 {}
N 4070 -1000 4520 -1000 {}
N 4520 -1000 4970 -1000 {}
N 4970 -1000 5420 -1000 {}
N 5420 -1000 5870 -1000 {}
N 5870 -1000 6320 -1000 {}
N 600 -1000 600 -930 {}
N 1000 -1000 1000 -930 {}
N 600 -870 600 -790 {}
N 1000 -870 1000 -790 {}
N 600 -730 600 -650 {}
N 640 -900 800 -900 {}
N 800 -900 960 -900 {}
N 640 -760 720 -760 {}
N 720 -760 960 -760 {}
N 1000 -730 1000 -690 {}
N 1000 -690 1000 -590 {}
N 880 -690 1000 -690 {}
N 800 -690 880 -690 {}
N 800 -900 800 -690 {}
N 600 -590 600 -500 {}
N 600 -500 600 -450 {}
N 600 -500 700 -500 {}
N 700 -500 700 -420 {}
N 640 -420 700 -420 {}
N 700 -420 960 -420 {}
N 1000 -530 1000 -490 {}
N 1000 -490 1000 -450 {}
N 1000 -490 1520 -490 {}
N 1520 -490 1520 -450 {}
N 600 -390 600 -300 {}
N 600 -300 600 -230 {}
N 520 -300 600 -300 {}
N 520 -300 520 -200 {}
N 520 -200 560 -200 {}
N 1000 -390 1000 -280 {}
N 1000 -280 1000 -230 {}
N 1000 -170 1000 -120 {}
N 1350 -280 1350 -230 {}
N 1350 -170 1350 -120 {}
N 1700 -280 1700 -230 {}
N 1700 -170 1700 -120 {}
N 2050 -280 2050 -230 {}
N 2050 -170 2050 -120 {}
N 1000 -280 1350 -280 {}
N 1350 -280 1700 -280 {}
N 1700 -280 2050 -280 {}
N 1000 -120 1350 -120 {}
N 1350 -120 1700 -120 {}
N 1700 -120 2050 -120 {}
N 1000 -120 1000 0 {}
N 1000 0 1400 0 {}
N 1400 0 1800 0 {}
N 1800 0 2200 0 {}
N 1000 0 1000 30 {}
N 1000 90 1000 300 {}
N 1000 300 1400 300 {}
N 1400 300 1800 300 {}
N 1800 300 2200 300 {}
N 1400 0 1400 30 {}
N 1400 90 1400 170 {}
N 1280 200 1360 200 {}
N 1400 230 1400 300 {}
N 1800 0 1800 30 {}
N 1800 90 1800 170 {}
N 1680 200 1760 200 {}
N 1800 230 1800 300 {}
N 2200 0 2200 30 {}
N 2200 90 2200 170 {}
N 2080 200 2160 200 {}
N 2200 230 2200 300 {}
N 1000 300 1000 410 {}
N 200 440 960 440 {}
N 2400 -1000 2400 -930 {}
N 2400 -870 2400 -840 {}
N 2400 -840 2400 -590 {}
N 2340 -900 2360 -900 {}
N 2340 -900 2340 -840 {}
N 2340 -840 2400 -840 {}
N 2400 -530 2400 -490 {}
N 2400 -490 2400 -450 {}
N 2400 -390 2400 -230 {}
N 2400 -840 2500 -840 {}
N 2500 -840 2500 -820 {}
N 2400 -490 2800 -490 {}
N 2800 -490 2800 -450 {}
N 3100 -830 3100 -790 {}
N 3100 -730 3100 -650 {}
N 3620 -1000 3620 -930 {}
N 3620 -870 3620 -790 {}
N 3620 -730 3620 -650 {}
N 3620 -590 3620 -500 {}
N 3620 -500 3620 -300 {}
N 3620 -500 3770 -500 {}
N 4070 -1000 4070 -930 {}
N 4070 -870 4070 -790 {}
N 4070 -730 4070 -650 {}
N 4070 -590 4070 -500 {}
N 4070 -500 4070 -300 {}
N 4070 -500 4220 -500 {}
N 4520 -1000 4520 -930 {}
N 4520 -870 4520 -790 {}
N 4520 -730 4520 -650 {}
N 4520 -590 4520 -500 {}
N 4520 -500 4520 -300 {}
N 4520 -500 4670 -500 {}
N 4970 -1000 4970 -930 {}
N 4970 -870 4970 -790 {}
N 4970 -730 4970 -650 {}
N 4970 -590 4970 -500 {}
N 4970 -500 4970 -300 {}
N 4970 -500 5120 -500 {}
N 5420 -1000 5420 -930 {}
N 5420 -870 5420 -790 {}
N 5420 -730 5420 -650 {}
N 5420 -590 5420 -500 {}
N 5420 -500 5420 -300 {}
N 5420 -500 5570 -500 {}
N 5870 -1000 5870 -930 {}
N 5870 -870 5870 -790 {}
N 5870 -730 5870 -650 {}
N 5420 -300 5830 -300 {}
N 5870 -590 5870 -400 {}
N 5870 -400 5870 -330 {}
N 5870 -400 6090 -400 {}
N 6090 -400 6090 -360 {}
N 6090 -360 6090 -330 {}
N 6130 -300 6190 -300 {}
N 6190 -360 6190 -300 {}
N 6090 -360 6190 -360 {}
N 6320 -1000 6320 -930 {}
N 6320 -870 6320 -790 {}
N 6320 -730 6320 -650 {}
N 6190 -300 6280 -300 {}
N 6320 -590 6320 -500 {}
N 6320 -500 6320 -330 {}
N 6320 -500 6470 -500 {}
N 6470 -500 6620 -500 {}
N 6620 -500 6780 -500 {}
