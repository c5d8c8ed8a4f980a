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

# Run the bench, failing on any failed check
.PHONY: rtl-test
rtl-test: build/rtl/trim_sar_tb.vvp
	vvp -n build/rtl/trim_sar_tb.vvp
