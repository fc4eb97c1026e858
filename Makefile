# tafxc build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tafxc_lnta tafxc_mixer tafxc_tia tafxc_lo tafxc_clk tafxc_bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := noise s11 gain iip3 band stability stability_drawn startup model logic flow
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout extracted results blocks test pytest signoff datasheet clean

all: results

netlists: $(NETLISTS)

# netlist one leaf cell as a real subcircuit
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1
	@test -s $@ || { cat build/$*.xschem.log; echo "xschem wrote no netlist for $*"; exit 1; }

build:
	mkdir -p build

# a sheet drawn by a generator is redrawn when the generator changes (the generators are deterministic)
xschem/%.sch: xschem/%_gen.py xschem/schgen.py
	$(PYTHON) $<

# draw the core, then its picture
LAYOUT := build/layout/tafxc_core.gds build/layout/tafxc_core.lvs.spice
MAGIC_LOG := build/tafxc_core.magic.log

layout: $(LAYOUT)

# Judge the run by Magic's log and outputs, and delete them on any error. Magic exits 0 when the script
# stops at a Tcl error, and by then it has written the GDS without its EXTBlock fix.
$(LAYOUT) &: layout/tafxc_core.tcl spice/tafxc_core.spice build/tafxc_lnta.spice build/tafxc_mixer.spice
	@rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tafxc_core.tcl < /dev/null > $(MAGIC_LOG) 2>&1 \
	  || { tail -20 $(MAGIC_LOG); rm -f $(LAYOUT); echo "magic exited with an error"; exit 1; }
	@if grep -n -E 'Error|error:' $(MAGIC_LOG); then \
	  rm -f $(LAYOUT); echo "magic stopped at the error above (log in $(MAGIC_LOG))"; exit 1; \
	fi
	@for file in $(LAYOUT); do \
	  test -s $$file || { tail -20 $(MAGIC_LOG); rm -f $(LAYOUT); echo "magic wrote no $$file"; exit 1; }; \
	done

# extract the drawn core, then merge its fingers and ground its smallest couplings for simulation, once with the
# segments of each resistor joined and once with them as drawn
EXTRACTED := build/extracted/tafxc_core.reduced.spice build/extracted/tafxc_core.segments.spice

extracted: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT) tafxc/extraction.py
	signoff extract signoff/core.toml tafxc_core
	$(PYTHON) -m tafxc.extraction build/extracted/tafxc_core.spice build/extracted/tafxc_core.reduced.spice \
	  --segments build/extracted/tafxc_core.segments.spice --schematic build/layout/tafxc_core.lvs.spice

doc/tafxc_core.png: build/layout/tafxc_core.gds layout/tafxc_core_png.py
	klayout -zz -r layout/tafxc_core_png.py

# ngspice runs side by side, at most four
# On the 8-core CI machine eight runs at once took 1.56 times the CPU time of four or two, so more than four add
# more CPU time than throughput.
CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

# typical-corner results of every bench, in one signoff call
RESULTS := build/results
BENCH_SOURCES := $(wildcard benches/*.sp benches/*.cir benches/logic/* spice/*.spice tafxc/*.py model/*.sv rtl/*.sv flow/*) \
  signoff/tafxc.toml signoff/tafxc.limits.toml

results: $(RESULTS)/table.md

# Fail only where signoff stopped before its table or marks a row "not measured", which is how it shows
# a bench that could not run. A missed row also makes signoff sim exit 1, and signoff run judges those.
$(RESULTS)/table.md: $(NETLISTS) $(LAYOUT) $(EXTRACTED) $(BENCH_SOURCES)
	@rm -rf $(RESULTS) && mkdir -p $(RESULTS)
	@echo "== $(BENCHES) at typical, up to $(CORES) runs at a time, in $(RESULTS)/signoff/spec"
	signoff sim signoff/tafxc.toml $(BENCHES) --corner typical -j $(CORES) --out $(RESULTS)/signoff 2>&1 \
	  | tee $(RESULTS)/signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  [ $$status -le 1 ] && [ -s $(RESULTS)/signoff/spec/table.md ] \
	    || { echo "signoff sim stopped with exit $$status before writing its table"; exit 1; }

	@# print the table, then copy each bench's logs
	@echo "== rows at typical"
	@cat $(RESULTS)/signoff/spec/table.md
	@echo "== open rows and parts, with those out of reach (signoff/pending)"
	@grep -v -e '^#' -e '^$$' signoff/pending
	@cp $(RESULTS)/signoff/spec/values.csv $(RESULTS)/values.csv
	@for bench in $(BENCHES); do \
	  logs=$$(ls $(RESULTS)/signoff/spec/$$bench/*/run.log $(RESULTS)/signoff/spec/$$bench/*/command.log 2>/dev/null); \
	  [ -n "$$logs" ] || { echo "no log of bench $$bench"; exit 1; }; \
	  tail -n +1 $$logs > $(RESULTS)/$$bench.log; \
	done

	@# fail on rows that no bench measured
	@if grep -F '| not measured' $(RESULTS)/signoff/spec/table.md > /dev/null; then \
	  echo "a bench could not run, so its rows above are not measured (see $(RESULTS)/signoff.log)"; exit 1; \
	fi
	@cp $(RESULTS)/signoff/spec/table.md $@

# block testbenches at the typical corner, with the kit's own start-up file
blocks: $(BLOCK_BENCHES:benches/blocks/%.sp=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%.sp $(NETLISTS)
	@mkdir -p build/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/.spiceinit
	@echo "== $* at typical"
	cd benches/blocks && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/blocks ngspice -b $*.sp > $(CURDIR)/$@.part 2>&1
	@mv $@.part $@

# datasheet curves, longer than CI allows: make -j8 datasheet
.DELETE_ON_ERROR:
CORNERS := typical slow_cold slow_hot fast_cold
DATASHEET := build/datasheet
PLOTS := $(PYTHON) doc/plots/datasheet.py --runs $(DATASHEET)

datasheet: doc/plots/twotone.png doc/plots/xcorr_averages.png doc/plots/gain_nf_lo.png doc/plots/s11.png

doc/plots/gain_nf_lo.png: $(CORNERS:%=$(DATASHEET)/lo_%/lo_sweep.log) doc/plots/datasheet.py
	$(PLOTS) lo

doc/plots/s11.png: $(CORNERS:%=$(DATASHEET)/s11_%/s11_sweep.dat) doc/plots/datasheet.py
	$(PLOTS) s11

doc/plots/twotone.png: $(DATASHEET)/twotone/twotone.dat doc/plots/datasheet.py
	$(PLOTS) twotone

doc/plots/xcorr_averages.png: $(DATASHEET)/model/model_spectrum.csv doc/plots/datasheet.py
	$(PLOTS) averages

$(DATASHEET)/lo_%/lo_sweep.log: $(NETLISTS) build/extracted/tafxc_core.reduced.spice
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/lo_sweep.py --corner $* --folder $(@D)

$(DATASHEET)/s11_%/s11_sweep.dat: benches/datasheet/s11_sweep.sp $(NETLISTS) build/extracted/tafxc_core.reduced.spice
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/corner_deck.py $< --corner $* --folder $(@D)

$(DATASHEET)/model/model_spectrum.csv: $(NETLISTS) build/extracted/tafxc_core.reduced.spice tafxc/model.py model/tafxc_model.sv
	@mkdir -p $(@D)
	git describe --always --dirty --abbrev=7 > $(@D)/commit
	signoff sim signoff/tafxc.toml model --corner typical -j 1 --out $(@D)/signoff | tee $(@D)/model.log
	cp $(@D)/signoff/spec/model/typical/model_spectrum.csv $@

$(DATASHEET)/twotone/twotone.dat: benches/datasheet/twotone.sp $(NETLISTS) build/extracted/tafxc_core.reduced.spice
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/corner_deck.py $< --corner typical --folder $(@D)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# the sign-off of every configuration, whole
signoff: netlists layout extracted
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(CORES) || exit 1; \
	done

clean:
	rm -rf build
