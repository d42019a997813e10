* STAND-IN SETTINGS
* The kick falls linearly to zero as nref rises to release_level. A hump of
* height hump (fraction of kick_current) is centred on hump_level. The kick
* is split over the five lines it drives, each by its own share (ncas takes
* the rest). pcas_t is pulled by ptat_kick, which the kick figure must leave
* out.
.param kick_current=5u release_level=0.287 ptat_kick=1.5u
.param pref_share=0.3 pcas_share=0.2 nref_share=0.2 nbias_share=0.15
.param hump=0 hump_level=0.459 hump_width=0.0574
.param ramp_kick=0

.subckt startup avdd avss pdi nref pref pcas pcas_t ncas nbias

* ENABLE
* The enable follows pdi against avdd, so the kick is off during the supply
* ramp. ramp_kick=1 adds an enable with a fixed 0.9 V threshold, which kicks
* for the first 5 us of the ramp.
benable enable avss v = min(max((v(avdd, avss) - v(pdi, avss)) / 0.9,
+ ramp_kick * (1 - v(pdi, avss) / 0.9)), 1)

* KICK
* pref and pcas are pulled down, and nref, nbias and ncas are pushed up from
* avdd, as the followers do.
bdrive drive avss v = v(enable) * (max(1 - v(nref, avss) / release_level, 0)
+ + hump * max(1 - abs(v(nref, avss) - hump_level) / hump_width, 0))
bpref pref avss i = pref_share * kick_current * v(drive)
bpcas pcas avss i = pcas_share * kick_current * v(drive)
bnref avdd nref i = nref_share * kick_current * v(drive)
bnbias avdd nbias i = nbias_share * kick_current * v(drive)
bncas avdd ncas i = (1 - pref_share - pcas_share - nref_share - nbias_share) * kick_current * v(drive)
bpcas_t pcas_t avss i = ptat_kick * v(drive)
.ends startup
