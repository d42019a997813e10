v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-voltage cascode bias} 40 -760 0 0 0.5 0.5 {}
T {Each bias diode runs at a higher inversion coefficient than the cascode it biases,
so that the mirror device under the cascode sits a fixed number of UT above its saturation voltage.} 40 -700 0 0 0.2 0.2 {}
C {iopin.sym} 60 -620 0 0 {name=p1 lab=avdd}
C {iopin.sym} 60 -590 0 0 {name=p2 lab=avss}
C {iopin.sym} 60 -560 0 0 {name=p3 lab=nref}
C {iopin.sym} 60 -530 0 0 {name=p4 lab=pref}
C {iopin.sym} 60 -500 0 0 {name=p5 lab=ncas}
C {iopin.sym} 60 -470 0 0 {name=p6 lab=pcas}
T {ncas branch} 300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MPF W=7.03 L=4 model=pfet_01v8}
C {lab_pin.sym} 420 -590 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 380 -560 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 420 -530 0 0 {name=l3 lab=df}
C {lab_pin.sym} 420 -560 0 0 {name=l4 lab=avdd}
T {pfeed: W 7.03 L 4, IC 2, a feed that needs no precise match} 440 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -470 0 0 {name=MPFC W=20.555 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 420 -500 0 0 {name=l5 lab=df}
C {lab_pin.sym} 380 -470 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 420 -440 0 0 {name=l7 lab=ncas}
C {lab_pin.sym} 420 -470 0 0 {name=l8 lab=avdd}
T {pcasc: W 20.555 L 0.5, IC 0.1} 440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 1 {name=MNB W=1.84 L=8 model=nfet_01v8}
C {lab_pin.sym} 380 -380 0 0 {name=l9 lab=ncas}
C {lab_pin.sym} 420 -350 0 1 {name=l10 lab=ncas}
C {lab_pin.sym} 380 -320 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 380 -350 0 0 {name=l12 lab=avss}
T {ncas_bias: W 1.84 L 8, IC 4.9, sink drains 1 UT above VDsat} 300 -300 0 0 0.2 0.2 {}
T {pcas branch} 700 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 1 {name=MPB W=2.99 L=8 model=pfet_01v8}
C {lab_pin.sym} 780 -590 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 820 -560 0 1 {name=l14 lab=pcas}
C {lab_pin.sym} 780 -530 0 0 {name=l15 lab=pcas}
C {lab_pin.sym} 780 -560 0 0 {name=l16 lab=avdd}
T {pcas_bias: W 2.99 L 8, IC 9.4, PMOS drains 2 UT above VDsat} 700 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MNSC W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=pcas}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=ds}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=avss}
T {ncasc: W 5.945 L 0.5, IC 0.1} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MNS W=9.005 L=4 model=nfet_01v8}
C {lab_pin.sym} 820 -330 0 0 {name=l21 lab=ds}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 820 -270 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 820 -300 0 0 {name=l24 lab=avss}
T {ref_m1 copy: W 9.005 L 4} 840 -320 0 0 0.2 0.2 {}
