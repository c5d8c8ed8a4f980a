# Filter model build and sweep

MODEL_OSDI := build/model/robiq_filter.osdi
MODEL_CORNERS := tt slow fast

all: $(MODEL_OSDI)

# Compile the Verilog-A model
# The rename keeps a bench that starts meanwhile from loading half a file.
$(MODEL_OSDI): model/robiq_filter.va
	@mkdir -p build/model
	@echo "openvaf: $@"
	openvaf model/robiq_filter.va -o $@.partial
	mv $@.partial $@

# Sweep the model fitted at each corner, outside CI
.PHONY: model-sweep
model-sweep: all
	@started=$$(date +%s); \
	for corner in $(MODEL_CORNERS); do \
		echo "model bench at $$corner"; \
		signoff sim $(CONFIG) model --corner $$corner --out build/model/sweep/$$corner || exit 1; \
	done; \
	$(PYTHON) -m robiq.model sweep build/model/sweep doc/model_sweep.png doc/model_sweep.md \
		--seconds $$(( $$(date +%s) - started ))
