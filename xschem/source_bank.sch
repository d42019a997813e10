v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source bank: three identical cascoded PMOS units} 40 -560 0 0 0.5 0.5 {}
T {The third unit feeds the sink bank, so that all six outputs carry the same PMOS mirror error.} 40 -510 0 0 0.2 0.2 {}
C {iopin.sym} 60 -440 0 0 {name=p1 lab=avdd}
C {iopin.sym} 60 -410 0 0 {name=p2 lab=pref}
C {iopin.sym} 60 -380 0 0 {name=p3 lab=pcas}
C {iopin.sym} 60 -350 0 0 {name=p4 lab=src0}
C {iopin.sym} 60 -320 0 0 {name=p5 lab=src1}
C {iopin.sym} 60 -290 0 0 {name=p6 lab=feed}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=MM0 W=13.75 L=7 model=pfet_01v8}
C {lab_pin.sym} 320 -390 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 280 -360 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 320 -330 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 320 -360 0 0 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MC0 W=20.555 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 320 -290 0 0 {name=l5 lab=d0}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=src0}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=avdd}
T {src0: pmirror W 13.75 L 7 IC 1.78, pcasc W 20.555 L 0.5 IC 0.1} 260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -360 0 0 {name=MM1 W=13.75 L=7 model=pfet_01v8}
C {lab_pin.sym} 570 -390 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 530 -360 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 570 -330 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 570 -360 0 0 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 -260 0 0 {name=MC1 W=20.555 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 570 -290 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 530 -260 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 570 -230 0 0 {name=l15 lab=src1}
C {lab_pin.sym} 570 -260 0 0 {name=l16 lab=avdd}
T {src1: pmirror W 13.75 L 7 IC 1.78, pcasc W 20.555 L 0.5 IC 0.1} 510 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -360 0 0 {name=MM2 W=13.75 L=7 model=pfet_01v8}
C {lab_pin.sym} 820 -390 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 780 -360 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 820 -330 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 820 -360 0 0 {name=l20 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MC2 W=20.555 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 820 -290 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 780 -260 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 820 -230 0 0 {name=l23 lab=feed}
C {lab_pin.sym} 820 -260 0 0 {name=l24 lab=avdd}
T {feed: pmirror W 13.75 L 7 IC 1.78, pcasc W 20.555 L 0.5 IC 0.1} 760 -190 0 0 0.2 0.2 {}
