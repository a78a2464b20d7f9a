PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include cells/netlist.mk

.PHONY: all device sim test pytest signoff plots clean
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

clean:
	rm -rf build
