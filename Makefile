PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2
CORNER ?= tt
OFFSET_MV ?= 9
FIN ?= 56g
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LOOP_CELLS = mixer tia shifter

include cells/netlist.mk

.PHONY: all device sim test pytest signoff plots sweep temperature duty crossings offset-search contributions clean layout layout-figure
all: cells layout device

# The drawn loop brings its own wiring, so its schematic drops the cells' wire loads.
build/cells/loop.spice: $(LOOP_CELLS:%=build/cells/%.spice) spice/loop.spice
	@mkdir -p $(@D)
	{ echo "* loop for LVS and extraction: mixer, tia and shifter without wire loads"; \
	  awk 'tolower($$0) !~ /^x[^ ]* .* cparasitic( |$$)/' $(LOOP_CELLS:%=build/cells/%.spice); \
	  cat spice/loop.spice; } > $@

# The next-stage load keeps a schematic mixer with wire loads, under a name of its own.
build/cells/load_mixer.spice: build/cells/mixer.spice
	sed 's/^\.subckt mixer /.subckt load_mixer /' $< > $@
	@grep -q '^\.subckt load_mixer ' $@ || { echo "$@: no .subckt load_mixer" >&2; rm -f $@; exit 1; }

cells: build/cells/loop.spice build/cells/load_mixer.spice

layout: build/layout/loop.gds
build/layout/loop.gds: layout/loop.py $(LOOP_CELLS:%=build/cells/%.spice)
	$(KLAYOUT_PYTHON) layout/loop.py $@

layout-figure: doc/figures/loop_layout.png
doc/figures/loop_layout.png: build/layout/loop.gds layout/figure.py
	$(KLAYOUT_PYTHON) layout/figure.py $< loop $@ --width 900

device: build/device/ft.txt
build/device/ft.txt: benches/device_ft.spice espmiller/device.py
	$(PYTHON) -m espmiller.device $@

sim: cells layout
	$(SIGNOFF) sim signoff/espmiller.toml divide --corner tt --at fin=56g
	$(SIGNOFF) sim signoff/espmiller.toml startup --corner tt --at fin=56g

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells layout
	@for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

plots: device sim
	$(PYTHON) -m espmiller.plots doc/figures

sweep: cells layout
	$(PYTHON) -m espmiller.sweep doc/figures --jobs $(JOBS) --signoff $(SIGNOFF) --out build/sweep

temperature: cells layout
	$(PYTHON) -m espmiller.temperature doc/figures --jobs $(JOBS) --signoff $(SIGNOFF) --out build/temperature

duty: cells layout
	$(PYTHON) -m espmiller.quality doc/figures --jobs $(JOBS) --signoff $(SIGNOFF) --out build/duty

crossings: cells layout
	$(PYTHON) -m espmiller.crossings build/crossings --jobs $(JOBS) --signoff $(SIGNOFF)

# one search, so one core whatever JOBS says
offset-search: cells layout
	$(PYTHON) -m espmiller.configs build/offset/offset_$(OFFSET_MV)mv.toml --offset-mv $(OFFSET_MV)
	$(SIGNOFF) sim build/offset/offset_$(OFFSET_MV)mv.toml forced_offset --corner $(CORNER) --samples 0 --at fin=$(FIN) -j 1 \
	  --out build/offset/$(CORNER)_$(OFFSET_MV)mv

# every device group at plus and minus one sigma of its mismatch
GROUPS = $(shell $(PYTHON) -c 'from espmiller.contributions import GROUPS; print(",".join(map(str, range(len(GROUPS)))))')
contributions: cells layout
	$(PYTHON) -m espmiller.configs build/contributions/contributions.toml --contributions
	$(SIGNOFF) sim build/contributions/contributions.toml contributions --corner $(CORNER) --samples 0 --at fin=$(FIN) \
	  --at group=$(GROUPS) --at sigmas=1,-1 -j $(JOBS) --out build/contributions/$(CORNER)

clean:
	rm -rf build
