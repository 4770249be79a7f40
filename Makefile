# Ditcal column
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel column_source buffer bias
NETLISTS := $(CELLS:%=build/%.spice)
SIGNOFF_CONFIG := signoff/ditcal.toml

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit
build/%.spice: cells/%.sch | build
	@mkdir -p $$HOME/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no subcircuit" && rm -f $@ && false)

build:
	mkdir -p build

clean:
	rm -rf build
