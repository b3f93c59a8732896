# calibration controller

COSIM_IMAGE := build/cosim/akiden_sar.vvp
COSIM_DEMO := build/cosim/demo

.PHONY: cosim cosim-demo sar sar-synth

cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/akiden_sar.sv logic/akiden_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s akiden_sar_cosim -o $@ $^

# Plain ngspice run of the demo deck. signoff puts the project's root in for $ROOT and the
# kit header in front; here sed and .lib do the same.
cosim-demo: $(COSIM_IMAGE)
	@mkdir -p $(COSIM_DEMO)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(COSIM_DEMO)/.spiceinit
	sed 's#\$$ROOT#$(CURDIR)#g' benches/include/sar_cosim.inc > $(COSIM_DEMO)/sar_cosim.inc
	sed -n 1p tests/cases/sar_cosim_demo.sp > $(COSIM_DEMO)/run.sp
	echo '.lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt' >> $(COSIM_DEMO)/run.sp
	sed -e 1d -e 's#^\.include benches/include/sar_cosim\.inc#.include sar_cosim.inc#' \
		tests/cases/sar_cosim_demo.sp >> $(COSIM_DEMO)/run.sp
	cd $(COSIM_DEMO) && ngspice -b run.sp

sar:
	@mkdir -p build/sar
	SIGNOFF_DIR=build/sar python3 logic/run_sar.py

sar-synth:
	yosys -q -p "read_slang rtl/akiden_sar.sv; synth -top akiden_sar; check -assert"

# stock flow on sky130hd, and the flow's synthesised netlist as kit cells for the whole-circuit bench
FLOW_WORK := build/flow
GATES_SYNTH := build/logic/synth
GATES_NETLIST := $(GATES_SYNTH)/results/sky130hd/akiden_sar/base/1_2_yosys.v
GATES_JSON := build/logic/akiden_sar_gates.json
GATES_SPICE := build/logic/akiden_sar_gates.spice
KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow sar-gates

flow:
	logic/flow.sh $(FLOW_WORK)

sar-gates: $(GATES_SPICE)

$(GATES_NETLIST): rtl/akiden_sar.sv logic/flow.sh logic/flow/config.mk logic/flow/constraint.sdc
	logic/flow.sh --synth $(GATES_SYNTH)

$(GATES_SPICE): $(GATES_NETLIST) logic/gates_spice.py
	yosys -q -p "read_verilog $<; write_json $(GATES_JSON)"
	python3 logic/gates_spice.py $(GATES_JSON) $(KIT_CELLS_SPICE) $@
