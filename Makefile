# tafxc build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tafxc_lnta tafxc_mixer tafxc_tia tafxc_lo tafxc_clk tafxc_bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists results test clean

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

clean:
	rm -rf build
