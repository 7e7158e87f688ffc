v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_ota.sch   PMOS-input two-stage Miller OTA
--------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {}
T {Stage one is non-inverting from inp to x, so out follows inp.
Both current sources mirror the 14/8 diode of hoap_bias.} -40 -460 0 0 0.3 0.3 {}

T {Tail} 0 -380 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MT l=8u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 320 -290 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 320 -320 0 0 {name=l4 lab=vdd}
T {28/8: 2 x the bias diode, 2 uA, V_SD,sat 0.1 V} 340 -340 0 0 0.2 0.2 {}

T {Input pair} 0 -240 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 1 {name=M1A l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 220 -180 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 180 -150 0 0 {name=l7 lab=x}
C {lab_pin.sym} 180 -180 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M1B l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -180 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -150 0 0 {name=l11 lab=y}
C {lab_pin.sym} 420 -180 0 0 {name=l12 lab=tail}
T {80/4: IC 0.4 at 1 uA, gm 25 uS; 320 um2 each halves the flicker noise of 40/2; wells on tail} 440 -200 0 0 0.2 0.2 {}

T {Mirror load} 0 -100 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 1 {name=M3A l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 0 {name=l13 lab=x}
C {lab_pin.sym} 220 -40 0 0 {name=l14 lab=y}
C {lab_pin.sym} 180 -10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M3B l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 380 -40 0 0 {name=l18 lab=y}
C {lab_pin.sym} 420 -10 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l20 lab=vss}
T {4/8: IC 4, gm 11 uS below gm1 so its flicker noise counts less; M3B is the diode on the inn side} 440 -20 0 0 0.2 0.2 {}

T {Second stage} 700 -380 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=M7 l=8u w=112u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 880 -320 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 920 -290 0 0 {name=l23 lab=out}
C {lab_pin.sym} 920 -320 0 0 {name=l24 lab=vdd}
T {112/8: 8 x the bias diode, 8 uA} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=M6 l=8u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l25 lab=out}
C {lab_pin.sym} 880 -40 0 0 {name=l26 lab=x}
C {lab_pin.sym} 920 -10 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 -40 0 0 {name=l28 lab=vss}
T {32/8: 8 x the load density at 8 uA, gm 95 uS} 940 -20 0 0 0.2 0.2 {}

T {Compensation} 700 -240 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 760 -170 0 0 {name=RZ w=1u l=57.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -200 0 0 {name=l29 lab=x}
C {lab_pin.sym} 760 -140 0 0 {name=l30 lab=z}
T {1/57.8: 15 kohm, above 1/gm2, puts the zero in the left half-plane} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -170 0 0 {name=CC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -200 0 0 {name=l31 lab=z}
C {lab_pin.sym} 840 -140 0 0 {name=l32 lab=out}
T {57.7 x 57.7 um: 5.0 pF, one unit of the C_f array; crossover near 0.5 MHz at beta 0.6; bottom plate on out} 860 -200 0 0 0.2 0.2 {}

C {iopin.sym} -200 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -510 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -450 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -420 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -390 0 0 {name=p6 lab=pbias}
