MODEL_BINARY := build/hanzet_model
MODEL_DIRECTORY := build/model
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.h)

.PHONY: model
model: $(MODEL_BINARY)

# verilator builds its own objects and links the model with them. Its lint
# warnings are printed but do not stop the build, so a warning in the
# accumulator does not block the model. It skips a source whose text has not
# changed, so the binary is touched to keep make from running it again.
$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_HEADERS) rtl/hanzet_acc.sv make/model.mk
	mkdir -p $(MODEL_DIRECTORY)
	verilator --cc --exe --build -j 2 --no-timing -Wall -Wno-fatal --top-module hanzet_acc \
		--Mdir $(MODEL_DIRECTORY) -CFLAGS "-std=c++17 -O2 -I$(abspath model)" \
		-MAKEFLAGS "CXX=g++ LINK=g++ OPT_FAST=-O2 OPT_GLOBAL=-O2" \
		-o $(abspath $@) rtl/hanzet_acc.sv $(abspath $(MODEL_SOURCES))
	touch $@
