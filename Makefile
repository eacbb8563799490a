SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/athel.toml
CONFIGS := signoff/dac_core.toml signoff/athel.toml
GDS := build/gds/dac_core.gds
CORNER ?= tt
VVP := build/ctrl/athel_ctrl_cosim.vvp
RTL := rtl/athel_ctrl.sv rtl/athel_ctrl_cosim.sv

.PHONY: all layout plots test check fivecode memory converge splitjump excursion mismatch crossings codes24 budget signoff pending clean

all: $(VVP) layout

layout: $(GDS)

# the committed picture of the drawn core
plots: doc/plots/dac_core_layout.png

$(GDS): design/layout/dac_core.py
	mkdir -p $(dir $@)
	$(PYTHON) design/layout/dac_core.py $@

doc/plots/dac_core_layout.png: $(GDS) design/layout/render.py
	$(PYTHON) design/layout/render.py $< $@

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s athel_ctrl_cosim -o $@ $(RTL)

test: all
	$(PYTHON) -m pytest -q tests

check: test
	@echo "== pending (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config on $$(nproc) cores"; \
	  TIMEFORMAT="signoff run $$config: wall %R s, cpu %U s user and %S s system"; \
	  time signoff run $$config || exit 1; \
	done

fivecode: all
	signoff sim $(CONFIG) fivecode --corner $(CORNER)

memory: all
	$(PYTHON) benches/record.py memory tt ss_hot

converge: all
	$(PYTHON) benches/converge.py fivecode tt
	$(PYTHON) benches/converge.py flip ss_cold

splitjump: all
	$(PYTHON) benches/record.py splitjump tt ss_hot

excursion: all
	$(PYTHON) benches/record.py excursion ss_hot ff_cold

mismatch: all
	$(PYTHON) benches/record.py fivecode tt -- --samples 3 --seed 1

crossings: all
	status=0; for bench in loop startup noise flip powerup fivecode; do \
	  $(PYTHON) benches/record.py --config benches/crossings.toml $$bench ff_hot_low ss_bcs ff_wcs || status=1; \
	done; exit $$status

codes24: all
	$(PYTHON) benches/record.py --config benches/codes24.toml codes24 tt

budget:
	$(PYTHON) -m model.budget

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
