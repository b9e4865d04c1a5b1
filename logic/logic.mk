# ---------------------------------------------------------------------------
# logic.mk   Test register synthesis and SPICE netlist
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
TCLSH    ?= tclsh

LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/hacor_test.sv
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/hacor_test.v $(LOGIC_BUILD)/hacor_test.spice

# abc hangs with a long TMPDIR or with TERM unset or dumb.
$(LOGIC_BUILD)/hacor_test.v: $(LOGIC_RTL) logic/synth.tcl $(LOGIC_LIBERTY)
	mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

$(LOGIC_BUILD)/hacor_test.spice: $(LOGIC_BUILD)/hacor_test.v logic/netlist.tcl $(LOGIC_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) logic/netlist.tcl $< $@

# Testbenches of the test register around the behavioural model
.PHONY: logic-bench
logic-bench:
	bash benches/logic.sh
