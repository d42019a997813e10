MODEL_BUILD   := $(BUILD)/model
MODEL_CORNERS := tt slow fast
MODEL_CORNER_LIST := tt,slow,fast
MODEL_SOURCE  := model/housekeeping_bias_model.sv

.PHONY: model model-compile

# The model bench at each corner: block simulations on the extracted cells,
# the model's wake-up and the transistors'. Each corner's parameters are kept
# in build/model/CORNER/model_params.svh for the benches that use the model.
model: sch layout model-compile
	rm -rf $(MODEL_BUILD)/run
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER_LIST) -j 3 \
	  --out $(MODEL_BUILD)/run
	@for corner in $(MODEL_CORNERS); do \
	  mkdir -p $(MODEL_BUILD)/$$corner; \
	  cp $(MODEL_BUILD)/run/spec/model/$$corner/model_params.svh $(MODEL_BUILD)/$$corner/ || exit 1; \
	  cp $(MODEL_BUILD)/run/spec/model/$$corner/model_wake.dat $(MODEL_BUILD)/$$corner/ || exit 1; \
	done

# The model alone, with its own typical parameters.
model-compile: | $(MODEL_BUILD)
	$(IVERILOG) -s housekeeping_bias_model -o $(MODEL_BUILD)/housekeeping_bias_model.vvp $(MODEL_SOURCE)

$(MODEL_BUILD):
	mkdir -p $@
