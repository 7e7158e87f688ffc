v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
hoap_core.sch   transimpedance core: bias, OTA, feedback
--------------------------------------------------------------} -40 -560 0 0 0.4 0.4 {}
T {out (OTA output) and fb (far end of the feedback network) are separate
ports, so that a bench can break the loop between them; hoap_afe joins them.} -40 -460 0 0 0.3 0.3 {}
C {hoap_bias.sym} 100 -250 0 0 {name=xbias}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -250 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 200 -270 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 200 -250 0 1 {name=l4 lab=ibdac}
C {lab_pin.sym} 0 -230 0 0 {name=l14 lab=vss_startup}
C {hoap_ota.sym} 500 -250 0 0 {name=xota}
C {lab_pin.sym} 400 -280 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -260 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 400 -240 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 400 -220 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 600 -280 0 1 {name=l9 lab=out}
C {lab_pin.sym} 600 -260 0 1 {name=l10 lab=pbias}
C {hoap_feedback.sym} 500 -80 0 0 {name=xfb}
C {lab_pin.sym} 400 -90 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 600 -90 0 1 {name=l12 lab=fb}
C {lab_pin.sym} 600 -70 0 1 {name=l13 lab=vss}
C {iopin.sym} -200 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -510 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -480 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -450 0 0 {name=p4 lab=vref}
C {opin.sym} -200 -420 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -390 0 0 {name=p6 lab=fb}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=ibdac}
C {iopin.sym} -200 -330 0 0 {name=p8 lab=vss_startup}
