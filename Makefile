# ---------------------------------------------------------------------------
# Makefile  Tables, simulations and checks of rropamp
# ---------------------------------------------------------------------------
PYTHON  ?= python3
# The kit's PCells run in KLayout's Python; any Python with the klayout module will do
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tables sim test layout rules plot signoff check noise-shares crossings clean

# gm/ID tables that the cells are sized from
tables:
	$(PYTHON) sizing/gmid.py tables --out sizing/tables

# Follower tracking the 2.6 Vpp 100 kHz sine at typical
sim:
	$(SIGNOFF) sim signoff/rropamp.toml track --corner tt

# Project tests, then every sign-off configuration
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# Input stage drawn from the kit's PCells, then the kit's rules that signoff leaves out
layout:
	$(LAYOUT_PYTHON) layout/rropamp_input.py --out build/gds/rropamp_input.gds

rules: layout
	$(LAYOUT_PYTHON) layout/check_rules.py build/gds/rropamp_input.gds

# Picture of the drawn input stage for the documents
plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/rropamp_input.gds --out doc/rropamp_input_layout.png

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

check: test rules signoff

# Share of the input noise at 1 MHz of each block and device, at typical
noise-shares:
	$(SIGNOFF) sim signoff/rropamp.toml noise_shares --corner tt --at cm_side=-1,0,1
	@for listing in build/signoff/rropamp.sim.noise_shares/spec/noise_shares/*/noise_devices.txt; do \
	  echo "== $$listing"; $(PYTHON) benches/noise_shares.py $$listing || exit 1; \
	done

# Block benches at the supply and temperature crossings, outside CI
crossings:
	$(PYTHON) benches/crossings.py --signoff $(SIGNOFF)

clean:
	rm -rf build
