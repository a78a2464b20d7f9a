PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2
CORNER ?= tt
OFFSET_MV ?= 9
FIN ?= 56g
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include cells/netlist.mk

.PHONY: all device sim test pytest signoff plots sweep crossings offset-search clean
all: cells device

device: build/device/ft.txt
build/device/ft.txt: benches/device_ft.spice espmiller/device.py
	$(PYTHON) -m espmiller.device $@

sim: cells
	$(SIGNOFF) sim signoff/espmiller.toml divide --corner tt --at fin=56g

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells
	@for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

plots: device sim
	$(PYTHON) -m espmiller.plots doc/figures

sweep: cells
	$(PYTHON) -m espmiller.sweep doc/figures --jobs $(JOBS) --signoff $(SIGNOFF) --out build/sweep

crossings: cells
	$(PYTHON) -m espmiller.crossings build/crossings --jobs $(JOBS) --signoff $(SIGNOFF)

# one search, so one core whatever JOBS says
offset-search: cells
	$(PYTHON) -m espmiller.configs build/offset/offset_$(OFFSET_MV)mv.toml --offset-mv $(OFFSET_MV)
	$(SIGNOFF) sim build/offset/offset_$(OFFSET_MV)mv.toml forced_offset --corner $(CORNER) --samples 0 --at fin=$(FIN) -j 1 \
	  --out build/offset/$(CORNER)_$(OFFSET_MV)mv

clean:
	rm -rf build
