* Resistance of res_high_po_0p69 and _0p35 against length, section hh, -20 C to 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice hh

vr r 0 0.1

* RES_HIGH_PO_0P69
v0p69_5 r r0p69_5 0
x0p69_5 r0p69_5 0 0 sky130_fd_pr__res_high_po_0p69 l=5
v0p69_10 r r0p69_10 0
x0p69_10 r0p69_10 0 0 sky130_fd_pr__res_high_po_0p69 l=10
v0p69_20 r r0p69_20 0
x0p69_20 r0p69_20 0 0 sky130_fd_pr__res_high_po_0p69 l=20
v0p69_40 r r0p69_40 0
x0p69_40 r0p69_40 0 0 sky130_fd_pr__res_high_po_0p69 l=40
v0p69_80 r r0p69_80 0
x0p69_80 r0p69_80 0 0 sky130_fd_pr__res_high_po_0p69 l=80
v0p69_160 r r0p69_160 0
x0p69_160 r0p69_160 0 0 sky130_fd_pr__res_high_po_0p69 l=160

* RES_HIGH_PO_0P35
v0p35_5 r r0p35_5 0
x0p35_5 r0p35_5 0 0 sky130_fd_pr__res_high_po_0p35 l=5
v0p35_10 r r0p35_10 0
x0p35_10 r0p35_10 0 0 sky130_fd_pr__res_high_po_0p35 l=10
v0p35_20 r r0p35_20 0
x0p35_20 r0p35_20 0 0 sky130_fd_pr__res_high_po_0p35 l=20
v0p35_40 r r0p35_40 0
x0p35_40 r0p35_40 0 0 sky130_fd_pr__res_high_po_0p35 l=40
v0p35_80 r r0p35_80 0
x0p35_80 r0p35_80 0 0 sky130_fd_pr__res_high_po_0p35 l=80
v0p35_160 r r0p35_160 0
x0p35_160 r0p35_160 0 0 sky130_fd_pr__res_high_po_0p35 l=160

.control
set filetype=ascii
save v(r) i(v0p69_5) i(v0p69_10) i(v0p69_20) i(v0p69_40) i(v0p69_80) i(v0p69_160)
save i(v0p35_5) i(v0p35_10) i(v0p35_20) i(v0p35_40) i(v0p35_80) i(v0p35_160)
dc temp -20 85 1
write res_hh.raw
.endc
.end
