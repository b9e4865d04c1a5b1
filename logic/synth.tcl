# ---------------------------------------------------------------------------
# synth.tcl   Test register synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------
#
# Run from the project root: yosys -c logic/synth.tcl
# Keep TMPDIR short (TMPDIR=/tmp), because abc hangs on a long one.

yosys -import

if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/logic/hacor_test.v

# Cells without a plain VPWR/VGND supply, or not meant for logic
set dont_use {
    *lpflow*
    *probe*
    *macro_sparecell*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/hacor_test.sv --top hacor_test
hierarchy -check -top hacor_test

# Generic synthesis
synth -top hacor_test -flatten
opt_clean -purge

# Flip-flops
dfflibmap -liberty $liberty {*}$dont_use_args

# Clock buffer
# tck reaches the flip-flops through one clkbuf_2, because a slow tester edge
# shared by all of them let a shift stage take its neighbour's new bit. The
# Liberty reader marks no clock pin, so the CLK pins are marked here.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_*/CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A

# Combinational logic
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Constants and port buffers
# Every output must be driven by its own cell, so no assign statement
# reaches the SPICE converter.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Checks and output
# The registers must keep their asynchronous reset from por_n.
check -assert
select -assert-none t:\$*
select -assert-count 11 t:sky130_fd_sc_hd__dfrtp_*
select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_2
select -assert-count 1 w:tck {%x:+[A]} t:sky130_fd_sc_hd__clkbuf_2 %i
select -assert-count 11 t:sky130_fd_sc_hd__clkbuf_2 {%x:+[X]} {%x:+[CLK]} t:sky130_fd_sc_hd__dfrtp_* %i
stat -liberty $liberty
file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
