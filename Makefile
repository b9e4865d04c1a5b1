# ---------------------------------------------------------------------------
# Makefile   Hacor netlists, logic, benches and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/hacor.toml
CORE     := signoff/hacor_core.toml
FB       := signoff/hacor_fb.toml
BIAS     := signoff/hacor_bias.toml
TSW      := signoff/hacor_tsw.toml
BG       := signoff/hacor_bg.toml

CELLS    := hacor_bias hacor_core hacor_fb hacor_tsw hacor_ls hacor_det hacor_bg
DRAWN    := hacor_core hacor_fb hacor_tsw hacor_bias hacor_bg
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SUBCKTS  := build/xschem/subckt/hacor_bias.spice build/xschem/subckt/hacor_fb.spice build/xschem/subckt/hacor_bg.spice

.PHONY: all netlists layout top flow check test signoff crossings clamp-crossings offset readout-compare linearity noise-record model-sims plots clean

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

# The core's configuration does not list the bias, the divider and the
# bandgap, so its loop bench includes them as plain subcircuits,
# uncommented from xschem's.
build/xschem/subckt/%.spice: build/xschem/%.spice
	mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	grep -q '^\.subckt $* ' $@

include logic/logic.mk

# Magic can stop on a script error and still exit 0, so the GDS is removed
# first and checked afterwards.
layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null || exit 1; \
	  test -s build/layout/$$cell.gds || exit 1; \
	done

top: netlists logic layout
	signoff sim $(CONFIG) top --corner tt

# test register through the stock OpenROAD flow, into build/flow
flow:
	flow/flow.sh

test:
	python3 -m pytest -q tests

# every configuration runs even where an earlier one fails
signoff: netlists logic layout
	status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(FB) || status=$$?; \
	signoff run $(BIAS) || status=$$?; \
	signoff run $(TSW) || status=$$?; \
	signoff run $(BG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	exit $$status

check: test signoff

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------

EXTRA            := extra/hacor_extra.toml
CROSSING_CORNERS := ss_0c_5v5,ff_85c_4v5,ss_85c,ff_0c,ss_rc_low,ff_rc_high,ff_85c_4v5_rc_high
CROSSING_BENCHES := gain loop noise noise_r5 clamp power top vddl_off readout_iq readout bias_start tsw_route
JOBS             ?= 2

# shortest bench of each block at the crossings that the corners leave out
crossings: netlists logic layout
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings

# The range-5 clamp over its 40-corner grid (process, VDDH, temperature and
# passives), then its held level and onset over 30 mismatch samples at tt;
# the table script fails where a run has no figures.
CLAMP_GRID := build/extra/clamp_grid.toml

clamp-crossings: netlists logic layout
	mkdir -p build/extra
	python3 extra/clamp_grid.py > $(CLAMP_GRID)
	rm -rf build/clamp_grid build/clamp_mismatch
	signoff sim $(CLAMP_GRID) clamp clamp_onset --corner $$(sed -n '1s/.*corners: //p' $(CLAMP_GRID)) --samples 0 -j $(JOBS) --out build/clamp_grid
	python3 extra/clamp_table.py build/clamp_grid
	signoff sim $(EXTRA) clamp clamp_onset --corner tt --samples 30 -j $(JOBS) --out build/clamp_mismatch
	grep '^clamp_level_mismatch' build/clamp_mismatch/spec/values.csv
	grep '^clamp_onset_mismatch' build/clamp_mismatch/spec/values.csv

# Offset and gain error over 30 mismatch samples. values.csv holds mean - 3
# sigma and mean + 3 sigma of each row, which awk turns into mean and 3 sigma.
# signoff sim exits 0 when a voided sample leaves a stretch row unmeasured,
# so awk fails unless both rows have figures at all three corners.
offset: netlists logic layout
	signoff sim $(EXTRA) offset --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/offset
	awk -F'"' 'NR > 1 { split($$3, f, ","); row = $$1; sub(/,$$/, "", row); \
	  corner = substr($$2, 1, index($$2, ",") - 1); key = row " " corner; \
	  if (key in low) { printf "%-11s %-8s mean %8.3f  3 sigma %7.3f  %s\n", row, corner, \
	    (low[key] + f[2]) / 2, (f[2] - low[key]) / 2, f[3]; done++ } else low[key] = f[2] } \
	  END { if (done != 6) { print "offset: rows missing in values.csv"; exit 1 } }' \
	  build/offset/spec/values.csv
	signoff sim $(EXTRA) offset offset_share --corner tt,ss_cold,ff_hot --samples 0 --schematic -j $(JOBS) --out build/offset_nominal

# The sampled readout of the copy's own blocks against the whole-top
# readout through the register: 30 samples and a run without mismatch at
# each corner
readout-compare: netlists logic layout
	rm -rf build/compare
	signoff sim $(CONFIG) readout --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/compare/block
	signoff sim $(CONFIG) readout --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/compare/block_nominal
	signoff sim $(CONFIG) readout_top --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/compare/top
	python3 doc/readout_compare.py build/compare

# The model and its test register, compiled by Icarus
MODEL_SOURCES := model/hacor_model.sv rtl/hacor_test.sv
MODEL_BUILD   := build/model

# DC sweep of the model over the whole input range, with its noise off
linearity:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s hacor_model_sweep -o $(MODEL_BUILD)/sweep.vvp model/hacor_model_sweep.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_BUILD)/sweep.vvp

# 50 ms of the model's output noise at mid-scale against the noise bench's
# .noise density at tt (extracted core); the model takes its tt defaults
noise-record: netlists logic layout
	mkdir -p $(MODEL_BUILD)
	signoff sim $(CONFIG) noise --corner tt --out $(MODEL_BUILD)/noise
	iverilog -g2012 -s hacor_model_noise -o $(MODEL_BUILD)/noise.vvp model/hacor_model_noise.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_BUILD)/noise.vvp +out=$(CURDIR)/$(MODEL_BUILD)/noise_record.dat
	python3 benches/model_noise.py $(MODEL_BUILD)/noise_record.dat $(MODEL_BUILD)/noise/spec/noise/tt/noise.dat

# The model's step testbench in both ranges under Icarus and under Verilator,
# whose settling times must agree within MODEL_SIMS_TOLERANCE percent
VERILATOR               ?= verilator
MODEL_SIMS              := $(MODEL_BUILD)/sims
MODEL_SIMS_TOLERANCE    := 0.1
MODEL_SETTLE_OPTIONS    := --edges 20e-6,40e-6 --band 4e-3 --final 2e-6 --vector out

model-sims:
	rm -rf $(MODEL_SIMS)
	mkdir -p $(MODEL_SIMS)
	iverilog -g2012 -s hacor_model_step -o $(MODEL_SIMS)/step.vvp model/hacor_model_step.sv $(MODEL_SOURCES)
	$(VERILATOR) --binary --timing -j 2 --top-module hacor_model_step -Mdir $(MODEL_SIMS)/verilator \
	  model/hacor_model_step.sv $(MODEL_SOURCES)
	for range in 3 5; do \
	  vvp -n $(MODEL_SIMS)/step.vvp +out=$(MODEL_SIMS)/icarus_$$range.dat +range=$$range \
	    > $(MODEL_SIMS)/icarus_$$range.log || exit 1; \
	  $(MODEL_SIMS)/verilator/Vhacor_model_step +out=$(MODEL_SIMS)/verilator_$$range.dat +range=$$range \
	    > $(MODEL_SIMS)/verilator_$$range.log || exit 1; \
	done
	status=0; \
	for range in 3 5; do \
	  icarus=$$(python3 -m measure.settle $(MODEL_SIMS)/icarus_$$range.dat $(MODEL_SETTLE_OPTIONS) | awk '$$1 == "settle_us" { print $$3 }'); \
	  verilator=$$(python3 -m measure.settle $(MODEL_SIMS)/verilator_$$range.dat $(MODEL_SETTLE_OPTIONS) | awk '$$1 == "settle_us" { print $$3 }'); \
	  awk -v range=$$range -v icarus="$$icarus" -v verilator="$$verilator" -v tolerance=$(MODEL_SIMS_TOLERANCE) 'BEGIN { \
	    if (icarus == "" || verilator == "") { print "model-sims: range " range ": no settling time"; exit 1 } \
	    error = 100 * (verilator - icarus) / icarus; \
	    printf "range %d: settle_us Icarus %.4f, Verilator %.4f (%+.3f %%)\n", range, icarus, verilator, error; \
	    if (error > tolerance || error < -tolerance) exit 1 }' || status=1; \
	done; \
	exit $$status

# Datasheet curves from the last signoff run of Hacor, and the layout plot
PLOT_SPEC  ?= build/signoff/hacor/spec
PYTHON_EXE ?= python3

plots:
	python3 doc/plot_curves.py $(PLOT_SPEC)
	$(PYTHON_EXE) doc/plot_layout.py

clean:
	rm -rf build
