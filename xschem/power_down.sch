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
C {lab_pin.sym} 120 -470 0 1 {name=l_Mnor_up_pd_upper lab=avdd}
N 80 -420 60 -420 {lab=pd}
C {lab_pin.sym} 60 -420 0 0 {name=l_Mnor_up_pd_gate lab=pd}
N 120 -420 220 -420 {lab=avdd}
C {lab_pin.sym} 220 -420 0 1 {name=l_Mnor_up_pd_bulk lab=avdd}
N 120 -390 120 -370 {lab=nor_mid}
C {lab_pin.sym} 120 -370 0 1 {name=l_Mnor_up_pd_lower lab=nor_mid}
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
C {lab_pin.sym} 120 -210 0 1 {name=l_Mnor_up_tpd_upper lab=nor_mid}
N 80 -160 60 -160 {lab=tpd}
C {lab_pin.sym} 60 -160 0 0 {name=l_Mnor_up_tpd_gate lab=tpd}
N 120 -160 220 -160 {lab=avdd}
C {lab_pin.sym} 220 -160 0 1 {name=l_Mnor_up_tpd_bulk lab=avdd}
N 120 -130 120 -110 {lab=pdib}
C {lab_pin.sym} 120 -110 0 1 {name=l_Mnor_up_tpd_lower lab=pdib}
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
C {lab_pin.sym} 440 -210 0 1 {name=l_Mnor_down_pd_upper lab=pdib}
N 400 -160 380 -160 {lab=pd}
C {lab_pin.sym} 380 -160 0 0 {name=l_Mnor_down_pd_gate lab=pd}
N 440 -160 540 -160 {lab=avss}
C {lab_pin.sym} 540 -160 0 1 {name=l_Mnor_down_pd_bulk lab=avss}
N 440 -130 440 -110 {lab=avss}
C {lab_pin.sym} 440 -110 0 1 {name=l_Mnor_down_pd_lower lab=avss}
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
C {lab_pin.sym} 760 -210 0 1 {name=l_Mnor_down_tpd_upper lab=pdib}
N 720 -160 700 -160 {lab=tpd}
C {lab_pin.sym} 700 -160 0 0 {name=l_Mnor_down_tpd_gate lab=tpd}
N 760 -160 860 -160 {lab=avss}
C {lab_pin.sym} 860 -160 0 1 {name=l_Mnor_down_tpd_bulk lab=avss}
N 760 -130 760 -110 {lab=avss}
C {lab_pin.sym} 760 -110 0 1 {name=l_Mnor_down_tpd_lower lab=avss}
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
C {lab_pin.sym} 1080 -470 0 1 {name=l_Minv_up_upper lab=avdd}
N 1040 -420 1020 -420 {lab=pdib}
C {lab_pin.sym} 1020 -420 0 0 {name=l_Minv_up_gate lab=pdib}
N 1080 -420 1180 -420 {lab=avdd}
C {lab_pin.sym} 1180 -420 0 1 {name=l_Minv_up_bulk lab=avdd}
N 1080 -390 1080 -370 {lab=pdi}
C {lab_pin.sym} 1080 -370 0 1 {name=l_Minv_up_lower lab=pdi}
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
C {lab_pin.sym} 1080 -210 0 1 {name=l_Minv_down_upper lab=pdi}
N 1040 -160 1020 -160 {lab=pdib}
C {lab_pin.sym} 1020 -160 0 0 {name=l_Minv_down_gate lab=pdib}
N 1080 -160 1180 -160 {lab=avss}
C {lab_pin.sym} 1180 -160 0 1 {name=l_Minv_down_bulk lab=avss}
N 1080 -130 1080 -110 {lab=avss}
C {lab_pin.sym} 1080 -110 0 1 {name=l_Minv_down_lower lab=avss}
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
C {lab_pin.sym} 120 390 0 1 {name=l_Mclamp_nref_upper lab=nref}
N 80 440 60 440 {lab=pdi}
C {lab_pin.sym} 60 440 0 0 {name=l_Mclamp_nref_gate lab=pdi}
N 120 440 220 440 {lab=avss}
C {lab_pin.sym} 220 440 0 1 {name=l_Mclamp_nref_bulk lab=avss}
N 120 470 120 490 {lab=avss}
C {lab_pin.sym} 120 490 0 1 {name=l_Mclamp_nref_lower lab=avss}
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
C {lab_pin.sym} 440 390 0 1 {name=l_Mclamp_ncas_upper lab=ncas}
N 400 440 380 440 {lab=pdi}
C {lab_pin.sym} 380 440 0 0 {name=l_Mclamp_ncas_gate lab=pdi}
N 440 440 540 440 {lab=avss}
C {lab_pin.sym} 540 440 0 1 {name=l_Mclamp_ncas_bulk lab=avss}
N 440 470 440 490 {lab=avss}
C {lab_pin.sym} 440 490 0 1 {name=l_Mclamp_ncas_lower lab=avss}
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
C {lab_pin.sym} 760 390 0 1 {name=l_Mclamp_nbias_upper lab=nbias}
N 720 440 700 440 {lab=pdi}
C {lab_pin.sym} 700 440 0 0 {name=l_Mclamp_nbias_gate lab=pdi}
N 760 440 860 440 {lab=avss}
C {lab_pin.sym} 860 440 0 1 {name=l_Mclamp_nbias_bulk lab=avss}
N 760 470 760 490 {lab=avss}
C {lab_pin.sym} 760 490 0 1 {name=l_Mclamp_nbias_lower lab=avss}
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
C {lab_pin.sym} 120 170 0 1 {name=l_Mclamp_pref_upper lab=avdd}
N 80 220 60 220 {lab=pdib}
C {lab_pin.sym} 60 220 0 0 {name=l_Mclamp_pref_gate lab=pdib}
N 120 220 220 220 {lab=avdd}
C {lab_pin.sym} 220 220 0 1 {name=l_Mclamp_pref_bulk lab=avdd}
N 120 250 120 270 {lab=pref}
C {lab_pin.sym} 120 270 0 1 {name=l_Mclamp_pref_lower lab=pref}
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
C {lab_pin.sym} 440 170 0 1 {name=l_Mclamp_pcas_upper lab=avdd}
N 400 220 380 220 {lab=pdib}
C {lab_pin.sym} 380 220 0 0 {name=l_Mclamp_pcas_gate lab=pdib}
N 440 220 540 220 {lab=avdd}
C {lab_pin.sym} 540 220 0 1 {name=l_Mclamp_pcas_bulk lab=avdd}
N 440 250 440 270 {lab=pcas}
C {lab_pin.sym} 440 270 0 1 {name=l_Mclamp_pcas_lower lab=pcas}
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
C {lab_pin.sym} 760 170 0 1 {name=l_Mclamp_pptat_upper lab=avdd}
N 720 220 700 220 {lab=pdib}
C {lab_pin.sym} 700 220 0 0 {name=l_Mclamp_pptat_gate lab=pdib}
N 760 220 860 220 {lab=avdd}
C {lab_pin.sym} 860 220 0 1 {name=l_Mclamp_pptat_bulk lab=avdd}
N 760 250 760 270 {lab=pptat}
C {lab_pin.sym} 760 270 0 1 {name=l_Mclamp_pptat_lower lab=pptat}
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
C {lab_pin.sym} 1080 170 0 1 {name=l_Mclamp_pcas_t_upper lab=avdd}
N 1040 220 1020 220 {lab=pdib}
C {lab_pin.sym} 1020 220 0 0 {name=l_Mclamp_pcas_t_gate lab=pdib}
N 1080 220 1180 220 {lab=avdd}
C {lab_pin.sym} 1180 220 0 1 {name=l_Mclamp_pcas_t_bulk lab=avdd}
N 1080 250 1080 270 {lab=pcas_t}
C {lab_pin.sym} 1080 270 0 1 {name=l_Mclamp_pcas_t_lower lab=pcas_t}
