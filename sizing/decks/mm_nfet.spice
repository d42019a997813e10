* Mismatch of nfet_01v8 pairs, section tt_mm at 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=11
.temp 27

* PAIR
* Each device is diode connected and fed exp(v(ctl)) nA, so a linear sweep
* of ctl steps the current by a fixed ratio.
.subckt npair ctl w=1 l=1
ba 0 ga i = 1e-9*exp(v(ctl))
xa ga ga 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
bb 0 gb i = 1e-9*exp(v(ctl))
xb gb gb 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* BANKS OF 10 AND 100 PAIRS
.subckt nbank10 ctl w=1 l=1
x0 ctl npair w={w} l={l}
x1 ctl npair w={w} l={l}
x2 ctl npair w={w} l={l}
x3 ctl npair w={w} l={l}
x4 ctl npair w={w} l={l}
x5 ctl npair w={w} l={l}
x6 ctl npair w={w} l={l}
x7 ctl npair w={w} l={l}
x8 ctl npair w={w} l={l}
x9 ctl npair w={w} l={l}
.ends

.subckt nbank100 ctl w=1 l=1
x0 ctl nbank10 w={w} l={l}
x1 ctl nbank10 w={w} l={l}
x2 ctl nbank10 w={w} l={l}
x3 ctl nbank10 w={w} l={l}
x4 ctl nbank10 w={w} l={l}
x5 ctl nbank10 w={w} l={l}
x6 ctl nbank10 w={w} l={l}
x7 ctl nbank10 w={w} l={l}
x8 ctl nbank10 w={w} l={l}
x9 ctl nbank10 w={w} l={l}
.ends

* SIZES
vctl ctl 0 0
xs1 ctl nbank100 w=2 l=2
xs2 ctl nbank100 w=4 l=4
xs3 ctl nbank100 w=8 l=8

* Two sweeps of two points each give 20 nA and 22 nA, then 5 uA and 5.5 uA.
.control
set filetype=ascii
dc vctl 2.99573 3.09104 0.09531
write mm_nfet_weak.raw
dc vctl 8.51719 8.61250 0.09531
write mm_nfet_strong.raw
.endc
.end
