* REFERENCE LOOP STAND-INS
* beta_ref returns -loop_gain times its ngate input through a second-order
* low-pass of quality loop_q at loop_f0. The other cells only give every net
* a DC path.
.param loop_gain=0.5 loop_q=2 loop_f0=1.069045e6 loop_c=1n
.param loop_l={1 / (pow(6.283185307 * loop_f0, 2) * loop_c)}

.subckt beta_ref avdd avss nref ngate pref ncas pcas
vbias bias avss 0.6
eamplifier drive bias ngate bias {-loop_gain}
rfilter drive middle {sqrt(loop_l / loop_c) / loop_q}
lfilter middle filtered {loop_l}
cfilter filtered bias {loop_c}
eout nref avss filtered avss 1
rpref avdd pref 1meg
.ends beta_ref

.subckt startup avdd avss pdi nref pref pcas pcas_t ncas nbias
rstart avdd avss 1meg
.ends startup

.subckt cascode_bias avdd avss nref pref ncas pcas
rncas ncas avss 1meg
rpcas avdd pcas 1meg
.ends cascode_bias

.subckt source_bank avdd pref pcas isrc0 isrc1 nbias
bsource0 avdd isrc0 i = 1u
bsource1 avdd isrc1 i = 1u
.ends source_bank

.subckt sink_bank avss nbias ncas snk0 snk1 snk2 snk3
rnbias nbias avss 1meg
bsink0 snk0 avss i = 1u
bsink1 snk1 avss i = 1u
bsink2 snk2 avss i = 1u
bsink3 snk3 avss i = 1u
.ends sink_bank

.subckt ptat_core avdd avss pdi nref ncas pref pptat pcas_t ota
rpptat avdd pptat 1meg
rpcas_t avdd pcas_t 1meg
.ends ptat_core

.subckt ptat_trim avdd avss pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 iptat
bptat avdd iptat i = 1u
.ends ptat_trim

.subckt power_down avdd avss pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t
rpdi pdi avss 1meg
rpdib avdd pdib 1meg
.ends power_down
