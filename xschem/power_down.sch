v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed by xschem/power_down.tcl. Do not edit by hand.
Change the script and run: tclsh xschem/power_down.tcl xschem/power_down.sch} -560 -720 0 0 0.3 0.3 {}
T {PORTS} -560 -580 0 0 0.4 0.4 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=avdd sim_pinnumber=1}
C {iopin.sym} -500 -460 0 0 {name=p2 lab=avss sim_pinnumber=2}
C {ipin.sym} -500 -420 0 0 {name=p3 lab=pd sim_pinnumber=3}
C {ipin.sym} -500 -380 0 0 {name=p4 lab=tpd sim_pinnumber=4}
C {opin.sym} -500 -340 0 0 {name=p5 lab=pdi sim_pinnumber=5}
C {opin.sym} -500 -300 0 0 {name=p6 lab=pdib sim_pinnumber=6}
C {iopin.sym} -500 -260 0 0 {name=p7 lab=nref sim_pinnumber=7}
C {iopin.sym} -500 -220 0 0 {name=p8 lab=pref sim_pinnumber=8}
C {iopin.sym} -500 -180 0 0 {name=p9 lab=ncas sim_pinnumber=9}
C {iopin.sym} -500 -140 0 0 {name=p10 lab=pcas sim_pinnumber=10}
C {iopin.sym} -500 -100 0 0 {name=p11 lab=nbias sim_pinnumber=11}
C {iopin.sym} -500 -60 0 0 {name=p12 lab=pptat sim_pinnumber=12}
C {iopin.sym} -500 -20 0 0 {name=p13 lab=pcas_t sim_pinnumber=13}
T {POWER-DOWN LOGIC ON AVDD} -40 -620 0 0 0.4 0.4 {}
T {pdib = NOR(pd, tpd), pdi = NOT(pdib). pd and tpd arrive at dvdd levels,
so the long pull-ups stay off with their gate up to 0.36 V below avdd.} -40 -580 0 0 0.25 0.25 {}
T {W 0.42 L 2
series pull-up, gate at dvdd high
in power-down, L 2 for leakage} 40 -350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=Mnor_up_pd
W=0.42
L=2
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
N 120 -450 120 -470 {lab=avdd}
C {lab_pin.sym} 120 -470 0 1 {name=l14 lab=avdd}
N 80 -420 60 -420 {lab=pd}
C {lab_pin.sym} 60 -420 0 0 {name=l15 lab=pd}
N 120 -420 220 -420 {lab=avdd}
C {lab_pin.sym} 220 -420 0 1 {name=l16 lab=avdd}
N 120 -390 120 -370 {lab=nor_mid}
C {lab_pin.sym} 120 -370 0 1 {name=l17 lab=nor_mid}
T {W 0.42 L 2
series pull-up, gate at dvdd high
in power-down, L 2 for leakage} 40 -90 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=Mnor_up_tpd
W=0.42
L=2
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
N 120 -190 120 -210 {lab=nor_mid}
C {lab_pin.sym} 120 -210 0 1 {name=l18 lab=nor_mid}
N 80 -160 60 -160 {lab=tpd}
C {lab_pin.sym} 60 -160 0 0 {name=l19 lab=tpd}
N 120 -160 220 -160 {lab=avdd}
C {lab_pin.sym} 220 -160 0 1 {name=l20 lab=avdd}
N 120 -130 120 -110 {lab=pdib}
C {lab_pin.sym} 120 -110 0 1 {name=l21 lab=pdib}
T {W 0.42 L 1
pull-down, holds avdd while pd is low} 360 -90 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 -160 0 0 {name=Mnor_down_pd
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 -190 440 -210 {lab=pdib}
C {lab_pin.sym} 440 -210 0 1 {name=l22 lab=pdib}
N 400 -160 380 -160 {lab=pd}
C {lab_pin.sym} 380 -160 0 0 {name=l23 lab=pd}
N 440 -160 540 -160 {lab=avss}
C {lab_pin.sym} 540 -160 0 1 {name=l24 lab=avss}
N 440 -130 440 -110 {lab=avss}
C {lab_pin.sym} 440 -110 0 1 {name=l25 lab=avss}
T {W 0.42 L 1
pull-down, holds avdd while pd is low} 680 -90 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=Mnor_down_tpd
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 -190 760 -210 {lab=pdib}
C {lab_pin.sym} 760 -210 0 1 {name=l26 lab=pdib}
N 720 -160 700 -160 {lab=tpd}
C {lab_pin.sym} 700 -160 0 0 {name=l27 lab=tpd}
N 760 -160 860 -160 {lab=avss}
C {lab_pin.sym} 860 -160 0 1 {name=l28 lab=avss}
N 760 -130 760 -110 {lab=avss}
C {lab_pin.sym} 760 -110 0 1 {name=l29 lab=avss}
T {W 0.42 L 1
holds avdd while pd is low} 1000 -350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -420 0 0 {name=Minv_up
W=0.42
L=1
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
N 1080 -450 1080 -470 {lab=avdd}
C {lab_pin.sym} 1080 -470 0 1 {name=l30 lab=avdd}
N 1040 -420 1020 -420 {lab=pdib}
C {lab_pin.sym} 1020 -420 0 0 {name=l31 lab=pdib}
N 1080 -420 1180 -420 {lab=avdd}
C {lab_pin.sym} 1180 -420 0 1 {name=l32 lab=avdd}
N 1080 -390 1080 -370 {lab=pdi}
C {lab_pin.sym} 1080 -370 0 1 {name=l33 lab=pdi}
T {W 0.42 L 1
holds avdd in power-down} 1000 -90 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -160 0 0 {name=Minv_down
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 -190 1080 -210 {lab=pdi}
C {lab_pin.sym} 1080 -210 0 1 {name=l34 lab=pdi}
N 1040 -160 1020 -160 {lab=pdib}
C {lab_pin.sym} 1020 -160 0 0 {name=l35 lab=pdib}
N 1080 -160 1180 -160 {lab=avss}
C {lab_pin.sym} 1180 -160 0 1 {name=l36 lab=avss}
N 1080 -130 1080 -110 {lab=avss}
C {lab_pin.sym} 1080 -110 0 1 {name=l37 lab=avss}
T {GATE-LINE CLAMPS} -40 40 0 0 0.4 0.4 {}
T {On in power-down. Each pulls a few pF to its rail well inside 1 us,
and leaks a few pA when off.} -40 80 0 0 0.25 0.25 {}
T {W 1 L 0.5
clamp to avss, L 0.5 for leakage} 40 510 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=Mclamp_nref
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 410 120 390 {lab=nref}
C {lab_pin.sym} 120 390 0 1 {name=l38 lab=nref}
N 80 440 60 440 {lab=pdi}
C {lab_pin.sym} 60 440 0 0 {name=l39 lab=pdi}
N 120 440 220 440 {lab=avss}
C {lab_pin.sym} 220 440 0 1 {name=l40 lab=avss}
N 120 470 120 490 {lab=avss}
C {lab_pin.sym} 120 490 0 1 {name=l41 lab=avss}
T {W 1 L 0.5
clamp to avss, L 0.5 for leakage} 360 510 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=Mclamp_ncas
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 410 440 390 {lab=ncas}
C {lab_pin.sym} 440 390 0 1 {name=l42 lab=ncas}
N 400 440 380 440 {lab=pdi}
C {lab_pin.sym} 380 440 0 0 {name=l43 lab=pdi}
N 440 440 540 440 {lab=avss}
C {lab_pin.sym} 540 440 0 1 {name=l44 lab=avss}
N 440 470 440 490 {lab=avss}
C {lab_pin.sym} 440 490 0 1 {name=l45 lab=avss}
T {W 1 L 0.5
clamp to avss, L 0.5 for leakage} 680 510 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 740 440 0 0 {name=Mclamp_nbias
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 410 760 390 {lab=nbias}
C {lab_pin.sym} 760 390 0 1 {name=l46 lab=nbias}
N 720 440 700 440 {lab=pdi}
C {lab_pin.sym} 700 440 0 0 {name=l47 lab=pdi}
N 760 440 860 440 {lab=avss}
C {lab_pin.sym} 860 440 0 1 {name=l48 lab=avss}
N 760 470 760 490 {lab=avss}
C {lab_pin.sym} 760 490 0 1 {name=l49 lab=avss}
T {W 2 L 0.5
clamp to avdd, W 2 to hold a few mV
against a 1 uA feed, L 0.5 for leakage} 40 290 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=Mclamp_pref
W=2
L=0.5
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
N 120 190 120 170 {lab=avdd}
C {lab_pin.sym} 120 170 0 1 {name=l50 lab=avdd}
N 80 220 60 220 {lab=pdib}
C {lab_pin.sym} 60 220 0 0 {name=l51 lab=pdib}
N 120 220 220 220 {lab=avdd}
C {lab_pin.sym} 220 220 0 1 {name=l52 lab=avdd}
N 120 250 120 270 {lab=pref}
C {lab_pin.sym} 120 270 0 1 {name=l53 lab=pref}
T {W 2 L 0.5
clamp to avdd, W 2 to hold a few mV
against a 1 uA feed, L 0.5 for leakage} 360 290 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=Mclamp_pcas
W=2
L=0.5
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
N 440 190 440 170 {lab=avdd}
C {lab_pin.sym} 440 170 0 1 {name=l54 lab=avdd}
N 400 220 380 220 {lab=pdib}
C {lab_pin.sym} 380 220 0 0 {name=l55 lab=pdib}
N 440 220 540 220 {lab=avdd}
C {lab_pin.sym} 540 220 0 1 {name=l56 lab=avdd}
N 440 250 440 270 {lab=pcas}
C {lab_pin.sym} 440 270 0 1 {name=l57 lab=pcas}
T {W 2 L 0.5
clamp to avdd, W 2 to hold a few mV
against a 1 uA feed, L 0.5 for leakage} 680 290 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 220 0 0 {name=Mclamp_pptat
W=2
L=0.5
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
N 760 190 760 170 {lab=avdd}
C {lab_pin.sym} 760 170 0 1 {name=l58 lab=avdd}
N 720 220 700 220 {lab=pdib}
C {lab_pin.sym} 700 220 0 0 {name=l59 lab=pdib}
N 760 220 860 220 {lab=avdd}
C {lab_pin.sym} 860 220 0 1 {name=l60 lab=avdd}
N 760 250 760 270 {lab=pptat}
C {lab_pin.sym} 760 270 0 1 {name=l61 lab=pptat}
T {W 2 L 0.5
clamp to avdd, W 2 to hold a few mV
against a 1 uA feed, L 0.5 for leakage} 1000 290 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 220 0 0 {name=Mclamp_pcas_t
W=2
L=0.5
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
N 1080 190 1080 170 {lab=avdd}
C {lab_pin.sym} 1080 170 0 1 {name=l62 lab=avdd}
N 1040 220 1020 220 {lab=pdib}
C {lab_pin.sym} 1020 220 0 0 {name=l63 lab=pdib}
N 1080 220 1180 220 {lab=avdd}
C {lab_pin.sym} 1180 220 0 1 {name=l64 lab=avdd}
N 1080 250 1080 270 {lab=pcas_t}
C {lab_pin.sym} 1080 270 0 1 {name=l65 lab=pcas_t}
