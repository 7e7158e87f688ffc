v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_comparator.sch   PMOS-input StrongARM latch with SR latch
--------------------------------------------------------------} -40 -680 0 0 0.4 0.4 {}
T {Decides at the rising edge of clk; out is high when inp is above inn.
While clk is low the tail is off and da, db, on, op sit at vss, so the cell
draws leakage only and the SR latch holds the last decision.} -40 -580 0 0 0.3 0.3 {}

T {Clock} 600 -500 0 0 0.3 0.3 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -440 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 -440 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 740 -440 0 1 {name=l2 lab=clkb}

T {Tail} 0 -500 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 280 -420 0 0 {name=l4 lab=clkb}
C {lab_pin.sym} 320 -390 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 320 -420 0 0 {name=l6 lab=vdd}
T {2/0.5: decides 0.5 mV in 5 ns at ss, far inside the 2 us phase} 340 -440 0 0 0.2 0.2 {}

T {Input pair} 0 -360 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 1 {name=M1A l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 180 -270 0 0 {name=l9 lab=da}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1B l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 420 -270 0 0 {name=l13 lab=db}
C {lab_pin.sym} 420 -300 0 0 {name=l14 lab=vdd}
T {4/1: sigma_vt 1.1 mV, about 50 fF of gate on each input} 440 -320 0 0 0.2 0.2 {}

T {Latch PMOS} 0 -240 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 1 {name=M2A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 0 {name=l15 lab=da}
C {lab_pin.sym} 220 -180 0 0 {name=l16 lab=op}
C {lab_pin.sym} 180 -150 0 0 {name=l17 lab=on}
C {lab_pin.sym} 180 -180 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l19 lab=db}
C {lab_pin.sym} 380 -180 0 0 {name=l20 lab=on}
C {lab_pin.sym} 420 -150 0 0 {name=l21 lab=op}
C {lab_pin.sym} 420 -180 0 0 {name=l22 lab=vdd}
T {2/0.5: sigma_vt 2.2 mV, divided by the input stage gain} 440 -200 0 0 0.2 0.2 {}

T {Latch NMOS} 0 -120 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 1 {name=M3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l23 lab=on}
C {lab_pin.sym} 220 -60 0 0 {name=l24 lab=op}
C {lab_pin.sym} 180 -30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M3B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l27 lab=op}
C {lab_pin.sym} 380 -60 0 0 {name=l28 lab=on}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=l30 lab=vss}
T {2/0.5: sigma_vt 3.9 mV, divided by the gain up to their threshold} 440 -80 0 0 0.2 0.2 {}

T {Reset switches} 600 -360 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l31 lab=da}
C {lab_pin.sym} 680 -300 0 0 {name=l32 lab=clkb}
C {lab_pin.sym} 720 -270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 0 {name=l35 lab=db}
C {lab_pin.sym} 830 -300 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 870 -270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 870 -300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 0 {name=l39 lab=on}
C {lab_pin.sym} 680 -180 0 0 {name=l40 lab=clkb}
C {lab_pin.sym} 720 -150 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 -180 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -180 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -210 0 0 {name=l43 lab=op}
C {lab_pin.sym} 830 -180 0 0 {name=l44 lab=clkb}
C {lab_pin.sym} 870 -150 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 870 -180 0 0 {name=l46 lab=vss}
T {0.5/0.13: all four nodes to vss within the low phase; not matched} 890 -240 0 0 0.2 0.2 {}

T {Output inverters and SR latch} 1100 -500 0 0 0.3 0.3 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -440 0 0 {name=xon VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 -440 0 0 {name=l47 lab=on}
C {lab_pin.sym} 1240 -440 0 1 {name=l48 lab=on_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -380 0 0 {name=xop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 -380 0 0 {name=l49 lab=op}
C {lab_pin.sym} 1240 -380 0 1 {name=l50 lab=op_n}
T {Both inverters switch alike whatever the last decision. A latch gate fed
straight from on and op loads them by the state of its output, which at ff
biased each decision toward the opposite one by more than 0.5 mV.} 1300 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 -280 0 0 {name=xset VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 -300 0 0 {name=l51 lab=op_n}
C {lab_pin.sym} 1140 -260 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 1260 -280 0 1 {name=l53 lab=out}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 -150 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 -170 0 0 {name=l54 lab=on_n}
C {lab_pin.sym} 1140 -130 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1260 -150 0 1 {name=l56 lab=qb}
T {on_n and op_n are both high in reset, so the NAND latch holds} 1100 -80 0 0 0.2 0.2 {}

C {iopin.sym} -200 -660 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -630 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -570 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -540 0 0 {name=p5 lab=clk}
C {opin.sym} -200 -510 0 0 {name=p6 lab=out}
