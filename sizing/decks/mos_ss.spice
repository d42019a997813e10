* gm/ID sweep of nfet_01v8, nfet_01v8_lvt and pfet_01v8, section ss at -20 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20

* Default gmin across each junction adds 0.9 pA at 0.9 V, which bends
* gm/ID in weak inversion, so it is lowered here.
.option gmin=1e-15

* BIAS
* The pfets sit with source and bulk at ground, so their gate and drain are
* driven negative and VSG follows the same sweep as the nfet VGS.
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 0.9
vdp dp 0 -0.9

* NFET, W 5 um
vn_0p5 dn dn_0p5 0
xn_0p5 dn_0p5 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn_1 dn dn_1 0
xn_1 dn_1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn_2 dn dn_2 0
xn_2 dn_2 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn_4 dn dn_4 0
xn_4 dn_4 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn_8 dn dn_8 0
xn_8 dn_8 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vn_16 dn dn_16 0
xn_16 dn_16 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=16 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LOW-VT NFET, W 5 um
vl_0p5 dn dl_0p5 0
xl_0p5 dl_0p5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vl_1 dn dl_1 0
xl_1 dl_1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vl_2 dn dl_2 0
xl_2 dl_2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vl_4 dn dl_4 0
xl_4 dl_4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vl_8 dn dl_8 0
xl_8 dl_8 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vl_16 dn dl_16 0
xl_16 dl_16 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PFET, W 5 um
vp_0p5 dp dp_0p5 0
xp_0p5 dp_0p5 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp_1 dp dp_1 0
xp_1 dp_1 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp_2 dp dp_2 0
xp_2 dp_2 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp_4 dp dp_4 0
xp_4 dp_4 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp_8 dp dp_8 0
xp_8 dp_8 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vp_16 dp dp_16 0
xp_16 dp_16 gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=16 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set filetype=ascii
save v(g)
save i(vn_0p5) @m.xn_0p5.msky130_fd_pr__nfet_01v8[gm] @m.xn_0p5.msky130_fd_pr__nfet_01v8[gds] @m.xn_0p5.msky130_fd_pr__nfet_01v8[cgg]
save i(vn_1) @m.xn_1.msky130_fd_pr__nfet_01v8[gm] @m.xn_1.msky130_fd_pr__nfet_01v8[gds] @m.xn_1.msky130_fd_pr__nfet_01v8[cgg]
save i(vn_2) @m.xn_2.msky130_fd_pr__nfet_01v8[gm] @m.xn_2.msky130_fd_pr__nfet_01v8[gds] @m.xn_2.msky130_fd_pr__nfet_01v8[cgg]
save i(vn_4) @m.xn_4.msky130_fd_pr__nfet_01v8[gm] @m.xn_4.msky130_fd_pr__nfet_01v8[gds] @m.xn_4.msky130_fd_pr__nfet_01v8[cgg]
save i(vn_8) @m.xn_8.msky130_fd_pr__nfet_01v8[gm] @m.xn_8.msky130_fd_pr__nfet_01v8[gds] @m.xn_8.msky130_fd_pr__nfet_01v8[cgg]
save i(vn_16) @m.xn_16.msky130_fd_pr__nfet_01v8[gm] @m.xn_16.msky130_fd_pr__nfet_01v8[gds] @m.xn_16.msky130_fd_pr__nfet_01v8[cgg]
save i(vl_0p5) @m.xl_0p5.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_0p5.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_0p5.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vl_1) @m.xl_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_1.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vl_2) @m.xl_2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_2.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vl_4) @m.xl_4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_4.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vl_8) @m.xl_8.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_8.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_8.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vl_16) @m.xl_16.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl_16.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl_16.msky130_fd_pr__nfet_01v8_lvt[cgg]
save i(vp_0p5) @m.xp_0p5.msky130_fd_pr__pfet_01v8[gm] @m.xp_0p5.msky130_fd_pr__pfet_01v8[gds] @m.xp_0p5.msky130_fd_pr__pfet_01v8[cgg]
save i(vp_1) @m.xp_1.msky130_fd_pr__pfet_01v8[gm] @m.xp_1.msky130_fd_pr__pfet_01v8[gds] @m.xp_1.msky130_fd_pr__pfet_01v8[cgg]
save i(vp_2) @m.xp_2.msky130_fd_pr__pfet_01v8[gm] @m.xp_2.msky130_fd_pr__pfet_01v8[gds] @m.xp_2.msky130_fd_pr__pfet_01v8[cgg]
save i(vp_4) @m.xp_4.msky130_fd_pr__pfet_01v8[gm] @m.xp_4.msky130_fd_pr__pfet_01v8[gds] @m.xp_4.msky130_fd_pr__pfet_01v8[cgg]
save i(vp_8) @m.xp_8.msky130_fd_pr__pfet_01v8[gm] @m.xp_8.msky130_fd_pr__pfet_01v8[gds] @m.xp_8.msky130_fd_pr__pfet_01v8[cgg]
save i(vp_16) @m.xp_16.msky130_fd_pr__pfet_01v8[gm] @m.xp_16.msky130_fd_pr__pfet_01v8[gds] @m.xp_16.msky130_fd_pr__pfet_01v8[cgg]
dc vg 0 1.8 0.005
write mos_ss.raw
.endc
.end
