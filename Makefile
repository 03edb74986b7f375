.DEFAULT_GOAL := all

.PHONY: all setup test signoff check loop-corners
all: cosim model

include make/cosim.mk
include make/model.mk
include make/acc_timing.mk
include make/plots.mk

setup:
	bash scripts/setup.sh

test: all
	python3 -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN means every miss is in signoff/pending
signoff: setup all
	signoff run signoff/hanzet.toml

check: setup test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/hanzet.toml

# the ten-cycle transistor runs at slow and fast, which CI leaves out for time;
# each report is kept under runs/, a failed one too
loop-corners: all
	mkdir -p runs
	for corner in slow fast; do \
		HANZET_TEN_CYCLE_CORNERS=$$corner signoff sim signoff/hanzet.toml loop --corner $$corner \
			> runs/loop-$$corner.txt 2>&1; echo "$$corner: exit $$?" >> runs/loop-$$corner.txt; \
	done
