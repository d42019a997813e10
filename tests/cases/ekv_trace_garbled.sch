v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MU_0
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
C {lab_pin.sym} 120 -50 0 1 {name=l1 lab=avdd
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MU_1
W=0.42
L=4
