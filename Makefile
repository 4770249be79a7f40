# Ditcal column
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel column_source buffer bias
NETLISTS := $(CELLS:%=build/%.spice)
SIGNOFF_CONFIG := signoff/ditcal.toml

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists transfer test pytest signoff review crossings crossings-doc clean layout core-signoff image

PYTHON ?= python3
PYTHON_EXE ?= python3
TRANSFER := build/transfer

all: layout transfer

# Draw the core in Magic and write its GDS
layout: build/core.gds

# Start from an empty folder, because Magic loads a cell of the same name
# from disk and would paint over its old contents.
build/core.gds: layout/core.tcl | build
	rm -rf build/magic && mkdir -p build/magic
	cd build/magic && HOME=$(CURDIR)/build/magic magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/core.tcl < /dev/null > core.log 2>&1 || (cat core.log && false)
	@grep -q 'Generating output for cell core$$' build/magic/core.log || (cat build/magic/core.log && false)
	cp build/magic/core.gds $@

# Picture of the lower end of the core for the documents
image: doc/img/core.png

doc/img/core.png: build/core.gds tools/core_image.py
	$(PYTHON_EXE) tools/core_image.py build/core.gds $@

# Sign off the drawn core: DRC, LVS, extraction and its benches
core-signoff: layout netlists
	signoff run signoff/core.toml

# Run the column at typical and print its transfer
transfer: layout netlists
	signoff sim $(SIGNOFF_CONFIG) conformity --corner tt --out $(TRANSFER)
	$(PYTHON) tools/transfer.py $(TRANSFER)/spec/conformity/tt/conformity.dat

# Check the measurement scripts, the sequencer and both configurations
# The core's configuration runs even where the column's fails, so that both
# verdicts are printed, and the target fails if either fails.
test: pytest sequencer-test
	@status=0; $(MAKE) signoff || status=1; $(MAKE) core-signoff || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout netlists
	signoff run $(SIGNOFF_CONFIG)

# Run the design review's block benches at every corner, judged by their rows
review: layout netlists
	signoff sim $(SIGNOFF_CONFIG) buffer_dc bias_dc source_match pixel_cal guard \
	  --corner tt,ss_cold,ff_hot --out build/review

# Run each block's shortest bench at the crossings, outside CI
crossings: layout netlists
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.md

# Rewrite doc/crossings.md from the runs in build/crossings
crossings-doc:
	$(PYTHON) tools/crossings.py --collect --out build/crossings --doc doc/crossings.md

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

# Run the sequencer's rules test in Icarus
# The test stops on the first fatal rule, so its last count line is checked too.
.PHONY: sequencer-test
sequencer-test: | build
	iverilog -g2012 -o build/sequencer_tb.vvp rtl/sequencer.sv tests/sequencer_tb.sv
	vvp -n build/sequencer_tb.vvp | tee build/sequencer_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/sequencer_tb.log

# Take the sequencer through the kit's OpenROAD flow and print its figures
.PHONY: flow
flow:
	bash flow/run.sh
