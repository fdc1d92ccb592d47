# Datasheet plots from the transistor benches, outside CI (included by the Makefile)

PLOT_DIR := build/plots
PLOT_ENV := build/plotenv
PLOT_PYTHON := $(PLOT_ENV)/bin/python
PLOT_SCRIPT := PYTHONDONTWRITEBYTECODE=1 $(PLOT_PYTHON)

# Photodiode DC of the search sweep, in uA
# Steps of a quarter LSB put every other level on a rounding threshold and the rest between.
PLOT_LEVELS ?= $(shell LC_ALL=C seq -f %.3f 0 0.125 7.5)

.PHONY: datasheet-plots frequency-plots

$(PLOT_PYTHON):
	$(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib

# The short runs go two at a time. The comparator runs each spread their mismatch samples
# over the cores, so they go one after the other. A row that fails does not stop the target,
# because each script checks that its own figures are there.
datasheet-plots: logic gds $(PLOT_PYTHON)
	rm -rf $(PLOT_DIR)
	mkdir -p $(PLOT_DIR)
	{ for corner in tt slow fast; do echo "tia_$$corner tia --corner $$corner --samples 0"; done; \
	  echo "noise noise --corner tt --at temp=85 --samples 0"; \
	  for level in $(PLOT_LEVELS); do \
	    echo "search_$$level search --corner tt --samples 0 --at ipd=$${level}e-6"; done; } | \
	  xargs -P 2 -L 1 sh -c 'name=$$0; \
	    $(SIGNOFF) sim signoff/miclockin.toml "$$@" --out $(PLOT_DIR)/$$name > $(PLOT_DIR)/$$name.log 2>&1; \
	    echo "$$name exit $$?"'
	for temp in -20 85; do \
	  $(SIGNOFF) sim signoff/comparator.toml comparator --corner slow --at temp=$$temp \
	    --out $(PLOT_DIR)/comparator_temp$$temp > $(PLOT_DIR)/comparator_temp$$temp.log 2>&1; \
	  echo "comparator_temp$$temp exit $$?"; \
	done
	$(PLOT_SCRIPT) doc/plots/tia_transimpedance.py doc/tia_transimpedance.png \
	  $(addprefix $(PLOT_DIR)/tia_,tt slow fast)
	$(PLOT_SCRIPT) doc/plots/input_noise.py doc/input_noise.png $(PLOT_DIR)/noise
	$(PLOT_SCRIPT) doc/plots/search_residual.py doc/search_residual.png \
	  $(addprefix $(PLOT_DIR)/search_,$(PLOT_LEVELS))
	$(PLOT_SCRIPT) doc/plots/comparator_offset.py doc/comparator_offset.png \
	  $(PLOT_DIR)/comparator_temp-20 $(PLOT_DIR)/comparator_temp85

# The model's phase error and precision from 4 to 150 kHz, on the model parameters of the channel
# bench's runs in a sign-off folder, with its transistor points where it has them
FREQUENCY_OUT ?= build/signoff/miclockin

frequency-plots: $(PLOT_PYTHON)
	$(PLOT_SCRIPT) doc/plots/frequency.py $(FREQUENCY_OUT) doc/frequency_phase.png doc/frequency_precision.png
