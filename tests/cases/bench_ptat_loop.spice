* PTAT LOOP STAND-INS
* ptat_core's OTA is a transconductance from pptat, through one pole, into
* ota, and pptat's capacitance is the loop's other pole. The OTA holds pptat
* at pptat_level, and yb and zb are the ends of its output range. pptat_c is
* the whole capacitance on pptat, the bench's 30 fF wire load included.
.param ota_gm=7.2552u pptat_c=1p ota_pole=1.732051meg
.param pptat_level=1.1 ota_low=0.45 ota_high=1.35
.param nref_level=0.6 ea_level=0.6

.subckt beta_ref avdd avss nref ngate pref ncas pcas
vnref nref avss {nref_level}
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

* OTA
* The pole's buffer keeps the RC off pptat.
.subckt ptat_core avdd avss pdi nref ncas pref pptat pcas_t ota
vea ea avss {ea_level}
vyb yb avss {ota_low}
vzb zb avss {ota_high}
cpptat pptat avss {pptat_c - 30f}
epole drive avss pptat avss 1
rpole drive sensed 1k
cpole sensed avss {1 / (2 * 3.14159265 * ota_pole * 1k)}
bota ota avss i = {ota_gm} * (v(sensed, avss) - {pptat_level})
rpcas_t avdd pcas_t 1meg
.ends ptat_core

.subckt ptat_trim avdd avss pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 iptat
bptat avdd iptat i = 1u
.ends ptat_trim

.subckt test_mux avdd avss tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3
+ src0 src1 ptat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest
* Each channel passes to its pin through the on-resistance of its gate.
rpass0 snk0 isnk0 1k
rpass1 snk1 isnk1 1k
rpass2 snk2 isnk2 1k
rpass3 snk3 isnk3 1k
rpass4 src0 isrc0 1k
rpass5 src1 isrc1 1k
rpass6 ptat iptat 1k
ratest atest avss 1meg
.ends test_mux

.subckt power_down avdd avss pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t
rpdi pdi avss 1meg
rpdib avdd pdib 1meg
.ends power_down
