* ROUTED SEQUENCER STAND-IN
* Ports in the order of the routed netlist. The outputs rest low, or
* glitch to a chosen level around 105 us.
.param sequencer_leak=7.5n tpd_glitch=0 tsel_glitch=0

.subckt test_sequencer done strobe test_en tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 vss vdd
bleak vdd vss i = {sequencer_leak}
vglitch glitch vss pwl(0 0 104u 0 105u 1 106u 0)
btpd tpd vss v = {tpd_glitch} * v(glitch)
btsel0 tsel0 vss v = {tsel_glitch} * v(glitch)
vtsel1 tsel1 vss 0
vtsel2 tsel2 vss 0
vtsel3 tsel3 vss 0
vtsel4 tsel4 vss 0
vtsel5 tsel5 vss 0
vtsel6 tsel6 vss 0
vdone done vss 0
.ends test_sequencer
