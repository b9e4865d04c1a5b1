# ---------------------------------------------------------------------------
# hacor_tsw.tcl   Magic layout script of the analog test switches
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# One row at y = 0, x the gate centre in um. A substrate ring with a shared
# middle strip makes two rooms: the readout switches on the left, the dump
# on the right. Columns count from the left (k = 0 .. nf).
#
# Placement:
#   MRA MQA          readout room, atest on the two inner columns
#   MQD MDUMP MRD    dump room; MDUMP has two fingers with vss in the
#                    middle, so dump reaches it from either side
#   iq100            crosses the middle strip in metal2, beside the row
#   iref10           runs over both rooms on a metal2 track above the gates

#     name    w     l    nf      x
set devices {
    MRA      1.0   1.0   1     2.00
    MQA      1.0   1.0   1     4.50
    MQD      1.0   1.0   1     9.00
    MDUMP    1.0   1.0   2    12.00
    MRD      1.0   1.0   1    15.00
}

# ring strips and the iref10 track
set ring(left)   0.0
set ring(middle) 7.0
set ring(right)  17.0
set ring(bottom) -2.0
set ring(top)    3.0
set track        2.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] primitives.tcl]

# The generator centres the gate at the cell origin in x and puts the
# diffusion centre 0.155 um below it when only the top gate contact is drawn.
proc place {name w l nf x} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name \
        w $w l $l nf $nf guard 0 botc 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [grid $x]um 0.155um
    identify $name
    select clear
    set dev($name) [dict create w $w l $l nf $nf x $x]
}

proc top {name}   { expr {[param $name w] / 2.0} }
proc gatey {name} { expr {[top $name] + 0.275} }

# first metal across the gate contacts, from poly edge to poly edge
proc gatebar {name} {
    set x1 [expr {[col $name 0] + 0.145}]
    set x2 [expr {[col $name [param $name nf]] - 0.145}]
    hwire m1 [gatey $name] $x1 $x2 0.23
}

# first metal between two columns along the row
proc strap {from k1 to k2} {
    hwire m1 0.0 [col $from $k1] [col $to $k2] 0.3
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

drc off
snap internal
cellname create hacor_tsw
load hacor_tsw

foreach {name w l nf x} $devices {
    place $name $w $l $nf $x
}

# ---------------------------------------------------------------------------
# Guard ring: readout room and dump room
# ---------------------------------------------------------------------------

htap p $ring(bottom) $ring(left) $ring(right)
htap p $ring(top)    $ring(left) $ring(right)
vtap p $ring(left)   $ring(bottom) $ring(top)
vtap p $ring(middle) $ring(bottom) $ring(top)
vtap p $ring(right)  $ring(bottom) $ring(top)

# ---------------------------------------------------------------------------
# Readout room
# ---------------------------------------------------------------------------

# atest
strap MRA 1 MQA 0

# gates
gatebar MRA
gatebar MQA

# ---------------------------------------------------------------------------
# Dump room
# ---------------------------------------------------------------------------

# dump
strap MQD 1 MDUMP 0
strap MDUMP 2 MRD 0

# MDUMP's gate bar reaches down to both dump columns
set y [gatey MDUMP]
hwire m1 $y [expr {[col MDUMP 0] - 0.115}] [expr {[col MDUMP 2] + 0.115}] 0.23
foreach k {0 2} {
    vwire m1 [col MDUMP $k] [top MDUMP] $y 0.23
}

# MDUMP's source down to the ring
vwire m1 [col MDUMP 1] 0.0 $ring(bottom) 0.23

# gates
gatebar MQD
gatebar MRD

# ---------------------------------------------------------------------------
# Inputs across the rooms
# ---------------------------------------------------------------------------

# iq100
via1 [col MQA 1] 0.0
via1 [col MQD 0] 0.0
hwire m2 0.0 [col MQA 1] [col MQD 0] 0.3

# iref10
foreach {name k} {MRA 0 MRD 1} {
    via1 [col $name $k] 0.0
    vwire m2 [col $name $k] 0.0 $track 0.3
}
hwire m2 $track [col MRA 0] [col MRD 1] 0.3

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin iref10    metal2 [param MQA x] $track
pin iq100     metal2 [expr {$ring(middle) - 0.8}] 0.0
pin atest     metal1 [expr {([col MRA 1] + [col MQA 0]) / 2.0}] 0.0
pin sel_iref  metal1 [param MRA x] [gatey MRA]
pin sel_iq    metal1 [param MQA x] [gatey MQA]
pin sel_iqb   metal1 [param MQD x] [gatey MQD]
pin sel_irefb metal1 [param MRD x] [gatey MRD]
pin vss       metal1 $ring(middle) $ring(bottom)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_tsw.gds
quit -noprompt
