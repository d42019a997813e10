v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level-sensing start-up and wake slew} 40 -760 0 0 0.5 0.5 {}
T {s is high while nref is near ground, and the kick devices then pull pref and pcas low.
Every PMOS copy then slews its own line (nref, ncas, nbias) at several times its steady current.} 40 -700 0 0 0.2 0.2 {}
C {iopin.sym} 60 -620 0 0 {name=p1 lab=avdd}
C {iopin.sym} 60 -590 0 0 {name=p2 lab=avss}
C {iopin.sym} 60 -560 0 0 {name=p3 lab=pdi}
C {iopin.sym} 60 -530 0 0 {name=p4 lab=nref}
C {iopin.sym} 60 -500 0 0 {name=p5 lab=pref}
C {iopin.sym} 60 -470 0 0 {name=p6 lab=pcas}
C {iopin.sym} 60 -440 0 0 {name=p7 lab=pptat}
C {iopin.sym} 60 -410 0 0 {name=p8 lab=pcas_t}
T {Weak pull-up, off in power-down} 300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MPU1 W=0.42 L=10 model=pfet_01v8}
C {lab_pin.sym} 420 -590 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 380 -560 0 0 {name=l2 lab=pdi}
C {lab_pin.sym} 420 -530 0 0 {name=l3 lab=pu1}
C {lab_pin.sym} 420 -560 0 0 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -470 0 0 {name=MPU2 W=0.42 L=10 model=pfet_01v8}
C {lab_pin.sym} 420 -500 0 0 {name=l5 lab=pu1}
C {lab_pin.sym} 380 -470 0 0 {name=l6 lab=pdi}
C {lab_pin.sym} 420 -440 0 0 {name=l7 lab=pu2}
C {lab_pin.sym} 420 -470 0 0 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPU3 W=0.42 L=10 model=pfet_01v8}
C {lab_pin.sym} 420 -410 0 0 {name=l9 lab=pu2}
C {lab_pin.sym} 380 -380 0 0 {name=l10 lab=pdi}
C {lab_pin.sym} 420 -350 0 0 {name=l11 lab=pu3}
C {lab_pin.sym} 420 -380 0 0 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -290 0 0 {name=MPU4 W=0.42 L=10 model=pfet_01v8}
C {lab_pin.sym} 420 -320 0 0 {name=l13 lab=pu3}
C {lab_pin.sym} 380 -290 0 0 {name=l14 lab=pdi}
C {lab_pin.sym} 420 -260 0 0 {name=l15 lab=s}
C {lab_pin.sym} 420 -290 0 0 {name=l16 lab=avdd}
T {4 x W 0.42 L 10 in series: about 0.1 uA residue, stacked for power-down leakage} 460 -450 0 0 0.2 0.2 {}
T {Sense and clamp} 300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MSN W=9.005 L=4 model=nfet_01v8}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=s}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=avss}
T {ref_m1 copy: W 9.005 L 4, sinks about 1 uA at the operating point} 300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MSC W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 720 -180 0 0 {name=l21 lab=s}
C {lab_pin.sym} 680 -150 0 0 {name=l22 lab=pdi}
C {lab_pin.sym} 720 -120 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 720 -150 0 0 {name=l24 lab=avss}
T {W 0.42 L 1: holds s low in power-down} 660 -90 0 0 0.2 0.2 {}
T {Kick devices} 900 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=MK1 W=0.42 L=4 model=nfet_01v8}
C {lab_pin.sym} 1020 -590 0 0 {name=l25 lab=pref}
C {lab_pin.sym} 980 -560 0 0 {name=l26 lab=s}
C {lab_pin.sym} 1020 -530 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1020 -560 0 0 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MK2 W=0.42 L=4 model=nfet_01v8}
C {lab_pin.sym} 1020 -470 0 0 {name=l29 lab=pcas}
C {lab_pin.sym} 980 -440 0 0 {name=l30 lab=s}
C {lab_pin.sym} 1020 -410 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1020 -440 0 0 {name=l32 lab=avss}
T {W 0.42 L 4: about 10 uA of kick, long for power-down leakage} 1060 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MK3 W=0.42 L=8 model=nfet_01v8}
C {lab_pin.sym} 1020 -350 0 0 {name=l33 lab=pptat}
C {lab_pin.sym} 980 -320 0 0 {name=l34 lab=s}
C {lab_pin.sym} 1020 -290 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 1020 -320 0 0 {name=l36 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MK4 W=0.42 L=4 model=nfet_01v8}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=pcas_t}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=s}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=avss}
T {MK3 W 0.42 L 8: a few uA on pptat, so the PTAT sources are not driven
far past their operating point while nref is still low.
MK4 W 0.42 L 4: pcas_t, as MK2 pulls pcas.} 1060 -280 0 0 0.2 0.2 {}
