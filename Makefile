.DEFAULT_GOAL := all

.PHONY: all setup test signoff check
all: cosim model

include make/cosim.mk
include make/model.mk
include make/acc_timing.mk
include make/plots.mk
include make/sensitivity.mk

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

