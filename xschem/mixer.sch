v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -980 0 0 0.3 0.3 {}
T {mixer.sch   single-balanced mixer with degenerated Q4} 0 -950 0 0 0.3 0.3 {}
T {==================================================} 0 -920 0 0 0.3 0.3 {}
T {-- Switching pair and LO --} 0 -840 0 0 0.3 0.3 {}
T {-- IF damping --} 1300 -840 0 0 0.3 0.3 {}
T {-- Transconductor and replica --} 0 -20 0 0 0.3 0.3 {}
T {switch, up to 3 mA near peak fT} 1540 -280 0 0 0.2 0.2 {}
T {switch, mirror of Q5} 2000 -280 0 1 0.2 0.2 {}
T {3 kOhm: damps the common mode of the IF chokes, the clamps take the onset} 1540 -690 0 0 0.2 0.2 {}
T {3 kOhm: equal to R_CMP} 2000 -630 0 1 0.2 0.2 {}
T {8 x 20 um: holds IF_P near VREG + 0.55 V at the burst onset} 1340 -600 0 1 0.2 0.2 {}
T {mirror of M_CLP} 2200 -600 0 0 0.2 0.2 {}
T {1 pF: shunts LO and RF off IF_P, 890 Ohm at 179 MHz} 1440 -470 0 1 0.2 0.2 {}
T {1 pF: mirror of C_IFP} 2120 -470 0 0 0.2 0.2 {}
T {VB_LO divider top, 1.1 kOhm} 770 -690 0 1 0.2 0.2 {}
T {VB_LO = 1.36 V with base currents} 950 -330 0 0 0.2 0.2 {}
T {0.6 pF, quiet divider tap} 570 -410 0 1 0.2 0.2 {}
T {2.2 kOhm, keeps LO off the tap} 1230 -450 0 1 0.2 0.2 {}
T {50 Ohm LO termination} 330 -130 0 1 0.2 0.2 {}
T {1.35 pF, small against Q5 input} 960 -280 0 0 0.2 0.2 {}
T {2.2 kOhm, equal to R_B5} 2310 -370 0 0 0.2 0.2 {}
T {2.4 pF, Q6 base at AC ground} 2430 -170 0 0 0.2 0.2 {}
T {Q4 slice, 1 mA at 100 uA per emitter, three times the density of Q4r} 1310 188 0 0 0.2 0.2 {}
T {R_E4 rsil share, tracks 1/gm4} 1370 290 0 0 0.2 0.2 {}
T {R_E4 rppd share, sets the gain slope} 1370 430 0 0 0.2 0.2 {}
T {Q4 slice, 1 mA} 1860 188 0 0 0.2 0.2 {}
T {R_E4 rsil share} 1920 290 0 0 0.2 0.2 {}
T {R_E4 rppd share} 1920 430 0 0 0.2 0.2 {}
T {Q4 slice, 1 mA} 2410 188 0 0 0.2 0.2 {}
T {R_E4 rsil share} 2470 290 0 0 0.2 0.2 {}
T {R_E4 rppd share} 2470 430 0 0 0.2 0.2 {}
T {replica, 3 units: 1/30 of Q4 at I_MIX} 450 228 0 0 0.2 0.2 {}
T {30 x R_B4, cancels Q4 base current drop} 230 130 0 1 0.2 0.2 {}
T {rsil, adds VT ln 3 for the three units, tracks R_PTAT} 330 330 0 1 0.2 0.2 {}
T {10 x slice R_E4Pa} 330 470 0 1 0.2 0.2 {}
T {2.2 kOhm, high against the LNA output} 850 330 0 0 0.2 0.2 {}
C {iopin.sym} 200 -760 0 1 {name=p900 lab=VREG}
C {iopin.sym} 200 760 0 1 {name=p901 lab=VSS}
C {iopin.sym} 200 640 0 1 {name=p902 lab=RF}
C {iopin.sym} 200 -200 0 1 {name=p903 lab=LO_IN}
C {iopin.sym} 1400 -520 0 1 {name=p904 lab=IF_P}
C {iopin.sym} 2140 -520 0 0 {name=p905 lab=IF_N}
C {iopin.sym} 200 100 0 1 {name=p906 lab=I_MIX}
C {lab_pin.sym} 300 760 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2040 -200 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1770 -60 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 1520 -640 0 0 {name=R_CMP w=0.5e-6 l=5.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2020 -640 0 0 {name=R_CMN w=0.5e-6 l=5.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1460 -450 0 0 {name=C_IFP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -420 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 -450 0 0 {name=C_IFN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -420 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -590 2 1 {name=M_CLP l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -590 0 1 {name=l32 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -590 2 0 {name=M_CLN l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -590 0 0 {name=l33 sig_type=std_logic lab=VREG}
C {sg13g2_pr/rppd.sym} 800 -660 0 0 {name=R_VBT w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 -380 0 0 {name=R_VBB w=1e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 -380 0 0 {name=C_VB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -350 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -350 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 -500 0 0 {name=l7 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/rppd.sym} 1260 -400 0 0 {name=R_B5 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1380 -200 0 0 {name=l8 sig_type=std_logic lab=b5}
C {sg13g2_pr/rppd.sym} 360 -140 0 0 {name=R_LO w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 3 0 {name=C_LO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -110 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2160 -340 0 0 {name=R_B6 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2280 -140 0 0 {name=C_B6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -420 0 1 {name=l10 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 2280 -110 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2110 -200 0 0 {name=l12 sig_type=std_logic lab=b6}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1220 320 0 0 {name=R_E4Sa w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1220 460 0 0 {name=R_E4Pa w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1220 260 0 0 {name=l14 sig_type=std_logic lab=e4a}
C {lab_wire.sym} 1220 400 0 0 {name=l15 sig_type=std_logic lab=m4a}
C {lab_pin.sym} 1220 490 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1750 200 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1770 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1770 320 0 0 {name=R_E4Sb w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1770 460 0 0 {name=R_E4Pb w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1770 260 0 0 {name=l18 sig_type=std_logic lab=e4b}
C {lab_wire.sym} 1770 400 0 0 {name=l19 sig_type=std_logic lab=m4b}
C {lab_pin.sym} 1770 490 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 200 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2320 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2320 320 0 0 {name=R_E4Sc w=10e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2320 460 0 0 {name=R_E4Pc w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2320 260 0 0 {name=l22 sig_type=std_logic lab=e4c}
C {lab_wire.sym} 2320 400 0 0 {name=l23 sig_type=std_logic lab=m4c}
C {lab_pin.sym} 2320 490 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 340 240 0 0 {name=Q4r[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=R_BR w=0.5e-6 l=128e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 360 360 0 0 {name=R_ERs w=0.5e-6 l=25e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 500 0 0 {name=R_ERp w=1e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=R_B4 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 230 0 0 {name=l26 sig_type=std_logic lab=base_r}
C {lab_wire.sym} 360 290 0 0 {name=l27 sig_type=std_logic lab=er}
C {lab_wire.sym} 360 430 0 0 {name=l28 sig_type=std_logic lab=mr}
C {lab_pin.sym} 360 530 1 0 {name=l29 sig_type=std_logic lab=VSS}
N 200 760 300 760 {}
N 1520 -170 1520 -120 {}
N 1520 -120 1770 -120 {}
N 1770 -120 2020 -120 {}
N 2020 -170 2020 -120 {}
N 1770 -120 1770 140 {}
N 200 -760 800 -760 {}
N 800 -760 1360 -760 {}
N 1360 -760 1400 -760 {}
N 1400 -760 1520 -760 {}
N 1520 -760 2020 -760 {}
N 2020 -760 2140 -760 {}
N 2140 -760 2180 -760 {}
N 1400 -760 1400 -620 {}
N 1400 -560 1400 -520 {}
N 1360 -760 1360 -590 {}
N 2140 -760 2140 -620 {}
N 2140 -560 2140 -520 {}
N 2180 -760 2180 -590 {}
N 1520 -760 1520 -670 {}
N 2020 -760 2020 -670 {}
N 1520 -610 1520 -520 {}
N 1520 -520 1520 -230 {}
N 2020 -610 2020 -520 {}
N 2020 -520 2020 -230 {}
N 1400 -520 1460 -520 {}
N 1460 -520 1520 -520 {}
N 1460 -520 1460 -480 {}
N 2020 -520 2080 -520 {}
N 2080 -520 2140 -520 {}
N 2080 -520 2080 -480 {}
N 800 -760 800 -690 {}
N 800 -630 800 -500 {}
N 800 -500 800 -410 {}
N 600 -500 800 -500 {}
N 800 -500 1260 -500 {}
N 600 -500 600 -410 {}
N 1260 -500 1260 -430 {}
N 1260 -370 1260 -200 {}
N 1260 -200 1480 -200 {}
N 200 -200 360 -200 {}
N 360 -200 1070 -200 {}
N 360 -200 360 -170 {}
N 1130 -200 1260 -200 {}
N 2160 -420 2160 -370 {}
N 2060 -200 2160 -200 {}
N 2160 -200 2280 -200 {}
N 2280 -200 2280 -170 {}
N 2160 -310 2160 -200 {}
N 1220 230 1220 290 {}
N 1220 350 1220 430 {}
N 1180 200 1180 640 {}
N 1770 230 1770 290 {}
N 1770 350 1770 430 {}
N 1730 200 1730 640 {}
N 2320 230 2320 290 {}
N 2320 350 2320 430 {}
N 2280 200 2280 640 {}
N 1220 140 1770 140 {}
N 1770 140 2320 140 {}
N 1220 140 1220 170 {}
N 1770 140 1770 170 {}
N 2320 140 2320 170 {}
N 200 640 700 640 {}
N 700 640 1180 640 {}
N 1180 640 1730 640 {}
N 1730 640 2280 640 {}
N 200 100 260 100 {}
N 260 100 360 100 {}
N 360 100 700 100 {}
N 260 100 260 130 {}
N 360 100 360 210 {}
N 260 190 260 240 {}
N 260 240 320 240 {}
N 360 270 360 330 {}
N 360 390 360 470 {}
N 700 100 700 330 {}
N 700 390 700 640 {}
