# tafxc build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tafxc_lnta tafxc_mixer tafxc_tia tafxc_lo tafxc_clk tafxc_bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := noise s11 gain iip3 band stability startup
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

.PHONY: all netlists results blocks test pytest signoff clean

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

# typical-corner results of every bench
results: $(BENCHES:%=build/results/%.log)

build/results/%.log: $(NETLISTS)
	@mkdir -p build/results
	@echo "== $* at typical"
	signoff sim signoff/tafxc.toml $* --corner typical 2>&1 | tee $@.part
	@mv $@.part $@

# block testbenches at the typical corner, with the kit's own start-up file
blocks: $(BLOCK_BENCHES:benches/blocks/%.sp=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%.sp $(NETLISTS)
	@mkdir -p build/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/.spiceinit
	@echo "== $* at typical"
	cd benches/blocks && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/blocks ngspice -b $*.sp > $(CURDIR)/$@.part 2>&1
	@mv $@.part $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# the sign-off of every configuration, whole
signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
