v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sink bank: low-voltage cascode mirror, one input and four outputs}
T {sink_main: IC 0.95, the least area (163 um2) for a 0.71% pair sigma that still leaves headroom at 0.25 V, slow_res_low} 40 -470 0 0 0.2 0.2 {} 40 -560 0 0 0.5 0.5 {}
T {Every main device is two fingers, each its own instance, for the common-centroid array.
The input stack's top node is nbias, so input and outputs see the same drain voltage.} 40 -510 0 0 0.2 0.2 {}
C {iopin.sym} 60 -440 0 0 {name=p1 lab=avss}
C {iopin.sym} 60 -410 0 0 {name=p2 lab=nbias}
C {iopin.sym} 60 -380 0 0 {name=p3 lab=ncas}
C {iopin.sym} 60 -350 0 0 {name=p4 lab=snk0}
C {iopin.sym} 60 -320 0 0 {name=p5 lab=snk1}
C {iopin.sym} 60 -290 0 0 {name=p6 lab=snk2}
C {iopin.sym} 60 -260 0 0 {name=p7 lab=snk3}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=MCI W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 320 -390 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 280 -360 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 320 -330 0 0 {name=l3 lab=xi}
C {lab_pin.sym} 320 -360 0 0 {name=l4 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MMIA W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 320 -290 0 0 {name=l5 lab=xi}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MMIB W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 320 -190 0 0 {name=l9 lab=xi}
C {lab_pin.sym} 280 -160 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 320 -160 0 0 {name=l12 lab=avss}
T {input: ncasc W 5.945 L 0.5 IC 0.1, sink_main 2 x W 6.955 L 11.695} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -360 0 0 {name=MC0 W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 570 -390 0 0 {name=l13 lab=snk0}
C {lab_pin.sym} 530 -360 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 570 -330 0 0 {name=l15 lab=x0}
C {lab_pin.sym} 570 -360 0 0 {name=l16 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -260 0 0 {name=MM0A W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 570 -290 0 0 {name=l17 lab=x0}
C {lab_pin.sym} 530 -260 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 570 -230 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 570 -260 0 0 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -160 0 0 {name=MM0B W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 570 -190 0 0 {name=l21 lab=x0}
C {lab_pin.sym} 530 -160 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 570 -130 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 570 -160 0 0 {name=l24 lab=avss}
T {snk0} 530 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=MC1 W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 820 -390 0 0 {name=l25 lab=snk1}
C {lab_pin.sym} 780 -360 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 820 -330 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 820 -360 0 0 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=MM1A W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 820 -290 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 780 -260 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 820 -230 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 820 -260 0 0 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MM1B W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 820 -190 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 780 -160 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 820 -130 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 820 -160 0 0 {name=l36 lab=avss}
T {snk1} 780 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -360 0 0 {name=MC2 W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1070 -390 0 0 {name=l37 lab=snk2}
C {lab_pin.sym} 1030 -360 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 1070 -330 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 1070 -360 0 0 {name=l40 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -260 0 0 {name=MM2A W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 1070 -290 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1030 -260 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 1070 -230 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 1070 -260 0 0 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -160 0 0 {name=MM2B W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 1070 -190 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 1030 -160 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1070 -130 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 1070 -160 0 0 {name=l48 lab=avss}
T {snk2} 1030 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=MC3 W=5.945 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1320 -390 0 0 {name=l49 lab=snk3}
C {lab_pin.sym} 1280 -360 0 0 {name=l50 lab=ncas}
C {lab_pin.sym} 1320 -330 0 0 {name=l51 lab=x3}
C {lab_pin.sym} 1320 -360 0 0 {name=l52 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -260 0 0 {name=MM3A W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 1320 -290 0 0 {name=l53 lab=x3}
C {lab_pin.sym} 1280 -260 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1320 -230 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 1320 -260 0 0 {name=l56 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=MM3B W=6.955 L=11.695 model=nfet_01v8}
C {lab_pin.sym} 1320 -190 0 0 {name=l57 lab=x3}
C {lab_pin.sym} 1280 -160 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1320 -130 0 0 {name=l59 lab=avss}
C {lab_pin.sym} 1320 -160 0 0 {name=l60 lab=avss}
T {snk3} 1280 -90 0 0 0.2 0.2 {}
