v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed by xschem/test_mux.tcl. Do not edit by hand.
Change the script and run: tclsh xschem/test_mux.tcl xschem/test_mux.sch} -580 -800 0 0 0.3 0.3 {}
T {PORTS} -580 -640 0 0 0.4 0.4 {}
C {iopin.sym} -520 -560 0 0 {name=p1 lab=avdd sim_pinnumber=1}
C {iopin.sym} -520 -520 0 0 {name=p2 lab=avss sim_pinnumber=2}
C {ipin.sym} -520 -480 0 0 {name=p3 lab=tsel0 sim_pinnumber=3}
C {ipin.sym} -520 -440 0 0 {name=p4 lab=tsel1 sim_pinnumber=4}
C {ipin.sym} -520 -400 0 0 {name=p5 lab=tsel2 sim_pinnumber=5}
C {ipin.sym} -520 -360 0 0 {name=p6 lab=tsel3 sim_pinnumber=6}
C {ipin.sym} -520 -320 0 0 {name=p7 lab=tsel4 sim_pinnumber=7}
C {ipin.sym} -520 -280 0 0 {name=p8 lab=tsel5 sim_pinnumber=8}
C {ipin.sym} -520 -240 0 0 {name=p9 lab=tsel6 sim_pinnumber=9}
C {iopin.sym} -520 -200 0 0 {name=p10 lab=snk0 sim_pinnumber=10}
C {iopin.sym} -520 -160 0 0 {name=p11 lab=snk1 sim_pinnumber=11}
C {iopin.sym} -520 -120 0 0 {name=p12 lab=snk2 sim_pinnumber=12}
C {iopin.sym} -520 -80 0 0 {name=p13 lab=snk3 sim_pinnumber=13}
C {iopin.sym} -520 -40 0 0 {name=p14 lab=src0 sim_pinnumber=14}
C {iopin.sym} -520 0 0 0 {name=p15 lab=src1 sim_pinnumber=15}
C {iopin.sym} -520 40 0 0 {name=p16 lab=ptat sim_pinnumber=16}
C {iopin.sym} -520 80 0 0 {name=p17 lab=isnk0 sim_pinnumber=17}
C {iopin.sym} -520 120 0 0 {name=p18 lab=isnk1 sim_pinnumber=18}
C {iopin.sym} -520 160 0 0 {name=p19 lab=isnk2 sim_pinnumber=19}
C {iopin.sym} -520 200 0 0 {name=p20 lab=isnk3 sim_pinnumber=20}
C {iopin.sym} -520 240 0 0 {name=p21 lab=isrc0 sim_pinnumber=21}
C {iopin.sym} -520 280 0 0 {name=p22 lab=isrc1 sim_pinnumber=22}
C {iopin.sym} -520 320 0 0 {name=p23 lab=iptat sim_pinnumber=23}
C {iopin.sym} -520 360 0 0 {name=p24 lab=atest sim_pinnumber=24}
T {LOCAL INVERTERS ON AVDD} 40 -720 0 0 0.4 0.4 {}
T {GATES TO OUTPUT PINS} 1380 -720 0 0 0.4 0.4 {}
T {GATES TO ATEST} 2080 -720 0 0 0.4 0.4 {}
T {tsel arrives at dvdd levels and drives only the first inverter, whose long pull-up stays off
with its gate up to 0.36 V below avdd. The second inverter restores tsel to avdd levels
(tsela), because a low-threshold pfet gate left at dvdd would leak nA from the pin.} 40 -680 0 0 0.25 0.25 {}
T {On while tsel is low. Low-threshold devices keep the drop
at 1 uA to a few mV over the whole compliance range.} 1380 -680 0 0 0.25 0.25 {}
T {On while tsel is high. The five off gates leak
well under 1 nA into atest at ff, 85 C.} 2080 -680 0 0 0.25 0.25 {}
T {SNK0} -220 -540 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -520 0 0 {name=Minv_up0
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
N 120 -550 120 -570 {lab=avdd}
C {lab_pin.sym} 120 -570 0 1 {name=l_Minv_up0_upper lab=avdd}
N 80 -520 60 -520 {lab=tsel0}
C {lab_pin.sym} 60 -520 0 0 {name=l_Minv_up0_gate lab=tsel0}
N 120 -520 220 -520 {lab=avdd}
C {lab_pin.sym} 220 -520 0 1 {name=l_Minv_up0_bulk lab=avdd}
N 120 -490 120 -470 {lab=tselb0}
C {lab_pin.sym} 120 -470 0 1 {name=l_Minv_up0_lower lab=tselb0}
T {W 0.42 L 1
holds avdd while idle} 360 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 -520 0 0 {name=Minv_down0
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
N 440 -550 440 -570 {lab=tselb0}
C {lab_pin.sym} 440 -570 0 1 {name=l_Minv_down0_upper lab=tselb0}
N 400 -520 380 -520 {lab=tsel0}
C {lab_pin.sym} 380 -520 0 0 {name=l_Minv_down0_gate lab=tsel0}
N 440 -520 540 -520 {lab=avss}
C {lab_pin.sym} 540 -520 0 1 {name=l_Minv_down0_bulk lab=avss}
N 440 -490 440 -470 {lab=avss}
C {lab_pin.sym} 440 -470 0 1 {name=l_Minv_down0_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 -520 0 0 {name=Mbuf_up0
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
N 760 -550 760 -570 {lab=avdd}
C {lab_pin.sym} 760 -570 0 1 {name=l_Mbuf_up0_upper lab=avdd}
N 720 -520 700 -520 {lab=tselb0}
C {lab_pin.sym} 700 -520 0 0 {name=l_Mbuf_up0_gate lab=tselb0}
N 760 -520 860 -520 {lab=avdd}
C {lab_pin.sym} 860 -520 0 1 {name=l_Mbuf_up0_bulk lab=avdd}
N 760 -490 760 -470 {lab=tsela0}
C {lab_pin.sym} 760 -470 0 1 {name=l_Mbuf_up0_lower lab=tsela0}
T {W 0.42 L 1
holds avdd while selected} 1000 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -520 0 0 {name=Mbuf_down0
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
N 1080 -550 1080 -570 {lab=tsela0}
C {lab_pin.sym} 1080 -570 0 1 {name=l_Mbuf_down0_upper lab=tsela0}
N 1040 -520 1020 -520 {lab=tselb0}
C {lab_pin.sym} 1020 -520 0 0 {name=l_Mbuf_down0_gate lab=tselb0}
N 1080 -520 1180 -520 {lab=avss}
C {lab_pin.sym} 1180 -520 0 1 {name=l_Mbuf_down0_bulk lab=avss}
N 1080 -490 1080 -470 {lab=avss}
C {lab_pin.sym} 1080 -470 0 1 {name=l_Mbuf_down0_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -520 0 0 {name=Mpin_n0
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 -550 1460 -570 {lab=snk0}
C {lab_pin.sym} 1460 -570 0 1 {name=l_Mpin_n0_upper lab=snk0}
N 1420 -520 1400 -520 {lab=tselb0}
C {lab_pin.sym} 1400 -520 0 0 {name=l_Mpin_n0_gate lab=tselb0}
N 1460 -520 1560 -520 {lab=avss}
C {lab_pin.sym} 1560 -520 0 1 {name=l_Mpin_n0_bulk lab=avss}
N 1460 -490 1460 -470 {lab=isnk0}
C {lab_pin.sym} 1460 -470 0 1 {name=l_Mpin_n0_lower lab=isnk0}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -520 0 0 {name=Mpin_p0
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 -550 1780 -570 {lab=isnk0}
C {lab_pin.sym} 1780 -570 0 1 {name=l_Mpin_p0_upper lab=isnk0}
N 1740 -520 1720 -520 {lab=tsela0}
C {lab_pin.sym} 1720 -520 0 0 {name=l_Mpin_p0_gate lab=tsela0}
N 1780 -520 1880 -520 {lab=avdd}
C {lab_pin.sym} 1880 -520 0 1 {name=l_Mpin_p0_bulk lab=avdd}
N 1780 -490 1780 -470 {lab=snk0}
C {lab_pin.sym} 1780 -470 0 1 {name=l_Mpin_p0_lower lab=snk0}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -520 0 0 {name=Mtest_n0
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 -550 2160 -570 {lab=snk0}
C {lab_pin.sym} 2160 -570 0 1 {name=l_Mtest_n0_upper lab=snk0}
N 2120 -520 2100 -520 {lab=tsela0}
C {lab_pin.sym} 2100 -520 0 0 {name=l_Mtest_n0_gate lab=tsela0}
N 2160 -520 2260 -520 {lab=avss}
C {lab_pin.sym} 2260 -520 0 1 {name=l_Mtest_n0_bulk lab=avss}
N 2160 -490 2160 -470 {lab=atest}
C {lab_pin.sym} 2160 -470 0 1 {name=l_Mtest_n0_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 -450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -520 0 0 {name=Mtest_p0
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 -550 2480 -570 {lab=atest}
C {lab_pin.sym} 2480 -570 0 1 {name=l_Mtest_p0_upper lab=atest}
N 2440 -520 2420 -520 {lab=tselb0}
C {lab_pin.sym} 2420 -520 0 0 {name=l_Mtest_p0_gate lab=tselb0}
N 2480 -520 2580 -520 {lab=avdd}
C {lab_pin.sym} 2580 -520 0 1 {name=l_Mtest_p0_bulk lab=avdd}
N 2480 -490 2480 -470 {lab=snk0}
C {lab_pin.sym} 2480 -470 0 1 {name=l_Mtest_p0_lower lab=snk0}
T {SNK1} -220 -240 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=Minv_up1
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
N 120 -250 120 -270 {lab=avdd}
C {lab_pin.sym} 120 -270 0 1 {name=l_Minv_up1_upper lab=avdd}
N 80 -220 60 -220 {lab=tsel1}
C {lab_pin.sym} 60 -220 0 0 {name=l_Minv_up1_gate lab=tsel1}
N 120 -220 220 -220 {lab=avdd}
C {lab_pin.sym} 220 -220 0 1 {name=l_Minv_up1_bulk lab=avdd}
N 120 -190 120 -170 {lab=tselb1}
C {lab_pin.sym} 120 -170 0 1 {name=l_Minv_up1_lower lab=tselb1}
T {W 0.42 L 1
holds avdd while idle} 360 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 -220 0 0 {name=Minv_down1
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
N 440 -250 440 -270 {lab=tselb1}
C {lab_pin.sym} 440 -270 0 1 {name=l_Minv_down1_upper lab=tselb1}
N 400 -220 380 -220 {lab=tsel1}
C {lab_pin.sym} 380 -220 0 0 {name=l_Minv_down1_gate lab=tsel1}
N 440 -220 540 -220 {lab=avss}
C {lab_pin.sym} 540 -220 0 1 {name=l_Minv_down1_bulk lab=avss}
N 440 -190 440 -170 {lab=avss}
C {lab_pin.sym} 440 -170 0 1 {name=l_Minv_down1_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 -220 0 0 {name=Mbuf_up1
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
N 760 -250 760 -270 {lab=avdd}
C {lab_pin.sym} 760 -270 0 1 {name=l_Mbuf_up1_upper lab=avdd}
N 720 -220 700 -220 {lab=tselb1}
C {lab_pin.sym} 700 -220 0 0 {name=l_Mbuf_up1_gate lab=tselb1}
N 760 -220 860 -220 {lab=avdd}
C {lab_pin.sym} 860 -220 0 1 {name=l_Mbuf_up1_bulk lab=avdd}
N 760 -190 760 -170 {lab=tsela1}
C {lab_pin.sym} 760 -170 0 1 {name=l_Mbuf_up1_lower lab=tsela1}
T {W 0.42 L 1
holds avdd while selected} 1000 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -220 0 0 {name=Mbuf_down1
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
N 1080 -250 1080 -270 {lab=tsela1}
C {lab_pin.sym} 1080 -270 0 1 {name=l_Mbuf_down1_upper lab=tsela1}
N 1040 -220 1020 -220 {lab=tselb1}
C {lab_pin.sym} 1020 -220 0 0 {name=l_Mbuf_down1_gate lab=tselb1}
N 1080 -220 1180 -220 {lab=avss}
C {lab_pin.sym} 1180 -220 0 1 {name=l_Mbuf_down1_bulk lab=avss}
N 1080 -190 1080 -170 {lab=avss}
C {lab_pin.sym} 1080 -170 0 1 {name=l_Mbuf_down1_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -220 0 0 {name=Mpin_n1
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 -250 1460 -270 {lab=snk1}
C {lab_pin.sym} 1460 -270 0 1 {name=l_Mpin_n1_upper lab=snk1}
N 1420 -220 1400 -220 {lab=tselb1}
C {lab_pin.sym} 1400 -220 0 0 {name=l_Mpin_n1_gate lab=tselb1}
N 1460 -220 1560 -220 {lab=avss}
C {lab_pin.sym} 1560 -220 0 1 {name=l_Mpin_n1_bulk lab=avss}
N 1460 -190 1460 -170 {lab=isnk1}
C {lab_pin.sym} 1460 -170 0 1 {name=l_Mpin_n1_lower lab=isnk1}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -220 0 0 {name=Mpin_p1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 -250 1780 -270 {lab=isnk1}
C {lab_pin.sym} 1780 -270 0 1 {name=l_Mpin_p1_upper lab=isnk1}
N 1740 -220 1720 -220 {lab=tsela1}
C {lab_pin.sym} 1720 -220 0 0 {name=l_Mpin_p1_gate lab=tsela1}
N 1780 -220 1880 -220 {lab=avdd}
C {lab_pin.sym} 1880 -220 0 1 {name=l_Mpin_p1_bulk lab=avdd}
N 1780 -190 1780 -170 {lab=snk1}
C {lab_pin.sym} 1780 -170 0 1 {name=l_Mpin_p1_lower lab=snk1}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -220 0 0 {name=Mtest_n1
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 -250 2160 -270 {lab=snk1}
C {lab_pin.sym} 2160 -270 0 1 {name=l_Mtest_n1_upper lab=snk1}
N 2120 -220 2100 -220 {lab=tsela1}
C {lab_pin.sym} 2100 -220 0 0 {name=l_Mtest_n1_gate lab=tsela1}
N 2160 -220 2260 -220 {lab=avss}
C {lab_pin.sym} 2260 -220 0 1 {name=l_Mtest_n1_bulk lab=avss}
N 2160 -190 2160 -170 {lab=atest}
C {lab_pin.sym} 2160 -170 0 1 {name=l_Mtest_n1_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 -150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -220 0 0 {name=Mtest_p1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 -250 2480 -270 {lab=atest}
C {lab_pin.sym} 2480 -270 0 1 {name=l_Mtest_p1_upper lab=atest}
N 2440 -220 2420 -220 {lab=tselb1}
C {lab_pin.sym} 2420 -220 0 0 {name=l_Mtest_p1_gate lab=tselb1}
N 2480 -220 2580 -220 {lab=avdd}
C {lab_pin.sym} 2580 -220 0 1 {name=l_Mtest_p1_bulk lab=avdd}
N 2480 -190 2480 -170 {lab=snk1}
C {lab_pin.sym} 2480 -170 0 1 {name=l_Mtest_p1_lower lab=snk1}
T {SNK2} -220 60 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 80 0 0 {name=Minv_up2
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
N 120 50 120 30 {lab=avdd}
C {lab_pin.sym} 120 30 0 1 {name=l_Minv_up2_upper lab=avdd}
N 80 80 60 80 {lab=tsel2}
C {lab_pin.sym} 60 80 0 0 {name=l_Minv_up2_gate lab=tsel2}
N 120 80 220 80 {lab=avdd}
C {lab_pin.sym} 220 80 0 1 {name=l_Minv_up2_bulk lab=avdd}
N 120 110 120 130 {lab=tselb2}
C {lab_pin.sym} 120 130 0 1 {name=l_Minv_up2_lower lab=tselb2}
T {W 0.42 L 1
holds avdd while idle} 360 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 80 0 0 {name=Minv_down2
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
N 440 50 440 30 {lab=tselb2}
C {lab_pin.sym} 440 30 0 1 {name=l_Minv_down2_upper lab=tselb2}
N 400 80 380 80 {lab=tsel2}
C {lab_pin.sym} 380 80 0 0 {name=l_Minv_down2_gate lab=tsel2}
N 440 80 540 80 {lab=avss}
C {lab_pin.sym} 540 80 0 1 {name=l_Minv_down2_bulk lab=avss}
N 440 110 440 130 {lab=avss}
C {lab_pin.sym} 440 130 0 1 {name=l_Minv_down2_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 80 0 0 {name=Mbuf_up2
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
N 760 50 760 30 {lab=avdd}
C {lab_pin.sym} 760 30 0 1 {name=l_Mbuf_up2_upper lab=avdd}
N 720 80 700 80 {lab=tselb2}
C {lab_pin.sym} 700 80 0 0 {name=l_Mbuf_up2_gate lab=tselb2}
N 760 80 860 80 {lab=avdd}
C {lab_pin.sym} 860 80 0 1 {name=l_Mbuf_up2_bulk lab=avdd}
N 760 110 760 130 {lab=tsela2}
C {lab_pin.sym} 760 130 0 1 {name=l_Mbuf_up2_lower lab=tsela2}
T {W 0.42 L 1
holds avdd while selected} 1000 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=Mbuf_down2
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
N 1080 50 1080 30 {lab=tsela2}
C {lab_pin.sym} 1080 30 0 1 {name=l_Mbuf_down2_upper lab=tsela2}
N 1040 80 1020 80 {lab=tselb2}
C {lab_pin.sym} 1020 80 0 0 {name=l_Mbuf_down2_gate lab=tselb2}
N 1080 80 1180 80 {lab=avss}
C {lab_pin.sym} 1180 80 0 1 {name=l_Mbuf_down2_bulk lab=avss}
N 1080 110 1080 130 {lab=avss}
C {lab_pin.sym} 1080 130 0 1 {name=l_Mbuf_down2_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 80 0 0 {name=Mpin_n2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 50 1460 30 {lab=snk2}
C {lab_pin.sym} 1460 30 0 1 {name=l_Mpin_n2_upper lab=snk2}
N 1420 80 1400 80 {lab=tselb2}
C {lab_pin.sym} 1400 80 0 0 {name=l_Mpin_n2_gate lab=tselb2}
N 1460 80 1560 80 {lab=avss}
C {lab_pin.sym} 1560 80 0 1 {name=l_Mpin_n2_bulk lab=avss}
N 1460 110 1460 130 {lab=isnk2}
C {lab_pin.sym} 1460 130 0 1 {name=l_Mpin_n2_lower lab=isnk2}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 80 0 0 {name=Mpin_p2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 50 1780 30 {lab=isnk2}
C {lab_pin.sym} 1780 30 0 1 {name=l_Mpin_p2_upper lab=isnk2}
N 1740 80 1720 80 {lab=tsela2}
C {lab_pin.sym} 1720 80 0 0 {name=l_Mpin_p2_gate lab=tsela2}
N 1780 80 1880 80 {lab=avdd}
C {lab_pin.sym} 1880 80 0 1 {name=l_Mpin_p2_bulk lab=avdd}
N 1780 110 1780 130 {lab=snk2}
C {lab_pin.sym} 1780 130 0 1 {name=l_Mpin_p2_lower lab=snk2}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 80 0 0 {name=Mtest_n2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 50 2160 30 {lab=snk2}
C {lab_pin.sym} 2160 30 0 1 {name=l_Mtest_n2_upper lab=snk2}
N 2120 80 2100 80 {lab=tsela2}
C {lab_pin.sym} 2100 80 0 0 {name=l_Mtest_n2_gate lab=tsela2}
N 2160 80 2260 80 {lab=avss}
C {lab_pin.sym} 2260 80 0 1 {name=l_Mtest_n2_bulk lab=avss}
N 2160 110 2160 130 {lab=atest}
C {lab_pin.sym} 2160 130 0 1 {name=l_Mtest_n2_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 150 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 80 0 0 {name=Mtest_p2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 50 2480 30 {lab=atest}
C {lab_pin.sym} 2480 30 0 1 {name=l_Mtest_p2_upper lab=atest}
N 2440 80 2420 80 {lab=tselb2}
C {lab_pin.sym} 2420 80 0 0 {name=l_Mtest_p2_gate lab=tselb2}
N 2480 80 2580 80 {lab=avdd}
C {lab_pin.sym} 2580 80 0 1 {name=l_Mtest_p2_bulk lab=avdd}
N 2480 110 2480 130 {lab=snk2}
C {lab_pin.sym} 2480 130 0 1 {name=l_Mtest_p2_lower lab=snk2}
T {SNK3} -220 360 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=Minv_up3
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
N 120 350 120 330 {lab=avdd}
C {lab_pin.sym} 120 330 0 1 {name=l_Minv_up3_upper lab=avdd}
N 80 380 60 380 {lab=tsel3}
C {lab_pin.sym} 60 380 0 0 {name=l_Minv_up3_gate lab=tsel3}
N 120 380 220 380 {lab=avdd}
C {lab_pin.sym} 220 380 0 1 {name=l_Minv_up3_bulk lab=avdd}
N 120 410 120 430 {lab=tselb3}
C {lab_pin.sym} 120 430 0 1 {name=l_Minv_up3_lower lab=tselb3}
T {W 0.42 L 1
holds avdd while idle} 360 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 380 0 0 {name=Minv_down3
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
N 440 350 440 330 {lab=tselb3}
C {lab_pin.sym} 440 330 0 1 {name=l_Minv_down3_upper lab=tselb3}
N 400 380 380 380 {lab=tsel3}
C {lab_pin.sym} 380 380 0 0 {name=l_Minv_down3_gate lab=tsel3}
N 440 380 540 380 {lab=avss}
C {lab_pin.sym} 540 380 0 1 {name=l_Minv_down3_bulk lab=avss}
N 440 410 440 430 {lab=avss}
C {lab_pin.sym} 440 430 0 1 {name=l_Minv_down3_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 380 0 0 {name=Mbuf_up3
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
N 760 350 760 330 {lab=avdd}
C {lab_pin.sym} 760 330 0 1 {name=l_Mbuf_up3_upper lab=avdd}
N 720 380 700 380 {lab=tselb3}
C {lab_pin.sym} 700 380 0 0 {name=l_Mbuf_up3_gate lab=tselb3}
N 760 380 860 380 {lab=avdd}
C {lab_pin.sym} 860 380 0 1 {name=l_Mbuf_up3_bulk lab=avdd}
N 760 410 760 430 {lab=tsela3}
C {lab_pin.sym} 760 430 0 1 {name=l_Mbuf_up3_lower lab=tsela3}
T {W 0.42 L 1
holds avdd while selected} 1000 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 380 0 0 {name=Mbuf_down3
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
N 1080 350 1080 330 {lab=tsela3}
C {lab_pin.sym} 1080 330 0 1 {name=l_Mbuf_down3_upper lab=tsela3}
N 1040 380 1020 380 {lab=tselb3}
C {lab_pin.sym} 1020 380 0 0 {name=l_Mbuf_down3_gate lab=tselb3}
N 1080 380 1180 380 {lab=avss}
C {lab_pin.sym} 1180 380 0 1 {name=l_Mbuf_down3_bulk lab=avss}
N 1080 410 1080 430 {lab=avss}
C {lab_pin.sym} 1080 430 0 1 {name=l_Mbuf_down3_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 380 0 0 {name=Mpin_n3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 350 1460 330 {lab=snk3}
C {lab_pin.sym} 1460 330 0 1 {name=l_Mpin_n3_upper lab=snk3}
N 1420 380 1400 380 {lab=tselb3}
C {lab_pin.sym} 1400 380 0 0 {name=l_Mpin_n3_gate lab=tselb3}
N 1460 380 1560 380 {lab=avss}
C {lab_pin.sym} 1560 380 0 1 {name=l_Mpin_n3_bulk lab=avss}
N 1460 410 1460 430 {lab=isnk3}
C {lab_pin.sym} 1460 430 0 1 {name=l_Mpin_n3_lower lab=isnk3}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 380 0 0 {name=Mpin_p3
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 350 1780 330 {lab=isnk3}
C {lab_pin.sym} 1780 330 0 1 {name=l_Mpin_p3_upper lab=isnk3}
N 1740 380 1720 380 {lab=tsela3}
C {lab_pin.sym} 1720 380 0 0 {name=l_Mpin_p3_gate lab=tsela3}
N 1780 380 1880 380 {lab=avdd}
C {lab_pin.sym} 1880 380 0 1 {name=l_Mpin_p3_bulk lab=avdd}
N 1780 410 1780 430 {lab=snk3}
C {lab_pin.sym} 1780 430 0 1 {name=l_Mpin_p3_lower lab=snk3}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 380 0 0 {name=Mtest_n3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 350 2160 330 {lab=snk3}
C {lab_pin.sym} 2160 330 0 1 {name=l_Mtest_n3_upper lab=snk3}
N 2120 380 2100 380 {lab=tsela3}
C {lab_pin.sym} 2100 380 0 0 {name=l_Mtest_n3_gate lab=tsela3}
N 2160 380 2260 380 {lab=avss}
C {lab_pin.sym} 2260 380 0 1 {name=l_Mtest_n3_bulk lab=avss}
N 2160 410 2160 430 {lab=atest}
C {lab_pin.sym} 2160 430 0 1 {name=l_Mtest_n3_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 450 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 380 0 0 {name=Mtest_p3
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 350 2480 330 {lab=atest}
C {lab_pin.sym} 2480 330 0 1 {name=l_Mtest_p3_upper lab=atest}
N 2440 380 2420 380 {lab=tselb3}
C {lab_pin.sym} 2420 380 0 0 {name=l_Mtest_p3_gate lab=tselb3}
N 2480 380 2580 380 {lab=avdd}
C {lab_pin.sym} 2580 380 0 1 {name=l_Mtest_p3_bulk lab=avdd}
N 2480 410 2480 430 {lab=snk3}
C {lab_pin.sym} 2480 430 0 1 {name=l_Mtest_p3_lower lab=snk3}
T {SRC0} -220 660 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=Minv_up4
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
N 120 650 120 630 {lab=avdd}
C {lab_pin.sym} 120 630 0 1 {name=l_Minv_up4_upper lab=avdd}
N 80 680 60 680 {lab=tsel4}
C {lab_pin.sym} 60 680 0 0 {name=l_Minv_up4_gate lab=tsel4}
N 120 680 220 680 {lab=avdd}
C {lab_pin.sym} 220 680 0 1 {name=l_Minv_up4_bulk lab=avdd}
N 120 710 120 730 {lab=tselb4}
C {lab_pin.sym} 120 730 0 1 {name=l_Minv_up4_lower lab=tselb4}
T {W 0.42 L 1
holds avdd while idle} 360 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 680 0 0 {name=Minv_down4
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
N 440 650 440 630 {lab=tselb4}
C {lab_pin.sym} 440 630 0 1 {name=l_Minv_down4_upper lab=tselb4}
N 400 680 380 680 {lab=tsel4}
C {lab_pin.sym} 380 680 0 0 {name=l_Minv_down4_gate lab=tsel4}
N 440 680 540 680 {lab=avss}
C {lab_pin.sym} 540 680 0 1 {name=l_Minv_down4_bulk lab=avss}
N 440 710 440 730 {lab=avss}
C {lab_pin.sym} 440 730 0 1 {name=l_Minv_down4_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 680 0 0 {name=Mbuf_up4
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
N 760 650 760 630 {lab=avdd}
C {lab_pin.sym} 760 630 0 1 {name=l_Mbuf_up4_upper lab=avdd}
N 720 680 700 680 {lab=tselb4}
C {lab_pin.sym} 700 680 0 0 {name=l_Mbuf_up4_gate lab=tselb4}
N 760 680 860 680 {lab=avdd}
C {lab_pin.sym} 860 680 0 1 {name=l_Mbuf_up4_bulk lab=avdd}
N 760 710 760 730 {lab=tsela4}
C {lab_pin.sym} 760 730 0 1 {name=l_Mbuf_up4_lower lab=tsela4}
T {W 0.42 L 1
holds avdd while selected} 1000 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 680 0 0 {name=Mbuf_down4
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
N 1080 650 1080 630 {lab=tsela4}
C {lab_pin.sym} 1080 630 0 1 {name=l_Mbuf_down4_upper lab=tsela4}
N 1040 680 1020 680 {lab=tselb4}
C {lab_pin.sym} 1020 680 0 0 {name=l_Mbuf_down4_gate lab=tselb4}
N 1080 680 1180 680 {lab=avss}
C {lab_pin.sym} 1180 680 0 1 {name=l_Mbuf_down4_bulk lab=avss}
N 1080 710 1080 730 {lab=avss}
C {lab_pin.sym} 1080 730 0 1 {name=l_Mbuf_down4_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 680 0 0 {name=Mpin_n4
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 650 1460 630 {lab=src0}
C {lab_pin.sym} 1460 630 0 1 {name=l_Mpin_n4_upper lab=src0}
N 1420 680 1400 680 {lab=tselb4}
C {lab_pin.sym} 1400 680 0 0 {name=l_Mpin_n4_gate lab=tselb4}
N 1460 680 1560 680 {lab=avss}
C {lab_pin.sym} 1560 680 0 1 {name=l_Mpin_n4_bulk lab=avss}
N 1460 710 1460 730 {lab=isrc0}
C {lab_pin.sym} 1460 730 0 1 {name=l_Mpin_n4_lower lab=isrc0}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 680 0 0 {name=Mpin_p4
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 650 1780 630 {lab=isrc0}
C {lab_pin.sym} 1780 630 0 1 {name=l_Mpin_p4_upper lab=isrc0}
N 1740 680 1720 680 {lab=tsela4}
C {lab_pin.sym} 1720 680 0 0 {name=l_Mpin_p4_gate lab=tsela4}
N 1780 680 1880 680 {lab=avdd}
C {lab_pin.sym} 1880 680 0 1 {name=l_Mpin_p4_bulk lab=avdd}
N 1780 710 1780 730 {lab=src0}
C {lab_pin.sym} 1780 730 0 1 {name=l_Mpin_p4_lower lab=src0}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 680 0 0 {name=Mtest_n4
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 650 2160 630 {lab=src0}
C {lab_pin.sym} 2160 630 0 1 {name=l_Mtest_n4_upper lab=src0}
N 2120 680 2100 680 {lab=tsela4}
C {lab_pin.sym} 2100 680 0 0 {name=l_Mtest_n4_gate lab=tsela4}
N 2160 680 2260 680 {lab=avss}
C {lab_pin.sym} 2260 680 0 1 {name=l_Mtest_n4_bulk lab=avss}
N 2160 710 2160 730 {lab=atest}
C {lab_pin.sym} 2160 730 0 1 {name=l_Mtest_n4_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 750 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 680 0 0 {name=Mtest_p4
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 650 2480 630 {lab=atest}
C {lab_pin.sym} 2480 630 0 1 {name=l_Mtest_p4_upper lab=atest}
N 2440 680 2420 680 {lab=tselb4}
C {lab_pin.sym} 2420 680 0 0 {name=l_Mtest_p4_gate lab=tselb4}
N 2480 680 2580 680 {lab=avdd}
C {lab_pin.sym} 2580 680 0 1 {name=l_Mtest_p4_bulk lab=avdd}
N 2480 710 2480 730 {lab=src0}
C {lab_pin.sym} 2480 730 0 1 {name=l_Mtest_p4_lower lab=src0}
T {SRC1} -220 960 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=Minv_up5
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
N 120 950 120 930 {lab=avdd}
C {lab_pin.sym} 120 930 0 1 {name=l_Minv_up5_upper lab=avdd}
N 80 980 60 980 {lab=tsel5}
C {lab_pin.sym} 60 980 0 0 {name=l_Minv_up5_gate lab=tsel5}
N 120 980 220 980 {lab=avdd}
C {lab_pin.sym} 220 980 0 1 {name=l_Minv_up5_bulk lab=avdd}
N 120 1010 120 1030 {lab=tselb5}
C {lab_pin.sym} 120 1030 0 1 {name=l_Minv_up5_lower lab=tselb5}
T {W 0.42 L 1
holds avdd while idle} 360 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=Minv_down5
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
N 440 950 440 930 {lab=tselb5}
C {lab_pin.sym} 440 930 0 1 {name=l_Minv_down5_upper lab=tselb5}
N 400 980 380 980 {lab=tsel5}
C {lab_pin.sym} 380 980 0 0 {name=l_Minv_down5_gate lab=tsel5}
N 440 980 540 980 {lab=avss}
C {lab_pin.sym} 540 980 0 1 {name=l_Minv_down5_bulk lab=avss}
N 440 1010 440 1030 {lab=avss}
C {lab_pin.sym} 440 1030 0 1 {name=l_Minv_down5_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 980 0 0 {name=Mbuf_up5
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
N 760 950 760 930 {lab=avdd}
C {lab_pin.sym} 760 930 0 1 {name=l_Mbuf_up5_upper lab=avdd}
N 720 980 700 980 {lab=tselb5}
C {lab_pin.sym} 700 980 0 0 {name=l_Mbuf_up5_gate lab=tselb5}
N 760 980 860 980 {lab=avdd}
C {lab_pin.sym} 860 980 0 1 {name=l_Mbuf_up5_bulk lab=avdd}
N 760 1010 760 1030 {lab=tsela5}
C {lab_pin.sym} 760 1030 0 1 {name=l_Mbuf_up5_lower lab=tsela5}
T {W 0.42 L 1
holds avdd while selected} 1000 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 980 0 0 {name=Mbuf_down5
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
N 1080 950 1080 930 {lab=tsela5}
C {lab_pin.sym} 1080 930 0 1 {name=l_Mbuf_down5_upper lab=tsela5}
N 1040 980 1020 980 {lab=tselb5}
C {lab_pin.sym} 1020 980 0 0 {name=l_Mbuf_down5_gate lab=tselb5}
N 1080 980 1180 980 {lab=avss}
C {lab_pin.sym} 1180 980 0 1 {name=l_Mbuf_down5_bulk lab=avss}
N 1080 1010 1080 1030 {lab=avss}
C {lab_pin.sym} 1080 1030 0 1 {name=l_Mbuf_down5_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 980 0 0 {name=Mpin_n5
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 950 1460 930 {lab=src1}
C {lab_pin.sym} 1460 930 0 1 {name=l_Mpin_n5_upper lab=src1}
N 1420 980 1400 980 {lab=tselb5}
C {lab_pin.sym} 1400 980 0 0 {name=l_Mpin_n5_gate lab=tselb5}
N 1460 980 1560 980 {lab=avss}
C {lab_pin.sym} 1560 980 0 1 {name=l_Mpin_n5_bulk lab=avss}
N 1460 1010 1460 1030 {lab=isrc1}
C {lab_pin.sym} 1460 1030 0 1 {name=l_Mpin_n5_lower lab=isrc1}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 980 0 0 {name=Mpin_p5
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 950 1780 930 {lab=isrc1}
C {lab_pin.sym} 1780 930 0 1 {name=l_Mpin_p5_upper lab=isrc1}
N 1740 980 1720 980 {lab=tsela5}
C {lab_pin.sym} 1720 980 0 0 {name=l_Mpin_p5_gate lab=tsela5}
N 1780 980 1880 980 {lab=avdd}
C {lab_pin.sym} 1880 980 0 1 {name=l_Mpin_p5_bulk lab=avdd}
N 1780 1010 1780 1030 {lab=src1}
C {lab_pin.sym} 1780 1030 0 1 {name=l_Mpin_p5_lower lab=src1}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 980 0 0 {name=Mtest_n5
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 950 2160 930 {lab=src1}
C {lab_pin.sym} 2160 930 0 1 {name=l_Mtest_n5_upper lab=src1}
N 2120 980 2100 980 {lab=tsela5}
C {lab_pin.sym} 2100 980 0 0 {name=l_Mtest_n5_gate lab=tsela5}
N 2160 980 2260 980 {lab=avss}
C {lab_pin.sym} 2260 980 0 1 {name=l_Mtest_n5_bulk lab=avss}
N 2160 1010 2160 1030 {lab=atest}
C {lab_pin.sym} 2160 1030 0 1 {name=l_Mtest_n5_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 980 0 0 {name=Mtest_p5
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 950 2480 930 {lab=atest}
C {lab_pin.sym} 2480 930 0 1 {name=l_Mtest_p5_upper lab=atest}
N 2440 980 2420 980 {lab=tselb5}
C {lab_pin.sym} 2420 980 0 0 {name=l_Mtest_p5_gate lab=tselb5}
N 2480 980 2580 980 {lab=avdd}
C {lab_pin.sym} 2580 980 0 1 {name=l_Mtest_p5_bulk lab=avdd}
N 2480 1010 2480 1030 {lab=src1}
C {lab_pin.sym} 2480 1030 0 1 {name=l_Mtest_p5_lower lab=src1}
T {PTAT} -220 1260 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high while selected} 40 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=Minv_up6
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
N 120 1250 120 1230 {lab=avdd}
C {lab_pin.sym} 120 1230 0 1 {name=l_Minv_up6_upper lab=avdd}
N 80 1280 60 1280 {lab=tsel6}
C {lab_pin.sym} 60 1280 0 0 {name=l_Minv_up6_gate lab=tsel6}
N 120 1280 220 1280 {lab=avdd}
C {lab_pin.sym} 220 1280 0 1 {name=l_Minv_up6_bulk lab=avdd}
N 120 1310 120 1330 {lab=tselb6}
C {lab_pin.sym} 120 1330 0 1 {name=l_Minv_up6_lower lab=tselb6}
T {W 0.42 L 1
holds avdd while idle} 360 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=Minv_down6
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
N 440 1250 440 1230 {lab=tselb6}
C {lab_pin.sym} 440 1230 0 1 {name=l_Minv_down6_upper lab=tselb6}
N 400 1280 380 1280 {lab=tsel6}
C {lab_pin.sym} 380 1280 0 0 {name=l_Minv_down6_gate lab=tsel6}
N 440 1280 540 1280 {lab=avss}
C {lab_pin.sym} 540 1280 0 1 {name=l_Minv_down6_bulk lab=avss}
N 440 1310 440 1330 {lab=avss}
C {lab_pin.sym} 440 1330 0 1 {name=l_Minv_down6_lower lab=avss}
T {W 0.42 L 1
holds avdd while idle} 680 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 740 1280 0 0 {name=Mbuf_up6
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
N 760 1250 760 1230 {lab=avdd}
C {lab_pin.sym} 760 1230 0 1 {name=l_Mbuf_up6_upper lab=avdd}
N 720 1280 700 1280 {lab=tselb6}
C {lab_pin.sym} 700 1280 0 0 {name=l_Mbuf_up6_gate lab=tselb6}
N 760 1280 860 1280 {lab=avdd}
C {lab_pin.sym} 860 1280 0 1 {name=l_Mbuf_up6_bulk lab=avdd}
N 760 1310 760 1330 {lab=tsela6}
C {lab_pin.sym} 760 1330 0 1 {name=l_Mbuf_up6_lower lab=tsela6}
T {W 0.42 L 1
holds avdd while selected} 1000 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1280 0 0 {name=Mbuf_down6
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
N 1080 1250 1080 1230 {lab=tsela6}
C {lab_pin.sym} 1080 1230 0 1 {name=l_Mbuf_down6_upper lab=tsela6}
N 1040 1280 1020 1280 {lab=tselb6}
C {lab_pin.sym} 1020 1280 0 0 {name=l_Mbuf_down6_gate lab=tselb6}
N 1080 1280 1180 1280 {lab=avss}
C {lab_pin.sym} 1180 1280 0 1 {name=l_Mbuf_down6_bulk lab=avss}
N 1080 1310 1080 1330 {lab=avss}
C {lab_pin.sym} 1080 1330 0 1 {name=l_Mbuf_down6_lower lab=avss}
T {W 4 L 0.5
pin gate, n side, low threshold} 1380 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1280 0 0 {name=Mpin_n6
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 1250 1460 1230 {lab=ptat}
C {lab_pin.sym} 1460 1230 0 1 {name=l_Mpin_n6_upper lab=ptat}
N 1420 1280 1400 1280 {lab=tselb6}
C {lab_pin.sym} 1400 1280 0 0 {name=l_Mpin_n6_gate lab=tselb6}
N 1460 1280 1560 1280 {lab=avss}
C {lab_pin.sym} 1560 1280 0 1 {name=l_Mpin_n6_bulk lab=avss}
N 1460 1310 1460 1330 {lab=iptat}
C {lab_pin.sym} 1460 1330 0 1 {name=l_Mpin_n6_lower lab=iptat}
T {W 8 L 0.5
pin gate, p side, low threshold} 1700 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1280 0 0 {name=Mpin_p6
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 1250 1780 1230 {lab=iptat}
C {lab_pin.sym} 1780 1230 0 1 {name=l_Mpin_p6_upper lab=iptat}
N 1740 1280 1720 1280 {lab=tsela6}
C {lab_pin.sym} 1720 1280 0 0 {name=l_Mpin_p6_gate lab=tsela6}
N 1780 1280 1880 1280 {lab=avdd}
C {lab_pin.sym} 1880 1280 0 1 {name=l_Mpin_p6_bulk lab=avdd}
N 1780 1310 1780 1330 {lab=ptat}
C {lab_pin.sym} 1780 1330 0 1 {name=l_Mpin_p6_lower lab=ptat}
T {W 4 L 0.5
test gate, n side, low threshold} 2080 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 1280 0 0 {name=Mtest_n6
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2160 1250 2160 1230 {lab=ptat}
C {lab_pin.sym} 2160 1230 0 1 {name=l_Mtest_n6_upper lab=ptat}
N 2120 1280 2100 1280 {lab=tsela6}
C {lab_pin.sym} 2100 1280 0 0 {name=l_Mtest_n6_gate lab=tsela6}
N 2160 1280 2260 1280 {lab=avss}
C {lab_pin.sym} 2260 1280 0 1 {name=l_Mtest_n6_bulk lab=avss}
N 2160 1310 2160 1330 {lab=atest}
C {lab_pin.sym} 2160 1330 0 1 {name=l_Mtest_n6_lower lab=atest}
T {W 8 L 0.5
test gate, p side, low threshold} 2400 1350 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 1280 0 0 {name=Mtest_p6
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2480 1250 2480 1230 {lab=atest}
C {lab_pin.sym} 2480 1230 0 1 {name=l_Mtest_p6_upper lab=atest}
N 2440 1280 2420 1280 {lab=tselb6}
C {lab_pin.sym} 2420 1280 0 0 {name=l_Mtest_p6_gate lab=tselb6}
N 2480 1280 2580 1280 {lab=avdd}
C {lab_pin.sym} 2580 1280 0 1 {name=l_Mtest_p6_bulk lab=avdd}
N 2480 1310 2480 1330 {lab=ptat}
C {lab_pin.sym} 2480 1330 0 1 {name=l_Mtest_p6_lower lab=ptat}
