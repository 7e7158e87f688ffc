v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_feedback.sch   500 kohm in parallel with 20 pF
--------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {}
T {R_f is eleven rppd units of the width and orientation of R_b in hoap_bias,
so the DAC step I_B R_f / 10 follows U_T and not the sheet resistance.} -40 -460 0 0 0.3 0.3 {}
T {R_f, 11 x 45.45 kohm} 0 -360 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=RF1 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -310 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -250 0 0 {name=l2 lab=r1}
C {sg13g2_pr/rppd.sym} 100 -280 0 0 {name=RF2 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -310 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 100 -250 0 0 {name=l4 lab=r2}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=RF3 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -310 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 200 -250 0 0 {name=l6 lab=r3}
C {sg13g2_pr/rppd.sym} 300 -280 0 0 {name=RF4 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -310 0 0 {name=l7 lab=r3}
C {lab_pin.sym} 300 -250 0 0 {name=l8 lab=r4}
C {sg13g2_pr/rppd.sym} 400 -280 0 0 {name=RF5 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -310 0 0 {name=l9 lab=r4}
C {lab_pin.sym} 400 -250 0 0 {name=l10 lab=r5}
C {sg13g2_pr/rppd.sym} 500 -280 0 0 {name=RF6 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -310 0 0 {name=l11 lab=r5}
C {lab_pin.sym} 500 -250 0 0 {name=l12 lab=r6}
C {sg13g2_pr/rppd.sym} 600 -280 0 0 {name=RF7 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -310 0 0 {name=l13 lab=r6}
C {lab_pin.sym} 600 -250 0 0 {name=l14 lab=r7}
C {sg13g2_pr/rppd.sym} 700 -280 0 0 {name=RF8 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -310 0 0 {name=l15 lab=r7}
C {lab_pin.sym} 700 -250 0 0 {name=l16 lab=r8}
C {sg13g2_pr/rppd.sym} 800 -280 0 0 {name=RF9 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -310 0 0 {name=l17 lab=r8}
C {lab_pin.sym} 800 -250 0 0 {name=l18 lab=r9}
C {sg13g2_pr/rppd.sym} 900 -280 0 0 {name=RF10 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -310 0 0 {name=l19 lab=r9}
C {lab_pin.sym} 900 -250 0 0 {name=l20 lab=r10}
C {sg13g2_pr/rppd.sym} 1000 -280 0 0 {name=RF11 w=1u l=175.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -310 0 0 {name=l21 lab=r10}
C {lab_pin.sym} 1000 -250 0 0 {name=l22 lab=out}
T {1/175.6 each: 45.45 kohm, 11 in series give 500 kohm} 0 -220 0 0 0.2 0.2 {}
T {C_f, 4 x 5 pF} 0 -160 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=CF1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -110 0 0 {name=l30 lab=in}
C {lab_pin.sym} 0 -50 0 0 {name=l31 lab=out}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=CF2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -110 0 0 {name=l32 lab=in}
C {lab_pin.sym} 100 -50 0 0 {name=l33 lab=out}
C {sg13g2_pr/cap_cmim.sym} 200 -80 0 0 {name=CF3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -110 0 0 {name=l34 lab=in}
C {lab_pin.sym} 200 -50 0 0 {name=l35 lab=out}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=CF4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -110 0 0 {name=l36 lab=in}
C {lab_pin.sym} 300 -50 0 0 {name=l37 lab=out}
T {57.7 x 57.7 um each: 5.0 pF; bottom plates on out, so pd sees no plate load} 0 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -540 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -510 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -480 0 0 {name=p3 lab=vss}
