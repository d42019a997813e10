v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 0.42 L 4
one unit of three} 40 70 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MU_0
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -50 0 1 {name=l1 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MU_1
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MU_2
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MPA W=16 L=16 model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 1 {name=MPB W=16 L=16 model=nfet_01v8_lvt}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 600 0 0 {name=R1
L=43.19
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 600 0 0 {name=R2
L=43.19
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 100 630 200 570 {lab=r1}
