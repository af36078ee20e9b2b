# Kohtune build and checks

VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_CORES ?= 2
CROSSING_ARGS ?=

.PHONY: setup check test signoff pending isf isf64 n-choice tuning-curve model crossings layout extracted layout-png clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole and side by side; only SIGNOFF PASS is signed off
signoff: setup extracted pending
	@mkdir -p build/logs; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  PATH="$(abspath $(VENV))/bin:$$PATH" signoff run $$config > build/logs/$$name.log 2>&1 & \
	  eval "pid_$$name=$$!"; \
	done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  eval "wait \$$pid_$$name" || status=1; \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Impulse runs at tt: 16 phases a band, reference run, linearity at one phase
isf: setup
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m kohtune.isf_run --phases 16 --out doc

isf64: setup
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m kohtune.isf_run --phases 64 --out build/isf64

n-choice: setup
	$(PYTHON) -m kohtune.choose_n --out doc/n_choice.png

# Tuning curves of the three bands at tt, ss and ff on the extracted core; writes doc/tuning_curve.*
tuning-curve: setup extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m kohtune.tuning_gain --curve --out doc \
	  --extracted build/layout/vco_core_reduced.spice

# The model at tt, ss and ff on the extracted core; writes doc/model.txt and the datasheet's plots
model: setup extracted
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m kohtune.model_bench --datasheet --out doc \
	  --extracted build/layout/vco_core_reduced.spice

# Startup, function and tuning at each crossing, tabled in doc/crossings.txt even when a run fails
crossings: setup
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) -m kohtune.crossings -j $(CROSSING_CORES) $(CROSSING_ARGS)

# Drawn core with the kit's PCells. The kit's PCell library writes each preprocessed PCell
# module to a fixed name in the temporary folder and deletes it after loading, so two KLayout
# runs that share a temporary folder can delete each other's file (two planted faults rebuild
# the core at once). Each project copy gives KLayout its own folder.
KLAYOUT_TMP := $(abspath build/layout/klayout-tmp)
KLAYOUT := TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/layout $(KLAYOUT_TMP)
	$(KLAYOUT) -rd out=build/layout/vco_core.gds -r layout/vco_core.py

# The core as Magic extracts it, then with its fingers merged up to the schematic's instances and
# couplings under 0.1 fF dropped
extracted: setup layout
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) -m kohtune.extracted build/extracted/vco_core.spice build/layout/vco_core_reduced.spice \
	  --schematic netlist/vco_core.spice

layout-png: layout
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT) -rd gds=build/layout/vco_core.gds -rd out=doc/vco_core.png -r layout/vco_core_png.py

clean:
	rm -rf build
