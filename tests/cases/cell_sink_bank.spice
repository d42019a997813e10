* STAND-IN SETTINGS
* Each output copies the input current at its own ratio.
.param ratio0=1 ratio1=1 ratio2=1 ratio3=1

.subckt sink_bank avss nbias ncas snk0 snk1 snk2 snk3
rinput nbias avss 500k
bsink0 snk0 avss i = ratio0 * v(nbias, avss) / 500k
bsink1 snk1 avss i = ratio1 * v(nbias, avss) / 500k
bsink2 snk2 avss i = ratio2 * v(nbias, avss) / 500k
bsink3 snk3 avss i = ratio3 * v(nbias, avss) / 500k
rncas ncas avss 1meg
.ends sink_bank
