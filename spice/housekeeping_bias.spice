* Housekeeping bias, top level

.subckt housekeeping_bias avdd avss pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest

* REFERENCE AND START-UP
* M2's gates are a port of beta_ref, so that the loop bench can break the loop there.
xref avdd avss nref nref pref ncas pcas beta_ref
xstart avdd avss pdi nref pref pcas pcas_t ncas nbias startup

* CASCODE BIAS
xcas avdd avss nref pref ncas pcas cascode_bias

* DISTRIBUTION
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk avss nbias ncas snk0 snk1 snk2 snk3 sink_bank

* PTAT OUTPUT
* The OTA output and the gate line are separate ports of ptat_core, so that
* the ptat_loop bench can break the loop there. Here they are one net.
xptat avdd avss pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd avss pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim

* TEST MUX AND POWER-DOWN
xmux avdd avss tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3 src0 src1 ptat
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest test_mux
xpd avdd avss pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down

* WIRE LOADS
* Estimated from the floorplan at about 0.1 fF/um of metal 2 above the
* substrate. They are wire parasitics, not capacitors, so no kit device applies.
* They model the routing between cells and stay until the top level is drawn.
* The wiring inside the four drawn cells comes from their extraction.
cwnref nref avss 15f
cwpref pref avss 30f
cwncas ncas avss 30f
cwpcas pcas avss 30f
cwnbias nbias avss 20f
cwpdi pdi avss 20f
cwatest atest avss 40f
cwpptat pptat avss 30f
cwpcas_t pcas_t avss 20f
cwptat ptat avss 20f
.ends housekeeping_bias
