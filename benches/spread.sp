sink_bank alone: spread of the four outputs
.param vdd=1.8 ncas_v=0.73
.option method=gear

* INPUT
* The source bank's feed, 1 uA into the mirror input, ramped in with the supply.
iinput 0 nbias pwl(0 0 10u 1u)
vncas ncas_source 0 pwl(0 0 10u {ncas_v})
rncas ncas_source ncas 100k

* OUTPUTS
* Each output held at 0.6 V, mid-compliance, where the load pair's tail sits.
vout0 out0 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
rout0 out0 snk0 1k
rout1 out1 snk1 1k
rout2 out2 snk2 1k
rout3 out3 snk3 1k

xdut 0 nbias ncas snk0 snk1 snk2 snk3 sink_bank

.tran 20n 60u
.control
run
let run_end = time[length(time) - 1]
if run_end < 60u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 60u"
end
meas tran sink0 avg i(vout0) from=40u to=60u
meas tran sink1 avg i(vout1) from=40u to=60u
meas tran sink2 avg i(vout2) from=40u to=60u
meas tran sink3 avg i(vout3) from=40u to=60u
let sinks = vector(4)
let sinks[0] = -sink0
let sinks[1] = -sink1
let sinks[2] = -sink2
let sinks[3] = -sink3
let spread = (maximum(sinks) - minimum(sinks)) / mean(sinks) * 100
echo "spread_pct = $&spread"
.endc
.end
