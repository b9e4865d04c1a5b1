# ---------------------------------------------------------------------------
# Makefile   Hacor netlists, logic, benches and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/hacor.toml

CELLS    := hacor_bias hacor_core hacor_fb hacor_tsw hacor_ls hacor_det
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists top check test signoff clean

# Build everything, then run the whole circuit at the typical corner
all: netlists logic top

netlists: $(NETLISTS)

# xschem can exit 1 without a netlist where HOME has no .xschem folder,
# so the folder is made first and the netlist's .subckt line is checked.
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	grep -q '^\*\*\.subckt $* ' $@

include logic/logic.mk

top: netlists logic
	signoff sim $(CONFIG) top --corner tt

test:
	python3 -m pytest -q tests

signoff: netlists logic
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
