# bidplatesense: readout column of a capacitive fingerprint sensor, IHP SG13G2.
# `make` builds the netlists and the logic, runs the whole column at typical and prints its eight codes.
# `make test` runs pytest, then signoff on each configuration in signoff/ (after `make layout` and `make lef`).
# `make crossings` runs the leaf cells' shortest benches at the crossings (outside CI) into doc/crossings.md.
# `make logic` and `make flow` run the SAR control's bench and reset test, and its pass through the stock flow.

SHELL       := /bin/bash
# a recipe fails at its first failing command, and a pipe fails when any of its commands does
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT    ?= /opt/pdk
PDK         := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem folder; CI runs with an empty HOME.
XSCHEM_HOME := $(CURDIR)/build/xschem_home
CELLS       := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS    := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

KITV        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# kit cells that rtl/sar_ctrl.sv instantiates; Icarus can't read the kit's whole file (specify blocks),
# so their modules are copied out of it into build/ at build time
KIT_CELLS   := sg13g2_inv_1 sg13g2_lgcp_1 sg13g2_and2_1
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all pydeps netlists rtl logic flow column layout lef crosstalk test crossings datasheet clean
all: column

# the Python packages that the measurements import: checked, and installed when missing
pydeps:
	@python3 -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null || \
	  python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@python3 -c 'import numpy, scipy, pytest, matplotlib'

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	cd cells && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --netlist_path $(CURDIR)/build/cells --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

rtl: build/rtl/column_ctrl.vvp

# the drawn pixel site and 2x2 tile, and the ADC core: KLayout with the kit's PCells (its technology and macros on KLAYOUT_PATH);
# HOME is a folder of the build, since KLayout keeps its settings there and CI's HOME is empty
KLAYOUT_HOME := $(CURDIR)/build/klayout_home
# a drawing script run into build/gds ($< is the script)
DRAW = mkdir -p build/gds $(KLAYOUT_HOME) && HOME=$(KLAYOUT_HOME) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=build/gds
layout: build/gds/pixel_site.gds build/gds/tile.gds build/gds/adc_core.gds \
  build/gds/rowdrv.gds build/gds/lshift.gds build/gds/colbias.gds \
  build/gds/readout.gds build/gds/column_macro.gds build/gds/array_seams.gds

build/gds/pixel_site.gds build/gds/tile.gds &: layout/tile.py layout/draw.py
	$(DRAW)

# the drawn ADC core: the mux, the DAC and the comparator, each drawn by its own module, joined by adc.py
build/gds/adc_core.gds: layout/adc.py layout/adc_dac.py layout/adc_cmp.py layout/draw.py
	$(DRAW)

# the periphery: the row driver on the row pitch, the level shifter, the column bias, a script each
build/gds/rowdrv.gds: layout/rowdrv.py layout/draw.py
	$(DRAW)
build/gds/lshift.gds: layout/lshift.py layout/draw.py
	$(DRAW)
build/gds/colbias.gds: layout/colbias.py layout/draw.py
	$(DRAW)

# the column: the readout slice (colbias, adc_core, ten shifters), then the 32-site macro and the small
# array of its seams (two columns of two sites, a row driver a row), both drawn by column.py on the leaves' GDS
LEAVES := build/gds/colbias.gds build/gds/adc_core.gds build/gds/lshift.gds build/gds/pixel_site.gds
build/gds/readout.gds: layout/readout.py layout/draw.py $(LEAVES)
	$(DRAW)
build/gds/column_macro.gds build/gds/array_seams.gds &: layout/column.py layout/readout.py layout/draw.py \
  $(LEAVES) build/gds/rowdrv.gds
	$(DRAW)

# the macro's abstract: Magic turns the top cell's labels into ports and writes CLASS BLOCK, a PIN a port
# and one obstruction a layer (built, never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# labels for probing only (col, adc_in, top, tsamp_h), which port makeall would make pins: their port taken away again
LEF_PROBES := col adc_in top tsamp_h
lef: build/lef/column_macro.lef
build/lef/%.lef: build/gds/%.gds
	@mkdir -p build/lef
	rm -f $@
	printf '%s\n' 'gds readonly true' 'gds read $<' 'load $*' 'select top cell' 'port makeall' \
	  'foreach n {$(LEF_PROBES)} { if {![catch {findlabel $$n}]} { select area label; port remove } }' \
	  'select top cell' 'lef write $@ -hide' 'quit -noprompt' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > build/lef/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no LEF for $*; build/lef/$*.log:"; tail build/lef/$*.log; exit 1; }

# the pictures of the drawn tile, ADC core and periphery in doc/ (committed)
doc/tile.png: build/gds/tile.gds layout/png.py
doc/adc.png: build/gds/adc_core.gds layout/png.py
doc/tile.png doc/adc.png:
	@mkdir -p $(KLAYOUT_HOME)
	HOME=$(KLAYOUT_HOME) klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
# the three periphery cells side by side in one picture
PERIPHERY := build/gds/rowdrv.gds build/gds/lshift.gds build/gds/colbias.gds
doc/periphery.png: $(PERIPHERY) layout/png.py
	@mkdir -p $(KLAYOUT_HOME)
	HOME=$(KLAYOUT_HOME) klayout -zz -r layout/png.py -rd gds=$(shell echo $(PERIPHERY) | tr ' ' ,) -rd png=$@

# the readout and the two lowest sites of the column macro (the macro's top cut at 300 um)
doc/macro.png: build/gds/column_macro.gds layout/png.py
	@mkdir -p $(KLAYOUT_HOME)
	HOME=$(KLAYOUT_HOME) klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd top=300

# KITCELLS: where the copy goes (the logic bench writes one into its own run folder)
KITCELLS    ?= build/rtl/kitcells.v
$(KITCELLS): $(KITV)/sg13g2_stdcell.v Makefile
	@mkdir -p $(@D)
	{ echo '// Generated by the Makefile: modules copied from the kit file sg13g2_stdcell.v'; \
	  for c in $(KIT_CELLS); do \
	    awk -v m="module $$c " 'index($$0,m)==1{p=1} p{print} p&&/^endmodule/{p=0}' $<; done; } > $@
	@test $$(grep -c '^endmodule' $@) -eq $(words $(KIT_CELLS))

build/rtl/column_ctrl.vvp: rtl/sar_ctrl.sv benches/column_ctrl.sv $(KITCELLS)
	iverilog -g2012 -o $@ benches/column_ctrl.sv rtl/sar_ctrl.sv $(KITCELLS) $(KITV)/sg13g2_udp.v

# the SAR control's bench around the column model and its reset test, in Icarus (benches/logic.sh; the
# logic bench of signoff/column.toml); prints failures and unknown_outputs
logic:
	bash benches/logic.sh build/logic

# sar_ctrl through the kit's stock OpenROAD flow, timed at its slow and fast corners (flow/flow.sh; the
# flow bench of signoff/column.toml), in build/flow; prints the slacks, violations and power
flow:
	bash flow/flow.sh build/flow

# the main job: the whole column read at typical; prints the eight codes, and fails without them
column: pydeps netlists rtl layout
	signoff sim signoff/column.toml column --corner typ --samples 0 | tee build/column_typ.log
	@codes=$$(grep -o 'code[0-7]=[0-9]*' build/column_typ.log | tr '\n' ' '); \
	  test $$(wc -w <<< "$$codes") -eq 8 || { echo "column: the eight codes were not printed"; exit 1; }; \
	  echo "$$codes"

test: pydeps netlists rtl layout lef
	python3 -m pytest -q tests
	@failed=""; for config in $(CONFIGS); do echo "== signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; done; \
	  if [ -n "$$failed" ]; then echo "make test: signoff failed on$$failed"; exit 1; fi

# the DAC's top plate against each bit's bottom-plate wiring on the extracted core: the coupling a unit by bit,
# its spread and the MSB's weight error that it makes (measure/dac_coupling.py)
.PHONY: dac_coupling
dac_coupling: netlists layout
	signoff extract signoff/adc.toml adc_core
	python3 -m measure.dac_coupling build/extracted/adc_core.spice

# a 0 fF pixel read with its same-row neighbour at 0 and at 60 fF, on the extracted tile with the
# plate-to-plate coupling added as an estimate (benches/crosstalk.sp); outside CI, recorded in doc/
crosstalk: layout
	@mkdir -p build
	for corner in typ fast_hot; do signoff sim signoff/tile.toml crosstalk --corner $$corner; done | tee build/crosstalk.log
	@test $$(grep -c 'xt_sns_lsb=' build/crosstalk.log) -eq 2 || { echo "crosstalk: a corner printed no figure"; exit 1; }

# The leaf cells' shortest benches at the crossings of the specification's ranges (benches/crossings.toml;
# not in CI). The table is written whatever the verdict; the target then exits with signoff's status.
CROSSINGS_JOBS ?= 3
crossings: pydeps netlists layout
	status=0; signoff run benches/crossings.toml -j $(CROSSINGS_JOBS) || status=$$?; \
	  python3 doc/crossings.py benches/crossings.toml build/signoff/crossings doc/crossings.md || exit 1; \
	  exit $$status

# the datasheet's generated tables and plots from the signoff folders of a finished `make test`
# (RUN: that run's build/signoff folder; RUN_NAME: the run's name as the datasheet gives it)
RUN      ?= build/signoff
RUN_NAME ?= the last make test in this tree
datasheet: pydeps doc/tile.png doc/adc.png doc/periphery.png doc/macro.png lef
	python3 doc/datasheet_tables.py $(RUN) "$(RUN_NAME)"
	python3 doc/macro_sheet.py build/lef/column_macro.lef build/gds/column_macro.gds "$(RUN_NAME)"
	python3 doc/datasheet_plots.py $(RUN)/column "$(RUN_NAME)"

clean:
	rm -rf build
