# kirtrim build

CELLS := replica bias drivers core dump ota feedback
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
GDS := build/gds
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all netlist schematics layout lef extract rules layout-png test pytest signoff main crossings clean
.PHONY: psrr-paths guesses datasheet tracking logic flow model model-fit model-staircase model-noise model-records model-corners

all: netlist

netlist: $(CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/kirtrim.spice $(NETLIST)/kirtrim_tile.spice

# Netlist one leaf. xschem needs its user folder, and runs one at a time so that none exits early.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(NETLIST)) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

.NOTPARALLEL:

# The whole DAC for LVS of the assembled layout: the top level and every leaf below it
$(NETLIST)/kirtrim.spice: spice/kirtrim.spice $(CELLS:%=$(NETLIST)/%.spice)
	@mkdir -p $(NETLIST)
	cat $^ > $@

# Copies of the whole DAC on every kind of shared edge, for DRC and LVS of the edges
$(NETLIST)/kirtrim_tile.spice: spice/kirtrim_tile.spice $(NETLIST)/kirtrim.spice
	cat $^ > $@

schematics:
	cd xschem && $(PYTHON) generate.py

# Operating point guesses of the sweep benches, written by their generator and committed
guesses:
	$(PYTHON) benches/guesses.py

# A leaf is drawn once its script layout/LEAF.py exists. Each leaf's script draws it from the kit's
# PCells with the helpers of layout/cells.py.
DRAWN := $(filter $(CELLS),$(patsubst layout/%.py,%,$(wildcard layout/*.py)))

layout: $(DRAWN:%=$(GDS)/%.gds) $(GDS)/kirtrim.gds $(GDS)/kirtrim_tile.gds

$(GDS)/%.gds: layout/%.py layout/cells.py layout/block.py
	@mkdir -p $(GDS)
	rm -f $@
	$(KLAYOUT) -zz -rd output=$@ -r layout/$*.py

# The whole DAC, assembled from the seven leaves' layouts, and its abstract for the chip's floorplan
$(GDS)/kirtrim.gds: layout/kirtrim.py layout/cells.py $(CELLS:%=$(GDS)/%.gds)
	rm -f $@
	$(KLAYOUT) -zz -rd output=$@ -r layout/kirtrim.py

$(GDS)/kirtrim_tile.gds: layout/tile.py layout/cells.py $(GDS)/kirtrim.gds
	rm -f $@
	$(KLAYOUT) -zz -rd output=$@ -r layout/tile.py

lef: build/lef/kirtrim.lef

build/lef/kirtrim.lef: $(GDS)/kirtrim.gds layout/lef.py
	$(KLAYOUT_PYTHON) layout/lef.py $< kirtrim $@

# Extract a drawn leaf with Magic, then join its parallel fingers so that the benches run the
# schematic's device count. Each leaf's configuration signoff/kirtrim_LEAF.toml names the joined
# netlist, so the raw extraction runs with that entry cleared.
EXTRACTED := build/extracted

extract: $(DRAWN:%=$(EXTRACTED)/%.merged.spice) $(EXTRACTED)/kirtrim.merged.spice $(EXTRACTED)/kirtrim_tile.merged.spice

$(EXTRACTED)/%.merged.spice: $(GDS)/%.gds $(NETLIST)/%.spice layout/merge.py signoff/kirtrim_%.toml
	signoff extract -D extracted= --out build/signoff/extract-$* --to $(EXTRACTED)/magic signoff/kirtrim_$*.toml $*
	$(PYTHON) layout/merge.py $(EXTRACTED)/magic/$*.spice $@

# Magic cannot extract the bias's hv varicaps, so the bias, the whole DAC and the tile are extracted
# from copies without them, against schematics without them. layout/varicaps.py then puts the
# schematic's varicaps back on the extracted nets and gives the bent resistors their schematic
# sizes. Each configuration names the result, which signoff compares with the whole schematic.
VARICAP_CELLS := bias kirtrim kirtrim_tile
CONFIG_bias := signoff/kirtrim_bias.toml
CONFIG_kirtrim := signoff/kirtrim_dac.toml
CONFIG_kirtrim_tile := signoff/kirtrim_tile.toml

$(GDS)/%_magic.gds: $(GDS)/%.gds layout/magic_copy.py
	$(KLAYOUT_PYTHON) layout/magic_copy.py $< $@

$(NETLIST)/%_magic.spice: $(NETLIST)/%.spice
	grep -v -i svaricap $< > $@

$(VARICAP_CELLS:%=$(EXTRACTED)/%.merged.spice): $(EXTRACTED)/%.merged.spice: $(GDS)/%_magic.gds \
	    $(NETLIST)/%_magic.spice $(NETLIST)/%.spice layout/merge.py layout/varicaps.py
	signoff extract -D extracted= -D layout=$(GDS)/$*_magic.gds -D schematic=$(NETLIST)/$*_magic.spice \
	    --out build/signoff/extract-$* --to $(EXTRACTED)/magic $(CONFIG_$*) $*
	$(PYTHON) layout/merge.py $(EXTRACTED)/magic/$*.spice $(EXTRACTED)/$*.joined.spice
	$(PYTHON) layout/varicaps.py $* $(NETLIST)/$*.spice $(EXTRACTED)/$*.joined.spice $@

# The project's own LU.b and wide-metal spacing rules on every drawn leaf, the whole DAC and the tile
rules: layout
	@status=0; for cell in $(DRAWN) kirtrim kirtrim_tile; do \
	    $(KLAYOUT_PYTHON) layout/rules.py $(GDS)/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Pictures of the assembled DAC and of the tile for doc/
layout-png: layout
	$(KLAYOUT) -zz -rd gds=$(GDS)/kirtrim.gds -rd png=doc/kirtrim_layout.png -rd width=1000 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(GDS)/kirtrim_tile.gds -rd png=doc/kirtrim_tile.png -rd width=900 -r layout/plot.py

# Compile the trim register for the benches' d_cosim instance (startup and settling)
RTL := build/rtl

.PHONY: rtl

rtl: $(RTL)/kirtrim_reg.vvp

$(RTL)/kirtrim_reg.vvp: rtl/kirtrim_reg.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

signoff crossings: rtl

pytest: netlist
	$(PYTHON) -m pytest -v tests

# Compile the Verilog-A model
MODEL := build/model

model: $(MODEL)/kirtrim.osdi

$(MODEL)/kirtrim.osdi: model/kirtrim.va
	@mkdir -p $(MODEL)
	openvaf $< -o $@

# Sign off every configuration, then list what is still open. The configurations run one after
# another, each on every core of the machine, so that the jobs of two runs never share a core.
JOBS_SIGNOFF ?= $(shell nproc)

signoff: netlist layout lef extract model
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config -j $(JOBS_SIGNOFF)"; \
	    signoff run $$config -j $(JOBS_SIGNOFF) || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: signoff pytest rules

# Transfer curve and DNL at the typical corner
main: netlist extract model
	signoff sim signoff/kirtrim.toml linearity --corner tt --samples 0
	$(PYTHON) scripts/plot.py transfer build/signoff/kirtrim.sim.linearity/spec/linearity/tt/linearity.txt \
	    doc/transfer.png --title "kirtrim at tt, extracted DAC, signoff sim linearity --corner tt"

# Datasheet plots from a whole signoff run, such as CI's
RUN ?= build/signoff/kirtrim
LABEL ?= signoff run

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) --label "$(LABEL)"

# Crossing runs outside CI, at most JOBS simulations at a time
JOBS ?= 3

crossings: netlist model
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Supply paths on the schematics outside CI, each leaf's VDD driven apart, at the four corners
PSRR_CORNERS := tt slow fast rhigh

psrr-paths: netlist model
	@mkdir -p $(RECORDS)
	@status=0; for corner in $(PSRR_CORNERS); do \
	    signoff sim diagnosis/kirtrim_paths.toml psrr_paths --schematic --corner $$corner --samples 0 -j 1 \
	        --out $(RECORDS)/psrr-paths-$$corner || status=1; \
	done; exit $$status

# LSB with IREF from a kit rhigh resistor, at each res corner and temperature, outside CI, at most
# JOBS simulations at a time
tracking: netlist extract model
	$(PYTHON) scripts/tracking.py --jobs $(JOBS)

# Trim register in Icarus, and through the OpenROAD flow on two cores
logic:
	signoff sim signoff/kirtrim.toml logic --out build/sim-logic

flow:
	flow/run.sh build/flow
	$(PYTHON) -m measure.flow build/flow

# Long model records at tt, outside CI. model-fit runs the model bench, whose fit and transistor
# sweep the records use, and each record keeps its log in build/records, failed or not.
RECORDS := build/records
FIT := $(RECORDS)/model/spec/model/tt

model-fit: model netlist extract
	signoff sim signoff/kirtrim.toml model --corner tt --samples 0 --out $(RECORDS)/model

model-staircase model-noise: model-%: model
	@mkdir -p $(RECORDS)
	$(PYTHON) scripts/model_records.py $* $(FIT) $(RECORDS)/$* > $(RECORDS)/$*.log 2>&1; \
	    status=$$?; cat $(RECORDS)/$*.log; exit $$status

model-records: model-fit model-staircase model-noise

# Model fitted at each corner, outside CI. The bench compares each fit with the transistors at all
# 256 codes, and its parameter set goes beside the model subcircuit as model/kirtrim_model_CORNER.spice.
MODEL_CORNERS := tt slow fast rhigh

model-corners: $(MODEL_CORNERS:%=model-corner-%)

model-corner-%: model netlist extract
	@mkdir -p $(RECORDS)
	signoff sim signoff/kirtrim.toml model --corner $* --samples 0 --out $(RECORDS)/model-$* > $(RECORDS)/model-$*.log 2>&1; \
	    status=$$?; cat $(RECORDS)/model-$*.log; exit $$status
	{ echo "* kirtrim model fit at the $* corner, written by benches/model.py, copied here by make model-corners"; \
	  tail -n +2 $(RECORDS)/model-$*/spec/model/$*/parameters.spice; } > model/kirtrim_model_$*.spice

clean:
	rm -rf build
