#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlist.tcl   Gate-level Verilog to sky130_fd_sc_hd SPICE
# ---------------------------------------------------------------------------
#
# Usage: tclsh logic/netlist.tcl IN.v OUT.spice

set script logic/netlist.tcl
set supply_high vddl
set supply_low  vss

# Kit supply pins
array set supply_pin [list \
    VPWR $supply_high \
    VPB  $supply_high \
    VGND $supply_low  \
    VNB  $supply_low  \
]

proc fail {message} {
    global script
    puts stderr "$script: error: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Arguments and paths
# ---------------------------------------------------------------------------

if {[llength $argv] != 2} {
    fail "usage: tclsh $script IN.v OUT.spice"
}
lassign $argv verilog_file spice_file

if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cell_file $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Kit port order
# ---------------------------------------------------------------------------

# Join continuation lines before reading the .subckt headers.
set cell_text [regsub -all {\n\+} [read_text $cell_file] { }]
foreach line [split $cell_text "\n"] {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
        continue
    }
    set ports {}
    foreach token $rest {
        if {[string first = $token] >= 0} {
            break
        }
        lappend ports $token
    }
    set cell_ports($name) $ports
}
if {[array size cell_ports] == 0} {
    fail "no .subckt found in $cell_file"
}

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# Yosys names such as \code[2] and _05_ become code_2 and n05. Names are
# compared without case, because ngspice folds case.
array set net_name {}
array set net_owner {}

proc plain_name {raw {prefix n}} {
    set name [string trim $raw]
    set name [string trimleft $name \\]
    set name [regsub -all {[^A-Za-z0-9_]+} $name _]
    set name [regsub -all {_+} $name _]
    set name [string trim $name _]
    if {$name eq ""} {
        fail "cannot rename '$raw'"
    }
    if {[regexp {^[0-9]} $name]} {
        set name $prefix$name
    }
    return $name
}

proc spice_net {raw} {
    global net_name net_owner supply_high supply_low
    set raw [string trim $raw]

    # Constants
    if {[regexp {^1'[bh]0$} $raw] || $raw eq "0"} {
        return $supply_low
    }
    if {[regexp {^1'[bh]1$} $raw] || $raw eq "1"} {
        return $supply_high
    }
    if {[regexp {['{}]} $raw]} {
        fail "cannot map net expression '$raw'"
    }

    set key [string trimleft $raw \\]
    if {[info exists net_name($key)]} {
        return $net_name($key)
    }
    set name [plain_name $key]
    set folded [string tolower $name]
    if {[info exists net_owner($folded)]} {
        fail "nets '$net_owner($folded)' and '$key' both map to '$name'"
    }
    set net_owner($folded) $key
    set net_name($key) $name
    return $name
}

# Supply names are reserved.
set net_owner($supply_high) "(supply)"
set net_owner($supply_low)  "(supply)"

# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

set verilog_text [read_text $verilog_file]
set verilog_text [regsub -all {/\*.*?\*/} $verilog_text { }]
set verilog_text [regsub -all {//[^\n]*} $verilog_text { }]

# Whitespace ends an escaped identifier, so close it off with one space.
set verilog_text [regsub -all {(\\\S+)\s+} $verilog_text {\1 }]

set module ""
set module_ports {}
set instances {}
set ended 0

foreach statement [split $verilog_text ";"] {
    set statement [string trim [regsub -all {\s+} $statement { }]]
    if {$statement eq ""} {
        continue
    }

    if {[regexp {^endmodule\M\s*(.*)$} $statement -> rest]} {
        set ended 1
        set statement [string trim $rest]
        if {$statement eq ""} {
            continue
        }
    }

    # Module header
    if {[regexp {^module\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $statement -> name port_text]} {
        if {$module ne ""} {
            fail "more than one module in $verilog_file"
        }
        set module $name
        foreach port [split $port_text ,] {
            set port [string trim $port]
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
                fail "port '$port' is not a plain scalar name"
            }
            lappend module_ports $port
        }
        continue
    }

    # Declarations
    if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind rest]} {
        if {$kind ne "wire" && [string match {\[*} $rest]} {
            fail "bus port '$rest' cannot be mapped"
        }
        continue
    }
    if {[regexp {^assign\M} $statement]} {
        fail "'$statement' has no cell to map it to"
    }

    # Cell instances
    if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance pin_text]} {
        if {![info exists cell_ports($cell)]} {
            fail "cell $cell ($instance) is not in $cell_file"
        }
        set pins {}
        set rest $pin_text
        while {[regexp {^\s*\.([A-Za-z0-9_]+)\s*\(([^()]*)\)\s*,?(.*)$} $rest -> pin net rest]} {
            lappend pins $pin $net
        }
        if {[string trim $rest] ne ""} {
            fail "cannot read the connections of $instance: '$rest'"
        }
        lappend instances [list $cell $instance $pins]
        continue
    }

    fail "cannot read '$statement'"
}

if {$module eq "" || !$ended} {
    fail "no complete module in $verilog_file"
}
if {[llength $instances] == 0} {
    fail "no cells in $verilog_file"
}

# Ports keep their own names.
foreach port $module_ports {
    if {[spice_net $port] ne $port} {
        fail "port '$port' cannot be kept as named"
    }
}

# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

set lines {}
set unconnected 0
array set instance_used {}

foreach item $instances {
    lassign $item cell instance pins
    array unset connection
    array set connection {}
    foreach {pin net} $pins {
        if {[info exists connection($pin)]} {
            fail "pin $pin of $instance is connected twice"
        }
        set connection($pin) $net
    }

    set nodes {}
    foreach port $cell_ports($cell) {
        if {[info exists supply_pin($port)]} {
            if {[info exists connection($port)]} {
                fail "supply pin $port of $instance is connected in the netlist"
            }
            lappend nodes $supply_pin($port)
        } elseif {![info exists connection($port)]} {
            fail "pin $port of $instance ($cell) is missing"
        } elseif {[string trim $connection($port)] eq ""} {
            # Open pins get their own net, so they short nothing.
            incr unconnected
            lappend nodes [spice_net "open_$unconnected"]
        } else {
            lappend nodes [spice_net $connection($port)]
        }
        unset -nocomplain connection($port)
    }
    if {[array size connection] > 0} {
        fail "pins [lsort [array names connection]] of $instance are not ports of $cell"
    }

    set name X[plain_name $instance {}]
    set folded [string tolower $name]
    if {[info exists instance_used($folded)]} {
        fail "instance name $name is used twice"
    }
    set instance_used($folded) 1
    lappend lines "$name [join $nodes] $cell"
}

set header [list \
    "* Generated by $script from [file tail $verilog_file]. Do not edit." \
    "* Kit cells from sky130_fd_sc_hd.spice, which this file does not include." \
    "" \
    ".subckt $module [join $module_ports] $supply_high $supply_low" \
]
set footer [list ".ends $module"]

# Write to a temporary file first, so a failed run leaves no netlist.
set temporary $spice_file.tmp
if {[catch {open $temporary w} channel]} {
    fail "cannot write $temporary"
}
puts $channel [join [concat $header $lines $footer] "\n"]
close $channel
file rename -force $temporary $spice_file
