# ------------------------------------------------------------------------------
# Makefile                 Wickfin build, benches and tests
# ------------------------------------------------------------------------------
PYTHON  ?= python3
XSCHEM  ?= xschem
CORNER  ?= tt
RUNDIR  ?= build/run
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all setup netlists channel lane blocks slicer reach plots wires2 test clean

all: netlists channel

# Leaf netlists
netlists: $(NETLIST)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	@test -s $@

clean:
	rm -rf build

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Channel view, generated from the model
channel:
	$(PYTHON) spice/gen_channel.py

# Benches at one corner
blocks: setup netlists channel
	$(PYTHON) benches/blocks.py --corner $(CORNER) --dir $(RUNDIR)/blocks-$(CORNER)

lane: setup netlists channel
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir $(RUNDIR)/lane-$(CORNER)

slicer: setup netlists
	$(PYTHON) benches/slicer_offset.py --corner $(CORNER) --dir $(RUNDIR)/slicer-$(CORNER)

# Channel loss that the gain and CTLE ranges cover, on the link model
reach: setup netlists channel
	$(PYTHON) benches/reach.py --corner $(CORNER) --dir $(RUNDIR)/reach

# Model eye over the transistor eye and the bathtub, from a lane run
plots:
	$(PYTHON) benches/plot_eye.py $(RUNDIR)/lane-$(CORNER) --eye doc/eye_model_$(CORNER).png \
	    --bathtub doc/bathtub_$(CORNER).png

# Unit tests
test: setup netlists channel
	$(PYTHON) -m pytest -q tests

# Doubled wire loads at every corner (a longer sweep, not run in CI). The
# slicer bench prints its trim steps at 2x itself.
wires2: setup netlists channel
	@mkdir -p $(RUNDIR)
	for corner in tt ss ff; do \
	    $(PYTHON) benches/blocks.py --corner $$corner --at wscale=2 --dir $(RUNDIR)/blocks-$$corner-w2 \
	        > $(RUNDIR)/blocks-$$corner-w2.txt 2>&1; echo "blocks $$corner wscale=2 exit $$?"; \
	    $(PYTHON) benches/lane.py --corner $$corner --at wscale=2 --dir $(RUNDIR)/lane-$$corner-w2 \
	        > $(RUNDIR)/lane-$$corner-w2.txt 2>&1; echo "lane $$corner wscale=2 exit $$?"; \
	done
