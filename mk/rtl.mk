# Trim logic build and test

RTL_SOURCES := rtl/trim_sar.sv
BENCH_SOURCE := tests/rtl/trim_sar_tb.sv
BENCH_IMAGES := build/rtl/trim_sar_tb.vvp build/rtl/trim_sar_gates_tb.vvp

# Compile the self-checking bench around the RTL
build/rtl/trim_sar_tb.vvp: $(RTL_SOURCES) $(BENCH_SOURCE)
	@mkdir -p build/rtl
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -o $@ -s trim_sar_tb $(RTL_SOURCES) $(BENCH_SOURCE)

# Compile the same bench around the flow's netlist
build/rtl/trim_sar_gates_tb.vvp: $(FLOW_STAMP) $(BENCH_SOURCE)
	@mkdir -p build/rtl
	@echo "iverilog: $@"
	iverilog $(GATE_FLAGS) -o $@ -s trim_sar_tb $(BENCH_SOURCE) $(FLOW_NETLIST) $(GATE_MODELS)

# Run the bench on both, printing their failures together
# A bench that prints no count stops the target, so no count is printed.
.PHONY: rtl-bench rtl-test
rtl-bench: $(BENCH_IMAGES)
	@total=0; \
	for image in $(BENCH_IMAGES); do \
		log=$${image%.vvp}.log; \
		vvp -n $$image >$$log 2>&1 || { echo "$$image: vvp failed, see $$log"; exit 1; }; \
		count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
		[ -n "$$count" ] || { echo "$$image: no failure count in $$log"; exit 1; }; \
		grep "^FAIL" $$log | head -n 5; \
		echo "$$image: $$(grep ' passed, ' $$log)"; \
		total=$$((total + count)); \
	done; \
	echo "failures = $$total"

# Fail on any failed check
rtl-test: $(BENCH_IMAGES)
	@$(MAKE) -s rtl-bench | tee build/rtl/rtl_bench.log
	@grep -qx "failures = 0" build/rtl/rtl_bench.log
