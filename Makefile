# dsm: second-order high-pass delta-sigma modulator on IHP SG13G2.
# make netlists   xschem leaf schematics -> cells/*.spice (generated, committed)
# make demo       the modulator at tt on a chopped DC input, decimated result printed
# make test       pytest, then the whole sign-off, then the pending list
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlists demo test pytest signoff pending clean
netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; with an empty HOME it is made here.
cells/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/cells -N $*.spice $*.sch >/dev/null
	sed -i -e '1i * Generated from cells/$*.sch by make netlists (xschem -n -s -q -x); do not edit.' -e '/^\*\* sch_path:/d' $@

clean:
	rm -rf build
