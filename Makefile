# ---------------------------------------------------------------------------
# Makefile  Tables, simulations and checks of rropamp
# ---------------------------------------------------------------------------
PYTHON  ?= python3
# The kit's PCells run in KLayout's Python; any Python with the klayout module will do
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FIGURES := step input_range rejection swing
CORNERS := tt,ss_cold,ss_hot,ff_hot

.PHONY: tables sim test layout rules plot caps curves datasheet model thd signoff check noise-shares crossings characterise overlap clean

# gm/ID tables that the cells are sized from
tables:
	$(PYTHON) sizing/gmid.py tables --out sizing/tables

# Follower tracking the 2.6 Vpp 100 kHz sine at typical
sim: layout
	$(SIGNOFF) sim signoff/rropamp.toml track --corner tt

# Project tests, each module in a process of its own, side by side
test:
	$(PYTHON) tests/run.py --jobs $(JOBS)

# Drawn blocks from the kit's PCells, each by its own script, then the kit's
# rules that signoff leaves out. Every script runs each time, since a fault's
# patch edits a script in place.
DRAWN := $(sort $(basename $(notdir $(wildcard layout/rropamp_*.py))))

layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  echo "== $$cell"; $(LAYOUT_PYTHON) layout/$$cell.py --out build/gds/$$cell.gds || exit 1; \
	done

rules: layout
	@for cell in $(DRAWN); do \
	  $(LAYOUT_PYTHON) layout/check_rules.py build/gds/$$cell.gds || exit 1; \
	done

# Pictures of the drawn blocks for the documents
plot: layout
	@for cell in $(DRAWN); do \
	  $(LAYOUT_PYTHON) layout/plot.py build/gds/$$cell.gds --out doc/$${cell}_layout.png || exit 1; \
	done

# Wiring capacitance of the matched nets, from the extracted input stage
caps: layout
	$(SIGNOFF) extract signoff/rropamp_input.toml rropamp_input
	$(PYTHON) layout/caps.py build/extracted/rropamp_input.spice

# Datasheet plots from the curve benches, outside CI
# Two simulations at a time, so the curves can run beside other work. The
# step bench runs at every corner, as in characterise, because each sim
# empties the bench's folder. The PMOS-pair follower is not part of the IP
# and is drawn beside rropamp's DC error.
curves: layout
	$(SIGNOFF) sim signoff/rropamp.toml gm_curve --corner tt,ss_cold,ss_hot,ff_hot -j 2
	$(SIGNOFF) sim signoff/rropamp.toml bode --corner tt -j 1
	$(PYTHON) doc/curves.py gm bode
	$(SIGNOFF) sim signoff/rropamp.toml step --corner $(CORNERS) -j 2
	$(PYTHON) doc/curves.py step
	$(SIGNOFF) sim signoff/rropamp.toml dc_error --corner tt,ss_cold -j 2
	$(SIGNOFF) sim signoff/rropamp.toml pmos_follower --corner tt,ss_cold -j 2
	$(SIGNOFF) sim signoff/rropamp.toml handover --corner tt -j 1
	$(PYTHON) doc/curves.py dc_error handover application

# Datasheet tables from the last sign-off, characterise and overlap runs in build/
datasheet:
	$(PYTHON) doc/tables.py
	$(PYTHON) doc/characteristics.py
	$(PYTHON) doc/power_down.py

# Verilog-A model, compiled for ngspice
model: build/model/rropamp.osdi

build/model/rropamp.osdi: model/rropamp.va
	mkdir -p build/model
	openvaf $< -o $@

# The configurations run side by side, each into its own log, which is
# printed whole once all have ended; any that fails fails the target. The
# block configurations run short benches, two runs at a time, beside the
# amplifier's.
BLOCK_JOBS ?= 2

signoff: layout model
	@mkdir -p build/signoff
	@pids=""; for config in $(CONFIGS); do \
	  jobs=$(BLOCK_JOBS); [ "$$config" = signoff/rropamp.toml ] && jobs=$(JOBS); \
	  $(SIGNOFF) run -j $$jobs $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: test rules signoff

# Share of the input noise at 1 MHz of each block and device, at typical
noise-shares: layout
	$(SIGNOFF) sim signoff/rropamp.toml noise_shares --corner tt --at cm_side=-1,0,1
	@for listing in build/signoff/rropamp.sim.noise_shares/spec/noise_shares/*/noise_devices.txt; do \
	  echo "== $$listing"; $(PYTHON) benches/noise_shares.py $$listing || exit 1; \
	done

# Follower THD of the transistors and the model at tt, and the model against frequency
thd: model layout
	$(SIGNOFF) sim signoff/rropamp.toml model --corner tt
	$(SIGNOFF) sim signoff/rropamp.toml thd --corner tt
	$(PYTHON) model/thd.py report

# Block benches at the supply and temperature crossings, outside CI
crossings: layout
	$(PYTHON) benches/crossings.py --signoff $(SIGNOFF)

# Datasheet figures at the four corners, two runs at a time. The off-state
# paths and the output pair's currents are read from devices, so they run
# on the schematic.
characterise: layout
	@for bench in $(FIGURES); do \
	  echo "== signoff sim $$bench"; \
	  $(SIGNOFF) sim signoff/rropamp.toml $$bench --corner $(CORNERS) -j 2 || exit 1; \
	done
	$(SIGNOFF) sim signoff/rropamp.toml pd_paths --corner $(CORNERS) --schematic -j 2
	$(SIGNOFF) sim signoff/rropamp.toml output_pair --corner $(CORNERS) --at cm_side=-1,0,1 --schematic -j 2

# Lowest supply with the input gm within its flatness limit, at typical
overlap: layout
	$(PYTHON) benches/overlap.py --signoff $(SIGNOFF)

clean:
	rm -rf build
