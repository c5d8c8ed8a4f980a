# Trim logic build and test

RTL_SOURCES := rtl/trim_sar.sv

# Compile the d_cosim image for ivlng
build/rtl/trim_sar.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	@echo "iverilog: $@"
	iverilog -g2012 -o $@ $(RTL_SOURCES)

# Compile the self-checking bench
build/rtl/trim_sar_tb.vvp: $(RTL_SOURCES) tests/rtl/trim_sar_tb.sv
	@mkdir -p build/rtl
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -o $@ -s trim_sar_tb $(RTL_SOURCES) tests/rtl/trim_sar_tb.sv

# Run the bench, printing its failure count
.PHONY: rtl-bench rtl-test
rtl-bench: build/rtl/trim_sar_tb.vvp
	vvp -n build/rtl/trim_sar_tb.vvp

# Fail on any failed check
rtl-test: build/rtl/trim_sar_tb.vvp
	vvp -n build/rtl/trim_sar_tb.vvp | tee build/rtl/trim_sar_tb.log
	grep -qx "failures = 0" build/rtl/trim_sar_tb.log
