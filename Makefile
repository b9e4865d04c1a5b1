# ---------------------------------------------------------------------------
# Makefile   Hacor netlists, logic, benches and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/hacor.toml
CORE     := signoff/hacor_core.toml

CELLS    := hacor_bias hacor_core hacor_fb hacor_tsw hacor_ls hacor_det
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SUBCKTS  := build/xschem/subckt/hacor_bias.spice build/xschem/subckt/hacor_fb.spice

.PHONY: all netlists layout top check test signoff clean

# Build everything, then run the whole circuit at the typical corner
all: netlists logic layout top

netlists: $(NETLISTS) $(SUBCKTS)

# xschem can exit 1 without a netlist where HOME has no .xschem folder,
# so the folder is made first and the netlist's .subckt line is checked.
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	grep -q '^\*\*\.subckt $* ' $@

# The core's configuration does not list the bias and the divider, so its
# loop bench includes them as plain subcircuits, uncommented from xschem's.
build/xschem/subckt/%.spice: build/xschem/%.spice
	mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	grep -q '^\.subckt $* ' $@

include logic/logic.mk

# Magic can stop on a script error and still exit 0, so the GDS is removed
# first and checked afterwards.
layout:
	mkdir -p build/layout
	rm -f build/layout/hacor_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hacor_core.tcl < /dev/null
	test -s build/layout/hacor_core.gds

top: netlists logic layout
	signoff sim $(CONFIG) top --corner tt

test:
	python3 -m pytest -q tests

# both configurations run even where the first fails
signoff: netlists logic layout
	status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	exit $$status

check: test signoff

clean:
	rm -rf build
