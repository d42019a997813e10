* Mismatch of pfet_01v8 pairs, section tt_mm at 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=11
.temp 27

* PAIR
* Each device is diode connected and fed exp(v(ctl)) nA, so a linear sweep
* of ctl steps the current by a fixed ratio.
* The pfets keep source and bulk at ground, so their diode nodes sit below
* ground and the current is drawn out of them.
.subckt ppair ctl w=1 l=1
ba ga 0 i = 1e-9*exp(v(ctl))
xa ga ga 0 0 sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
bb gb 0 i = 1e-9*exp(v(ctl))
xb gb gb 0 0 sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* BANKS OF 10 AND 100 PAIRS
.subckt pbank10 ctl w=1 l=1
x0 ctl ppair w={w} l={l}
x1 ctl ppair w={w} l={l}
x2 ctl ppair w={w} l={l}
x3 ctl ppair w={w} l={l}
x4 ctl ppair w={w} l={l}
x5 ctl ppair w={w} l={l}
x6 ctl ppair w={w} l={l}
x7 ctl ppair w={w} l={l}
x8 ctl ppair w={w} l={l}
x9 ctl ppair w={w} l={l}
.ends

.subckt pbank100 ctl w=1 l=1
x0 ctl pbank10 w={w} l={l}
x1 ctl pbank10 w={w} l={l}
x2 ctl pbank10 w={w} l={l}
x3 ctl pbank10 w={w} l={l}
x4 ctl pbank10 w={w} l={l}
x5 ctl pbank10 w={w} l={l}
x6 ctl pbank10 w={w} l={l}
x7 ctl pbank10 w={w} l={l}
x8 ctl pbank10 w={w} l={l}
x9 ctl pbank10 w={w} l={l}
.ends

* SIZES
vctl ctl 0 0
xs1 ctl pbank100 w=2 l=2
xs2 ctl pbank100 w=4 l=4
xs3 ctl pbank100 w=8 l=8

* Two sweeps of two points each give 20 nA and 22 nA, then 5 uA and 5.5 uA.
.control
set filetype=ascii
dc vctl 2.99573 3.09104 0.09531
write mm_pfet_weak.raw
dc vctl 8.51719 8.61250 0.09531
write mm_pfet_strong.raw
.endc
.end
