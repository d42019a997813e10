housekeeping bias model: operating point of the self-biased reference
.option method=gear

* SUPPLY
vsupply avdd 0 {vdd}

* REFERENCE, START-UP AND CASCODE BIAS
* The start-up cell is enabled, so the loop leaves its zero-current state.
* M2's gates reach nref through rloop, and a held copy of nref through rhold,
* so that the loop can be opened at its operating point. The start-up's
* devices on pcas_t and nbias are off once nref is up, so pcas_t is tied to
* avdd here and nbias has only rnbias, and the PTAT core and the banks have
* block runs of their own.
vpdi pdi 0 0
rloop nref ngate 1
vhold held 0 0
rhold held ngate 1e15
inref 0 nref dc 0
xref avdd 0 nref ngate pref ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas avdd ncas nbias startup
rnbias nbias 0 1g
xcas avdd 0 nref pref ncas pcas cascode_bias

.control
op
if v(nref) < 0.2
  echo "Error: the reference stayed in its zero-current state"
end
set nref_0 = $&v(nref)
echo "nref_v = $nref_0"
echo "pref_v = $&v(pref)"
echo "ncas_v = $&v(ncas)"
echo "pcas_v = $&v(pcas)"
let core_supply = -i(vsupply)
echo "core_supply_a = $&core_supply"

* CONDUCTANCE OF M1
* With the loop opened at the same point, a small current into nref gives
* M1's conductance, from which the model takes its relative slope.
alter vhold dc = $nref_0
alter rhold r = 1
alter rloop r = 1e15
op
let open_shift = v(nref) - $nref_0
echo "open_shift_v = $&open_shift"
set pref_open = $&v(pref)
alter inref dc = 10n
op
let nref_g = 10n / (v(nref) - $nref_0)
echo "nref_g_s = $&nref_g"
alter inref dc = 0

* SLOPE OF M2
* One millivolt more on M2's gates draws more current from the PMOS diode,
* and pref falls by the ratio of M2's slope to the diode's.
let gate_up = $nref_0 + 1m
alter vhold dc = $&gate_up
op
let pref_ratio = ($pref_open - v(pref)) / 1m
echo "pref_per_gate = $&pref_ratio"
.endc
.end
