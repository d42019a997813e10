v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -550 120 -570 {lab=avdd}
N 120 -490 120 -470 {lab=tselb0}
N 80 -520 60 -520 {lab=tsel0}
N 120 -520 220 -520 {lab=avdd}
N 440 -550 440 -570 {lab=tselb0}
N 440 -490 440 -470 {lab=avss}
N 400 -520 380 -520 {lab=tsel0}
N 440 -520 540 -520 {lab=avss}
N 820 -550 820 -570 {lab=snk0}
N 820 -490 820 -470 {lab=isnk0}
N 780 -520 760 -520 {lab=tselb0}
N 820 -520 920 -520 {lab=avss}
N 1140 -550 1140 -570 {lab=isnk0}
N 1140 -490 1140 -470 {lab=snk0}
N 1100 -520 1080 -520 {lab=tsel0}
N 1140 -520 1240 -520 {lab=avdd}
N 1520 -550 1520 -570 {lab=snk0}
N 1520 -490 1520 -470 {lab=atest}
N 1480 -520 1460 -520 {lab=tsel0}
N 1520 -520 1620 -520 {lab=avss}
N 1840 -550 1840 -570 {lab=atest}
N 1840 -490 1840 -470 {lab=snk0}
N 1800 -520 1780 -520 {lab=tselb0}
N 1840 -520 1940 -520 {lab=avdd}
N 120 -250 120 -270 {lab=avdd}
N 120 -190 120 -170 {lab=tselb1}
N 80 -220 60 -220 {lab=tsel1}
N 120 -220 220 -220 {lab=avdd}
N 440 -250 440 -270 {lab=tselb1}
N 440 -190 440 -170 {lab=avss}
N 400 -220 380 -220 {lab=tsel1}
N 440 -220 540 -220 {lab=avss}
N 820 -250 820 -270 {lab=snk1}
N 820 -190 820 -170 {lab=isnk1}
N 780 -220 760 -220 {lab=tselb1}
N 820 -220 920 -220 {lab=avss}
N 1140 -250 1140 -270 {lab=isnk1}
N 1140 -190 1140 -170 {lab=snk1}
N 1100 -220 1080 -220 {lab=tsel1}
N 1140 -220 1240 -220 {lab=avdd}
N 1520 -250 1520 -270 {lab=snk1}
N 1520 -190 1520 -170 {lab=atest}
N 1480 -220 1460 -220 {lab=tsel1}
N 1520 -220 1620 -220 {lab=avss}
N 1840 -250 1840 -270 {lab=atest}
N 1840 -190 1840 -170 {lab=snk1}
N 1800 -220 1780 -220 {lab=tselb1}
N 1840 -220 1940 -220 {lab=avdd}
N 120 50 120 30 {lab=avdd}
N 120 110 120 130 {lab=tselb2}
N 80 80 60 80 {lab=tsel2}
N 120 80 220 80 {lab=avdd}
N 440 50 440 30 {lab=tselb2}
N 440 110 440 130 {lab=avss}
N 400 80 380 80 {lab=tsel2}
N 440 80 540 80 {lab=avss}
N 820 50 820 30 {lab=snk2}
N 820 110 820 130 {lab=isnk2}
N 780 80 760 80 {lab=tselb2}
N 820 80 920 80 {lab=avss}
N 1140 50 1140 30 {lab=isnk2}
N 1140 110 1140 130 {lab=snk2}
N 1100 80 1080 80 {lab=tsel2}
N 1140 80 1240 80 {lab=avdd}
N 1520 50 1520 30 {lab=snk2}
N 1520 110 1520 130 {lab=atest}
N 1480 80 1460 80 {lab=tsel2}
N 1520 80 1620 80 {lab=avss}
N 1840 50 1840 30 {lab=atest}
N 1840 110 1840 130 {lab=snk2}
N 1800 80 1780 80 {lab=tselb2}
N 1840 80 1940 80 {lab=avdd}
N 120 350 120 330 {lab=avdd}
N 120 410 120 430 {lab=tselb3}
N 80 380 60 380 {lab=tsel3}
N 120 380 220 380 {lab=avdd}
N 440 350 440 330 {lab=tselb3}
N 440 410 440 430 {lab=avss}
N 400 380 380 380 {lab=tsel3}
N 440 380 540 380 {lab=avss}
N 820 350 820 330 {lab=snk3}
N 820 410 820 430 {lab=isnk3}
N 780 380 760 380 {lab=tselb3}
N 820 380 920 380 {lab=avss}
N 1140 350 1140 330 {lab=isnk3}
N 1140 410 1140 430 {lab=snk3}
N 1100 380 1080 380 {lab=tsel3}
N 1140 380 1240 380 {lab=avdd}
N 1520 350 1520 330 {lab=snk3}
N 1520 410 1520 430 {lab=atest}
N 1480 380 1460 380 {lab=tsel3}
N 1520 380 1620 380 {lab=avss}
N 1840 350 1840 330 {lab=atest}
N 1840 410 1840 430 {lab=snk3}
N 1800 380 1780 380 {lab=tselb3}
N 1840 380 1940 380 {lab=avdd}
N 120 650 120 630 {lab=avdd}
N 120 710 120 730 {lab=tselb4}
N 80 680 60 680 {lab=tsel4}
N 120 680 220 680 {lab=avdd}
N 440 650 440 630 {lab=tselb4}
N 440 710 440 730 {lab=avss}
N 400 680 380 680 {lab=tsel4}
N 440 680 540 680 {lab=avss}
N 820 650 820 630 {lab=src0}
N 820 710 820 730 {lab=isrc0}
N 780 680 760 680 {lab=tselb4}
N 820 680 920 680 {lab=avss}
N 1140 650 1140 630 {lab=isrc0}
N 1140 710 1140 730 {lab=src0}
N 1100 680 1080 680 {lab=tsel4}
N 1140 680 1240 680 {lab=avdd}
N 1520 650 1520 630 {lab=src0}
N 1520 710 1520 730 {lab=atest}
N 1480 680 1460 680 {lab=tsel4}
N 1520 680 1620 680 {lab=avss}
N 1840 650 1840 630 {lab=atest}
N 1840 710 1840 730 {lab=src0}
N 1800 680 1780 680 {lab=tselb4}
N 1840 680 1940 680 {lab=avdd}
N 120 950 120 930 {lab=avdd}
N 120 1010 120 1030 {lab=tselb5}
N 80 980 60 980 {lab=tsel5}
N 120 980 220 980 {lab=avdd}
N 440 950 440 930 {lab=tselb5}
N 440 1010 440 1030 {lab=avss}
N 400 980 380 980 {lab=tsel5}
N 440 980 540 980 {lab=avss}
N 820 950 820 930 {lab=src1}
N 820 1010 820 1030 {lab=isrc1}
N 780 980 760 980 {lab=tselb5}
N 820 980 920 980 {lab=avss}
N 1140 950 1140 930 {lab=isrc1}
N 1140 1010 1140 1030 {lab=src1}
N 1100 980 1080 980 {lab=tsel5}
N 1140 980 1240 980 {lab=avdd}
N 1520 950 1520 930 {lab=src1}
N 1520 1010 1520 1030 {lab=atest}
N 1480 980 1460 980 {lab=tsel5}
N 1520 980 1620 980 {lab=avss}
N 1840 950 1840 930 {lab=atest}
N 1840 1010 1840 1030 {lab=src1}
N 1800 980 1780 980 {lab=tselb5}
N 1840 980 1940 980 {lab=avdd}
T {PORTS} -580 -640 0 0 0.4 0.4 {}
T {LOCAL INVERTERS ON AVDD} 40 -700 0 0 0.4 0.4 {}
T {GATES TO OUTPUT PINS} 740 -700 0 0 0.4 0.4 {}
T {GATES TO ATEST} 1440 -700 0 0 0.4 0.4 {}
T {tsel arrives at dvdd levels, so the pull-up
is long to stay off up to 0.36 V below avdd.} 40 -660 0 0 0.25 0.25 {}
T {On while tsel is low. Low-threshold devices keep the
drop at 1 uA to a few mV over the whole compliance range.} 740 -660 0 0 0.25 0.25 {}
T {On while tsel is high. Five off gates leak
under 1 nA into atest at ff, 85 C.} 1440 -660 0 0 0.25 0.25 {}
T {SNK0} -200 -540 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 -450 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 -450 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 -450 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 -450 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 -450 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 -450 0 0 0.25 0.25 {layer=4}
T {SNK1} -200 -240 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 -150 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 -150 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 -150 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 -150 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 -150 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 -150 0 0 0.25 0.25 {layer=4}
T {SNK2} -200 60 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 150 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 150 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 150 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 150 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 150 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 150 0 0 0.25 0.25 {layer=4}
T {SNK3} -200 360 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 450 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 450 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 450 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 450 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 450 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 450 0 0 0.25 0.25 {layer=4}
T {SRC0} -200 660 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 750 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 750 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 750 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 750 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 750 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 750 0 0 0.25 0.25 {layer=4}
T {SRC1} -200 960 0 0 0.4 0.4 {}
T {W 0.42 L 1
gate at dvdd high} 40 1050 0 0 0.25 0.25 {layer=4}
T {W 0.42 L 1
holds avdd while selected} 360 1050 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
pin gate, n side} 740 1050 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
pin gate, p side} 1060 1050 0 0 0.25 0.25 {layer=4}
T {W 4 L 0.5
test gate, n side} 1440 1050 0 0 0.25 0.25 {layer=4}
T {W 8 L 0.5
test gate, p side} 1760 1050 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -520 -560 0 0 {name=p1 lab=avdd sim_pinnumber=1}
C {iopin.sym} -520 -520 0 0 {name=p2 lab=avss sim_pinnumber=2}
C {ipin.sym} -520 -480 0 0 {name=p3 lab=tsel0 sim_pinnumber=3}
C {ipin.sym} -520 -440 0 0 {name=p4 lab=tsel1 sim_pinnumber=4}
C {ipin.sym} -520 -400 0 0 {name=p5 lab=tsel2 sim_pinnumber=5}
C {ipin.sym} -520 -360 0 0 {name=p6 lab=tsel3 sim_pinnumber=6}
C {ipin.sym} -520 -320 0 0 {name=p7 lab=tsel4 sim_pinnumber=7}
C {ipin.sym} -520 -280 0 0 {name=p8 lab=tsel5 sim_pinnumber=8}
C {iopin.sym} -520 -240 0 0 {name=p9 lab=snk0 sim_pinnumber=9}
C {iopin.sym} -520 -200 0 0 {name=p10 lab=snk1 sim_pinnumber=10}
C {iopin.sym} -520 -160 0 0 {name=p11 lab=snk2 sim_pinnumber=11}
C {iopin.sym} -520 -120 0 0 {name=p12 lab=snk3 sim_pinnumber=12}
C {iopin.sym} -520 -80 0 0 {name=p13 lab=src0 sim_pinnumber=13}
C {iopin.sym} -520 -40 0 0 {name=p14 lab=src1 sim_pinnumber=14}
C {iopin.sym} -520 0 0 0 {name=p15 lab=isnk0 sim_pinnumber=15}
C {iopin.sym} -520 40 0 0 {name=p16 lab=isnk1 sim_pinnumber=16}
C {iopin.sym} -520 80 0 0 {name=p17 lab=isnk2 sim_pinnumber=17}
C {iopin.sym} -520 120 0 0 {name=p18 lab=isnk3 sim_pinnumber=18}
C {iopin.sym} -520 160 0 0 {name=p19 lab=isrc0 sim_pinnumber=19}
C {iopin.sym} -520 200 0 0 {name=p20 lab=isrc1 sim_pinnumber=20}
C {iopin.sym} -520 240 0 0 {name=p21 lab=atest sim_pinnumber=21}
C {lab_pin.sym} 120 -570 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 120 -470 0 1 {name=l23 lab=tselb0}
C {lab_pin.sym} 60 -520 0 0 {name=l24 lab=tsel0}
C {lab_pin.sym} 220 -520 0 1 {name=l25 lab=avdd}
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
C {lab_pin.sym} 440 -570 0 1 {name=l26 lab=tselb0}
C {lab_pin.sym} 440 -470 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 380 -520 0 0 {name=l28 lab=tsel0}
C {lab_pin.sym} 540 -520 0 1 {name=l29 lab=avss}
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
C {lab_pin.sym} 820 -570 0 1 {name=l30 lab=snk0}
C {lab_pin.sym} 820 -470 0 1 {name=l31 lab=isnk0}
C {lab_pin.sym} 760 -520 0 0 {name=l32 lab=tselb0}
C {lab_pin.sym} 920 -520 0 1 {name=l33 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -520 0 0 {name=Mpin_n0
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
C {lab_pin.sym} 1140 -570 0 1 {name=l34 lab=isnk0}
C {lab_pin.sym} 1140 -470 0 1 {name=l35 lab=snk0}
C {lab_pin.sym} 1080 -520 0 0 {name=l36 lab=tsel0}
C {lab_pin.sym} 1240 -520 0 1 {name=l37 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -520 0 0 {name=Mpin_p0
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
C {lab_pin.sym} 1520 -570 0 1 {name=l38 lab=snk0}
C {lab_pin.sym} 1520 -470 0 1 {name=l39 lab=atest}
C {lab_pin.sym} 1460 -520 0 0 {name=l40 lab=tsel0}
C {lab_pin.sym} 1620 -520 0 1 {name=l41 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -520 0 0 {name=Mtest_n0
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
C {lab_pin.sym} 1840 -570 0 1 {name=l42 lab=atest}
C {lab_pin.sym} 1840 -470 0 1 {name=l43 lab=snk0}
C {lab_pin.sym} 1780 -520 0 0 {name=l44 lab=tselb0}
C {lab_pin.sym} 1940 -520 0 1 {name=l45 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -520 0 0 {name=Mtest_p0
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
C {lab_pin.sym} 120 -270 0 1 {name=l46 lab=avdd}
C {lab_pin.sym} 120 -170 0 1 {name=l47 lab=tselb1}
C {lab_pin.sym} 60 -220 0 0 {name=l48 lab=tsel1}
C {lab_pin.sym} 220 -220 0 1 {name=l49 lab=avdd}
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
C {lab_pin.sym} 440 -270 0 1 {name=l50 lab=tselb1}
C {lab_pin.sym} 440 -170 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 380 -220 0 0 {name=l52 lab=tsel1}
C {lab_pin.sym} 540 -220 0 1 {name=l53 lab=avss}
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
C {lab_pin.sym} 820 -270 0 1 {name=l54 lab=snk1}
C {lab_pin.sym} 820 -170 0 1 {name=l55 lab=isnk1}
C {lab_pin.sym} 760 -220 0 0 {name=l56 lab=tselb1}
C {lab_pin.sym} 920 -220 0 1 {name=l57 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -220 0 0 {name=Mpin_n1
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
C {lab_pin.sym} 1140 -270 0 1 {name=l58 lab=isnk1}
C {lab_pin.sym} 1140 -170 0 1 {name=l59 lab=snk1}
C {lab_pin.sym} 1080 -220 0 0 {name=l60 lab=tsel1}
C {lab_pin.sym} 1240 -220 0 1 {name=l61 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -220 0 0 {name=Mpin_p1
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
C {lab_pin.sym} 1520 -270 0 1 {name=l62 lab=snk1}
C {lab_pin.sym} 1520 -170 0 1 {name=l63 lab=atest}
C {lab_pin.sym} 1460 -220 0 0 {name=l64 lab=tsel1}
C {lab_pin.sym} 1620 -220 0 1 {name=l65 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -220 0 0 {name=Mtest_n1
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
C {lab_pin.sym} 1840 -270 0 1 {name=l66 lab=atest}
C {lab_pin.sym} 1840 -170 0 1 {name=l67 lab=snk1}
C {lab_pin.sym} 1780 -220 0 0 {name=l68 lab=tselb1}
C {lab_pin.sym} 1940 -220 0 1 {name=l69 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -220 0 0 {name=Mtest_p1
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
C {lab_pin.sym} 120 30 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 120 130 0 1 {name=l71 lab=tselb2}
C {lab_pin.sym} 60 80 0 0 {name=l72 lab=tsel2}
C {lab_pin.sym} 220 80 0 1 {name=l73 lab=avdd}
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
C {lab_pin.sym} 440 30 0 1 {name=l74 lab=tselb2}
C {lab_pin.sym} 440 130 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 380 80 0 0 {name=l76 lab=tsel2}
C {lab_pin.sym} 540 80 0 1 {name=l77 lab=avss}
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
C {lab_pin.sym} 820 30 0 1 {name=l78 lab=snk2}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=isnk2}
C {lab_pin.sym} 760 80 0 0 {name=l80 lab=tselb2}
C {lab_pin.sym} 920 80 0 1 {name=l81 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 80 0 0 {name=Mpin_n2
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
C {lab_pin.sym} 1140 30 0 1 {name=l82 lab=isnk2}
C {lab_pin.sym} 1140 130 0 1 {name=l83 lab=snk2}
C {lab_pin.sym} 1080 80 0 0 {name=l84 lab=tsel2}
C {lab_pin.sym} 1240 80 0 1 {name=l85 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 80 0 0 {name=Mpin_p2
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
C {lab_pin.sym} 1520 30 0 1 {name=l86 lab=snk2}
C {lab_pin.sym} 1520 130 0 1 {name=l87 lab=atest}
C {lab_pin.sym} 1460 80 0 0 {name=l88 lab=tsel2}
C {lab_pin.sym} 1620 80 0 1 {name=l89 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 80 0 0 {name=Mtest_n2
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
C {lab_pin.sym} 1840 30 0 1 {name=l90 lab=atest}
C {lab_pin.sym} 1840 130 0 1 {name=l91 lab=snk2}
C {lab_pin.sym} 1780 80 0 0 {name=l92 lab=tselb2}
C {lab_pin.sym} 1940 80 0 1 {name=l93 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 80 0 0 {name=Mtest_p2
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
C {lab_pin.sym} 120 330 0 1 {name=l94 lab=avdd}
C {lab_pin.sym} 120 430 0 1 {name=l95 lab=tselb3}
C {lab_pin.sym} 60 380 0 0 {name=l96 lab=tsel3}
C {lab_pin.sym} 220 380 0 1 {name=l97 lab=avdd}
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
C {lab_pin.sym} 440 330 0 1 {name=l98 lab=tselb3}
C {lab_pin.sym} 440 430 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 380 380 0 0 {name=l100 lab=tsel3}
C {lab_pin.sym} 540 380 0 1 {name=l101 lab=avss}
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
C {lab_pin.sym} 820 330 0 1 {name=l102 lab=snk3}
C {lab_pin.sym} 820 430 0 1 {name=l103 lab=isnk3}
C {lab_pin.sym} 760 380 0 0 {name=l104 lab=tselb3}
C {lab_pin.sym} 920 380 0 1 {name=l105 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 380 0 0 {name=Mpin_n3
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
C {lab_pin.sym} 1140 330 0 1 {name=l106 lab=isnk3}
C {lab_pin.sym} 1140 430 0 1 {name=l107 lab=snk3}
C {lab_pin.sym} 1080 380 0 0 {name=l108 lab=tsel3}
C {lab_pin.sym} 1240 380 0 1 {name=l109 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 380 0 0 {name=Mpin_p3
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
C {lab_pin.sym} 1520 330 0 1 {name=l110 lab=snk3}
C {lab_pin.sym} 1520 430 0 1 {name=l111 lab=atest}
C {lab_pin.sym} 1460 380 0 0 {name=l112 lab=tsel3}
C {lab_pin.sym} 1620 380 0 1 {name=l113 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 380 0 0 {name=Mtest_n3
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
C {lab_pin.sym} 1840 330 0 1 {name=l114 lab=atest}
C {lab_pin.sym} 1840 430 0 1 {name=l115 lab=snk3}
C {lab_pin.sym} 1780 380 0 0 {name=l116 lab=tselb3}
C {lab_pin.sym} 1940 380 0 1 {name=l117 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 380 0 0 {name=Mtest_p3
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
C {lab_pin.sym} 120 630 0 1 {name=l118 lab=avdd}
C {lab_pin.sym} 120 730 0 1 {name=l119 lab=tselb4}
C {lab_pin.sym} 60 680 0 0 {name=l120 lab=tsel4}
C {lab_pin.sym} 220 680 0 1 {name=l121 lab=avdd}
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
C {lab_pin.sym} 440 630 0 1 {name=l122 lab=tselb4}
C {lab_pin.sym} 440 730 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 380 680 0 0 {name=l124 lab=tsel4}
C {lab_pin.sym} 540 680 0 1 {name=l125 lab=avss}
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
C {lab_pin.sym} 820 630 0 1 {name=l126 lab=src0}
C {lab_pin.sym} 820 730 0 1 {name=l127 lab=isrc0}
C {lab_pin.sym} 760 680 0 0 {name=l128 lab=tselb4}
C {lab_pin.sym} 920 680 0 1 {name=l129 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 680 0 0 {name=Mpin_n4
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
C {lab_pin.sym} 1140 630 0 1 {name=l130 lab=isrc0}
C {lab_pin.sym} 1140 730 0 1 {name=l131 lab=src0}
C {lab_pin.sym} 1080 680 0 0 {name=l132 lab=tsel4}
C {lab_pin.sym} 1240 680 0 1 {name=l133 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 680 0 0 {name=Mpin_p4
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
C {lab_pin.sym} 1520 630 0 1 {name=l134 lab=src0}
C {lab_pin.sym} 1520 730 0 1 {name=l135 lab=atest}
C {lab_pin.sym} 1460 680 0 0 {name=l136 lab=tsel4}
C {lab_pin.sym} 1620 680 0 1 {name=l137 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 680 0 0 {name=Mtest_n4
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
C {lab_pin.sym} 1840 630 0 1 {name=l138 lab=atest}
C {lab_pin.sym} 1840 730 0 1 {name=l139 lab=src0}
C {lab_pin.sym} 1780 680 0 0 {name=l140 lab=tselb4}
C {lab_pin.sym} 1940 680 0 1 {name=l141 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 680 0 0 {name=Mtest_p4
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
C {lab_pin.sym} 120 930 0 1 {name=l142 lab=avdd}
C {lab_pin.sym} 120 1030 0 1 {name=l143 lab=tselb5}
C {lab_pin.sym} 60 980 0 0 {name=l144 lab=tsel5}
C {lab_pin.sym} 220 980 0 1 {name=l145 lab=avdd}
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
C {lab_pin.sym} 440 930 0 1 {name=l146 lab=tselb5}
C {lab_pin.sym} 440 1030 0 1 {name=l147 lab=avss}
C {lab_pin.sym} 380 980 0 0 {name=l148 lab=tsel5}
C {lab_pin.sym} 540 980 0 1 {name=l149 lab=avss}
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
C {lab_pin.sym} 820 930 0 1 {name=l150 lab=src1}
C {lab_pin.sym} 820 1030 0 1 {name=l151 lab=isrc1}
C {lab_pin.sym} 760 980 0 0 {name=l152 lab=tselb5}
C {lab_pin.sym} 920 980 0 1 {name=l153 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 980 0 0 {name=Mpin_n5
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
C {lab_pin.sym} 1140 930 0 1 {name=l154 lab=isrc1}
C {lab_pin.sym} 1140 1030 0 1 {name=l155 lab=src1}
C {lab_pin.sym} 1080 980 0 0 {name=l156 lab=tsel5}
C {lab_pin.sym} 1240 980 0 1 {name=l157 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 980 0 0 {name=Mpin_p5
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
C {lab_pin.sym} 1520 930 0 1 {name=l158 lab=src1}
C {lab_pin.sym} 1520 1030 0 1 {name=l159 lab=atest}
C {lab_pin.sym} 1460 980 0 0 {name=l160 lab=tsel5}
C {lab_pin.sym} 1620 980 0 1 {name=l161 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 980 0 0 {name=Mtest_n5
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
C {lab_pin.sym} 1840 930 0 1 {name=l162 lab=atest}
C {lab_pin.sym} 1840 1030 0 1 {name=l163 lab=src1}
C {lab_pin.sym} 1780 980 0 0 {name=l164 lab=tselb5}
C {lab_pin.sym} 1940 980 0 1 {name=l165 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 980 0 0 {name=Mtest_p5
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
