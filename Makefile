# cacao-drive

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp core tran startup p1db

export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: setup tools typical test pytest signoff worth overdrive plots lock clean

# Python packages the measurements import
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Simulator and sign-off come with the machine, so only check them
tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# Typical-corner characterisation of the schematic
typical: setup
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/cacao_drive.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  echo; echo "== $$bench"; cat build/signoff/cacao_drive.sim.$$bench/spec/table.md; \
	done

# Unit tests, then every sign-off configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Gain, S12 and input capacitance with and without Cn, every corner
worth: setup
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/cacao_drive.toml worth --corner $$corner --samples 0 | head -1 || exit 1; \
	done

# Supply current, cascode stress and recovery under +10 dBm overdrive, every corner
overdrive: setup
	@set -o pipefail; mkdir -p build/overdrive; rm -f build/overdrive/figures.txt; \
	for corner in tt ss_cold ss_hot ff_cold; do \
	  echo "== overdrive at $$corner"; \
	  signoff sim signoff/cacao_drive.toml overdrive --corner $$corner --samples 0 \
	    --out build/overdrive/$$corner | tee -a build/overdrive/figures.txt || exit 1; \
	done

# Datasheet plots from the last whole signoff run
plots: setup
	$(PYTHON) doc/plots.py

lock:
	signoff lock

clean:
	rm -rf build
