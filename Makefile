PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ladder sample_hold level_shifter clock_gen bias preamp strongarm sr_latch boundary_gate rom
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RUN := build/run
SPICE := PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b

.PHONY: netlist sim typ test signoff clean layout pex

netlist: $(NETLISTS) build/spiceinit/.spiceinit

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# the kit's start-up file, with one thread a run
build/spiceinit/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	@mkdir -p build/spiceinit
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; sed -e 's/\$$PDK_ROOT/$(subst /,\/,$(PDK_ROOT))/g' -e 's/\$$PDK/ihp-sg13g2/g' $<; } > $@

# one deck at tt, by hand: make sim DECK=benches/preamp.sp
sim: netlist
	@mkdir -p $(RUN)/$(basename $(notdir $(DECK)))
	cd $(RUN)/$(basename $(notdir $(DECK))) && $(SPICE) $(CURDIR)/$(DECK) | tee run.log

# the whole converter at tt on a slow ramp: codes to CSV, then DNL and INL
typ: pex
	@mkdir -p $(RUN)/typ
	cd $(RUN)/typ && $(SPICE) $(CURDIR)/benches/ramp.sp > run.log
	$(PYTHON) tools/convert.py $(RUN)/typ
	$(PYTHON) tools/linearity.py $(RUN)/typ/codes.csv
	@echo "codes in $(RUN)/typ/codes.csv"

# drawn cells, from the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# capacitance of the drawn cells into build/extracted
pex: layout netlist
	signoff extract signoff/slice.toml slice
	signoff extract signoff/slice_pair.toml slice_pair

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/goda.toml -j $$(nproc)
