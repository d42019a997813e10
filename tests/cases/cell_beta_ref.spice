* STAND-IN SETTINGS
* Branch current, and an extra supply current that steps in at 70 us
.param branch_current=1u branch_step=0

.subckt beta_ref avdd avss nref ngate pref ncas pcas
bbranch avdd avss i = 2 * branch_current * min(max(v(avdd, avss) / 1.6, 0), 1)
istep avdd avss pwl(0 0 70u 0 70.002u {branch_step})

* DC PATHS
rnref nref avss 1meg
rpref pref avss 1meg
rncas ncas avss 1meg
rpcas pcas avss 1meg
.ends beta_ref
