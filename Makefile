# ---------------------------------------------------------------------------
# Makefile  Tables, simulations and checks of rropamp
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tables sim test signoff check noise-shares clean

# gm/ID tables that the cells are sized from
tables:
	$(PYTHON) sizing/gmid.py tables --out sizing/tables

# Follower tracking the 2.6 Vpp 100 kHz sine at typical
sim:
	$(SIGNOFF) sim signoff/rropamp.toml track --corner tt

# Project tests, then every sign-off configuration
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

check: test signoff

# Share of the input noise at 1 MHz of each block and device, at typical
noise-shares:
	$(SIGNOFF) sim signoff/rropamp.toml noise_shares --corner tt --at cm_side=-1,0,1
	@for listing in build/signoff/rropamp.sim.noise_shares/spec/noise_shares/*/noise_devices.txt; do \
	  echo "== $$listing"; $(PYTHON) benches/noise_shares.py $$listing || exit 1; \
	done

clean:
	rm -rf build
