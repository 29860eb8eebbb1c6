# Tacvel
SIGNOFF ?= signoff
CONFIG := signoff/tacvel.toml
CORNER ?= typ
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build test chain sim clocks c2check crossings signoff clean
all: build

include mk/sequencer.mk
include mk/layout.mk

# build what the benches load
build: build/sequencer.vvp $(VENV)/ready build/extracted/hpf_merged.spice lvs_cells

# install the Python packages that the scripts import
$(VENV)/ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# run the tests, as CI does
test: build
	python3 -m pytest -q tests

# run the main job: the chain bench at one corner, with a plot
chain: build
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)
	python3 scripts/plot_chain.py build/signoff/tacvel.sim.chain/spec/chain/$(CORNER) doc/chain_$(CORNER).png

# run one bench at one corner: make sim BENCH=hpstep CORNER=fast_hot
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# write the bench clocks
clocks: $(VENV)/ready
	python3 scripts/write_bench_clocks.py

# check the C2 noise term against a seeded transient run, and record it
C2CHECK_LOG := build/signoff/c2noise.sim.c2noise/spec/c2noise/typ/command.log
c2check: build
	$(SIGNOFF) sim checks/c2noise.toml c2noise --corner typ
	{ echo "# C2 noise check at typ, schematic; written by make c2check from $(C2CHECK_LOG)"; \
	  cat $(C2CHECK_LOG); } > runs/c2_noise_check.txt

# run the shortest bench of each block once at the crossing corners, and record the figures
# The configuration sits outside signoff/ so that CI does not run it. The record is written even when a
# run stops, and the target then fails with signoff's status.
CROSSINGS_RUN := OMP_NUM_THREADS=1 nice -n 10 $(SIGNOFF) run crossings/crossings.toml -j 2
crossings: build
	commit=$$(git describe --always --dirty --abbrev=7); \
	$(CROSSINGS_RUN); status=$$?; \
	python3 scripts/write_crossings.py crossings/crossings.toml build/signoff/crossings runs/crossings.md \
	  --command "$(CROSSINGS_RUN)" --commit "$$commit" || exit 1; \
	exit $$status

# sign off every configuration
signoff: build
	for config in signoff/tacvel.toml signoff/hpf.toml; do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
