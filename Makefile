# Rislok build, benches and tests
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CONFIG := signoff/rislok.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
RTL := $(wildcard rtl/*.sv)
DCO_TCL ?= layout/dco.tcl

.PHONY: all netlists rtl lvs layout layout-plot test signoff pytest loop bench plots clean

all: netlists rtl lvs layout

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so a broken netlist is caught here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ && ! grep -qi 'is missing' $@ || { echo "netlist of $* is broken"; rm -f $@; exit 1; }

# Logic for d_cosim in the loop deck
rtl: build/rtl/rislok_ctrl.vvp

build/rtl/rislok_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s rislok_ctrl $(RTL)

# DCO schematic for LVS: no wire estimates, no ideal capacitors in the leaves
lvs: build/lvs/dco.spice

build/lvs/dco.spice: spice/dco.spice layout/lvs_netlist.py $(NETLISTS)
	$(PYTHON) layout/lvs_netlist.py spice/dco.spice dco --leaves build/netlist -o $@

# Drawn DCO. The script runs in build/layout and writes dco.mag and dco.gds there. The folder is emptied first,
# because Magic's load takes a cell of that name from the folder and would paint over the old drawing. Magic
# exits 0 after an error in a script, so its log is searched for the error.
layout: build/layout/dco.gds

build/layout/dco.gds: $(DCO_TCL) $(filter-out $(DCO_TCL),$(wildcard layout/*.tcl))
	@rm -rf build/layout; mkdir -p build/layout
	@echo "magic $(DCO_TCL) in build/layout"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $(DCO_TCL)) < /dev/null > magic.log 2>&1; \
	if grep -q '^Error' magic.log || [ ! -s dco.gds ]; then \
	  grep '^Error' magic.log; echo "layout: $(DCO_TCL) wrote no dco.gds or stopped (build/layout/magic.log)"; \
	  rm -f dco.gds; exit 1; fi

# Picture of the drawn DCO in the kit's layer colours, with KLayout's Python module
layout-plot: build/layout/dco.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/dco_layout.png --cell dco

-include mk/*.mk

# Main job: the closed loop at one corner and its lock transient. The bench's progress files are followed while
# signoff runs it; the plot is drawn from whatever cycles the run saved, and the job ends with signoff's status.
LOOP_OUT = build/signoff/loop-$(CORNER)
LOOP_RUN = $(LOOP_OUT)/spec/loop/$(CORNER)
LOOP_PROGRESS = $(LOOP_RUN)/progress.txt $(LOOP_RUN)/settling/progress.txt $(LOOP_RUN)/in_lock/progress.txt
loop: all
	@rm -rf $(LOOP_OUT) build/loop-$(CORNER).log; mkdir -p build
	@echo "loop bench at $(CORNER): fit decks, then the settling and in-lock runs side by side"
	@signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out $(LOOP_OUT) > build/loop-$(CORNER).log 2>&1 & sim=$$!; \
	tail -F -q -n +1 --pid=$$sim $(LOOP_PROGRESS) 2>/dev/null; \
	wait $$sim; status=$$?; echo; cat build/loop-$(CORNER).log; \
	if [ -f $(LOOP_RUN)/loop_cycles.txt ]; then \
	  $(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop_cycles.txt \
	    --title 'settling run, $(CORNER): behavioural ring and divider, periphery on transistors' \
	    $$([ -f $(LOOP_RUN)/in_lock_cycles.txt ] && echo --in-lock $(LOOP_RUN)/in_lock_cycles.txt) \
	    --in-lock-title 'in-lock run, $(CORNER): rislok_main on transistors' \
	  && echo "lock transient drawn in doc/plots/lock_transient.png" || status=1; \
	else echo "no cycles saved, so no lock transient drawn"; status=1; fi; exit $$status

# One bench at one corner while designing: make bench BENCH=dco CORNER=ss
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest

# The whole sign-off of every configuration side by side, each into its own log, and the tests beside them
# (pytest takes one core for about a minute); then the logs in a fixed order and the open items
test: all
	@mkdir -p build; $(PYTHON) -m pytest > build/pytest.log 2>&1 & tests=$$!; \
	runs=(); for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & runs+=($$!); done; \
	status=0; for run in "$${runs[@]}"; do wait $$run || status=1; done; wait $$tests || status=1; \
	for config in $(CONFIGS); do echo; echo "signoff run $$config:"; cat build/signoff-$$(basename $$config .toml).log; done; \
	echo; echo "pytest:"; cat build/pytest.log; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
