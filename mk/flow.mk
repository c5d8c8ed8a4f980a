# Stock flow of the trim logic

FLOW_WORK := build/flow
FLOW_STAMP := $(FLOW_WORK)/flow.done
FLOW_NETLIST := $(FLOW_WORK)/results/sky130hd/trim_sar/base/6_final.v
FLOW_INPUTS := rtl/trim_sar.sv flow/config.mk flow/trim_sar.sdc flow/post_cts.tcl \
	flow/corner_slack.tcl flow/run.sh
GATES_IMAGE := $(FLOW_WORK)/trim_sar_gates.vvp
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# Keep UNIT_DELAY empty, because #1 stops d_cosim with a time reversal in its VPI shim.
GATE_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=
GATE_MODELS := $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: flow flow-report

all: $(GATES_IMAGE)

# Run the stock flow
flow: $(FLOW_STAMP)

$(FLOW_STAMP): $(FLOW_INPUTS)
	@flow/run.sh

# Compile the netlist for d_cosim
# The image is replaced in one move, since searches may load it at any time.
$(GATES_IMAGE): flow/trim_sar_gates.v $(FLOW_STAMP)
	@echo "iverilog: $@"
	iverilog $(GATE_FLAGS) -o $@.part -s trim_sar_gates flow/trim_sar_gates.v \
		$(FLOW_NETLIST) $(GATE_MODELS)
	@mv $@.part $@

# Print the flow bench's figures
flow-report: $(FLOW_STAMP)
	@$(PYTHON) -m flow.report

# Run the system bench with the netlist on transistors, outside CI
# Each corner takes about 100 minutes of one ngspice run, so the three run at once.
GATE_CORNERS := tt slow fast
.PHONY: system-gates $(GATE_CORNERS:%=system-gates-%)

system-gates: all
	$(PYTHON) -m flow.gates generate
	-@$(MAKE) -s -k -j3 $(GATE_CORNERS:%=system-gates-%)
	$(PYTHON) -m flow.gates document

$(GATE_CORNERS:%=system-gates-%): system-gates-%:
	@echo "signoff sim: system with gates at $*, log in build/gates/$*.log"
	@signoff sim build/gates/system_gates.toml system --corner $* --out build/gates/$* \
		>build/gates/$*.log 2>&1 || { tail -n 5 build/gates/$*.log; exit 1; }
	@tail -n 2 build/gates/$*.log
