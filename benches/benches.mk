# BENCHES AT ONE CORNER
# make sim CORNER=ss TEMP=-20 VDD=1.62 runs every bench at one process corner,
# temperature and supply, and prints every figure. Values outside the
# specification's ranges stop here. The benches run from benches/sim.toml,
# which leaves out the specification's rows, because many of them name other
# corners. It fails only when a bench cannot run: an ngspice error, a missing
# file, a crash or no value printed.
SIM_CONFIG := benches/sim.toml
SIM_OUT := $(BUILD)/sim
SIM_BENCHES := operating powerdown wake wake_history startup loop headroom source_headroom mismatch testpin gm ptat ptat_loop ptat_state trim_write
# The supply bench sweeps avdd over the whole range itself, so it takes no VDD.
SIM_SWEPT := supply
# The trim's steps are read at 27 C at the corner's process and supply, as
# production trims, so this bench takes no TEMP. It is the longest single run
# and starts first, beside the others.
SIM_TRIMMED := ptat_steps
SIM_CORNER_tt := tt
SIM_CORNER_ss := slow
SIM_CORNER_ff := fast
SIM_TEMP_tt := 27
SIM_TEMP_ss := -20
SIM_TEMP_ff := 85
SIM_VDD_tt := 1.8
SIM_VDD_ss := 1.62
SIM_VDD_ff := 1.98

.PHONY: sim check

sim: sch rtl-cosim rtl-netlist
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "make sim: unknown corner '$(CORNER)' (tt, ss or ff)"; exit 2;; esac
	@temp="$(or $(TEMP),$(SIM_TEMP_$(CORNER)))"; vdd="$(or $(VDD),$(SIM_VDD_$(CORNER)))"; \
	awk -v t="$$temp" -v v="$$vdd" 'BEGIN { \
	  if (t !~ /^-?[0-9]+(\.[0-9]+)?$$/ || v !~ /^[0-9]+(\.[0-9]+)?$$/) { print "make sim: TEMP and VDD must be numbers"; exit 2 } \
	  if (t < -20 || t > 85) { print "make sim: TEMP " t " C is outside -20 to 85 C"; exit 2 } \
	  if (v < 1.62 || v > 1.98) { print "make sim: VDD " v " V is outside 1.62 to 1.98 V"; exit 2 } }' || exit 2; \
	echo "make sim: $(SIM_BENCHES) $(SIM_SWEPT) at $(CORNER), $$temp C, $$vdd V, and $(SIM_TRIMMED) at 27 C"; \
	mkdir -p $(SIM_OUT); \
	signoff sim $(SIM_CONFIG) $(SIM_TRIMMED) --corner $(SIM_CORNER_$(CORNER)) \
	  --at vdd=$$vdd --at dvdd=$$vdd -j 1 --out $(SIM_OUT)/$(CORNER)_trimmed \
	  > $(SIM_OUT)/$(CORNER)_trimmed.log 2>&1 & trimmed=$$!; \
	signoff sim $(SIM_CONFIG) $(SIM_BENCHES) --corner $(SIM_CORNER_$(CORNER)) \
	  --at temp=$$temp --at vdd=$$vdd --at dvdd=$$vdd -j $(JOBS) \
	  --out $(SIM_OUT)/$(CORNER); status=$$?; \
	signoff sim $(SIM_CONFIG) $(SIM_SWEPT) --corner $(SIM_CORNER_$(CORNER)) \
	  --at temp=$$temp --at dvdd=$$vdd -j $(JOBS) --out $(SIM_OUT)/$(CORNER)_swept \
	  || status=$$?; \
	wait $$trimmed || status=$$?; \
	cat $(SIM_OUT)/$(CORNER)_trimmed.log; \
	test $$status -eq 0 || echo "make sim: a bench above could not run"; \
	exit $$status

# CONTINUOUS INTEGRATION
# Builds every view from source, runs the project's own tests, then signs off
# every configuration in signoff/ and prints the open items.
check: sch sizing sizing-trace rtl rtl-cosim rtl-netlist layout
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory testmode
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# CROSSINGS
# The shortest benches once at the crossings of the ranges, outside CI. They
# run on the benches-only configuration, so a figure is printed, not judged,
# and the target fails only when a bench cannot run.
CROSSING_CORNERS := slow slow_high_supply fast_low_supply fast_res_high typical_res_low typical_res_high slow_res_low
.PHONY: crossings
crossings: sch rtl-cosim rtl-netlist
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(SIM_CONFIG) operating wake loop headroom ptat ptat_loop --corner $$corner \
	    --samples 0 -j $(JOBS) \
	    --out $(BUILD)/crossings/$$corner || status=1; \
	done; \
	signoff sim $(SIM_CONFIG) startup_late_dvdd --corner tt,slow,fast -j $(JOBS) \
	  --out $(BUILD)/crossings/late_dvdd || status=1; \
	exit $$status
