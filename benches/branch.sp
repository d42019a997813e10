beta_ref alone: branch current of the reference
.param vdd=1.8 ncas_v=0.73 pcas_v=0.51
.option method=gear

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vmeter avdd avdd_cell 0

* CASCODE GATES
* The cascode bias cell's voltages at this corner, through the resistance
* of a diode-connected device.
vncas ncas_source 0 {ncas_v}
rncas ncas_source ncas 100k
vpcas pcas_source 0 pwl(0 0 10u {pcas_v})
rpcas pcas_source pcas 100k

* KICK
* A kit nfet pulls pref low until 15 us, as the start-up cell does, so the
* loop leaves its zero-current state.
vkick kick_source 0 pwl(0 0 1u 1 15u 1 15.002u 0)
rkick kick_source kick 1k
xkick pref kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut avdd_cell 0 nref nref pref ncas pcas beta_ref

.tran 20n 80u
.control
run
let run_end = time[length(time) - 1]
if run_end < 80u - 1n
  echo "Error: the run ends at $&run_end s, before the measure window ends at 80u"
end

* MP1 and MP2 carry the two branches, so the cell's supply current is twice
* the branch current.
meas tran supply avg i(vmeter) from=60u to=80u
let branch = supply / 2 * 1e6
echo "i_branch_ua = $&branch"
.endc
.end
