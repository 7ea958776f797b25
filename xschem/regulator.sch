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
T {2 x 5 pF, under the MIM area limit: tau 1.6 us with 10k source} 450 -490 0 0 0.2 0.2 {}
T {1/500 of M_PASS} 2360 -835 0 1 0.2 0.2 {}
T {1200u in 24 fingers: 0.5 V dropout at 15 mA} 2690 -892 0 0 0.2 0.2 {}
T {1/500 of M_GUARD} 2290 -710 0 1 0.2 0.2 {}
T {30 fingers, gate on VSS: takes the battery in standby. Body on VBAT keeps MID near 0.9 V there.} 2690 -650 0 0 0.2 0.2 {}
T {20k: limit near 30 mA} 2370 -550 0 1 0.2 0.2 {}
T {5.5 pF: 5 MHz crossover} 3050 -950 0 0 0.2 0.2 {}
T {1.5k: zero on the output pole} 3050 -790 0 0 0.2 0.2 {}
T {7 x 7.35 pF: 51 pF on VREG} 3230 -470 0 0 0.2 0.2 {}
T {25k unit, separate instances for ratio} 3070 -370 0 1 0.2 0.2 {}
T {25k unit} 3070 -270 0 1 0.2 0.2 {}
T {25k unit} 3070 -170 0 1 0.2 0.2 {}
T {25k unit} 3070 -70 0 1 0.2 0.2 {}
T {25k unit} 3070 30 0 1 0.2 0.2 {}
T {25k unit} 3070 130 0 1 0.2 0.2 {}
T {25k unit: 8 uA divider} 3070 230 0 1 0.2 0.2 {}
T {-- Gate hold --} 1980 -330 0 0 0.3 0.3 {}
T {0.5/10 each: a few nA, HOLD at 3/7 of VBAT} 2120 -175 0 0 0.2 0.2 {}
T {0.2 pF: HOLD follows the ladder, not VBAT, on fast edges} 2120 250 0 0 0.2 0.2 {}
T {20u, stacked: clamps PGATE at VBAT against C_MILLER on a 50 ns edge} 2400 250 0 0 0.2 0.2 {}
T {gate on VBAT: M_HOLD_SINK under 3.3 V in standby} 2540 -30 0 0 0.2 0.2 {}
T {matches M_KEEP_FB: 2.5 uA lifts HOLD once BIAS_OK} 2540 60 0 0 0.2 0.2 {}
T {4/1 pair: 2.5 uA into HOLD} 2540 -175 0 0 0.2 0.2 {}
T {-- Soft-start clear --} 300 0 0 0 0.3 0.3 {}
T {1/1: takes CLEAR to VREF while BIAS_OK is low, no battery current} 540 55 0 0 0.2 0.2 {}
T {10u: empties C_SOFT in under 0.1 us} 680 150 0 0 0.2 0.2 {}
T {1/1: holds CLEAR low once BIAS_OK} 540 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 300 -460 0 0 {name=C_SOFT model=cap_cmim w=57.7e-6 l=57.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l30 sig_type=std_logic lab=VREF_SS}
C {lab_pin.sym} 300 -430 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -880 0 1 {name=M_SENSE l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -880 0 0 {name=M_PASS l=0.45u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -700 0 1 {name=M_SENSE_GUARD l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -700 0 0 {name=M_GUARD l=0.45u w=1500u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 2400 -520 0 0 {name=R_LIMIT w=1e-6 l=76.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2400 -600 0 0 {name=l42 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 2400 -490 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 -920 2 1 {name=C_MILLER model=cap_cmim w=60.5e-6 l=60.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 -760 2 1 {name=R_NULL w=2e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2900 -840 0 0 {name=l44 sig_type=std_logic lab=MILLER}
C {sg13g2_pr/cap_cmim.sym} 3200 -570 0 0 {name=C_REG model=cap_cmim w=70e-6 l=70e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 3200 -540 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2600 -640 0 0 {name=l48 sig_type=std_logic lab=VREG}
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
C {lab_pin.sym} 2100 -230 0 1 {name=l101 sig_type=std_logic lab=VBAT}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -160 0 0 {name=M_HOLD_LADDER1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -80 0 0 {name=M_HOLD_LADDER2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=M_HOLD_LADDER3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 80 0 0 {name=M_HOLD_LADDER4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 160 0 0 {name=M_HOLD_LADDER5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 240 0 0 {name=M_HOLD_LADDER6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 320 0 0 {name=M_HOLD_LADDER7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=C_HOLD model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 60 0 0 {name=M_HOLD_TOP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 160 0 0 {name=M_HOLD_BOTTOM l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 1 {name=l104 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2380 60 0 1 {name=l105 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2380 160 0 1 {name=l106 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2380 230 0 1 {name=l107 sig_type=std_logic lab=PGATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -140 0 1 {name=M_HOLD_OFF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -200 0 0 {name=l108 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2300 -140 0 0 {name=l109 sig_type=std_logic lab=VBAT}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -140 0 0 {name=M_HOLD_REF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -200 0 1 {name=l110 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2520 -140 0 1 {name=l111 sig_type=std_logic lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -10 0 0 {name=M_HOLD_CASCODE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 70 0 0 {name=M_HOLD_SINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -10 0 0 {name=l112 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2520 -10 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 130 0 1 {name=l114 sig_type=std_logic lab=TAIL_EN}
C {lab_pin.sym} 2480 70 0 0 {name=l300 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 2520 70 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 30 0 0 {name=l302 sig_type=std_logic lab=HOLD_CASCODE}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M_CLEAR_ON l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=l115 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 520 100 0 1 {name=l116 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=M_CLEAR_OFF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 280 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l119 sig_type=std_logic lab=BIAS_OK_INT}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 160 0 0 {name=M_CLEAR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 160 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 100 0 1 {name=l121 sig_type=std_logic lab=VREF_SS}
C {lab_pin.sym} 660 220 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2100 -120 0 0 {name=l200 sig_type=std_logic lab=HOLD_LADDER1}
C {lab_wire.sym} 2100 -40 0 0 {name=l201 sig_type=std_logic lab=HOLD_LADDER2}
C {lab_wire.sym} 2100 40 0 0 {name=l202 sig_type=std_logic lab=HOLD_LADDER3}
C {lab_wire.sym} 2150 120 0 0 {name=l203 sig_type=std_logic lab=HOLD}
C {lab_wire.sym} 2100 200 0 0 {name=l204 sig_type=std_logic lab=HOLD_LADDER4}
C {lab_wire.sym} 2100 280 0 0 {name=l205 sig_type=std_logic lab=HOLD_LADDER5}
C {lab_wire.sym} 2380 110 0 0 {name=l206 sig_type=std_logic lab=HOLD_MID}
C {lab_wire.sym} 2485 -80 0 0 {name=l207 sig_type=std_logic lab=HOLD_BIAS}
C {lab_wire.sym} 570 160 0 0 {name=l208 sig_type=std_logic lab=CLEAR}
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
N 100 -60 180 -60 {}
N 1300 -60 1380 -60 {}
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
N 2800 -400 2950 -400 {}
N 2950 -400 3100 -400 {}
N 3100 -400 3100 -370 {}
N 3100 -310 3100 -270 {}
N 3100 -210 3100 -170 {}
N 3100 -110 3100 -70 {}
N 3100 -10 3100 30 {}
N 3100 90 3100 130 {}
N 3100 190 3100 230 {}
N 2100 -230 2100 -190 {}
N 2060 -160 2060 -130 {}
N 2060 -130 2100 -130 {}
N 2100 -190 2100 -160 {}
N 2100 -130 2100 -110 {}
N 2060 -80 2060 -50 {}
N 2060 -50 2100 -50 {}
N 2100 -110 2100 -80 {}
N 2100 -50 2100 -30 {}
N 2060 0 2060 30 {}
N 2060 30 2100 30 {}
N 2100 -30 2100 0 {}
N 2100 30 2100 50 {}
N 2060 80 2060 110 {}
N 2060 110 2100 110 {}
N 2100 50 2100 80 {}
N 2100 110 2100 120 {}
N 2100 120 2100 130 {}
N 2060 160 2060 190 {}
N 2060 190 2100 190 {}
N 2100 130 2100 160 {}
N 2100 190 2100 210 {}
N 2060 240 2060 270 {}
N 2060 270 2100 270 {}
N 2100 210 2100 240 {}
N 2100 270 2100 290 {}
N 2060 320 2060 350 {}
N 2060 350 2100 350 {}
N 2100 290 2100 320 {}
N 2100 350 2100 390 {}
N 2100 120 2200 120 {}
N 2200 120 2300 120 {}
N 2200 120 2200 170 {}
N 2300 -110 2300 60 {}
N 2300 60 2300 120 {}
N 2300 120 2300 160 {}
N 2300 60 2340 60 {}
N 2300 160 2340 160 {}
N 2380 30 2380 0 {}
N 2380 90 2380 130 {}
N 2380 190 2380 230 {}
N 2300 -170 2300 -200 {}
N 2520 -170 2520 -200 {}
N 2340 -140 2450 -140 {}
N 2450 -140 2480 -140 {}
N 2450 -140 2450 -80 {}
N 2450 -80 2520 -80 {}
N 2520 -110 2520 -80 {}
N 2520 -80 2520 -40 {}
N 2520 20 2520 40 {}
N 2520 100 2520 130 {}
N 520 70 520 40 {}
N 520 250 520 280 {}
N 520 130 520 160 {}
N 520 160 520 190 {}
N 520 160 620 160 {}
N 480 100 440 100 {}
N 440 100 440 160 {}
N 440 160 440 220 {}
N 440 220 480 220 {}
N 400 160 440 160 {}
N 660 130 660 100 {}
N 660 190 660 220 {}
T {20 kOhm: holds HOLD_MID at PGATE once both hold devices are off} 2560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 170 0 0 {name=R_MID w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 140 0 0 {name=l207 sig_type=std_logic lab=HOLD_MID}
C {lab_pin.sym} 2540 200 0 0 {name=l208 sig_type=std_logic lab=PGATE}
T {-- Battery detector --} 100 330 0 0 0.3 0.3 {}
T {4/1: passes 2.5 uA once VBAT > VREF + VSG, 1.9 to 2.1 V} 330 455 0 1 0.2 0.2 {}
T {gate on VBAT: M_UV_SINK under 3.3 V in standby} 330 565 0 1 0.2 0.2 {}
T {matches M_KEEP_FB: 2.5 uA, none in standby} 330 655 0 1 0.2 0.2 {}
T {2.5 uA more while low: release 10 to 25 mV higher} 740 790 0 0 0.2 0.2 {}
T {1/1, own well at VREF: UV_LOW to VREF while UV_CAS is low} 940 440 0 0 0.2 0.2 {}
T {1/1: UV_LOW to VSS once M_UV_CASCODE lifts UV_CAS} 940 560 0 0 0.2 0.2 {}
T {100k: keeps the pull-down off the BIAS_OK pin} 1640 470 0 0 0.2 0.2 {}
T {2/1: holds BIAS_OK_INT low, as at power-up} 1600 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 1 {name=l400 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1300 -60 0 0 {name=l401 sig_type=std_logic lab=BIAS_OK_INT}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=M_UV_SENSE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l402 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 420 0 1 {name=l403 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 420 480 0 1 {name=l404 sig_type=std_logic lab=VBAT}
C {lab_wire.sym} 560 560 0 0 {name=l405 sig_type=std_logic lab=UV_X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 590 0 0 {name=M_UV_CASCODE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 590 0 0 {name=l406 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 420 590 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 500 650 0 0 {name=l408 sig_type=std_logic lab=UV_CAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 0 {name=M_UV_SINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 680 0 0 {name=l409 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 420 680 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 740 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=M_UV_HYST_SINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 680 0 0 {name=l412 sig_type=std_logic lab=I_EA}
C {lab_pin.sym} 620 680 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 725 0 0 {name=l414 sig_type=std_logic lab=UV_HYST}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 770 0 0 {name=M_UV_HYST l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 0 {name=l415 sig_type=std_logic lab=UV_LOW}
C {lab_pin.sym} 620 770 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l417 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=M_UV_FLAG_P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l418 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 480 0 1 {name=l419 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 580 0 0 {name=M_UV_FLAG_N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 580 0 1 {name=l422 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1100 640 0 0 {name=l423 sig_type=std_logic lab=UV_LOW}
C {lab_pin.sym} 820 640 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 640 0 0 {name=M_UV_PULL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 640 0 1 {name=l425 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l426 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1520 500 0 0 {name=R_UV_GATE w=0.5e-6 l=196e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 440 0 1 {name=l427 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1680 570 0 1 {name=l428 sig_type=std_logic lab=BIAS_OK_INT}
N 420 420 420 450 {}
N 420 510 420 560 {}
N 420 560 560 560 {}
N 620 650 740 650 {}
N 740 650 740 580 {}
N 740 580 740 480 {}
N 740 480 780 480 {}
N 740 580 780 580 {}
N 420 620 420 650 {}
N 420 650 620 650 {}
N 420 710 420 740 {}
N 620 710 620 740 {}
N 620 800 620 830 {}
N 820 420 820 450 {}
N 820 510 820 530 {}
N 820 530 820 550 {}
N 820 610 820 640 {}
N 820 530 900 530 {}
N 900 530 900 640 {}
N 900 640 1480 640 {}
N 1520 670 1520 700 {}
N 1520 440 1520 470 {}
N 1520 530 1520 570 {}
N 1520 570 1520 610 {}
N 1520 570 1680 570 {}
