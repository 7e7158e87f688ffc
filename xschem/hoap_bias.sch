v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_bias.sch   constant-gm bias with start-up branch
--------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {}
T {Core: I_B = U_T ln4 / R_b in weak inversion, because the NMOS bulk sits at vss.
The pair runs at IC 0.3, so I_B is about 1.2 times that.
R_b has the width and orientation of the R_f units in hoap_feedback.} -40 -460 0 0 0.3 0.3 {}

T {PMOS mirror} 0 -360 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 1 {name=M4 l=8u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -300 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 80 -270 0 0 {name=l3 lab=vnc}
C {lab_pin.sym} 80 -300 0 0 {name=l4 lab=vdd}
T {14/8: IC 2, L = 8 um for low flicker noise and output conductance} -120 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=8u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {14/8: diode, sets pbias} 440 -250 0 0 0.2 0.2 {}

T {NMOS pair, K = 4, cascoded} 0 -200 0 0 0.3 0.3 {layer=4}
T {The cascodes hold both pair drains near 0.16 V. Uncascoded, the drain-voltage
dependence of sg13_lv_nmos in weak inversion (47 % from 0.16 V to 0.75 V at L = 2 um)
raised I_B by half.} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 1 {name=M1C l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -190 0 0 {name=l9 lab=vnc}
C {lab_pin.sym} 120 -160 0 0 {name=l10 lab=vnc}
C {lab_pin.sym} 80 -130 0 0 {name=l11 lab=vn}
C {lab_pin.sym} 80 -160 0 0 {name=l12 lab=vss}
T {20/2: diode, sets the cascode gate vnc} -120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 1 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -110 0 0 {name=l61 lab=vn}
C {lab_pin.sym} 120 -80 0 0 {name=l62 lab=vn}
C {lab_pin.sym} 80 -50 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 80 -80 0 0 {name=l64 lab=vss}
T {40/4: IC 0.3, 160 um2 for the half-step unit noise} -120 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2C l=2u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 280 -200 0 0 {name=l66 lab=vnc}
C {lab_pin.sym} 320 -170 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 320 -200 0 0 {name=l68 lab=vss}
T {80/2: four times M1C, so x2 sits about 47 mV above vn} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=M2A l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 280 -120 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 320 -90 0 0 {name=l15 lab=nr}
C {lab_pin.sym} 320 -120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=M2B l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -150 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 400 -120 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 440 -90 0 0 {name=l19 lab=nr}
C {lab_pin.sym} 440 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -120 0 0 {name=M2C2 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -150 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 520 -120 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 560 -90 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 560 -120 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -120 0 0 {name=M2D l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 640 -120 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 680 -90 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 680 -120 0 0 {name=l28 lab=vss}
T {4 x 40/4: K = 4, separate devices for a common-centroid layout} 300 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RB w=1u l=162u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 10 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 500 70 0 0 {name=l30 lab=vss}
T {1/162: 42 kohm, the width of the R_f units, I_B 1.0 uA at 27 C} 520 30 0 0 0.2 0.2 {}

T {DAC reference sink} 800 -260 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M5C l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l69 lab=ibdac}
C {lab_pin.sym} 880 -200 0 0 {name=l70 lab=vnc}
C {lab_pin.sym} 920 -170 0 0 {name=l71 lab=x5}
C {lab_pin.sym} 920 -200 0 0 {name=l72 lab=vss}
T {20/2: copy of M1C} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M5 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l31 lab=x5}
C {lab_pin.sym} 880 -120 0 0 {name=l32 lab=vn}
C {lab_pin.sym} 920 -90 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 -120 0 0 {name=l34 lab=vss}
T {40/4: copy of M1, sinks I_B} 940 -70 0 0 0.2 0.2 {}

T {Start-up} 1100 -360 0 0 0.3 0.3 {layer=4}
T {MS2 and MS3 return to vss_startup, a pin of its own that hoap_afe joins to vss,
so that a bench can read the start-up branch current of the drawn core.} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -420 0 0 {name=MS1A l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 -420 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 -390 0 0 {name=l37 lab=pu1}
C {lab_pin.sym} 1220 -420 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -330 0 0 {name=MS1B l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 0 {name=l53 lab=pu1}
C {lab_pin.sym} 1180 -330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l55 lab=pu2}
C {lab_pin.sym} 1220 -330 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MS1C l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l57 lab=pu2}
C {lab_pin.sym} 1180 -240 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 -210 0 0 {name=l59 lab=kick}
C {lab_pin.sym} 1220 -240 0 0 {name=l60 lab=vdd}
T {3 x 0.15/60 in series: always-on pull-up, tens of nA} 1240 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MS2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 1180 -120 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 1220 -90 0 0 {name=l41 lab=vss_startup}
C {lab_pin.sym} 1220 -120 0 0 {name=l42 lab=vss}
T {10/2: half the W/L of M1, sinks up to I_B/2, holds kick at vss} 1240 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1380 -120 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 1420 -90 0 0 {name=l45 lab=vss_startup}
C {lab_pin.sym} 1420 -120 0 0 {name=l46 lab=vss}
T {0.5/1: pulls pbias down while kick is high} 1440 -70 0 0 0.2 0.2 {}

C {iopin.sym} -200 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -510 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -480 0 0 {name=p3 lab=pbias}
C {iopin.sym} -200 -450 0 0 {name=p4 lab=ibdac}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vss_startup}
