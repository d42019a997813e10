v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level-sensing start-up and wake slew} 40 -760 0 0 0.5 0.5 {}
T {s is high while nref is near ground. The followers then lift nref, nbias and ncas to
about s minus a threshold, and s settles where MSN sinks the stack's current, so
nref parks below its operating point. MK1 pulls pref down only until MP1 lifts
nref past that point, and M2 and the loop take the lines the rest of the way.} 40 -700 0 0 0.2 0.2 {}
C {iopin.sym} 60 -620 0 0 {name=p1 lab=avdd}
C {iopin.sym} 60 -590 0 0 {name=p2 lab=avss}
C {iopin.sym} 60 -560 0 0 {name=p3 lab=pdi}
C {iopin.sym} 60 -530 0 0 {name=p4 lab=nref}
C {iopin.sym} 60 -500 0 0 {name=p5 lab=pref}
C {iopin.sym} 60 -470 0 0 {name=p6 lab=pcas}
C {iopin.sym} 60 -440 0 0 {name=p7 lab=pcas_t}
C {iopin.sym} 60 -410 0 0 {name=p8 lab=ncas}
C {iopin.sym} 60 -380 0 0 {name=p9 lab=nbias}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=MK1 W=0.42 L=14 model=nfet_01v8}
C {lab_pin.sym} 1020 -590 0 0 {name=l25 lab=pref}
C {lab_pin.sym} 980 -560 0 0 {name=l26 lab=s}
C {lab_pin.sym} 1020 -530 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1020 -560 0 0 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MK2 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1020 -470 0 0 {name=l29 lab=pcas}
C {lab_pin.sym} 980 -440 0 0 {name=l30 lab=s}
C {lab_pin.sym} 1020 -410 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1020 -440 0 0 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MK4 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1020 -350 0 0 {name=l33 lab=pcas_t}
C {lab_pin.sym} 980 -320 0 0 {name=l34 lab=s}
C {lab_pin.sym} 1020 -290 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 1020 -320 0 0 {name=l36 lab=avss}
T {MK1 W 0.42 L 14: a few uA with s at its parked level, so pref
crosses its dead band in under a microsecond and stops within
about 50 mV of its value once MP1 lifts nref and s falls.
MK2, MK4 W 0.42 L 1: the cascode gates may go to ground,
the copies below them set the current.} 1060 -500 0 0 0.2 0.2 {}
T {Followers} 1300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -560 0 0 {name=MFN W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1420 -590 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1420 -530 0 0 {name=l43 lab=nref}
C {lab_pin.sym} 1420 -560 0 0 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -440 0 0 {name=MFB W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1420 -470 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 1380 -440 0 0 {name=l46 lab=s}
C {lab_pin.sym} 1420 -410 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1420 -440 0 0 {name=l48 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 0 {name=MFC W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1420 -350 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 1380 -320 0 0 {name=l50 lab=s}
C {lab_pin.sym} 1420 -290 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 1420 -320 0 0 {name=l52 lab=avss}
T {W 0.42 L 0.5: the small gates keep s fast. Each line parks a
threshold below s, so nref, nbias and ncas are charged while
pref is still in its dead band, and no copy is overdriven.} 1460 -260 0 0 0.2 0.2 {}
