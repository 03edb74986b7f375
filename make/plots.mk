PLOT_RUN ?= build/signoff/hanzet

.PHONY: plots

# matplotlib is needed here alone, so it is installed on first use and not by setup
plots: $(MODEL_BINARY)
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/plots.py $(PLOT_RUN)
