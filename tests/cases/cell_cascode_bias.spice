* STAND-IN SETTINGS
* ncas, and the inner node df, against avss
.param ncas_level=0.73 df_level=1.35

* Change of the behavioural sink copy at 0.575 V and 0.25 V output, as a
* fraction of its current at 0.9 V
.param sink_mid=0 sink_low=0

.subckt cascode_bias avdd avss nref pref ncas pcas
vncas ncas avss {ncas_level}
vdf df avss {df_level}
rpcas avdd pcas 1meg

* DC PATHS
rnref nref avss 1meg
rpref pref avss 1meg
.ends cascode_bias
