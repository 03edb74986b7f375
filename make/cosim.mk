COSIM_OBJECT := build/hanzet_acc_cosim.vvp
COSIM_SOURCES := rtl/cosim/hanzet_acc_cosim.sv rtl/hanzet_acc.sv

.PHONY: cosim
cosim: $(COSIM_OBJECT)

# the wrapper goes first so that its timescale covers the accumulator
$(COSIM_OBJECT): $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(COSIM_SOURCES)
