* PAIR ON AN IDEAL TAIL
* The input pair of gm.sp on the stand-in's isnk0 current (current0 of
* bench_bias.spice). gm is taken from a 1 mV central difference of one
* side's drain current, which moves by gm/2 per volt on one gate.
vdrain_a drain_a 0 1.8
vdrain_b drain_b 0 1.8
vgate_a gate_a 0 0.95
vgate_b gate_b 0 0.95
itail tail 0 1.01u
xa drain_a gate_a tail 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb drain_b gate_b tail 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
option temp=27
dc vgate_a 0.9495 0.9505 0.0005
let side = -i(vdrain_a)
let gm = 2 * (side[2] - side[0]) / 0.001
echo "reference_gm_27 = $&gm"
option temp=85
dc vgate_a 0.9495 0.9505 0.0005
let side = -i(vdrain_a)
let gm = 2 * (side[2] - side[0]) / 0.001
echo "reference_gm_85 = $&gm"
.endc
.end
