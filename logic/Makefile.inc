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
