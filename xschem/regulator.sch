v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -1400 0 0 0.3 0.3 {}
T {regulator.sch   1.4 V LDO with hv PMOS pass device} 0 -1370 0 0 0.3 0.3 {}
T {==================================================} 0 -1340 0 0 0.3 0.3 {}
T {-- Bias, enable and soft start --} 0 -760 0 0 0.3 0.3 {}
T {-- Mirror load and gate hold --} 820 -1160 0 0 0.3 0.3 {}
T {-- Error amplifier --} 620 -700 0 0 0.3 0.3 {}
T {-- Pass stack and current limit --} 2220 -1160 0 0 0.3 0.3 {}
T {-- Compensation and output --} 2920 -1160 0 0 0.3 0.3 {}
T {-- Feedback divider --} 2520 -300 0 0 0.3 0.3 {}
T {W/L=24: under 1 V VSG, amplifier works from 1.5 V} 1160 -970 0 0 0.2 0.2 {}
T {matches M_MIRROR_IN} 1680 -970 0 1 0.2 0.2 {}
T {matches R_HOLD to cancel its offset} 830 -960 0 1 0.2 0.2 {}
T {245k: holds PGATE at VBAT without bias} 1920 -1000 0 0 0.2 0.2 {}
T {gate on VBAT: M_FB under 3.3 V in standby} 1210 -712 0 0 0.2 0.2 {}
T {gate on VBAT: shields M_REF from PGATE} 1610 -760 0 1 0.2 0.2 {}
T {W/L=20: near weak inversion, low VGS for tail headroom} 1230 -470 0 0 0.2 0.2 {}
T {matches M_FB} 1590 -560 0 1 0.2 0.2 {}
T {matches M_FB: limit when LIMIT passes VREF_SS} 870 -420 0 1 0.2 0.2 {}
T {twice M_BIAS: 40 uA tail for slew} 1510 -312 0 0 0.2 0.2 {}
T {2.5 uA: defines X_FB while M_FB is off} 670 -360 0 1 0.2 0.2 {}
T {matches M_KEEP_FB} 1830 -312 0 1 0.2 0.2 {}
T {wide switch: no tail current until BIAS_OK} 1510 -72 0 0 0.2 0.2 {}
T {W/L=2: I_EA pin 1.0 to 1.1 V at 20 uA} 200 -200 0 0 0.2 0.2 {}
T {146k: soft start with C_SOFT} 450 -630 0 0 0.2 0.2 {}
T {10 pF: tau 1.6 us with 10k source} 450 -490 0 0 0.2 0.2 {}
T {1/500 of M_PASS} 2360 -835 0 1 0.2 0.2 {}
T {1200u: 0.4 V dropout at 12 mA} 2690 -892 0 0 0.2 0.2 {}
T {1/500 of M_GUARD} 2290 -710 0 1 0.2 0.2 {}
T {gate on VSS: takes the battery in standby. Body on VBAT keeps MID near 0.9 V there.} 2690 -650 0 0 0.2 0.2 {}
T {25k: limit near 24 mA} 2370 -550 0 1 0.2 0.2 {}
T {5.5 pF: 5 MHz crossover} 3050 -950 0 0 0.2 0.2 {}
T {1.5k: zero on the output pole} 3050 -790 0 0 0.2 0.2 {}
T {pass gate route} 3350 -950 0 0 0.2 0.2 {}
T {7 x 7.35 pF: 51 pF on VREG} 3230 -470 0 0 0.2 0.2 {}
T {VREG route} 3380 -640 0 0 0.2 0.2 {}
T {SENSE route} 2920 -400 0 1 0.2 0.2 {}
T {25k unit, separate instances for ratio} 3070 -370 0 1 0.2 0.2 {}
T {25k unit} 3070 -270 0 1 0.2 0.2 {}
T {25k unit} 3070 -170 0 1 0.2 0.2 {}
T {25k unit} 3070 -70 0 1 0.2 0.2 {}
T {25k unit} 3070 30 0 1 0.2 0.2 {}
T {25k unit} 3070 130 0 1 0.2 0.2 {}
T {25k unit: 8 uA divider} 3070 230 0 1 0.2 0.2 {}
C {iopin.sym} 100 -1060 0 1 {name=p1 lab=VBAT}
C {iopin.sym} 100 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -680 0 0 {name=p3 lab=VREF}
C {ipin.sym} 100 -320 0 0 {name=p4 lab=I_EA}
C {ipin.sym} 100 -60 0 0 {name=p5 lab=BIAS_OK}
C {ipin.sym} 2800 -400 0 0 {name=p6 lab=SENSE}
C {iopin.sym} 3720 -600 0 0 {name=p7 lab=VREG}
C {lab_pin.sym} 200 200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -880 0 1 {name=M_MIRROR_IN l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -880 0 0 {name=M_MIRROR_OUT l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -880 0 0 {name=l2 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1720 -880 0 1 {name=l3 sig_type=std_logic lab=VBAT}
C {lab_wire.sym} 1360 -880 0 0 {name=l4 sig_type=std_logic lab=MIRROR}
C {sg13g2_pr/rppd.sym} 860 -920 0 0 {name=R_BALANCE w=0.5e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -920 0 0 {name=R_HOLD w=0.5e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -700 0 0 {name=M_CAS_FB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -700 0 1 {name=M_CAS_REF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l5 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1760 -700 0 1 {name=l6 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1120 -700 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -700 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1720 -790 0 0 {name=l9 sig_type=std_logic lab=PGATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -500 0 0 {name=M_FB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -500 0 1 {name=M_REF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=M_LIMIT l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -500 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -500 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -500 0 0 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1760 -500 0 1 {name=l14 sig_type=std_logic lab=VREF_SS}
C {lab_pin.sym} 880 -500 0 0 {name=l15 sig_type=std_logic lab=LIMIT}
C {lab_wire.sym} 1020 -600 0 0 {name=l16 sig_type=std_logic lab=X_FB}
C {lab_wire.sym} 1820 -600 0 0 {name=l17 sig_type=std_logic lab=X_REF}
C {lab_wire.sym} 1280 -420 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=M_TAIL l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M_KEEP_FB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -300 0 1 {name=M_KEEP_REF l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l19 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 680 -300 0 0 {name=l20 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 1960 -300 0 1 {name=l21 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 1420 -300 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1280 -180 0 0 {name=l25 sig_type=std_logic lab=TAIL_EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=M_ENABLE l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -280 0 0 {name=M_BIAS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -250 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -280 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=R_SOFT w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -460 0 0 {name=C_SOFT model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l30 sig_type=std_logic lab=VREF_SS}
C {lab_pin.sym} 300 -430 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -880 0 1 {name=M_SENSE l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -880 0 0 {name=M_PASS l=0.45u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -700 0 1 {name=M_SENSE_GUARD l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -700 0 0 {name=M_GUARD l=0.45u w=1500u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -880 0 0 {name=l32 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2400 -700 0 0 {name=l33 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2600 -880 0 1 {name=l34 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2600 -700 0 1 {name=l35 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2400 -940 0 0 {name=l36 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2600 -940 0 1 {name=l37 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2440 -700 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -700 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2400 -760 0 0 {name=l40 sig_type=std_logic lab=SENSE_MID}
C {lab_wire.sym} 2600 -760 0 0 {name=l41 sig_type=std_logic lab=MID}
C {sg13g2_pr/rppd.sym} 2400 -520 0 0 {name=R_LIMIT w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2400 -600 0 0 {name=l42 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 2400 -490 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 -920 2 1 {name=C_MILLER model=cap_cmim w=60.5e-6 l=60.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 -760 2 1 {name=R_NULL w=2e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2900 -840 0 0 {name=l44 sig_type=std_logic lab=MILLER}
C {sg13g2_pr/cap_cpara.sym} 3200 -920 0 0 {name=C_WIRE1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3200 -890 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3200 -570 0 0 {name=C_REG model=cap_cmim w=70e-6 l=70e-6 m=7 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3350 -570 0 0 {name=C_WIRE2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3200 -540 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3350 -540 1 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2600 -640 0 0 {name=l48 sig_type=std_logic lab=VREG}
C {sg13g2_pr/cap_cpara.sym} 2950 -370 0 0 {name=C_WIRE3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2950 -340 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3100 -340 0 0 {name=R_DIV1 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 -240 0 0 {name=R_DIV2 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 -290 0 0 {name=l50 sig_type=std_logic lab=FB}
C {sg13g2_pr/rppd.sym} 3100 -140 0 0 {name=R_DIV3 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 -190 0 0 {name=l51 sig_type=std_logic lab=DIV2}
C {sg13g2_pr/rppd.sym} 3100 -40 0 0 {name=R_DIV4 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 -90 0 0 {name=l52 sig_type=std_logic lab=DIV3}
C {sg13g2_pr/rppd.sym} 3100 60 0 0 {name=R_DIV5 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 10 0 0 {name=l53 sig_type=std_logic lab=DIV4}
C {sg13g2_pr/rppd.sym} 3100 160 0 0 {name=R_DIV6 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 110 0 0 {name=l54 sig_type=std_logic lab=DIV5}
C {sg13g2_pr/rppd.sym} 3100 260 0 0 {name=R_DIV7 w=1e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3100 210 0 0 {name=l55 sig_type=std_logic lab=DIV6}
C {lab_pin.sym} 3100 290 1 0 {name=l56 sig_type=std_logic lab=VSS}
N 100 200 200 200 {}
N 100 -1060 860 -1060 {}
N 860 -1060 1120 -1060 {}
N 1120 -1060 1720 -1060 {}
N 1720 -1060 1880 -1060 {}
N 1120 -1060 1120 -910 {}
N 1720 -1060 1720 -910 {}
N 1160 -880 1240 -880 {}
N 1240 -880 1680 -880 {}
N 1120 -850 1120 -820 {}
N 1120 -820 1240 -820 {}
N 1240 -880 1240 -820 {}
N 860 -1060 860 -950 {}
N 1880 -1060 1880 -950 {}
N 860 -890 860 -820 {}
N 860 -820 1120 -820 {}
N 1880 -890 1880 -820 {}
N 1720 -820 1880 -820 {}
N 1720 -850 1720 -820 {}
N 1120 -820 1120 -730 {}
N 1720 -820 1720 -730 {}
N 1120 -670 1120 -600 {}
N 1120 -600 1120 -530 {}
N 1720 -670 1720 -600 {}
N 1720 -600 1720 -530 {}
N 920 -600 920 -530 {}
N 920 -600 1120 -600 {}
N 920 -470 920 -420 {}
N 920 -420 1120 -420 {}
N 1120 -420 1420 -420 {}
N 1420 -420 1720 -420 {}
N 1720 -470 1720 -420 {}
N 1120 -470 1120 -420 {}
N 1420 -420 1420 -330 {}
N 720 -600 720 -330 {}
N 720 -600 920 -600 {}
N 1920 -600 1920 -330 {}
N 1720 -600 1920 -600 {}
N 720 -270 720 -180 {}
N 720 -180 1420 -180 {}
N 1420 -180 1920 -180 {}
N 1920 -270 1920 -180 {}
N 1420 -270 1420 -180 {}
N 1420 -180 1420 -90 {}
N 100 -60 1380 -60 {}
N 100 -320 240 -320 {}
N 240 -320 320 -320 {}
N 320 -320 320 -310 {}
N 240 -320 240 -280 {}
N 240 -280 280 -280 {}
N 100 -680 300 -680 {}
N 300 -680 300 -630 {}
N 300 -570 300 -530 {}
N 300 -530 300 -490 {}
N 300 -530 420 -530 {}
N 2400 -940 2400 -910 {}
N 2600 -940 2600 -910 {}
N 1880 -820 2020 -820 {}
N 2020 -980 2020 -820 {}
N 2020 -980 2500 -980 {}
N 2500 -980 2900 -980 {}
N 2500 -980 2500 -880 {}
N 2440 -880 2500 -880 {}
N 2500 -880 2560 -880 {}
N 2400 -850 2400 -730 {}
N 2600 -850 2600 -730 {}
N 2400 -670 2400 -550 {}
N 2900 -980 2900 -950 {}
N 2900 -890 2900 -790 {}
N 2600 -670 2600 -600 {}
N 2600 -600 2900 -600 {}
N 2900 -600 3200 -600 {}
N 3200 -600 3350 -600 {}
N 3350 -600 3720 -600 {}
N 2900 -730 2900 -600 {}
N 2900 -980 3200 -980 {}
N 3200 -980 3200 -950 {}
N 2800 -400 2950 -400 {}
N 2950 -400 3100 -400 {}
N 3100 -400 3100 -370 {}
N 3100 -310 3100 -270 {}
N 3100 -210 3100 -170 {}
N 3100 -110 3100 -70 {}
N 3100 -10 3100 30 {}
N 3100 90 3100 130 {}
N 3100 190 3100 230 {}
