* LEAF CELLS WITH A PORT MISSING
.subckt beta_ref avdd avss nref ngate pref ncas
bbranch avdd avss i = 2u
.ends beta_ref

.subckt sink_bank avss nbias ncas snk0 snk1 snk2
rinput nbias avss 500k
.ends sink_bank

.subckt cascode_bias avdd avss nref pref ncas
vncas ncas avss 0.73
vdf df avss 1.35
.ends cascode_bias

.subckt startup avdd avss pdi nref pref pcas pcas_t ncas
bpref pref avss i = 5u
.ends startup
