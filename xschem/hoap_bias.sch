v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_bias.sch   constant-gm bias with start-up branch
--------------------------------------------------------------} -40 -760 0 0 0.4 0.4 {}
T {Core: I_B = U_T ln4 / R_b in weak inversion, because the NMOS bulk sits at vss.
The pair runs at IC 0.3, so I_B is about 1.2 times that.
R_b has the width and orientation of the R_f units in hoap_feedback.
Every device that meets the supply change is a cascode: M3C and M4C give M3 and M4
one drain voltage, and the NMOS cascodes M2C and M5C are regulated by MB2 and MB5,
because an sg13_lv_nmos in weak inversion loses 30 to 70 % of its current per volt
of drain voltage at any length.} -40 -680 0 0 0.3 0.3 {}

T {PMOS mirror} 0 -460 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M4 l=8u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=pm}
C {lab_pin.sym} 120 -370 0 0 {name=l3 lab=y4}
C {lab_pin.sym} 120 -400 0 0 {name=l4 lab=vdd}
T {14/8: IC 2, L = 8 um for low flicker noise} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M4C l=2u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l5 lab=y4}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 120 -270 0 0 {name=l7 lab=vn}
C {lab_pin.sym} 120 -300 0 0 {name=l8 lab=vdd}
T {28/2, two fingers on one drain: weak inversion, takes the supply change; its drain
junction to the well moves vn at 1 kHz, so the drain is kept small} 140 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M3 l=8u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 520 -370 0 0 {name=l11 lab=y3}
C {lab_pin.sym} 520 -400 0 0 {name=l12 lab=vdd}
T {14/8: sets pm, the gate line of the mirror and the boosters' loads} 540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M3C l=2u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=y3}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 520 -270 0 0 {name=l15 lab=pm}
C {lab_pin.sym} 520 -300 0 0 {name=l16 lab=vdd}
T {28/2: diode taken at its drain, so M3 sits at the V_SD of M4} 540 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 -360 0 0 {name=CPB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -390 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 700 -330 0 0 {name=l18 lab=vdd}
T {0.5 pF to vdd: pbias follows the supply at high frequency} 720 -380 0 0 0.2 0.2 {}

T {Cascode gate} 900 -460 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MQ l=8u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 1020 -370 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1020 -400 0 0 {name=l22 lab=vdd}
T {14/8: replica of M3 at the same current, so pbias tracks pm. The OTA copies this
replica and not M3: its gate-drain capacitance to out moved pm and I_B at 1 kHz} 1040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RXA w=1u l=166u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=lrx0 lab=pbias}
C {lab_pin.sym} 1000 -270 0 0 {name=lrx1 lab=rx1}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RXB w=1u l=166u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=lrx2 lab=rx1}
C {lab_pin.sym} 1100 -270 0 0 {name=lrx3 lab=rx2}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RXC w=1u l=166u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=lrx4 lab=rx2}
C {lab_pin.sym} 1200 -270 0 0 {name=lrx5 lab=rx3}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=RXD w=1u l=166u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -330 0 0 {name=lrx6 lab=rx3}
C {lab_pin.sym} 1300 -270 0 0 {name=lrx7 lab=rx4}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=RXE w=1u l=166u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=lrx8 lab=rx4}
C {lab_pin.sym} 1400 -270 0 0 {name=lrx9 lab=pcas}
T {5 x 1/166: 4.4 R_b, so I_B R_x is 4.4 times the pair's 40 mV and M3 keeps
0.18 V of V_SD at ss, 0 C. R_x tracks R_b, so pcas drifts only 0.13 V from ss to ff.} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=MPNC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 980 -140 0 0 {name=l32 lab=g5}
C {lab_pin.sym} 1020 -110 0 0 {name=l33 lab=xpn}
C {lab_pin.sym} 1020 -140 0 0 {name=l34 lab=vss}
T {4/2: on the booster line of M5C, holds xpn near x5; small, to keep that line fast} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MPN l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l35 lab=xpn}
C {lab_pin.sym} 980 -60 0 0 {name=l36 lab=vn}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 -60 0 0 {name=l38 lab=vss}
T {40/4: copy of M1, sinks I_B through R_x} 1040 -40 0 0 0.2 0.2 {}

T {NMOS pair, K = 4} 0 -200 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 80 -80 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 120 -50 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 120 -80 0 0 {name=l42 lab=vss}
T {40/4: IC 0.3, 160 um2 for the half-step unit noise} -120 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2C l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l43 lab=pm}
C {lab_pin.sym} 280 -200 0 0 {name=l44 lab=g2}
C {lab_pin.sym} 320 -170 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 320 -200 0 0 {name=l46 lab=vss}
T {20/2: regulated cascode, takes the supply change on the right; narrow, so that
little drain capacitance to vss loads pbias at 1 kHz} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M2A l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 280 -80 0 0 {name=l48 lab=vn}
C {lab_pin.sym} 320 -50 0 0 {name=l49 lab=nr}
C {lab_pin.sym} 320 -80 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=M2B l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -110 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 400 -80 0 0 {name=l52 lab=vn}
C {lab_pin.sym} 440 -50 0 0 {name=l53 lab=nr}
C {lab_pin.sym} 440 -80 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -80 0 0 {name=M2C2 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -110 0 0 {name=l55 lab=x2}
C {lab_pin.sym} 520 -80 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 560 -50 0 0 {name=l57 lab=nr}
C {lab_pin.sym} 560 -80 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=M2D l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 0 {name=l59 lab=x2}
C {lab_pin.sym} 640 -80 0 0 {name=l60 lab=vn}
C {lab_pin.sym} 680 -50 0 0 {name=l61 lab=nr}
C {lab_pin.sym} 680 -80 0 0 {name=l62 lab=vss}
T {4 x 40/4: K = 4, separate devices for a common-centroid layout; NMOS copies
keep W = 40 um, because narrower sg13_lv_nmos carry far less than W/L predicts} 300 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 60 0 0 {name=RB w=1u l=188u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 30 0 0 {name=l63 lab=nr}
C {lab_pin.sym} 500 90 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=CFF model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=lff0 lab=nr}
C {lab_pin.sym} 700 90 0 0 {name=lff1 lab=vdd}
T {100 fF from vdd into nr: at 1 kHz the mirror gate lags the supply through its
capacitance to fixed nodes and both PMOS branches gain current in quadrature; the
same jwC on R_b cancels it (S_IB at 1 kHz 0.13 to 0.07 %/V at ss, extracted core).
Both terms scale as 1/I_B, so the cancellation holds at every corner.} 720 100 0 0 0.2 0.2 {}
T {1/188: 48.9 kohm, the width of the R_f units; I_B 0.93 uA at 27 C, so that the
sink's copy, which sits at a higher drain voltage than M1, gives the DAC 0.99 uA} 520 50 0 0 0.2 0.2 {}

T {Booster of M2C} 0 140 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MB2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l65 lab=g2}
C {lab_pin.sym} 80 260 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 120 290 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 260 0 0 {name=l68 lab=vss}
T {0.5/8: strong inversion, holds x2 near 0.4 V at ss and 0.34 V at ff} 140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=ML2 l=8u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=l70 lab=pm}
C {lab_pin.sym} 320 210 0 0 {name=l71 lab=yl2}
C {lab_pin.sym} 320 180 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=ML2C l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l73 lab=yl2}
C {lab_pin.sym} 280 260 0 0 {name=l74 lab=pcas}
C {lab_pin.sym} 320 290 0 0 {name=l75 lab=g2}
C {lab_pin.sym} 320 260 0 0 {name=l76 lab=vdd}
T {quarter of M3 and M3C: I_B/4, cascoded so that x2 does not follow vdd; at I_B/8
the operating point at tt no longer converged} 340 300 0 0 0.2 0.2 {}

T {DAC reference sink} 800 140 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=M5C l=8u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l77 lab=ibdac}
C {lab_pin.sym} 880 180 0 0 {name=l78 lab=g5}
C {lab_pin.sym} 920 210 0 0 {name=l79 lab=x5}
C {lab_pin.sym} 920 180 0 0 {name=l80 lab=vss}
T {10/8: regulated cascode, 0.17 V of V_DS left at ss; narrow, because its drain
capacitance to vss moves the DAC gate line at 1 kHz} 940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=M5 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l81 lab=x5}
C {lab_pin.sym} 880 280 0 0 {name=l82 lab=vn}
C {lab_pin.sym} 920 310 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 280 0 0 {name=l84 lab=vss}
T {40/4: copy of M1, sinks I_B from the DAC reference} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=MB5 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l85 lab=g5}
C {lab_pin.sym} 1080 280 0 0 {name=l86 lab=x5}
C {lab_pin.sym} 1120 310 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1120 280 0 0 {name=l88 lab=vss}
T {2/8: holds x5 at 0.24 V at ss, below the 0.26 V that M5C can leave} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=ML5 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 180 0 0 {name=l90 lab=pm}
C {lab_pin.sym} 1320 210 0 0 {name=l91 lab=yl5}
C {lab_pin.sym} 1320 180 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=ML5C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l93 lab=yl5}
C {lab_pin.sym} 1280 260 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 1320 290 0 0 {name=l95 lab=g5}
C {lab_pin.sym} 1320 260 0 0 {name=l96 lab=vdd}
T {1/14 of M3 and M3C: 80 nA, at which MB5 (2/8) holds x5 at 0.24 V at ss} 1340 300 0 0 0.2 0.2 {}

T {Start-up} 1600 -460 0 0 0.3 0.3 {layer=4}
T {The start-up branch, its sense included, returns to vss_startup, a pin of its own that
hoap_afe joins to vss, so that a bench can read the branch current of the drawn core.} 1600 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=MS1A l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -550 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1680 -520 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1720 -490 0 0 {name=l99 lab=pu1}
C {lab_pin.sym} 1720 -520 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -430 0 0 {name=MS1B l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -460 0 0 {name=l101 lab=pu1}
C {lab_pin.sym} 1680 -430 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1720 -400 0 0 {name=l103 lab=pu2}
C {lab_pin.sym} 1720 -430 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -340 0 0 {name=MS1C l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l105 lab=pu2}
C {lab_pin.sym} 1680 -340 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1720 -310 0 0 {name=l107 lab=kick}
C {lab_pin.sym} 1720 -340 0 0 {name=l108 lab=vdd}
T {3 x 0.15/60 in series: always-on pull-up, tens of nA} 1740 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -220 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -250 0 0 {name=l109 lab=kick}
C {lab_pin.sym} 1680 -220 0 0 {name=l110 lab=sense}
C {lab_pin.sym} 1720 -190 0 0 {name=l111 lab=vss_startup}
C {lab_pin.sym} 1720 -220 0 0 {name=l112 lab=vss}
T {4/0.13, 13 times MS6: sinks several times the pull-up current once the core
runs. Short, because a long sg13_lv_nmos leaks far more with its gate at vss} 1740 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -220 0 0 {name=MS3 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -250 0 0 {name=l113 lab=pm}
C {lab_pin.sym} 1880 -220 0 0 {name=l114 lab=kick}
C {lab_pin.sym} 1920 -190 0 0 {name=l115 lab=kfoot}
C {lab_pin.sym} 1920 -220 0 0 {name=l116 lab=vss}
T {0.3/16: pulls pm down while kick is high; long, because the leakage of 0.5/1
at ff, 70 C (4 nA, rising with its drain voltage) moved I_B by 0.3 %/V} 1940 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -220 0 0 {name=MS4 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 0 {name=l117 lab=pcas}
C {lab_pin.sym} 2080 -220 0 0 {name=l118 lab=kick}
C {lab_pin.sym} 2120 -190 0 0 {name=l119 lab=kfoot}
C {lab_pin.sym} 2120 -220 0 0 {name=l120 lab=vss}
T {0.3/16: pulls pcas down while kick is high, because with no current the cascodes
would keep M3 and M4 off whatever pm does} 2140 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=MSF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 0 {name=l121 lab=kfoot}
C {lab_pin.sym} 2080 -80 0 0 {name=l122 lab=kick}
C {lab_pin.sym} 2120 -50 0 0 {name=l123 lab=vss_startup}
C {lab_pin.sym} 2120 -80 0 0 {name=l124 lab=vss}
T {0.3/0.13 footer: with kick low kfoot floats up, so the leakage of MS3 and MS4 stops
following kick and pm with the supply (PSRR at ff 44.5 dB without it, MS2 at
2/0.13, schematic)} 2140 -30 0 0 0.2 0.2 {}

T {Start-up sense} 1600 40 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MS5 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l126 lab=pm}
C {lab_pin.sym} 1720 130 0 0 {name=l127 lab=ys}
C {lab_pin.sym} 1720 100 0 0 {name=l128 lab=vdd}
T {0.15/12: copy of M3, 5 nA to 17 nA over the range. A PMOS on pm, so that it
leaks picoamperes with the core off; an NMOS on vn switches its current by only
2.5 to 6 at ff, 70 C} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MS5C l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l129 lab=ys}
C {lab_pin.sym} 1680 200 0 0 {name=l130 lab=pcas}
C {lab_pin.sym} 1720 230 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 1720 200 0 0 {name=l132 lab=vdd}
T {0.3/2 on pcas, like M3C: the kick pulls pm low long before pcas, and a copy on pm
alone then reads a running core and lets go of kick with the cascodes still off} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l133 lab=sense}
C {lab_pin.sym} 1680 300 0 0 {name=l134 lab=sense}
C {lab_pin.sym} 1720 330 0 0 {name=l135 lab=vss_startup}
C {lab_pin.sym} 1720 300 0 0 {name=l136 lab=vss}
T {0.3/0.13 diode, the reference side of MS2: short, so that the sense line stays
at vss on picoamperes with the core off. At 0.15 um wide one mismatch sample in 30
left kick at 0.27 V and drew 93 nA at ff, 1.08 V, 70 C} 1740 320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MS7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 410 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1680 440 0 0 {name=l138 lab=sense}
C {lab_pin.sym} 1720 470 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1720 440 0 0 {name=l140 lab=vss}
T {4/4 as a capacitor, source and drain on vss: holds the sense line down through the
supply ramp and while the kick pulls the cascode line, so that kick lets go only once
the core carries its current (bias_settle at ss, 1.08 V 9.7 us without it, schematic)} 1740 460 0 0 0.2 0.2 {}

C {iopin.sym} -200 -740 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -710 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -680 0 0 {name=p3 lab=pbias}
C {iopin.sym} -200 -650 0 0 {name=p4 lab=ibdac}
C {iopin.sym} -200 -620 0 0 {name=p5 lab=vss_startup}
