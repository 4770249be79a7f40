# Ditcal column
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel column_source buffer bias
NETLISTS := $(CELLS:%=build/%.spice)
SIGNOFF_CONFIG := signoff/ditcal.toml

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists transfer test pytest signoff review crossings crossings-doc clean layout core-signoff image vdd-drop \
  plots logic schedule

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

# Pictures of the whole core and of one pixel tile for the documents
image: doc/img/core.png doc/img/tile.png

doc/img/core.png doc/img/tile.png &: build/core.gds tools/core_image.py
	$(PYTHON_EXE) tools/core_image.py build/core.gds doc/img/core.png doc/img/tile.png

# VDD drop from pixel 0 to pixel 15 along the drawn rail and strap
vdd-drop: build/core.gds
	$(PYTHON_EXE) tools/vdd_drop.py build/core.gds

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

# Run a frame of columns through the model for its fixed-pattern noise, outside CI
.PHONY: frame
frame: layout netlists
	$(PYTHON) tools/frame.py --out build/frame --doc doc/frame.md

# Run the overload and power-up records, outside CI, and write doc/overload.md
.PHONY: overload-record
overload-record: layout netlists
	$(PYTHON) tools/overload_record.py --out build/overload_record --doc doc/overload.md

# Run the spread bench at ss_cold for seeds 5 to 12 and write doc/first-pass.md, outside CI
# FIRST_PASS_CONFIG can name another configuration, such as one that simulates the core's schematic.
FIRST_PASS_CONFIG ?= $(SIGNOFF_CONFIG)

.PHONY: first-pass
first-pass: layout netlists
	$(PYTHON) tools/first_pass.py --config $(FIRST_PASS_CONFIG) --out build/first-pass --doc doc/first-pass.md

# Rewrite the datasheet's results table from the last sign-off runs in build/signoff
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py --runs build/signoff --doc doc/datasheet.md

# Rewrite doc/crossings.md from the runs in build/crossings
crossings-doc:
	$(PYTHON) tools/crossings.py --collect --out build/crossings --doc doc/crossings.md

# Run the benches behind the datasheet's plots and redraw doc/img, outside CI
plots: layout netlists
	$(PYTHON) tools/plots.py --out build/plots --images doc/img

# Run the sequencer's bench around the column model and its reset test
logic:
	$(PYTHON) benches/logic.py

# Sweep the slot spacing with the column model and write doc/schedule.md, outside CI
schedule: layout netlists
	signoff sim $(SIGNOFF_CONFIG) model --corner ff_hot --out build/schedule/model
	$(PYTHON) tools/schedule.py --out build/schedule --doc doc/schedule.md \
	  --droop build/schedule/model/spec/model/ff_hot/model_parameters.txt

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

# Run the sequencer's rules test in Icarus at two slot spacings
# The test stops on the first fatal rule, so its last count line is checked too.
SEQUENCER_SPACINGS := 1024 768

.PHONY: sequencer-test sequencer-spacing
sequencer-test: sequencer-spacing | build
	@for spacing in $(SEQUENCER_SPACINGS); do \
	  iverilog -g2012 -P sequencer_tb.SLOT_SPACING=$$spacing -o build/sequencer_tb_$$spacing.vvp \
	    rtl/sequencer.sv tests/sequencer_tb.sv || exit 1; \
	  vvp -n build/sequencer_tb_$$spacing.vvp | tee build/sequencer_tb_$$spacing.log; \
	  grep -q '^[0-9]* passed, 0 failed$$' build/sequencer_tb_$$spacing.log || exit 1; \
	done

# Check that Icarus and Yosys refuse a slot spacing at or under the join cycle
# Each refusal must give the sequencer's own message, so that a syntax error
# does not pass for it.
SPACING_ERROR := SLOT_SPACING must be larger than the join cycle

sequencer-spacing: | build
	@for spacing in 512 685; do \
	  echo "sequencer-spacing: SLOT_SPACING $$spacing must not elaborate"; \
	  if iverilog -g2012 -P sequencer.SLOT_SPACING=$$spacing -o build/spacing.vvp rtl/sequencer.sv \
	      > build/spacing_icarus.log 2>&1; then \
	    echo "sequencer-spacing: Icarus took SLOT_SPACING $$spacing"; exit 1; fi; \
	  grep "$(SPACING_ERROR)" build/spacing_icarus.log || exit 1; \
	  if TMPDIR=/tmp yosys -p "read_slang rtl/sequencer.sv -G SLOT_SPACING=$$spacing --top sequencer" \
	      > build/spacing_yosys.log 2>&1; then \
	    echo "sequencer-spacing: Yosys took SLOT_SPACING $$spacing"; exit 1; fi; \
	  grep "$(SPACING_ERROR)" build/spacing_yosys.log | head -1 || exit 1; \
	done
	@echo "sequencer-spacing: SLOT_SPACING 686 must elaborate"
	iverilog -g2012 -P sequencer.SLOT_SPACING=686 -o build/spacing.vvp rtl/sequencer.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/sequencer.sv -G SLOT_SPACING=686 --top sequencer"

# Take the sequencer through the kit's OpenROAD flow and print its figures
.PHONY: flow
flow:
	bash flow/run.sh
