PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ladder sample_hold level_shifter clock_gen bias preamp strongarm sr_latch boundary_gate rom
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/goda_logic.spice
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SYNTH := read_liberty -lib $(LIBERTY); read_slang rtl/goda_logic.sv; synth -top goda_logic -flatten;
SYNTH += dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY);
SYNTH += hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; check -assert;
SYNTH += write_verilog -noattr build/netlist/goda_logic.v; write_json build/netlist/goda_logic.json
LAYOUTS := $(addprefix build/layout/,ladder.gds slice.gds slice_pair.gds bias.gds front_end.gds coder_strip.gds rom.gds)
RUN := build/run
JOBS ?= $(shell nproc)
SPICE := PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b
SEED ?= 7
CROSSING_BENCHES := converter transfer_dc track_hold clock_gen coder slice_decision strongarm slice_offset preamp level_shifter ladder
CROSSINGS_RUN := signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings
CORNERS_RUN := signoff sim signoff/goda.toml converter --corner tt,ss,ff -j 3 --out build/corners/runs
MC_RUN := signoff sim benches/mc.toml converter --samples 8 --seed $(SEED) -j $(JOBS) --out build/mc/runs
CORNER ?= tt
MODEL_RUN := signoff sim signoff/goda.toml model_sine --corner $(CORNER) --out build/model/runs
SIGNOFF_DIR ?= build/signoff/goda
CELLS_DIR ?= build/signoff

.PHONY: netlist layout pex sim typ crossings corners mc model startup test signoff datasheet clean python-packages

netlist: $(NETLISTS) build/spiceinit/.spiceinit

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# output logic, synthesised onto the kit's cells; the SPICE keeps each cell's port order of the kit
build/netlist/goda_logic.spice: rtl/goda_logic.sv rtl/gen_spice.py
	@mkdir -p build/netlist
	yosys -q -l build/netlist/goda_logic.yosys.log -p '$(SYNTH)'
	$(PYTHON) rtl/gen_spice.py build/netlist/goda_logic.json $(STDCELL)/spice/sg13g2_stdcell.spice $@ --ports RCLK RST_N PDS B D VALID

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
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# drawn cells, from the kit's PCells
layout: $(LAYOUTS)

# the kit's PCell library writes and deletes its preprocessed modules in the temporary folder, so
# builds that run together in other copies need folders of their own
$(LAYOUTS) &: $(wildcard layout/*.py)
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# capacitance of the drawn cells into build/extracted, and the same netlists with the fingers of each drawn PCell
# instance merged into build/merged, which the testbenches simulate
EXTRACTED := ladder slice bias front_end coder_strip rom

pex: layout netlist
	@for cell in $(EXTRACTED); do \
	  echo "signoff extract signoff/$$cell.toml $$cell"; \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/layout/$$cell.gds $$cell build/signoff/$$cell.extract.$$cell/cells/$$cell \
	    build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# each block's shortest testbench at the crossings, one ngspice thread a run; the figures go to doc/crossings_table.rst
crossings: pex
	@mkdir -p build
	$(CROSSINGS_RUN) > build/crossings.log 2>&1; status=$$?; \
	cat build/crossings.log; \
	echo '$(CROSSINGS_RUN)' > build/crossings/command; \
	$(PYTHON) tools/crossings.py benches/crossings.toml build/crossings doc/crossings_table.rst || status=1; \
	exit $$status

# one set of whole-converter runs: codes, wrong codes and CPU time of each run in build/TARGET
define converter_runs
rm -rf build/$@ && mkdir -p build/$@
$(PYTHON) tools/cputime.py build/$@/runs > build/$@/cpu.csv & watcher=$$!; \
$(1) > build/$@/sim.log 2>&1; status=$$?; \
kill $$watcher; wait $$watcher; \
cat build/$@/sim.log; \
$(PYTHON) tools/runs.py build/$@ --runs $(2) || status=1; \
exit $$status
endef

# the whole converter at tt, ss and ff
corners: pex
	$(call converter_runs,$(CORNERS_RUN),3)

# the whole converter at tt with the kit's mismatch models, eight instances drawn from SEED
mc: pex
	$(call converter_runs,$(MC_RUN),8)

# the model's parameters from the block runs of one corner, its static transitions and its sine codes
model: pex
	@rm -rf build/model && mkdir -p build/model
	$(MODEL_RUN)
	cd build/model/runs/spec/model_sine/$(CORNER) && cp params.txt model_transitions.csv decision.csv sine_codes.csv $(CURDIR)/build/model/
	@echo "parameters and transitions of $(CORNER) in build/model"

# the whole converter from an IBIAS step and RST_N rising at ss, -40 C, 200 MS/s, and from a PD release at ss, 105 C,
# 250 MS/s, until about 20 conversions after VALID rises; hundreds of conversions each, so CI never runs them
startup: pex
	@rm -rf build/startup && mkdir -p build/startup
	signoff sim benches/startup.toml startup --corner ss --out build/startup/runs > build/startup/sim.log 2>&1 & cold=$$!; \
	signoff sim benches/startup.toml startup_wake --corner ss_hot --out build/startup/wake > build/startup/wake.log 2>&1; \
	status=$$?; wait $$cold || status=1; cat build/startup/sim.log build/startup/wake.log; exit $$status

clean:
	rm -rf build

test: python-packages
	$(PYTHON) -m pytest -q tests

# the datasheet and its plots from the last sign-off run; both steps run, so every gap is listed
datasheet: python-packages layout
	$(PYTHON) tools/plots.py $(SIGNOFF_DIR) --layout build/layout --out doc/plots; status=$$?; \
	$(PYTHON) tools/datasheet.py $(SIGNOFF_DIR) --cells $(CELLS_DIR) --plots doc/plots --out doc/datasheet.rst || status=1; \
	exit $$status

signoff: pex
	signoff run signoff/goda.toml -j $$(nproc)
