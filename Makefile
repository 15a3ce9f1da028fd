PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ladder sample_hold level_shifter clock_gen bias preamp strongarm sr_latch boundary_gate rom
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RUN := build/run
JOBS ?= $(shell nproc)
SPICE := PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b

.PHONY: netlist layout pex sim typ test signoff clean python-packages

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

# the whole converter at tt on a slow ramp, in pieces that run in parallel: codes to CSV, then DNL and INL
typ: pex python-packages
	@rm -rf $(RUN)/typ
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit $(PYTHON) tools/typ.py $(RUN)/typ --jobs $(JOBS)
	$(PYTHON) tools/linearity.py $(RUN)/typ/codes.csv
	@echo "codes in $(RUN)/typ/codes.csv"

python-packages:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# drawn cells, from the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# capacitance of the drawn ladder and slice into build/extracted
pex: layout netlist
	signoff extract signoff/ladder.toml ladder
	signoff extract signoff/slice.toml slice

clean:
	rm -rf build

test: python-packages
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/goda.toml -j $$(nproc)
