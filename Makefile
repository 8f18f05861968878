# ------------------------------------------------------------------------------
# Makefile                 Wickfin build, benches and tests
# ------------------------------------------------------------------------------
PYTHON  ?= python3
XSCHEM  ?= xschem
CORNER  ?= tt
RUNDIR  ?= build/run
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all setup netlists channel lane blocks slicer pi logic reach-edge flow flow-tree reach ibis ami ami-tables plots trace ami-plot pi-plot layout-png wires2 wires2-logic test clean

all: netlists channel ami

# Leaf netlists
netlists: $(NETLIST)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(wildcard xschem/interp/*)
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

pi: setup netlists
	$(PYTHON) benches/pi.py --corner $(CORNER) --dir $(RUNDIR)/pi-$(CORNER)

# Logic on the link model at tt, every bench case and the reset test
logic: setup netlists channel
	$(PYTHON) benches/logic.py --dir $(RUNDIR)/logic

# Reach cases of the logic bench at ss and ff on receivers pickled by an earlier
# run (RECEIVERS names the lane folder of a sign-off run; not in CI)
RECEIVERS ?= build/signoff/wickfin/spec/lane
reach-edge: setup
	for corner in ss ff; do \
	    $(PYTHON) benches/logic.py --receiver $(RECEIVERS)/$$corner/logic/receiver.pkl --corner $$corner \
	        --cases reach_inside,reach_beyond --jobs 2 --dir $(RUNDIR)/reach-edge/$$corner || exit 1; \
	done

# Logic through the stock OpenROAD flow, timed at its slow and fast corners
flow: setup
	$(PYTHON) benches/flow.py --dir $(RUNDIR)/flow

# Logic to its clock tree alone, hold timed at the fast corner on estimated wires
flow-tree: setup
	$(PYTHON) benches/flow_tree.py --dir $(RUNDIR)/flow-tree

# Channel loss that the gain and CTLE ranges cover, on the link model
reach: setup netlists channel
	$(PYTHON) benches/reach.py --corner $(CORNER) --dir $(RUNDIR)/reach

# IBIS view of the input pins from pin sweeps at tt, ss and ff (about 1.5 minutes)
ibis: setup netlists
	$(PYTHON) benches/ibis.py --dir $(RUNDIR)/ibis --out ami/wickfin_rx.ibs

# IBIS-AMI kit in build/ami: the receiver model library, its parameters and the pin
# model
AMI_KIT := build/ami

ami: $(AMI_KIT)/wickfin_rx_x86_64.so
	cp ami/wickfin_rx.ami ami/wickfin_rx.ibs $(AMI_KIT)/

$(AMI_KIT)/wickfin_rx_x86_64.so: ami/wickfin_rx.cpp ami/wickfin_rx_tables.h ami/wickfin_rx.ami
	@mkdir -p $(AMI_KIT)
	$(CXX) -std=c++17 -O2 -fPIC -shared -Wall -Wextra -o $@ ami/wickfin_rx.cpp

# Tables and parameter file of the AMI model from the blocks and the logic's codes at
# tt (minutes: the blocks are measured and the logic trained). AMI_RECEIVER names a
# pickled receiver and AMI_CODES the codes (vga=18,ctle=11,tap=3,tap_sign=0) to skip
# those steps.
AMI_RECEIVER ?=
AMI_CODES ?=

ami-tables: setup netlists channel
	$(PYTHON) ami/gen_tables.py --corner tt --dir $(RUNDIR)/ami-tables \
	    $(if $(AMI_RECEIVER),--receiver $(AMI_RECEIVER)) $(if $(AMI_CODES),--codes $(AMI_CODES))

# Model eye over the transistor eye and the bathtub, from a lane run (LANE names
# another run's folder)
LANE ?= $(RUNDIR)/lane-$(CORNER)

plots:
	$(PYTHON) benches/plot_eye.py $(LANE) --eye doc/eye_model_$(CORNER).png \
	    --bathtub doc/bathtub_$(CORNER).png

# Training trace of the logic's nominal case, from a logic run (TRACE names another
# run's outcome, such as the logic bench's folder of a signoff run)
TRACE ?= $(RUNDIR)/logic/cases/group0/nominal.json

trace:
	$(PYTHON) benches/plot_training.py $(TRACE) doc/training_tt.png

# Routed logic picture, from a flow run (FLOWRUN names another run's folder)
FLOWRUN ?= $(RUNDIR)/flow

layout-png:
	cp $(FLOWRUN)/layout_logic.png doc/layout_logic.png

# Interpolator delay and INL over the turn, from pi bench runs at tt, ss and ff (make pi)
pi-plot:
	$(PYTHON) benches/plot_pi.py $(foreach corner,tt ss ff,$(corner)=$(RUNDIR)/pi-$(corner)/phases_ps.txt) --out doc/pi_transfer.png

# AMI pulse over the transistor pulse, from a lane run at tt (LANE as for plots)
ami-plot:
	$(PYTHON) ami/plot_pulse.py --transistor $(LANE)/pulse.npz --out doc/ami_pulse_tt.png

# Unit tests
test: setup netlists channel ami
	$(PYTHON) -m pytest -q tests

# Doubled wire loads at every corner (a longer sweep, not run in CI): blocks with the
# logic on their model, the slicer bench and the lane at each corner, and the logic
# bench. The corners run side by side under make -j4.
WIRES2 := $(patsubst %,wires2-%,tt ss ff) wires2-logic

wires2: $(WIRES2)

wires2-logic: setup netlists channel
	@mkdir -p $(RUNDIR)
	$(PYTHON) benches/logic.py --at wscale=2 --dir $(RUNDIR)/logic-w2 > $(RUNDIR)/logic-w2.txt 2>&1; \
	    echo "logic wscale=2 exit $$?"

wires2-%: setup netlists channel
	@mkdir -p $(RUNDIR)
	$(PYTHON) benches/blocks.py --corner $* --at wscale=2 --dir $(RUNDIR)/blocks-$*-w2 \
	    > $(RUNDIR)/blocks-$*-w2.txt 2>&1; echo "blocks $* wscale=2 exit $$?"
	$(PYTHON) benches/slicer_offset.py --corner $* --at wscale=2 --dir $(RUNDIR)/slicer-$*-w2 \
	    > $(RUNDIR)/slicer-$*-w2.txt 2>&1; echo "slicer $* wscale=2 exit $$?"
	$(PYTHON) benches/lane.py --corner $* --at wscale=2 --dir $(RUNDIR)/lane-$*-w2 \
	    > $(RUNDIR)/lane-$*-w2.txt 2>&1; echo "lane $* wscale=2 exit $$?"
