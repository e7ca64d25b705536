# Newsid build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
VVP = build/rtl/newsid_test.vvp
CORES ?= $(shell nproc)

.PHONY: all rtl gds layout-picture test typical gmid mismatch crossings pending clean

all: rtl gds

rtl: $(VVP)

$(VVP): rtl/newsid_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# Layout of the first integrator, drawn with gdstk over the kit's PCells
LAYOUT_BASE_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_PYTHON = build/layout-venv/bin/python
LAYOUT_VENV = build/layout-venv/installed
GDS = build/gds/si_integrator.gds

gds: $(GDS)

$(LAYOUT_VENV): layout/requirements.txt
	$(LAYOUT_BASE_PYTHON) -m venv --system-site-packages build/layout-venv
	$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check -r layout/requirements.txt
	touch $@

$(GDS): layout/si_integrator.py $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) layout/si_integrator.py --output $@

layout-picture: $(GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(GDS) doc/si_integrator_layout.png

test: rtl gds
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run -j $(CORES) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# The modulator at typical, every run at once: DC means, supply current and test counts
typical: rtl gds
	$(SIGNOFF) sim signoff/newsid.toml modulator_dc supply testmode --corner tt --samples 0 -j $(CORES) --out build/typical

gmid:
	$(PYTHON) characterization/gmid.py

# Block mismatch over 30 fixed seeds at typical, referred to IIN
mismatch:
	$(SIGNOFF) sim signoff/newsid.toml input_block dac_block --corner tt --samples 30 -j $(CORES) --out build/mismatch
	$(PYTHON) characterization/mismatch.py build/mismatch/spec | tee build/mismatch/table.md

# Each block's shortest bench at the crossings of the specification's ranges
CROSSING_BENCHES = bias_block input_block dac_block clock_block comparator_block compliance sink_stability \
  memcell_settling integrator_settling memcell_conductance booster_stability hold_droop

crossings:
	$(SIGNOFF) sim characterization/crossings.toml $(CROSSING_BENCHES) -j $(CORES) --out build/crossings
	$(PYTHON) characterization/crossings.py build/crossings/spec | tee build/crossings/table.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
