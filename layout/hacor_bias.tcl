# ---------------------------------------------------------------------------
# hacor_bias.tcl   Magic layout script of the reference and bias distribution
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Rows are stacked from the bottom, each above its own tap strip, with the
# devices side by side on one diffusion baseline. Column nets drop to
# metal2 tracks below the row, and gate nets rise to tracks above it. A
# track ends on its net's metal3 trunk left of the block, or stays in the
# row where the net has no trunk. Columns on the row's rail (vddh or vss)
# run down to the tap strip, and "-" marks a series node inside a device.
#
# Matching, in slots of 42.07 um (x) and rows of 7.82 um (y), counted from
# the centre of the mirror array:
#   unit             two L = 20 um fingers in series: vddh, mid, drain
#   MP1 (A)          ten units, centroid (0, 0)
#   MP2 (B)          ten units, centroid (0, 0)
#   MR1 (R)          centre column, half a row below the centre (3.91 um)
#   MPX (X)          centre column, half a row above the centre (3.91 um)
#   array dummies    one finger at each end of every row, a dummy row
#                    above and below, two dummy units in the centre column
#   MN1 MN2          B B A B B B B A B B (A = MN1), both centroids at the
#                    row centre, a dummy finger at each end
#   RS               one piece between two dummies, every dummy end on vss

# mirror array, bottom row first
set mirror {
    D D D
    A D B
    B B A
    A A B
    B R A
    A X B
    B A A
    A B B
    B D A
    D D D
}

#     unit  columns              gate
set units {
    A       {vddh p1m  nref}     pref
    B       {vddh p2m  pref}     pref
    R       {vddh -    rc}       pref
    X       {vddh -    vcn}      pref
    D       {vddh vddh vddh}     vddh
}

#       name   kind  w      l     nf  columns                gates
set pair {
    MDL    n    10.0   4.0   1   {vss vss}              vss
    MN2L   n    10.0   4.0   2   {ns pref ns}           nref
    MN1L   n    10.0   4.0   1   {nref vss}             nref
    MN2C   n    10.0   4.0   4   {ns pref ns pref ns}   nref
    MN1R   n    10.0   4.0   1   {vss nref}             nref
    MN2R   n    10.0   4.0   2   {ns pref ns}           nref
    MDR    n    10.0   4.0   1   {vss vss}              vss
}

set startup_n {
    MS2    n     4.0   1.0   1   {vss su}               nref
    MS34   n     1.0   1.0   2   {pref - vss}           {su en}
    MK25   n     1.0   0.5   2   {nref vss vbn}         enb
    MK6    n     1.0   0.5   1   {vss vbnc}             enb
}

set distribution_n {
    MD1    n    10.0   4.0   1   {vss md1}              nref
    MDC1   n    10.0   1.0   1   {md1 vbp}              vcn
    MD2    n     5.0   4.0   1   {vss md2}              nref
    MDC2   n     5.0   1.0   1   {md2 vbpc}             vcn
    MNR    n     8.0   8.0   2   {vss nr vss}           vbn
    MNRC   n    10.0   1.0   1   {nr vbn}               vbnc
    MNX    n     1.0  16.0   1   {vss vcn}              vcn
    MND    n     2.0  10.0   1   {vss vbnc}             vbnc
}

set distribution_p {
    MR2    p     2.0   2.0   1   {rc iref10}            nref
    MBP    p     6.0   1.0   2   {vddh - vbp}           {vbp vbpc}
    MQ1    p     6.0   1.0   2   {vddh - vbn}           {vbp vbpc}
    MQ2    p     3.0   1.0   2   {vddh - vbnc}          {vbp vbpc}
    MBD    p     1.0   8.0   1   {vddh vbpc}            vbpc
}

set startup_p {
    MS1    p     0.5  20.0   4   {vddh - - - su}        vss
    MK13   p     1.0   0.5   2   {pref vddh vbp}        en
    MK4    p     1.0   0.5   1   {vddh vbpc}            en
}

# metal3 trunks, innermost first, 1 um apart from x = -2
set trunks {nref pref p1m p2m vbp vbpc vbn vbnc vcn rc iref10 su enb en vss}

set pitch 0.6
set gap   1.2

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] primitives.tcl]

# MOS placement and rows, shared with the bandgap
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

drc off
snap internal
cellname create hacor_bias
load hacor_bias

# ---------------------------------------------------------------------------
# NMOS rows: matched pair, start-up and clamps, distribution
# ---------------------------------------------------------------------------

set bottom 0.0
set y [row pair n {ns pref nref} {nref} $pair $bottom]
set y [row startup_n n {su pref nref vbn vbnc} {nref su en enb} $startup_n $y]
set y [row distribution_n n {md1 md2 nr vbp vbpc vbn vcn vbnc} \
    {nref vcn vbnc vbn} $distribution_n $y]
set ntop $y

# RS room right of the rows, behind its own strip
set middle [expr {max($rowend(pair), $rowend(distribution_n), $rowend(startup_n)) + 1.2}]
set rsx    [expr {$middle + 4.0}]
set right  [expr {$rsx + 4.0}]
set rsy    [expr {$bottom + 21.0}]

foreach tapy $taps(n) {
    htap p $tapy 0.0 [expr {$tapy == $bottom ? $right : $middle}]
}
htap p $ntop 0.0 $right
foreach x [list 0.0 $middle $right] {
    vtap p $x $bottom $ntop
}

# ---------------------------------------------------------------------------
# RS and its dummies: one generator row of three, ns at the bottom of RS
# ---------------------------------------------------------------------------

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 RS w 1.41 l 35.0 nx 3 guard 0
set def [instance list celldef RS]
select cell RS
delete
getcell $def child 0 0 parent [grid $rsx]um [grid $rsy]um
identify RS
select clear

set pad [expr {35.0 / 2.0 + 1.0}]
foreach offset {-1.89 0.0 1.89} {
    set x [expr {$rsx + $offset}]
    vwire m1 $x [expr {$rsy + $pad}] $ntop 0.4
    if {$offset != 0.0} {
        vwire m1 $x [expr {$rsy - $pad}] $bottom 0.4
    }
}
# ns comes over from the pair row's first column track
via1 $rsx [expr {$rsy - $pad}]
set nsy [expr {$bottom + 1.0 + $pitch * 3 - 0.7}]
vwire m2 $rsx $nsy [expr {$rsy - $pad}] 0.3
lappend span(pair,$nsy,ns) $rsx

# ---------------------------------------------------------------------------
# PMOS rows: distribution, start-up and clamps, then the mirror array
# ---------------------------------------------------------------------------

set pbottom [expr {$ntop + 4.0}]
set y [row distribution_p p {rc iref10 vbp vbn vbnc vbpc} {nref vbp vbpc} \
    $distribution_p $pbottom]
set y [row startup_p p {su pref vbp vbpc} {vss en} $startup_p $y]

foreach {letter columns gate} $units {
    set unit($letter) [list $columns $gate]
}

# Every unit row keeps five column tracks, so the rows share one pitch.
set index 0
foreach {left centre right} $mirror {
    set letters [list $left $centre $right]
    set devices [list ME${index}L p 2.0 20.0 1 {vddh vddh} vddh]
    foreach letter $letters slot {L C R} {
        lappend devices MU$index$slot p 2.0 20.0 2 {*}$unit($letter)
    }
    lappend devices ME${index}R p 2.0 20.0 1 {vddh vddh} vddh

    if {$letters == {D D D}} {
        set lower {}
        set upper {}
    } else {
        set copy [expr {"R" in $letters ? "rc" : "X" in $letters ? "vcn" : "-"}]
        set lower [list p1m nref p2m pref $copy]
        set upper {pref}
    }
    set y [row mirror$index p $lower $upper $devices $y]
    incr index
}
set ptop $y

set pright 0.0
foreach name [array names rowend] {
    set pright [expr {max($pright, $rowend($name))}]
}
set pright [expr {$pright + 1.2}]

foreach tapy $taps(p) {
    htap n $tapy 0.0 $pright
}
htap n $ptop 0.0 $pright
vtap n 0.0 $pbottom $ptop
vtap n $pright $pbottom $ptop
rect nwell -1.0 [expr {$pbottom - 1.0}] [expr {$pright + 1.0}] [expr {$ptop + 1.0}]

# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------

set index 0
foreach net $trunks {
    set trunkx($net) [expr {-2.0 - $index}]
    incr index
}

# vss reaches its trunk from the top strip of the NMOS rows
hwire m1 $ntop $trunkx(vss) 0.0 0.23
via1 $trunkx(vss) $ntop
via2 $trunkx(vss) $ntop
lappend trunky(vss) $ntop

foreach key [array names span] {
    lassign [split $key ,] name y net
    set xs $span($key)
    if {[info exists trunkx($net)]} {
        lappend xs $trunkx($net)
        via2 $trunkx($net) $y
        lappend trunky($net) $y
    }
    set xs [lsort -real $xs]
    hwire m2 $y [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] 0.3
}

foreach net [array names trunky] {
    set ys [lsort -real $trunky($net)]
    vwire m3 $trunkx($net) [expr {[lindex $ys 0] - 1.0}] [expr {[lindex $ys end] + 0.1}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

foreach net {vbp vbpc vbn vbnc en enb iref10} {
    set ys [lsort -real $trunky($net)]
    pin $net metal3 $trunkx($net) [expr {[lindex $ys 0] - 0.8}]
}
pin vddh metal1 0.3 $pbottom
pin vss  metal1 0.3 $bottom

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_bias.gds
quit -noprompt
