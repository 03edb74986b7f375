MODEL_BINARY := build/hanzet_model
MODEL_DIRECTORY := build/model
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.h)
MODEL_OBJECTS := $(MODEL_SOURCES:model/%.cpp=$(MODEL_DIRECTORY)/%.o)
LOGIC_RTL := rtl/hanzet_logic.sv rtl/hanzet_sync.sv rtl/hanzet_watch.sv rtl/hanzet_regs.sv rtl/hanzet_seq.sv \
	rtl/hanzet_port.sv rtl/hanzet_acc.sv
LOGIC_CORNERS := tt slow fast
LOGIC_BINARIES := $(LOGIC_CORNERS:%=build/logic/hanzet_model_%)
VERILATOR_HOME := $(shell verilator --getenv VERILATOR_ROOT)

# Verilator's lint warnings are printed but do not stop the build, so a
# warning in the logic does not block the model
VERILATE := verilator --cc --build -j 2 --no-timing -Wall -Wno-fatal \
	-CFLAGS "-std=c++17 -O2" -MAKEFLAGS "CXX=g++ LINK=g++ OPT_FAST=-O2 OPT_GLOBAL=-O2"
MODEL_CXXFLAGS := -std=c++17 -O2 -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 \
	-DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0 -Imodel -I$(MODEL_DIRECTORY)/acc -I$(MODEL_DIRECTORY)/logic \
	-I$(VERILATOR_HOME)/include -I$(VERILATOR_HOME)/include/vltstd
MODEL_LIBRARIES := -pthread -latomic

.PHONY: model logic-models logic-params
model: $(MODEL_BINARY) $(LOGIC_BINARIES)
logic-models: $(LOGIC_BINARIES)

# one library a top, so the step command keeps its own accumulator
$(MODEL_DIRECTORY)/acc/libVhanzet_acc.a: rtl/hanzet_acc.sv make/model.mk
	rm -rf $(MODEL_DIRECTORY)/acc && mkdir -p $(MODEL_DIRECTORY)/acc
	$(VERILATE) --top-module hanzet_acc --prefix Vhanzet_acc --Mdir $(MODEL_DIRECTORY)/acc rtl/hanzet_acc.sv

$(MODEL_DIRECTORY)/logic/libVhanzet_logic.a: $(LOGIC_RTL) make/model.mk
	rm -rf $(MODEL_DIRECTORY)/logic && mkdir -p $(MODEL_DIRECTORY)/logic
	$(VERILATE) --top-module hanzet_logic --prefix Vhanzet_logic --Mdir $(MODEL_DIRECTORY)/logic $(LOGIC_RTL)

# the sequencer's parameters of each corner come from its committed parameter set
.SECONDARY: $(LOGIC_CORNERS:%=$(MODEL_DIRECTORY)/logic_%/libVhanzet_logic.a)
$(MODEL_DIRECTORY)/logic_%/libVhanzet_logic.a: tests/cases/logic_%.params scripts/logic_params.py $(LOGIC_RTL) \
		make/model.mk
	rm -rf $(MODEL_DIRECTORY)/logic_$* && mkdir -p $(MODEL_DIRECTORY)/logic_$*
	$(VERILATE) --top-module hanzet_logic --prefix Vhanzet_logic --Mdir $(MODEL_DIRECTORY)/logic_$* \
		$$(python3 scripts/logic_params.py flags $<) $(LOGIC_RTL)

$(MODEL_DIRECTORY)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_DIRECTORY)/acc/libVhanzet_acc.a \
		$(MODEL_DIRECTORY)/logic/libVhanzet_logic.a
	g++ $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BINARY): $(MODEL_OBJECTS) $(MODEL_DIRECTORY)/acc/libVhanzet_acc.a $(MODEL_DIRECTORY)/logic/libVhanzet_logic.a
	g++ -o $@ $(MODEL_OBJECTS) $(MODEL_DIRECTORY)/acc/Vhanzet_acc__ALL.a $(MODEL_DIRECTORY)/logic/Vhanzet_logic__ALL.a \
		$(MODEL_DIRECTORY)/logic/libverilated.a $(MODEL_LIBRARIES)

build/logic/hanzet_model_%: $(MODEL_OBJECTS) $(MODEL_DIRECTORY)/acc/libVhanzet_acc.a \
		$(MODEL_DIRECTORY)/logic_%/libVhanzet_logic.a
	mkdir -p $(dir $@)
	g++ -o $@ $(MODEL_OBJECTS) $(MODEL_DIRECTORY)/acc/Vhanzet_acc__ALL.a $(MODEL_DIRECTORY)/logic_$*/Vhanzet_logic__ALL.a \
		$(MODEL_DIRECTORY)/logic_$*/libverilated.a $(MODEL_LIBRARIES)

# parameter sets of the logic bench from the model bench's run folders, either
# a folder of corners or one corner's folder of a signoff sim run each
LOGIC_RUN ?= build/signoff/hanzet/spec/model
logic-params:
	for run in $(LOGIC_RUN); do python3 scripts/logic_params.py write $$run tests/cases || exit 1; done
