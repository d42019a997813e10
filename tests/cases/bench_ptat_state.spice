* TOP LEVEL WITH A SECOND PTAT STATE
* s is 0 in the normal state and 1 in a state where iptat is 9 % low. Both
* are stable roots of the cubic at 43 C. Below 30 C a tilt leaves only the
* root above 1, so a sweep from -20 C up carries s = 1 to 43 C, while an
* operating point from zero finds s = 0. With state_release = 1 a pull that
* only a transient sees (from 1 us) takes s back to 0.
.param state_release=0 ea_level=0.6

.subckt bench_state_core avss
bea ea avss v = {ea_level}
.ends bench_state_core

.subckt housekeeping_bias avdd avss pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest
bsink0 isnk0 avss i = 1u
bsink1 isnk1 avss i = 1u
bsink2 isnk2 avss i = 1u
bsink3 isnk3 avss i = 1u
bsource0 avdd isrc0 i = 1u
bsource1 avdd isrc1 i = 1u
rtest atest avss 1meg

* PROBED NODES
vnref nref avss 0.6
xptat avss bench_state_core

* STATE
* release is 0 in every DC analysis and 1 from 1 us into a transient.
vrelease release avss pwl(0 0 1u 1)
bstate avss s i = 1u * (-v(s) * (v(s) - 0.5) * (v(s) - 1) + 0.1 * max(0, (30 - temper) / 50)
+ - {state_release} * 0.2 * v(s) * v(release))
cstate s avss 1p
bptat avdd iptat i = 1.05u * (1 - 0.09 * v(s))
.ends housekeeping_bias
