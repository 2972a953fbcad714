# ============================================================================
# Makefile            lovtrak build, simulation and sign-off
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       := ihp-sg13g2
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG    := signoff/lovtrak.toml
PYTHON    ?= python3

CORNER    ?= tt
VREF      ?= 0.9
TEMP      ?=
VIN       ?=

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

export PDK_ROOT

.PHONY: all netlist sim corners crossings mc model layout layout-draw extract datasheet check-args test unit signoff pending clean

all: netlist

# ----------------------------------------------------------------------------
# Netlists from the schematics
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< || { echo "xschem failed on $<"; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist $@ has a missing symbol"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

check-args:
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "CORNER=$(CORNER) is not a corner: use tt, ss or ff"; exit 2;; esac
	@$(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(0 if 0.6 <= v <= 0.9 else 1)' "$(VREF)" 2>/dev/null \
	  || { echo "VREF=$(VREF) is outside the range: use a number from 0.6 to 0.9 (V)"; exit 2; }
	@[ -z "$(TEMP)" ] || $(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(0 if -40 <= v <= 125 else 1)' "$(TEMP)" 2>/dev/null \
	  || { echo "TEMP=$(TEMP) is not a temperature: use a number from -40 to 125 (C)"; exit 2; }
	@[ -z "$(VIN)" ] || $(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(0 if 1.08 <= v <= 1.32 else 1)' "$(VIN)" 2>/dev/null \
	  || { echo "VIN=$(VIN) is outside the range: use a number from 1.08 to 1.32 (V)"; exit 2; }

AT := --at vref=$(VREF) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vdd=$(VIN))

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: check-args extract
	signoff sim $(CONFIG) reg --corner $(CORNER) $(AT)

corners: extract
	signoff sim $(CONFIG) reg loop park step edges --corner tt,ss,ff --at vref=0.6,0.9

mc: check-args extract
	signoff sim $(CONFIG) offset ota_offset edges --corner $(CORNER) $(AT) --samples 30

# The crossings run outside CI and their results are recorded in doc/crossings.rst.
CROSSINGS := ss_hot,ff_cold,ff_low,ss_passive_fast,ff_passive_slow

crossings: extract
	-signoff sim benches/crossings.toml ota_floor edges --corner $(CROSSINGS) \
	    --at vref=0.6,0.9 --samples 2 -j $$(nproc) --out build/crossings/blocks
	signoff sim benches/crossings.toml stage_delay register --corner $(CROSSINGS) -j $$(nproc) \
	    --out build/crossings/logic

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 2

# Drawn core: residue_ota and window from layout/core.tcl, then DRC, LVS,
# extraction and the benches on the extracted cells
layout: netlist extract
	klayout -zz -r layout/plot.py
	signoff run signoff/core.toml -j $$(nproc)

layout-draw:
	rm -rf build/layout build/extracted build/merged
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null
	@test -f build/layout/residue_ota.mag && test -f build/layout/window.mag \
	  || { echo "layout/core.tcl wrote no cells"; exit 1; }

# The OTA's extraction with its parallel long fingers merged, which every bench simulates
extract: netlist layout-draw
	signoff extract layout/extract.toml residue_ota --to build/extracted
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/residue_ota.spice build/merged/residue_ota.spice

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist extract
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config -j $$(nproc) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
