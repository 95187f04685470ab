# dsm build and sign-off
.DELETE_ON_ERROR:
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlists demo test pytest signoff pending crossed clean
netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; with an empty HOME it is made here.
# $(call netlist,CELL,OUTDIR): netlist cells/CELL.sch into OUTDIR/CELL.spice with its header.
netlist = mkdir -p $(HOME)/.xschem $(2) && (cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(2)) -N $(1).spice $(1).sch >/dev/null) && \
	sed -i -e '1i * Generated from cells/$(1).sch by make netlists (xschem -n -s -q -x); do not edit.' \
	  -e '/^\*\* sch_path:/d' $(2)/$(1).spice

cells/%.spice: cells/%.sch
	$(call netlist,$*,cells)

# The modulator at tt on chopped DC inputs of +-0.5 FS beside the model; prints the decimated
# (sinc2) results, the analog power and the run cost.
demo: extracted
	signoff sim signoff/dsm.toml agree --corner tt

# pytest, the generated netlists against their schematics, then the whole sign-off (only a
# last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that fails is pending).
test: pytest netlist-check extracted signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Regenerates every netlist in a scratch folder and compares it with the committed one.
netlist-check:
	@rm -rf build/netlist-check
	@set -e; $(foreach c,$(CELLS),$(call netlist,$(c),build/netlist-check); \
	  cmp -s build/netlist-check/$(c).spice cells/$(c).spice || { echo "stale netlist: cells/$(c).spice"; exit 1; };) \
	echo "netlists: $(words $(CELLS)) match their schematics"

signoff:
	@mkdir -p build
	signoff run signoff/int1.toml 2>&1 | tee build/signoff-int1.log
	@tail -n 1 build/signoff-int1.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "sign-off of int1 failed"; exit 1; }
	signoff run signoff/dsm.toml 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "sign-off failed"; exit 1; }

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

# Draws ota1, caps1 and mirror1 into build/layout/CELL.gds with the kit's Magic device generators.
# Magic crashes when HOME is unset, so it gets HOME even if empty. It also exits 0 after a Tcl
# error, so layout/draw.tcl runs the drawing inside catch. The old GDS files and the netlists
# extracted from them are removed first, so that a failed run leaves none behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ota1 caps1 mirror1
MERGED := $(DRAWN:%=build/extracted/%.merged.spice)
.PHONY: layout extract extracted
layout:
	mkdir -p build/layout
	rm -f $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/extracted/%.spice) $(MERGED)
	HOME="$(HOME)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl </dev/null
	@for c in $(DRAWN); do test -s build/layout/$$c.gds || \
	  { echo "layout: build/layout/$$c.gds was not written"; exit 1; }; done

# Extracts the drawn cells and merges their parallel fingers and unit capacitors into the
# netlists that dsm.toml simulates. Each merged netlist is removed before it is made again, so
# that a failed extraction or merge leaves none behind.
extract: layout
	rm -f $(MERGED)
	signoff extract signoff/int1.toml $(DRAWN)

# One extraction writes every CELL.spice
$(DRAWN:%=build/extracted/%.spice): extract ;

build/extracted/%.merged.spice: build/extracted/%.spice layout/merge.py
	rm -f $@
	$(PYTHON) layout/merge.py $< $@

extracted: $(MERGED)

# Each block's short bench at the crossed corners of benches/crossed.toml, outside CI; the
# results are recorded in doc/design-notes.md.
CROSSED := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives,sf_typical,fs_typical
crossed: extracted
	@mkdir -p build
	signoff sim benches/crossed.toml switch_window ota1_ac ota2_ac comp clkgen int1_settle dac_trim \
	  --corner $(CROSSED) --samples 0 --out build/crossed 2>&1 | tee build/crossed.log

# The decimator against the Python model in Icarus with its reset test, and through
# OpenROAD-flow-scripts on ihp-sg13g2 (about 5 min on two cores).
.PHONY: logic flow
logic:
	signoff sim signoff/dsm.toml logic --out build/logic-run
flow:
	signoff sim signoff/dsm.toml flow --out build/flow-run

# SNDR against OTA gain with only the gain finite (model), at OSR 64 and 128.
doc/finite-gain.png: model/finite_gain.py model/loop.py model/dsp.py model/ideal_loop.py
	$(PYTHON) model/finite_gain.py --plot $@

.PHONY: finite-gain plots
finite-gain: doc/finite-gain.png

# The datasheet's plots in doc/, each from its own signoff sim run in build/plots.
plots: extracted
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
