housekeeping bias model: source and sink banks on the reference's lines
.option method=gear

* SUPPLY AND LINES
* pref, pcas and ncas are held where the reference sets them; nbias is the
* sink bank's own diode, fed by the third source unit.
vsupply avdd 0 {vdd}
vpref pref 0 {pref_v}
vpcas pcas 0 {pcas_v}
vncas ncas 0 {ncas_v}
inbias 0 nbias dc 0

* BANKS
* Every output is held about where its load's tail sits. The sink bank's
* ground current less its outputs is the feed into nbias.
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk sink_ground nbias ncas snk0 snk1 snk2 snk3 sink_bank
vsink_ground sink_ground 0 0
vsnk0 snk0 0 {sink_v}
vsnk1 snk1 0 {sink_v}
vsnk2 snk2 0 {sink_v}
vsnk3 snk3 0 {sink_v}
vsrc0 src0 0 {source_v}
vsrc1 src1 0 {source_v}

.control
op
set nbias_0 = $&v(nbias)
set sink_0 = $&i(vsnk0)
set source_0 = $&i(vsrc0)
echo "nbias_v = $nbias_0"
let sink0 = -i(vsnk0)
let sink1 = -i(vsnk1)
let sink2 = -i(vsnk2)
let sink3 = -i(vsnk3)
echo "sink0_a = $&sink0"
echo "sink1_a = $&sink1"
echo "sink2_a = $&sink2"
echo "sink3_a = $&sink3"
echo "source0_a = $&i(vsrc0)"
echo "source1_a = $&i(vsrc1)"
let bank_supply = -i(vsupply) - i(vsrc0) - i(vsrc1)
echo "bank_supply_a = $&bank_supply"
let feed = i(vsink_ground) - sink0 - sink1 - sink2 - sink3
echo "feed_a = $&feed"

* SINK SLOPE
* One percent more current into nbias moves the line and every sink; the
* ratio gives the line's conductance and the sinks' relative slope.
let step = -0.01 * $sink_0
alter inbias dc = $&step
op
let dv = v(nbias) - $nbias_0
let nbias_g = -0.01 * $sink_0 / dv
let sink_slope = (i(vsnk0) - $sink_0) / $sink_0 / dv
echo "nbias_g_s = $&nbias_g"
echo "sink_slope_per_v = $&sink_slope"
alter inbias dc = 0

* SOURCE SLOPE
let pref_low = @vpref[dc] - 1m
alter vpref dc = $&pref_low
op
let source_slope = (i(vsrc0) - $source_0) / $source_0 / 1m
echo "source_slope_per_v = $&source_slope"
.endc
.end
