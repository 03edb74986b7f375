CORNER ?= slow
SENSITIVITY_DIR := build/sensitivity

.PHONY: sensitivity

# Outside CI. signoff sets the corner's models and netlist, so the bench goes in a configuration
# of its own under build/ that includes the project's, and signoff/ gains no bench.
sensitivity: cosim
	mkdir -p $(SENSITIVITY_DIR)
	rm -f $(SENSITIVITY_DIR)/$(CORNER).txt
	printf '%s\n' 'include = "signoff/hanzet.toml"' '' '[[bench]]' 'name = "sensitivity"' \
		'command = "python3 scripts/sensitivity.py $(SENSITIVITY_DIR)/$(CORNER).txt"' \
		'cell = ["bias", "ring", "selector", "outbuf"]' 'minutes = 150' > $(SENSITIVITY_DIR)/sensitivity.toml
	signoff sim $(SENSITIVITY_DIR)/sensitivity.toml sensitivity --corner $(CORNER)
	cat $(SENSITIVITY_DIR)/$(CORNER).txt
