* Mismatch of nfet_01v8_lvt pairs, section tt_mm at 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=11
.temp 27

* PAIR
* Each device is diode connected and fed exp(v(ctl)) nA, so a linear sweep
* of ctl steps the current by a fixed ratio.
.subckt lpair ctl w=1 l=1
ba 0 ga i = 1e-9*exp(v(ctl))
xa ga ga 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
bb 0 gb i = 1e-9*exp(v(ctl))
xb gb gb 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* BANKS OF 10 AND 100 PAIRS
.subckt lbank10 ctl w=1 l=1
x0 ctl lpair w={w} l={l}
x1 ctl lpair w={w} l={l}
x2 ctl lpair w={w} l={l}
x3 ctl lpair w={w} l={l}
x4 ctl lpair w={w} l={l}
x5 ctl lpair w={w} l={l}
x6 ctl lpair w={w} l={l}
x7 ctl lpair w={w} l={l}
x8 ctl lpair w={w} l={l}
x9 ctl lpair w={w} l={l}
.ends

.subckt lbank100 ctl w=1 l=1
x0 ctl lbank10 w={w} l={l}
x1 ctl lbank10 w={w} l={l}
x2 ctl lbank10 w={w} l={l}
x3 ctl lbank10 w={w} l={l}
x4 ctl lbank10 w={w} l={l}
x5 ctl lbank10 w={w} l={l}
x6 ctl lbank10 w={w} l={l}
x7 ctl lbank10 w={w} l={l}
x8 ctl lbank10 w={w} l={l}
x9 ctl lbank10 w={w} l={l}
.ends

* SIZES
vctl ctl 0 0
xs1 ctl lbank100 w=2 l=2
xs2 ctl lbank100 w=4 l=4
xs3 ctl lbank100 w=8 l=8

* Two sweeps of two points each give 20 nA and 22 nA, then 5 uA and 5.5 uA.
.control
set filetype=ascii
dc vctl 2.99573 3.09104 0.09531
write mm_nfet_lvt_weak.raw
dc vctl 8.51719 8.61250 0.09531
write mm_nfet_lvt_strong.raw
.endc
.end
