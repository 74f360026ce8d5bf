# kirtrim build

CELLS := replica bias drivers core dump ota feedback
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
PYTHON ?= python3

.PHONY: all netlist schematics test pytest signoff main crossings clean

all: netlist

netlist: $(CELLS:%=$(NETLIST)/%.spice)

# Netlist one leaf. xschem needs its user folder, and runs one at a time so that none exits early.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(NETLIST)) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

.NOTPARALLEL:

schematics:
	cd xschem && $(PYTHON) generate.py

pytest: netlist
	$(PYTHON) -m pytest -v tests

# Sign off every configuration, then list what is still open.
signoff: netlist
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: signoff pytest

# Transfer curve and DNL at the typical corner
main: netlist
	signoff sim signoff/kirtrim.toml linearity --corner tt --samples 0
	$(PYTHON) scripts/plot.py transfer build/signoff/kirtrim.sim.linearity/spec/linearity/tt/linearity.txt \
	    doc/transfer.png --title "kirtrim at tt, schematic, signoff sim linearity --corner tt"

# Crossing runs outside CI, at most JOBS simulations at a time
JOBS ?= 3

crossings: netlist
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

clean:
	rm -rf build
