# Tacvel
SIGNOFF ?= signoff
CONFIG := signoff/tacvel.toml
CORNER ?= typ

.PHONY: all build test chain signoff clean
all: build

include mk/sequencer.mk
include mk/layout.mk

# build what the benches load
build: build/sequencer.vvp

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

# sign off every configuration
signoff: build
	for config in signoff/tacvel.toml signoff/hpf.toml; do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
