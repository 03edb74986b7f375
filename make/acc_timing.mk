ACC_TIMING_FOLDER ?= build/acc_timing
ACC_SOURCE ?= rtl/hanzet_acc.sv
ACC_PLATFORM := $(FLOW_HOME)/platforms/asap7
ACC_LIBERTY_FOLDER := $(ACC_PLATFORM)/lib/NLDM
ACC_DFF_LIBERTY := $(ACC_LIBERTY_FOLDER)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib

# the kit flow's slow corner (CORNER = WC), with its cells that must not be used
ACC_LIBERTY := $(ACC_LIBERTY_FOLDER)/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz \
	$(ACC_LIBERTY_FOLDER)/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz \
	$(ACC_LIBERTY_FOLDER)/asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz \
	$(ACC_DFF_LIBERTY) \
	$(ACC_LIBERTY_FOLDER)/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz
ACC_DONT_USE := *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*

ACC_TIMING_SCRIPTS := rtl/timing/synth.tcl rtl/timing/sta.tcl rtl/timing/hanzet_acc.sdc make/acc_timing.mk

.PHONY: acc-timing
acc-timing: $(ACC_TIMING_FOLDER)/report.txt

$(ACC_TIMING_FOLDER)/hanzet_acc.v: $(ACC_SOURCE) $(ACC_TIMING_SCRIPTS)
	@test -n "$(FLOW_HOME)" || { echo "acc-timing: FLOW_HOME is not set" >&2; exit 1; }
	mkdir -p $(dir $@)
	ACC_PLATFORM='$(ACC_PLATFORM)' ACC_LIBERTY='$(ACC_LIBERTY)' ACC_DFF_LIBERTY='$(ACC_DFF_LIBERTY)' \
		ACC_DONT_USE='$(ACC_DONT_USE)' ACC_SOURCES='$(ACC_SOURCE)' ACC_NETLIST='$@' \
		yosys -q -l $(ACC_TIMING_FOLDER)/synth.log -c rtl/timing/synth.tcl

# the report is written under another name first, so a failed run leaves none
$(ACC_TIMING_FOLDER)/report.txt: $(ACC_TIMING_FOLDER)/hanzet_acc.v
	rm -f $@
	ACC_LIBERTY='$(ACC_LIBERTY)' ACC_NETLIST='$<' ACC_SDC='rtl/timing/hanzet_acc.sdc' \
		sta -no_init -no_splash -exit rtl/timing/sta.tcl > $@.partial
	mv $@.partial $@
