# miclockin build and test targets

NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3

LOGIC_DIR := build/logic
SEARCH_RTL := rtl/sar_search.sv rtl/sar_cosim.sv
CHANNEL_RTL := rtl/sar_search.sv rtl/quadrature.sv rtl/channel_logic.sv rtl/channel_cosim.sv

LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

.PHONY: all gds logic channel channel-rows reltol-check crossings flow model-fault precision signoff test test-logic test-extract clean

all: logic gds

# Drawn blocks, one KLayout script each
# Each script writes its GDS and the layout picture in doc/.
gds: $(LAYOUTS)

# The kit's PCell library writes and deletes a preprocessed module under the temporary folder,
# so two builds at once (faults built side by side) race on it: each build gets its own.
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$tmp; exit $$status

# Logic for d_cosim
# vlnggen names its output after the last source ending in .v and falls back
# to a bare ".so" for .sv sources, so each library is built in its own folder
# and renamed after the build. ngspice exits with 0 even when vlnggen gives up,
# hence the file check.
logic: $(LOGIC_DIR)/sar_cosim.so $(LOGIC_DIR)/channel_cosim.so

$(LOGIC_DIR)/sar_cosim.so: $(SEARCH_RTL)
$(LOGIC_DIR)/channel_cosim.so: $(CHANNEL_RTL)

$(LOGIC_DIR)/%.so:
	rm -rf $(LOGIC_DIR)/$* $@
	mkdir -p $(LOGIC_DIR)/$*
	cd $(LOGIC_DIR)/$* && $(NGSPICE) vlnggen -- --top-module $* -Wall \
	  $(abspath $^) > vlnggen.log 2>&1
	@test -f $(LOGIC_DIR)/$*/.so || { cat $(LOGIC_DIR)/$*/vlnggen.log; \
	  echo "logic: vlnggen made no library for $*"; exit 1; }
	mv $(LOGIC_DIR)/$*/.so $@

# Co-simulation of the search and of the whole logic
# Each deck prints one summary line, which must show its full count of cases. A control
# script that meets an error goes on with stale values, so any error line fails the test.
test-logic: $(LOGIC_DIR)/sar_cosim.so $(LOGIC_DIR)/channel_cosim.so
	@status=0; \
	for check in "sar_cosim 9" "channel_cosim 460"; do \
	  set -- $$check; \
	  $(NGSPICE) -b tests/$$1.sp > $(LOGIC_DIR)/$$1.log 2>&1; \
	  exit_status=$$?; grep -E "^(edge|target|FAIL|$$1)" $(LOGIC_DIR)/$$1.log; \
	  if [ $$exit_status -ne 0 ]; then echo "test-logic: $$1 ngspice exited with $$exit_status"; status=1; \
	  elif grep -qiE '^error|error:' $(LOGIC_DIR)/$$1.log; then \
	    echo "test-logic: errors in $(LOGIC_DIR)/$$1.log"; status=1; \
	  elif ! grep -q "^$$1: cases $$2 failures 0$$" $(LOGIC_DIR)/$$1.log; then \
	    echo "test-logic: no passing summary in $(LOGIC_DIR)/$$1.log"; status=1; fi; \
	done; exit $$status

# Phase extraction and noise summary
test-extract:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# Main job: the whole channel at the typical corner, printing the phase and the model's figures
# The scratch configuration keeps only the specification's rows, so the channel runs once, with its
# reference reading, its sensing readings at 30, 60 and 90 degrees and the model. signoff sim exits
# with 1 when a row on this bench is missed; the verdict is signoff run's, so the main job ignores
# that status.
CHANNEL_DIR := build/channel

channel: logic gds
	mkdir -p $(CHANNEL_DIR)
	sed -e '/^\[\[fault\]\]/,$$d' -e '/^\[\[spec\]\]/,/^$$/d' signoff/miclockin.toml > $(CHANNEL_DIR)/channel.toml
	-$(SIGNOFF) sim $(CHANNEL_DIR)/channel.toml channel --corner tt --samples 0 --out $(CHANNEL_DIR)/out

# Every row of the channel bench at the typical corner, the project's own cases included
channel-rows: logic gds
	-$(SIGNOFF) sim signoff/miclockin.toml channel --corner tt --samples 0

# Search logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# The model's figures with and without the planted mixer fault, at typical, outside CI
# Each tree is a copy of this one, so the fault's patch never touches the sources here.
FAULT_DIR := build/model-fault
MODEL_FAULT := tests/faults/mixer_rm_rhigh.patch

model-fault: logic gds
	rm -rf $(FAULT_DIR); mkdir -p $(FAULT_DIR)
	for tree in clean patched; do \
	  mkdir -p $(FAULT_DIR)/$$tree && \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(FAULT_DIR)/$$tree && \
	  mkdir -p $(FAULT_DIR)/$$tree/build && cp -r build/gds build/logic $(FAULT_DIR)/$$tree/build/ && \
	  sed -e 's|^command = "python3 benches/channel.py"|command = "python3 benches/channel.py --model-only"|' \
	    -e '/^\[\[fault\]\]/,$$d' signoff/miclockin.toml > $(FAULT_DIR)/$$tree/build/model.toml || exit 1; \
	done
	cd $(FAULT_DIR)/patched && patch -p1 < $(CURDIR)/$(MODEL_FAULT) && $(MAKE) -B build/gds/mixer.gds
	for tree in clean patched; do \
	  ( cd $(FAULT_DIR)/$$tree && $(SIGNOFF) sim build/model.toml channel --corner tt --samples 0 \
	      --out build/out > ../$$tree.log 2>&1 ) & \
	done; wait
	@for tree in clean patched; do \
	  grep -E '^channel tt: model' $(FAULT_DIR)/$$tree.log | sed "s/^/$$tree: /" || \
	    { echo "model-fault: no model figures in $(FAULT_DIR)/$$tree.log"; exit 1; }; \
	done

# The model's precision from 96 noisy readings a corner instead of CI's 24, outside CI
# Its sigma is then known to about 7% instead of 15%. The model runs alone (--model-only).
PRECISION_DIR := build/precision
PRECISION_SEEDS := 96

precision: logic gds
	rm -rf $(PRECISION_DIR); mkdir -p $(PRECISION_DIR)
	sed -e 's|^command = "python3 benches/channel.py"|command = "python3 benches/channel.py --model-only --seeds $(PRECISION_SEEDS)"|' \
	  -e '/^\[\[fault\]\]/,$$d' signoff/miclockin.toml > $(PRECISION_DIR)/precision.toml
	grep -q -- '--seeds $(PRECISION_SEEDS)"' $(PRECISION_DIR)/precision.toml
	-$(SIGNOFF) sim $(PRECISION_DIR)/precision.toml channel --corner tt,slow,fast --samples 0 \
	  --out $(PRECISION_DIR)/out > $(PRECISION_DIR)/sim.log 2>&1
	@grep -E '^channel (tt|slow|fast): .*model_precision_deg' $(PRECISION_DIR)/sim.log | \
	  sed -E 's/^channel ([a-z]+): .*(model_precision_deg=[^,]*).*/\1 \2 from $(PRECISION_SEEDS) readings/'
	@test "$$(grep -cE '^channel (tt|slow|fast): .*model_precision_deg' $(PRECISION_DIR)/sim.log)" = 3 || \
	  { echo "precision: not every corner printed model_precision_deg; see $(PRECISION_DIR)/sim.log"; exit 1; }

# The channel at every corner with reltol at a tenth of the deck's, outside CI
# The tree is a copy of this one, because the channel bench reads benches/channel.sp by name.
RELTOL_DIR := build/reltol

reltol-check: logic gds
	rm -rf $(RELTOL_DIR); mkdir -p $(RELTOL_DIR)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(RELTOL_DIR)/tree
	mkdir -p $(RELTOL_DIR)/tree/build && cp -r build/gds build/logic $(RELTOL_DIR)/tree/build/
	sed -i 's/reltol=1e-5 /reltol=1e-6 /' $(RELTOL_DIR)/tree/benches/channel.sp
	grep -q 'reltol=1e-6 ' $(RELTOL_DIR)/tree/benches/channel.sp
	sed -e '/^\[\[fault\]\]/,$$d' -e '/^\[\[spec\]\]/,/^$$/d' signoff/miclockin.toml > $(RELTOL_DIR)/tree/build/check.toml
	-cd $(RELTOL_DIR)/tree && $(SIGNOFF) sim build/check.toml channel --corner tt,slow,fast --samples 0 \
	  --out build/out > ../sim.log 2>&1
	@grep -E '^channel (tt|slow|fast):' $(RELTOL_DIR)/sim.log || \
	  { echo "reltol-check: no channel figures in $(RELTOL_DIR)/sim.log"; exit 1; }

# Each block's shortest bench once at the crossings of the ranges, outside CI
# The corners of passives against transistors live only in this scratch configuration,
# because CI runs every configuration in signoff/.
CROSS_DIR := build/crossings
CROSS_BENCHES ?= tia buffer comparator noise search channel
CROSSINGS := tt tt:vdd=1.08 slow slow:temp=85 fast fast:vdd=1.08 fast:temp=-20 ss_bcs ff_wcs

crossings: logic gds
	mkdir -p $(CROSS_DIR)
	sed -e '/^\[\[fault\]\]/,$$d' -e '/^\[\[spec\]\]/,/^$$/d' signoff/miclockin.toml > $(CROSS_DIR)/crossings.toml
	printf '%s\n' '' '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = -20' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' '' '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' \
	  'vdd = 1.32' 'temp = 85' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' >> $(CROSS_DIR)/crossings.toml
	for bench in $(CROSS_BENCHES); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	  xargs -P $$(nproc) -n 2 sh -c 'corner=$${1%%:*}; at=$${1#$$corner}; at=$${at#:}; \
	    $(SIGNOFF) sim $(CROSS_DIR)/crossings.toml $$0 --corner $$corner --samples 0 $${at:+--at $$at} \
	      --out $(CROSS_DIR)/$$0_$$1 > $(CROSS_DIR)/$$0_$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?: $$(grep -E "^$$0 " $(CROSS_DIR)/$$0_$$1.log)"' | sort
	$(PYTHON) doc/crossings_table.py $(CROSS_DIR) > $(CROSS_DIR)/table.md; status=$$?; cat $(CROSS_DIR)/table.md; exit $$status

# Every configuration in signoff/, whole
# The configurations run side by side, so that the short ones fill the cores while the
# channel's long runs finish. A run that leaves no status counts as failed.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS := build/signoff-logs

signoff: logic gds
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/"; exit 1; }
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || \
	    { echo "signoff: $$config did not pass"; status=1; }; \
	done; exit $$status

test: test-logic test-extract signoff

clean:
	rm -rf build

# Datasheet plots, outside CI
include doc/plots/plots.mk
