* STAND-IN SETTINGS
* The kick falls linearly to zero as nref rises to release_level. A hump of
* height hump (fraction of kick_current) is centred on hump_level. pptat and
* pcas_t are pulled by ptat_kick each, which the kick figure must leave out.
.param kick_current=5u pref_share=0.6 release_level=0.287 ptat_kick=1.5u
.param hump=0 hump_level=0.459 hump_width=0.0574
.param ramp_kick=0

.subckt startup avdd avss pdi nref pref pcas pptat pcas_t

* ENABLE
* The enable follows pdi against avdd, so the kick is off during the supply
* ramp. ramp_kick=1 adds an enable with a fixed 0.9 V threshold, which kicks
* for the first 5 us of the ramp.
benable enable avss v = min(max((v(avdd, avss) - v(pdi, avss)) / 0.9,
+ ramp_kick * (1 - v(pdi, avss) / 0.9)), 1)

* KICK
bdrive drive avss v = v(enable) * (max(1 - v(nref, avss) / release_level, 0)
+ + hump * max(1 - abs(v(nref, avss) - hump_level) / hump_width, 0))
bpref pref avss i = pref_share * kick_current * v(drive)
bpcas pcas avss i = (1 - pref_share) * kick_current * v(drive)
bpptat pptat avss i = ptat_kick * v(drive)
bpcas_t pcas_t avss i = ptat_kick * v(drive)
.ends startup
