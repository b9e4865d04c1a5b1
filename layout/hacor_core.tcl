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
#   MCA1 MCA2           0.0  range-5 clamp pair, one row of four fingers
#                            A B B A in MCA12, a dummy at each end (MDC1,
#                            MDC2), in the clamp's substrate ring
#   MCM1 MCM2           4.0  side by side, same orientation, gates joined
#   MCO MXR            27.5  MXR the quarter-width replica, beside MCO
#   MXC MXD             5.6  side by side, MXD the half-width replica
#   MCB MCT            34.9  the four vbn sinks side by side in one row at
#   MXS MXS2           10.0  L = 8, gates joined, sources on one bar (z);
#                            MCT to MXS 22.4
#
# Off the matched rows: the clamp MX and its diode stack MB1 .. MB3 in the
# cascode ring, MQB beside the tail, and in the range-5 clamp the blocking
# diode MCI, the switches MCE1 and MCE2 at the left end of the sinks' row,
# the cascode MCC beside MCO, and the pull-ups MCU1 and MCU2 beside MXC.
#
# RX is drawn as three legs of 56 um in series, which LVS merges into the
# schematic's 168 um.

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
    MCI      n    2.0    1.0    1    90.79   67.60
    MCE2     n    4.0    0.5    1    93.52   66.60
    MCE1     n    4.0    0.5    1    96.00   66.60
    MCB      n    8.0    8.0    4   114.665  64.60
    MCT      n    8.0    8.0    4   149.515  64.60
    MXS      n    4.8    8.0    1   171.93   66.20
    MXS2     n    1.6    8.0    1   181.91   67.80
    MDC1     n    6.0    4.0    1   189.89   65.60
    MCA12    n    6.0    4.0    4   202.305  65.60
    MDC2     n    6.0    4.0    1   214.72   65.60
    MCC      p    1.0    0.5   32   100.485  77.50
    MCO      p    1.0    1.0   32   135.455  77.50
    MXR      p    1.0    1.0    8   162.945  77.50
    MXD      p    1.0    1.0    2   171.085  77.50
    MXC      p    1.0    1.0    4   176.645  77.50
    MCU1     p    1.0    0.5    1   181.31   77.50
    MCU2     p    1.0    0.5    1   183.79   77.50
    MCM2     p    4.0    2.0    1   191.73   77.00
    MCM1     p    4.0    2.0    1   195.71   77.00
}

# MIMs, w by l um, centred at x, y: Cc, and the clamp's CX and CXP
set cap {CC 55.0 55.0 110.0 30.0}
set clampcaps {
    CX  60.0 60.0 172.00 27.50
    CXP 14.0 14.0 212.93 86.00
}

# RX: nx legs of w by l um side by side, centred at x, y
set clampres {RX 0.69 56.0 3 221.585 34.0}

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

# one generator cell with its origin at (x, y)
proc subcell {name x y device args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# The kit's generator limits a MIM to 30 um on a side by default. Neither
# sign-off deck has such a limit, so the limit is raised to draw Cc and CX
# whole.
proc mimcap {name w l x y} {
    subcell $name $x $y sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax $w lmax $l
}

lassign $cap name w l x y
mimcap $name $w $l $x $y
set capleft [expr {$x - $w / 2.0 - 0.93}]

foreach {name w l x y} $clampcaps {
    mimcap $name $w $l $x $y
}

lassign $clampres name w l nx rxx rxy
subcell $name $rxx $rxy sky130::sky130_fd_pr__res_high_po_0p69 w $w l $l nx $nx guard 0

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
rect nwell 76.7 72.9 205.0 86.0
htap n 73.7 75.3 204.0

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
htap p 48.5 76.5  88.8
htap p 59.3 88.8 218.3
htap p 70.9 88.8 218.3
vtap p 88.8 48.5  70.9
vtap p 218.3 59.3 70.9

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

# range-5 clamp: en and o1 in from the left, then the buses over the
# clamp's PMOS row
set bus(en)   61.0
set bus(o1x)  62.5
set bus(x)    80.5
set bus(g5)   82.0
set bus(en2)  82.9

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
# Range-5 clamp: bars and tracks
# ---------------------------------------------------------------------------

# heights of the NMOS row's bars (z, cm, s and ct), then the PMOS row's
# (s and z, then sc, r1 and x)
set zbar   60.05
set cmbar  64.0
set nbar   66.5
set pdown  75.6
set pbar   77.5

# ---------------------------------------------------------------------------
# Range-5 clamp: the four vbn sinks, MCE1 and MCE2
# ---------------------------------------------------------------------------

# z: the sinks' sources and the drain of MCE1
foreach name {MCB MCT MXS MXS2} { coldown $name odd [expr {$zbar - 0.15}] }
coldown MCE1 {1} [expr {$zbar - 0.15}]
hwire m1 $zbar [col MCE1 1] [col MXS2 1] 0.3

# vbn: one gate bar over the sinks, from the fold sinks' bar over MDN2
gatebar MCB "" [expr {[col MXS2 1] - 0.145}]
set vbnx [expr {([col MCB 4] + [col MCT 0]) / 2.0}]
via1 64.0 [gatey MN12]
hwire m2 [gatey MN12] 64.0 75.0 0.26
vwire m2 75.0 [gatey MN12] 58.2 0.26
hwire m2 58.2 75.0 $vbnx 0.26
vwire m2 $vbnx 58.2 [gatey MCB] 0.26
via1 $vbnx [gatey MCB]

# drains: s on MCB, ct on MCT and on to the pair's sources
colbar MCB even $nbar
colbar MCT even $nbar
foreach x [cols MCA12 odd] { via1 $x $nbar }
hwire m2 $nbar [col MCT 4] [col MCA12 3] 0.36

# r1 and r2 straight up from MXS and MXS2
set r1y 67.5
up3 [col MXS 0] $r1y
vwire m3 [col MXS 0] $r1y $pbar
via2 [col MXS 0] $pbar
set r2y [param MXS2 y]
up3 [col MXS2 0] $r2y

# MCE2 to the ring, z2 between the two, gates g5 (MCE1) and en (MCE2)
coldown MCE2 {0} 59.3
rect m1 [col MCE2 1] [expr {[param MCE2 y] - 0.2}] [col MCE1 0] [expr {[param MCE2 y] + 0.2}]
gatebar MCE1
gatebar MCE2
set stack [gatetab MCE1 [param MCE1 x]]
stub [param MCE1 x] $stack $bus(g5)
gatetab MCE2 [param MCE2 x]

# en from the gate bar of MK3 and MK1, and on over the PMOS row
set stack [gatetab MK1 66.0]
stub 66.0 $stack $bus(en)
hwire m4 $bus(en) 66.0 [param MCE2 x] 0.5
via3 [param MCE2 x] $bus(en)
vwire m3 [param MCE2 x] $bus(en) $bus(en2)
via3 [param MCE2 x] $bus(en2)
hwire m4 $bus(en2) [param MCE2 x] [param MCU2 x] 0.5
hwire m4 $bus(g5) [param MCE1 x] [param MCU1 x] 0.5

# ---------------------------------------------------------------------------
# Range-5 clamp: MCI from s into o1
# ---------------------------------------------------------------------------

# a diode on s, which reaches its drain along MCB's bar
gatebar MCI [expr {[col MCI 0] - 0.115}]
rect m1 [expr {[col MCI 0] - 0.115}] [top MCI] [expr {[col MCI 0] + 0.115}] [gatey MCI]
rect m1 [expr {[col MCI 0] - 0.115}] [expr {$nbar - 0.2}] [expr {[col MCI 0] + 0.115}] [bottom MCI]
via1 [col MCI 0] $nbar
hwire m2 $nbar [col MCI 0] [col MCB 0] 0.36

# o1 from the end of its bus, up the side of the wells
up3 [col MCI 1] [param MCI y]
stub [col MCI 1] [param MCI y] $bus(o1x)
hwire m4 $bus(o1) [param MDR x] 73.5 0.5
via3 73.5 $bus(o1)
vwire m3 73.5 $bus(o1) $bus(o1x)
via3 73.5 $bus(o1x)
hwire m4 $bus(o1x) 73.5 [col MCI 1] 0.5

# ---------------------------------------------------------------------------
# Range-5 clamp: pair MCA1 MCA2 in MCA12, between dummies
# ---------------------------------------------------------------------------

# drains: cm on the outer columns, x on the middle one
colbar MCA12 {0 4} $cmbar
up3 [col MCA12 2] 67.5
vwire m3 [col MCA12 2] 67.5 $bus(x)
via3 [col MCA12 2] $bus(x)

# fb3 on the inner fingers' bar, with a short metal3 tab for the port
gatebar MCA12 [expr {[col MCA12 1] + 0.145}] [expr {[col MCA12 3] - 0.145}]
set fb3x [expr {[col MCA12 1] + 2.0}]
set fb3y [expr {[gatey MCA12] + 1.2}]
rect m1 [expr {$fb3x - 0.18}] [expr {[gatey MCA12] - 0.115}] [expr {$fb3x + 0.18}] [expr {$fb3y + 0.2}]
up3 $fb3x $fb3y
hwire m3 $fb3y [expr {$fb3x - 1.0}] $fb3x

# vbg on the outer fingers, joined in metal2 over the fb3 bar
set vbgleft  [expr {([col MCA12 0] + [col MCA12 1]) / 2.0}]
set vbgright [expr {([col MCA12 3] + [col MCA12 4]) / 2.0}]
via1 $vbgleft [gatey MCA12]
via1 $vbgright [gatey MCA12]
hwire m2 [gatey MCA12] $vbgleft $vbgright 0.36

# dummies on vss
dummy MDC1 59.3 70.9
dummy MDC2 59.3 70.9

# ---------------------------------------------------------------------------
# Range-5 clamp: MCC and MCO, with MXR beside MCO
# ---------------------------------------------------------------------------

# s: MCC's drains on a bar below the row, down to MCB's bar
coldown MCC even [expr {$pdown - 0.15}]
hwire m1 $pdown [col MCC 0] [col MCC 32] 0.3
set sx 110.0
up3 $sx $pdown
vwire m3 $sx $nbar $pdown
via2 $sx $nbar

# sc: MCC's sources and MCO's drains
foreach x [cols MCC odd] { via1 $x $pbar }
foreach x [cols MCO even] { via1 $x $pbar }
hwire m2 $pbar [col MCC 1] [col MCO 32] 0.36

# vbpc to MCC, on from the end of its bus
gatebar MCC
set stack [gatetab MCC 105.0]
hwire m4 $bus(vbpc) 41.5 105.0 0.5
vwire m3 105.0 $bus(vbpc) $stack
via3 105.0 $bus(vbpc)

# MCO: sources to the well strip, gate on x
coldown MCO odd 73.7
gatebar MCO
set stack [gatetab MCO 155.5]
stub 155.5 $stack $bus(x)

# MXR: a diode on r1, which runs on to the source of MXD
coldown MXR odd 73.7
gatebar MXR [expr {[col MXR 0] - 0.115}]
rect m1 [expr {[col MXR 0] - 0.115}] [top MXR] [expr {[col MXR 0] + 0.115}] [gatey MXR]
foreach x [cols MXR even] { via1 $x $pbar }
via1 [col MXD 1] $pbar
hwire m2 $pbar [col MXR 0] [col MXD 1] 0.36

# ---------------------------------------------------------------------------
# Range-5 clamp: MXD and MXC, pull-ups MCU1 and MCU2, mirror MCM1 MCM2
# ---------------------------------------------------------------------------

# r2: MXD a diode, its gate bar carried on over MXC, up from MXS2
gatebar MXD [expr {[col MXD 0] - 0.115}] [expr {[col MXC 4] - 0.145}]
foreach x [cols MXD even] {
    rect m1 [expr {$x - 0.115}] [top MXD] [expr {$x + 0.115}] [gatey MXD]
}
set stack [gatetab MXC [col MXS2 0]]
vwire m3 [col MXS2 0] $r2y $stack

# MXC: drains on z, below the row and down to the sinks' bar
coldown MXC even [expr {$pdown - 0.15}]
hwire m1 $pdown [col MXC 0] [col MXC 4] 0.3
set zx 174.79
up3 $zx $pdown
vwire m3 $zx $zbar $pdown
up3 $zx $zbar

# x: MXC's sources and the drains of MCU1, MCU2 and MCM2, up to the track
foreach x [cols MXC odd] { via1 $x $pbar }
foreach name {MCU1 MCU2 MCM2} { via1 [col $name 0] $pbar }
hwire m2 $pbar [col MXC 1] [col MCM2 0] 0.36
via2 [param MXC x] $pbar
stub [param MXC x] $pbar $bus(x)

# MCU1 on g5, MCU2 on en
foreach {name net} {MCU1 g5 MCU2 en2} {
    coldown $name odd 73.7
    gatebar $name
    set stack [gatetab $name [param $name x]]
    stub [param $name x] $stack $bus($net)
}

# MCM1 a diode on cm, which comes up from the pair's drains
coldown MCM2 {1} 73.7
coldown MCM1 {1} 73.7
gatebar MCM2 "" [expr {[col MCM1 1] - 0.145}]
rect m1 [expr {[col MCM1 0] - 0.115}] [top MCM1] [expr {[col MCM1 0] + 0.115}] [gatey MCM1]
up3 [col MCM1 0] [param MCM1 y]
vwire m3 [col MCM1 0] $cmbar [param MCM1 y]
via2 [col MCM1 0] $cmbar

# ---------------------------------------------------------------------------
# Range-5 clamp: RX, CX and CXP
# ---------------------------------------------------------------------------

# RX: the left and middle legs joined at the bottom, the middle and right
# at the top; xr from the left leg's top down to CX's top plate, x from the
# right leg's bottom up to CXP's
set legleft   [expr {$rxx - 1.17}]
set legmiddle $rxx
set legright  [expr {$rxx + 1.17}]
set padlow    [expr {$rxy - 29.0}]
set padhigh   [expr {$rxy + 29.0}]
rect m1 [expr {$legleft - 0.295}] [expr {$padlow - 1.05}] \
    [expr {$legmiddle + 0.295}] [expr {$padlow + 1.05}]
rect m1 [expr {$legmiddle - 0.295}] [expr {$padhigh - 1.05}] \
    [expr {$legright + 0.295}] [expr {$padhigh + 1.05}]
up3 $legleft $padhigh
up3 $legright $padlow

set xry 58.5
vwire m3 $legleft $xry $padhigh
via3 $legleft $xry
hwire m4 $xry $legleft 200.0 0.6
vwire m4 200.0 $xry 57.0 0.6

# x enters CXP's top plate from below, clear of its bottom plate's strip
set xlow 78.1
vwire m3 $legright $padlow $xlow
via3 $legright $xlow
hwire m4 $xlow $legright 217.0 0.5
vwire m4 217.0 $xlow 79.6 0.5
hwire m4 $bus(x) 155.5 206.0 0.5

# CX and CXP: bottom plates (metal3) on vddh from the clamp's well strip
# CX's stack lands on one of MCO's source columns, because a via between
# two columns comes closer to them than the metal1 spacing.
set vddx [col MCO 27]
vwire m3 $vddx 57.0 73.7
up3 $vddx 73.7
up3 203.4 73.7
hwire m3 73.7 203.4 205.6 0.4
vwire m3 205.6 73.7 79.4 0.4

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
pin g5    metal4 120.0 $bus(g5)
pin fb3   metal3 $fb3x $fb3y
pin vbg   metal2 [expr {[col MCA12 3] + 2.0}] [gatey MCA12]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_core.gds
quit -noprompt
