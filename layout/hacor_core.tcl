# ---------------------------------------------------------------------------
# hacor_core.tcl   Magic layout script of the Hacor core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes are the schematic's, with w the width of one finger (W / nf). x and
# y place the centre of the diffusion, in um. The wiring follows the table,
# so a new length of MC1 and MC2 needs only their row here, and their x
# moved apart above L = 2 um.
#
# MN12 and MP12 are each one row of eight fingers, A B B A A B B A, with A
# the fingers of MN1 or MP1 and B those of MN2 or MP2. LVS merges the
# fingers of each device and drops the dummies, whose every terminal is on
# a rail.
#
# Matching, with the distance between each group's centroids in um:
#   MN1 MN2             0.0  interleaved in MN12, a dummy at each end (MDN1,
#                            MDN2), in one substrate ring, gates joined
#   MC1 MC2             6.0  side by side, gates joined
#   MDA M1A .. MDB      0.0  one row A B B A, a dummy at each end, in a well
#                            ring
#   MPC1 MPC2           4.5  side by side, gates joined
#   MP1 MP2             0.0  interleaved in MP12, a dummy at each end (MDP1,
#                            MDP2), gates joined
#   MT1 MT2             8.0  side by side, t1 on one bar
#   MSRC MQ            68.0  MQ one more finger at the end of MSRC's row
#   MQC MQF            56.1  MQF and MQS the replica that sets MQC's gate,
#                            beside out and the clamp
#   MCL MCR             9.2  the range-5 clamp and its replica in one row,
#                            gates joined
#
# Off the matched rows: the clamp MX and its diode stack MB1 .. MB3 in the
# cascode ring, MQB beside the tail, and the clamp's reference stack
# MCD1 .. MCD3 in the ring below MCL, between the replica's sink and MCB,
# MCI.

#     name  kind     w      l   nf        x       y
set devices {
    MN12     n   20.0    8.0    8    35.95   16.00
    MDN1     n   20.0    8.0    1    -2.05   16.00
    MDN2     n   20.0    8.0    1    73.95   16.00
    MC1      n   15.0    1.0    2     8.00   39.20
    MC2      n   15.0    1.0    2    14.00   39.20
    MK2      n   10.0    0.5    1    26.00   36.70
    MDR      n   10.0    1.0    5    70.00   36.70
    MX       n    4.0    4.0    1    36.00   38.00
    MQS      n    2.5    4.0    1    30.00   38.00
    MB3      n    8.0    4.0    1    47.00   38.00
    MB2      n    8.0    4.0    1    53.00   38.00
    MB1      n    8.0    4.0    1    59.00   38.00
    MDA      p   10.0    2.0    1     5.00   58.70
    M1A      p   10.0    2.0    2     9.73   58.70
    M2A      p   10.0    2.0    2    15.60   58.70
    M2B      p   10.0    2.0    2    21.47   58.70
    M1B      p   10.0    2.0    2    27.34   58.70
    MDB      p   10.0    2.0    1    32.07   58.70
    MPC1     p    9.0    1.0    2    39.50   58.20
    MPC2     p    9.0    1.0    2    44.00   58.20
    MK3      p    1.0    0.5    1    48.50   53.70
    MK1      p    0.5   20.0    1    62.00   53.95
    MT1      p    6.0    1.0    4     8.00   69.50
    MT2      p    6.0    1.0    4    16.00   69.50
    MP12     p   18.0    4.0    8    51.45   75.50
    MDP1     p   18.0    4.0    1    31.45   75.50
    MDP2     p   18.0    4.0    1    71.45   75.50
    MQB      p    1.2    1.0    4    24.00   68.00
    MSRC     p    1.2    1.0  100    68.00   88.30
    MQ       p    1.2    1.0    1   136.00   88.30
    MQC      p    1.2    1.0    1   139.50   88.30
    MQF      p    1.2    1.0    1    84.00   80.00
    MCU2     p    1.0    0.5    1    90.80   79.00
    MCU1     p    1.0    0.5    1    93.30   79.00
    MCL      p    4.0    1.0   10   104.00   79.00
    MCR      p    4.0    1.0    1   113.20   79.00
    MCS      p    4.0    0.5    1   117.00   79.00
    MCF      p    7.2    4.0    4   130.00   78.80
    MCRW     n    1.0    0.5    1    92.00   63.80
    MCRS     n    1.6    8.0    1    99.00   63.80
    MCD1     n    3.0    3.0    1   108.00   63.80
    MCD2     n    3.0    3.0    1   113.00   63.80
    MCD3     n    3.0    3.0    1   118.00   63.80
    MCB      n    4.0    2.0    2   124.50   63.80
    MCI      n    1.0    2.0    1   129.30   63.80
}

# MIMs, w by l um, centred at x, y: Cc, and the clamp's CVG and CSS
set cap {CC 55.0 55.0 110.0 30.0}
set clampcaps {
    CVG 12.0 40.0 152.45 52.00
    CSS 10.0 10.0 138.40 64.40
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] primitives.tcl]

# from first metal up to metal3, or from metal2 with from = 2
proc up3 {x y {from 1}} {
    if {$from == 1} { via1 $x $y }
    via2 $x $y
}

# metal3 stub from a terminal at (x, y) to a metal4 bus at height bus
proc stub {x y bus} {
    vwire m3 $x $y $bus
    via3 $x $bus
}


# ---------------------------------------------------------------------------
# Device placement and geometry
# ---------------------------------------------------------------------------
# The generators centre the gate at the cell origin in x. In y the
# diffusion centre sits 0.18 um (pfet) or 0.155 um (nfet) below it when
# only the top gate contact is drawn.

proc place {name kind w l nf x y} {
    global dev
    if {$kind == "p"} {
        set device sky130::sky130_fd_pr__pfet_g5v0d10v5
        set below 0.18
        set contact 0.32
    } else {
        set device sky130::sky130_fd_pr__nfet_g5v0d10v5
        set below 0.155
        set contact 0.275
    }
    box values 0 0 0 0
    magic::gencell $device $name w $w l $l nf $nf guard 0 botc 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [grid $x]um [grid [expr {$y + $below}]]um
    identify $name
    select clear
    set dev($name) [dict create w $w l $l nf $nf x $x y $y contact $contact]
}

proc bottom {name} { expr {[param $name y] - [param $name w] / 2.0} }
proc top {name}    { expr {[param $name y] + [param $name w] / 2.0} }
proc gatey {name}  { expr {[top $name] + [param $name contact]} }

# columns of one parity, even (drains) or odd (sources), or a list of columns
proc cols {name parity} {
    set list {}
    if {$parity != "even" && $parity != "odd"} {
        foreach k $parity { lappend list [col $name $k] }
        return $list
    }
    set start [expr {$parity == "even" ? 0 : 1}]
    for {set k $start} {$k <= [param $name nf]} {incr k 2} {
        lappend list [col $name $k]
    }
    return $list
}

# first metal across the top gate contacts, from poly edge to poly edge
proc gatebar {name {x1 ""} {x2 ""}} {
    set half [expr {[param $name l] / 2.0}]
    if {$x1 == ""} { set x1 [expr {[col $name 0] + 0.145}] }
    if {$x2 == ""} { set x2 [expr {[col $name [param $name nf]] - 0.145}] }
    set y [gatey $name]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# tab above the gate bar with a stack to metal3; returns the stack height
proc gatetab {name x} {
    set y [gatey $name]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.115}] [expr {$x + 0.18}] [expr {$y + 0.75}]
    set stack [expr {$y + 0.5}]
    up3 $x $stack
    return $stack
}

# extend columns of one parity down to height y in first metal
proc coldown {name parity y} {
    foreach x [cols $name $parity] {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [bottom $name]
    }
}

# columns of one parity joined by a metal2 bar at height y
proc colbar {name parity y} {
    set list [cols $name $parity]
    foreach x $list { via1 $x $y }
    rect m2 [expr {[lindex $list 0] - 0.13}] [expr {$y - 0.18}] \
        [expr {[lindex $list end] + 0.13}] [expr {$y + 0.18}]
}

# dummy: sources and drains down to the strip at low, gate up to high
proc dummy {name low high} {
    coldown $name even $low
    coldown $name odd $low
    gatebar $name
    vwire m1 [param $name x] [gatey $name] $high 0.23
}

# diodes in series: the first on a metal4 bus at height bus, the last to
# the ring at height ring
proc diodes {names ring bus} {
    foreach name $names {
        gatebar $name [expr {[col $name 0] - 0.115}]
        rect m1 [expr {[col $name 0] - 0.115}] [top $name] [expr {[col $name 0] + 0.115}] [gatey $name]
    }
    foreach upper [lrange $names 0 end-1] lower [lrange $names 1 end] {
        rect m1 [col $upper 1] [expr {[param $upper y] - 0.2}] [col $lower 0] [expr {[param $upper y] + 0.2}]
    }
    coldown [lindex $names end] odd $ring
    set first [lindex $names 0]
    up3 [col $first 0] [param $first y]
    stub [col $first 0] [param $first y] $bus
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

drc off
snap internal
cellname create hacor_core
load hacor_core

foreach {name kind w l nf x y} $devices {
    place $name $kind $w $l $nf $x $y
}

# The kit's generator limits a MIM to 30 um on a side by default. Neither
# sign-off deck has such a limit, so the limit is raised to draw Cc and
# CVG whole.
proc mimcap {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

lassign $cap name w l x y
mimcap $name $w $l $x $y
set capleft [expr {$x - $w / 2.0 - 0.93}]

foreach {name w l x y} $clampcaps {
    mimcap $name $w $l $x $y
    set mim($name) [dict create w $w l $l x $x y $y]
}

# out runs down between the wells and Cc
set outx 79.0

# ---------------------------------------------------------------------------
# Wells and taps
# ---------------------------------------------------------------------------

# one well for every pfet, all bodies on vddh
rect nwell 0.6 50.8 76.7 93.0
rect nwell 0.6 85.6 143.0 93.0
rect nwell 76.7 74.0 88.0 86.0

# well taps: a grid of strips that also rings the input pair
htap n 52.0  2.0  75.3
htap n 65.8  2.0  75.3
htap n 87.0  2.0 137.3
htap n 91.6  2.0 141.5
vtap n  2.0 52.0  91.6
vtap n 35.0 52.0  65.8
vtap n 75.3 52.0  87.0
vtap n 141.5 87.0 91.6

# the clamp's PMOS row joins the well, with its own strip below the row
rect nwell 76.7 70.4 143.0 86.0
htap n 71.6 75.3 142.3

# substrate taps: a ring round the fold sinks and one round the cascodes,
# which share the strip between them
htap p  5.3 -8.1  80.0
htap p 28.6 -8.1  80.0
htap p 48.5  1.5  76.5
vtap p -8.1  5.3  28.6
vtap p 80.0  5.3  28.6
vtap p  1.5 28.6  48.5
vtap p 76.5 28.6  48.5

# a ring round the clamp's NMOS, tied to the cascode ring along y = 48.5
htap p 48.5 76.5  89.0
htap p 59.3 89.0 142.3
htap p 68.3 89.0 142.3
vtap p 89.0 48.5  68.3
vtap p 142.3 59.3 68.3

# ---------------------------------------------------------------------------
# Metal4 buses
# ---------------------------------------------------------------------------

set bus(qg)   43.6
set bus(vls)  44.6
set bus(d3)   45.6
set bus(d2)   46.6
set bus(o1)   47.6
set bus(f1)   49.2
set bus(f2)   50.4
set bus(p2)   65.0
set bus(inp)  67.3
set bus(vbpc) 76.0
set bus(qgtop) 84.0

# range-5 clamp, right of the wells and above Cc
set bus(en)   61.0
set bus(o1x)  62.5
set bus(s)    70.3
set bus(vg)   71.5
set bus(vr)   73.5

hwire m4 $bus(f1)   [col MC1 1] [expr {$capleft - 1.0}] 0.5
hwire m4 $bus(f2)   [col MC2 1] 42.0 0.5
hwire m4 $bus(o1)   [col MC1 2] [param MDR x] 0.5
hwire m4 $bus(vls)  35.0 [col MB3 0] 0.5
hwire m4 $bus(d3)   [col MC2 2] [col MX 1] 0.5
hwire m4 $bus(d2)   [col MX 0] [col MK3 0] 0.5
hwire m4 $bus(inp)  [param M1A x] [param M1B x] 0.5
hwire m4 $bus(vbpc) [param MT2 x] 41.5 0.5
hwire m4 $bus(qg)   [col MQS 0] 77.6 0.5
hwire m4 $bus(qgtop) 77.6 [param MQC x] 0.5

# ---------------------------------------------------------------------------
# Fold sinks: MN1 and MN2 interleaved in MN12, gates joined
# ---------------------------------------------------------------------------

coldown MN12 odd 5.3

# MN1: f1 on drain columns 0, 4 and 8
set high [expr {[param MN12 y] + 3.0}]
colbar MN12 {0 4 8} $high
up3 30.0 $high 2
stub 30.0 $high $bus(f1)

# MN2: f2 on drain columns 2 and 6
set low [expr {[param MN12 y] - 3.0}]
colbar MN12 {2 6} $low
up3 42.0 $low 2
stub 42.0 $low $bus(f2)

# vbn
gatebar MN12

# dummies on vss
dummy MDN1 5.3 28.6
dummy MDN2 5.3 28.6

# ---------------------------------------------------------------------------
# Cascodes: MC1 and MC2 side by side, gates joined
# ---------------------------------------------------------------------------

# drains above, source below: MC1 on o1 and f1, MC2 on d3 and f2
foreach {name drain source} {MC1 o1 f1 MC2 d3 f2} {
    set high [expr {[param $name y] + 3.0}]
    set low  [expr {[param $name y] - 3.0}]
    colbar $name even $high
    up3 [col $name 2] $high 2
    stub [col $name 2] $high $bus($drain)
    colbar $name odd $low
    up3 [col $name 1] $low 2
    stub [col $name 1] $low $bus($source)
}

# vbnc
gatebar MC1 "" [expr {[col MC2 2] - 0.145}]

# ---------------------------------------------------------------------------
# Power-down clamp MK2 on f1
# ---------------------------------------------------------------------------

coldown MK2 odd 28.6
colbar MK2 even [param MK2 y]
up3 [col MK2 0] [param MK2 y] 2
stub [col MK2 0] [param MK2 y] $bus(f1)
gatebar MK2

# ---------------------------------------------------------------------------
# Driver MDR: drains on out, gate on o1
# ---------------------------------------------------------------------------

coldown MDR odd 28.6
colbar MDR even [param MDR y]
up3 [col MDR 4] [param MDR y] 2
hwire m3 [param MDR y] [col MDR 4] $outx 1.0
gatebar MDR
set stack [gatetab MDR [param MDR x]]
stub [param MDR x] $stack $bus(o1)

# ---------------------------------------------------------------------------
# Cc: top plate (metal4) on f1, bottom plate (metal3) on out
# ---------------------------------------------------------------------------

# The bottom plate's own capacitance to the substrate then loads out,
# which already carries 10 pF, and not the fold node.
hwire m4 $bus(f1) [expr {$capleft - 1.0}] [expr {$capleft + 2.0}] 0.5
hwire m3 [param MDR y] $outx [expr {$capleft + 1.0}] 1.0

# ---------------------------------------------------------------------------
# Input pair: MDA M1A M2A M2B M1B MDB, common centroid in one ring
# ---------------------------------------------------------------------------

# tail: the four sources on one bar below the row
foreach name {M1A M2A M2B M1B} { coldown $name odd [expr {[bottom M1A] - 0.45}] }
set tail [expr {[bottom M1A] - 0.45}]
rect m1 [expr {[col M1A 1] - 0.115}] [expr {$tail - 0.2}] \
    [expr {[col M1B 1] + 0.115}] [expr {$tail + 0.2}]
up3 [param MT2 x] $tail

# f1: outer halves, one bar low in the diffusion
set f1 [expr {[param M1A y] - 2.7}]
foreach name {M1A M1B} { foreach x [cols $name even] { via1 $x $f1 } }
hwire m2 $f1 [col M1A 0] [col M1B 2] 0.36
up3 28.5 $f1 2
stub 28.5 $f1 $bus(f1)

# f2: inner halves, one bar high in the diffusion
set f2 [expr {[param M2A y] + 2.3}]
foreach name {M2A M2B} { foreach x [cols $name even] { via1 $x $f2 } }
hwire m2 $f2 [col M2A 0] [col M2B 2] 0.36
up3 22.0 $f2 2
stub 22.0 $f2 $bus(f2)

# inp and inm
gatebar M1A
gatebar M1B
gatebar M2A "" [expr {[col M2B 2] - 0.145}]
foreach name {M1A M1B} {
    set stack [gatetab $name [param $name x]]
    stub [param $name x] $stack $bus(inp)
}
rect m1 [expr {[col M2A 2] + 0.5}] [gatey M2A] [expr {[col M2A 2] + 0.86}] \
    [expr {[gatey M2A] + 0.75}]

# dummies: every terminal on vddh
gatebar MDA [expr {[col MDA 0] - 0.9}]
rect m1 [expr {[col MDA 0] - 0.9}] 52.0 [expr {[col MDA 0] + 0.115}] [gatey MDA]
coldown MDA odd 52.0
gatebar MDB "" [expr {[col MDB 1] + 0.9}]
rect m1 [expr {[col MDB 1] - 0.115}] 52.0 [expr {[col MDB 1] + 0.9}] [gatey MDB]
coldown MDB even 52.0

# ---------------------------------------------------------------------------
# Tail source MT1 and its cascode MT2, side by side
# ---------------------------------------------------------------------------

# MT1: sources to the well tap, drains on t1
coldown MT1 odd 65.8
set t1 [expr {[param MT1 y] + 1.5}]
foreach x [cols MT1 even] { via1 $x $t1 }
gatebar MT1
set stack [gatetab MT1 [param MT1 x]]
vwire m3 [param MT1 x] $stack [expr {[gatey MSRC] + 0.5}]

# MT2: sources on t1, drains on tail
foreach x [cols MT2 odd] { via1 $x $t1 }
hwire m2 $t1 [col MT1 0] [col MT2 3] 0.36
colbar MT2 even [expr {[param MT2 y] - 1.5}]
via2 [param MT2 x] [expr {[param MT2 y] - 1.5}]
vwire m3 [param MT2 x] $tail [expr {[param MT2 y] - 1.5}]
gatebar MT2
set stack [gatetab MT2 [param MT2 x]]
stub [param MT2 x] $stack $bus(vbpc)

# ---------------------------------------------------------------------------
# Mirror cascodes MPC1 and MPC2, side by side, gates joined
# ---------------------------------------------------------------------------

set low  [expr {[param MPC1 y] - 2.5}]
set high [expr {[param MPC1 y] + 2.5}]

# MPC1: drains o1, source p1 up to the drains of MP1
colbar MPC1 even $low
up3 [col MPC1 0] $low 2
stub [col MPC1 0] $low $bus(o1)
via1 [col MPC1 1] $high
up3 [col MPC1 1] $high 2
vwire m3 [col MPC1 1] $high [expr {[param MP12 y] - 3.5}]
via2 [col MPC1 1] [expr {[param MP12 y] - 3.5}]

# MPC2: drains d2 up to the mirror gates, source p2 to the drains of MP2
colbar MPC2 even $low
up3 [col MPC2 2] $low 2
stub [col MPC2 2] $low $bus(d2)
via1 [col MPC2 1] $high
up3 [col MPC2 1] $high 2
stub [col MPC2 1] $high $bus(p2)
hwire m4 $bus(p2) [col MPC2 1] 57.5 0.5
stub 57.5 [expr {[param MP12 y] + 3.5}] $bus(p2)
via2 57.5 [expr {[param MP12 y] + 3.5}]

# vbpc
gatebar MPC1 "" [expr {[col MPC2 2] - 0.145}]
set stack [gatetab MPC1 41.5]
stub 41.5 $stack $bus(vbpc)

# ---------------------------------------------------------------------------
# Mirror MP1 and MP2 interleaved in MP12, gates joined on d2
# ---------------------------------------------------------------------------

# p1 on drain columns 0, 4 and 8, p2 on 2 and 6
coldown MP12 odd 65.8
colbar MP12 {0 4 8} [expr {[param MP12 y] - 3.5}]
colbar MP12 {2 6} [expr {[param MP12 y] + 3.5}]
gatebar MP12
set stack [gatetab MP12 [col MPC2 2]]
vwire m3 [col MPC2 2] $low $stack

# dummies on vddh
dummy MDP1 65.8 87.0
dummy MDP2 65.8 87.0

# ---------------------------------------------------------------------------
# Clamp MX on MC2's drain, with its gate bias MQB and MB1 .. MB3
# ---------------------------------------------------------------------------

# MX: drain d2, source d3, gate vls
up3 [col MX 0] [param MX y]
stub [col MX 0] [param MX y] $bus(d2)
up3 [col MX 1] [param MX y]
stub [col MX 1] [param MX y] $bus(d3)
gatebar MX
set stack [gatetab MX 35.0]
stub 35.0 $stack $bus(vls)

# MB3, MB2, MB1: diodes in series from vls down to the ring
diodes {MB3 MB2 MB1} 28.6 $bus(vls)

# MQB: sources to the well tap, drains on vls, gate on MSRC's gate bar
coldown MQB odd 65.8
colbar MQB even [param MQB y]
hwire m2 [param MQB y] [col MQB 4] 35.0 0.36
via2 35.0 [param MQB y]
vwire m3 35.0 $bus(vls) [param MQB y]
gatebar MQB
set stack [gatetab MQB [param MQB x]]
vwire m3 [param MQB x] $stack [expr {[gatey MSRC] + 0.5}]

# ---------------------------------------------------------------------------
# Power-down clamps MK3 and MK1, gates joined on en
# ---------------------------------------------------------------------------

# MK3: d2
coldown MK3 odd 52.0
via1 [col MK3 0] [param MK3 y]
up3 [col MK3 0] [param MK3 y] 2
stub [col MK3 0] [param MK3 y] $bus(d2)

# MK1: o1
coldown MK1 odd 52.0
via1 [col MK1 0] [param MK1 y]
up3 [col MK1 0] [param MK1 y] 2
stub [col MK1 0] [param MK1 y] $bus(o1)

# en
gatebar MK3 "" [expr {[col MK1 1] - 0.145}]

# ---------------------------------------------------------------------------
# Output source MSRC with its copy MQ at the end of the row
# ---------------------------------------------------------------------------

# MQ is one more finger of MSRC's row, so both see the same gate and well
coldown MSRC odd 87.0
colbar MSRC even [param MSRC y]
up3 $outx [param MSRC y] 2
vwire m3 $outx [param MDR y] [param MSRC y] 1.0
gatebar MSRC "" [expr {[col MQ 1] - 0.145}]
set stack [gatetab MSRC [param MT1 x]]
gatetab MSRC [param MQB x]

# MQ and MQC: q1 on one bar, iq100 down from the drain of MQC
coldown MQ odd 87.0
via1 [col MQ 0] [param MQ y]
via1 [col MQC 1] [param MQC y]
hwire m2 [param MQ y] [col MQ 0] [col MQC 1] 0.36
coldown MQC even 86.2
gatebar MQC
set stack [gatetab MQC [param MQC x]]
stub [param MQC x] $stack $bus(qgtop)

# MQF: a diode from out, gate and drain on qg, which it takes up to MQC
gatebar MQF [expr {[col MQF 0] - 0.115}]
rect m1 [expr {[col MQF 0] - 0.115}] [top MQF] [expr {[col MQF 0] + 0.115}] [gatey MQF]
set stack [gatetab MQF [param MQF x]]
stub [param MQF x] $stack $bus(qgtop)
via1 [col MQF 1] [expr {[param MQF y] - 0.2}]
hwire m2 [expr {[param MQF y] - 0.2}] $outx [col MQF 1] 0.36
via2 $outx [expr {[param MQF y] - 0.2}]

# qg down the side of Cc to MQS
via3 77.6 $bus(qg)
vwire m3 77.6 $bus(qg) $bus(qgtop)
via3 77.6 $bus(qgtop)

# MQS: drain qg, source to the ring, gate on vbn
coldown MQS odd 28.6
up3 [col MQS 0] [param MQS y]
stub [col MQS 0] [param MQS y] $bus(qg)
gatebar MQS
via1 30.0 [gatey MN12]
vwire m2 30.0 [gatey MN12] [gatey MQS] 0.26
via1 30.0 [gatey MQS]

# ---------------------------------------------------------------------------
# Range-5 clamp: MCL into o1 through MCI, reference MCF, MCD1 .. MCD3, MCR
# ---------------------------------------------------------------------------

# MCL: sources on out from the left, drains on s
colbar MCL odd 77.8
hwire m2 77.8 $outx [col MCL 1] 0.36
via2 $outx 77.8
colbar MCL even 80.2
up3 [col MCL 10] 80.2 2
stub [col MCL 10] 80.2 $bus(s)
hwire m4 $bus(s) [col MCL 10] [dict get $mim(CSS) x] 0.5

# MCL and MCR gates on vg, with the drain of MCR
gatebar MCL "" [expr {[col MCR 1] - 0.145}]
rect m1 [expr {[col MCR 0] - 0.115}] [top MCR] [expr {[col MCR 0] + 0.115}] [gatey MCR]
set stack [gatetab MCL 111.5]
stub 111.5 $stack $bus(vg)

# vr: MCR source and MCS drain, down to the stack
via1 [col MCR 1] 77.8
via1 [col MCS 0] 77.8
hwire m2 77.8 [col MCR 1] [col MCS 0] 0.36
up3 [col MCS 0] 77.8 2
stub [col MCS 0] 77.8 $bus(vr)
hwire m4 $bus(vr) [col MCD1 0] [col MCS 0] 0.5

# MCS: source on the drains of MCF, gate g5b
colbar MCF even 80.0
via1 [col MCS 1] 80.0
hwire m2 80.0 [col MCS 1] [col MCF 0] 0.36
gatebar MCS

# MCF: sources to the strip, gate from MSRC's gate bar (vbp)
coldown MCF odd 71.6
gatebar MCF
set stack [gatetab MCF [param MCF x]]
set top [gatetab MSRC [param MCF x]]
vwire m3 [param MCF x] $stack $top

# MCU1 and MCU2: sources to the strip, drains on vg
foreach name {MCU1 MCU2} {
    coldown $name odd 71.6
    up3 [col $name 0] [param $name y]
    stub [col $name 0] [param $name y] $bus(vg)
}
hwire m4 $bus(vg) [col MCU2 0] [expr {[dict get $mim(CVG) x] - 5.5}] 0.5

# g5: MCU1 and MCRW
gatebar MCU1 "" 94.4
gatebar MCRW "" 94.4
set high [gatetab MCU1 94.2]
set low [gatetab MCRW 94.2]
vwire m3 94.2 $low $high

# en: MCU2, from the gate bar of MK3 and MK1
gatebar MCU2 88.4 ""
up3 88.6 [gatey MCU2]
vwire m3 88.6 $bus(en) [gatey MCU2]
via3 88.6 $bus(en)
set stack [gatetab MK1 66.0]
stub 66.0 $stack $bus(en)
hwire m4 $bus(en) 66.0 88.6 0.5

# MCRW and MCRS: the replica's sink, rs between them
up3 [col MCRW 0] [param MCRW y]
stub [col MCRW 0] [param MCRW y] $bus(vg)
rect m1 [col MCRW 1] [expr {[param MCRW y] - 0.2}] [col MCRS 0] [expr {[param MCRW y] + 0.2}]
coldown MCRS odd 59.3
gatebar MCRS

# MCD1, MCD2, MCD3: diodes in series from vr down to the ring
diodes {MCD1 MCD2 MCD3} 59.3 $bus(vr)

# MCB: drains on s, sources to the ring
coldown MCB odd 59.3
colbar MCB even 62.5
up3 [col MCB 2] 62.5 2
stub [col MCB 2] 62.5 $bus(s)
gatebar MCB 119.8 ""

# vbn to MCRS and MCB, from the end of the fold sinks' gate bar over MDN2
via1 64.0 [gatey MN12]
hwire m2 [gatey MN12] 64.0 75.0 0.26
vwire m2 75.0 [gatey MN12] 58.2 0.26
hwire m2 58.2 75.0 120.0 0.26
foreach {x name} {99.0 MCRS 120.0 MCB} {
    vwire m2 $x 58.2 [gatey $name] 0.26
    via1 $x [gatey $name]
}

# MCI: a diode from s into o1
gatebar MCI [expr {[col MCI 0] - 0.115}]
rect m1 [expr {[col MCI 0] - 0.115}] [top MCI] [expr {[col MCI 0] + 0.115}] [gatey MCI]
up3 [col MCI 0] [param MCI y]
stub [col MCI 0] [param MCI y] $bus(s)
up3 [col MCI 1] [param MCI y]
stub [col MCI 1] [param MCI y] $bus(o1x)

# o1 from the end of its bus, up the side of the wells
hwire m4 $bus(o1) [param MDR x] 73.5 0.5
via3 73.5 $bus(o1)
vwire m3 73.5 $bus(o1) $bus(o1x)
via3 73.5 $bus(o1x)
hwire m4 $bus(o1x) 73.5 [col MCI 1] 0.5

# CSS: top plate (metal4) on s, bottom plate (metal3) on the ring
set cssx [dict get $mim(CSS) x]
vwire m4 $cssx $bus(s) [expr {[dict get $mim(CSS) y] + 4.0}]
up3 132.1 59.3
hwire m3 59.3 132.1 133.6 0.5

# CVG: top plate (metal4) on vg, bottom plate (metal3) on the well strip
up3 142.0 71.6
hwire m3 71.6 142.0 [expr {[dict get $mim(CVG) x] - 5.5}] 0.5

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin inp   metal3 [param M1A x] [expr {$bus(inp) - 1.0}]
pin inm   metal1 [expr {[col M2A 2] + 0.68}] [expr {[gatey M2A] + 0.5}]
pin out   metal3 $outx 70.0
pin vbp   metal3 [param MT1 x] 80.0
pin vbpc  metal3 41.5 70.0
pin vbn   metal1 39.0 [gatey MN12]
pin vbnc  metal1 11.0 [gatey MC1]
pin en    metal1 60.0 [gatey MK1]
pin enb   metal1 [param MK2 x] [gatey MK2]
pin iq100 metal1 [col MQC 0] 86.5
pin vddh  metal1 3.3 53.0
pin vss   metal1 [col MN12 1] 5.8
pin g5    metal3 94.2 74.0
pin g5b   metal1 [param MCS x] [gatey MCS]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_core.gds
quit -noprompt
