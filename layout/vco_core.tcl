# ------------------------------------------------------------------------------
# vco_core.tcl  Layout of the cross-coupled VCO core
# ------------------------------------------------------------------------------

crashbackups stop
drc off
namespace path {::tcl::mathop ::tcl::mathfunc}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# box in um, snapped to the 5 nm grid
proc setbox {x1 y1 x2 y2} {
    set grid {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend grid [format %.3fum [/ [round [* $value 200]] 200.0]]
    }
    box values {*}$grid
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures measure the box in internal units, so the units
# are switched around them.
proc via {level x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

# via stack from metal lo to metal hi, centred on x y
proc stack {lo hi x y {w 0.3} {h 0.3}} {
    for {set level $lo} {$level < $hi} {incr level} {
        set vw [max $w [lindex {0 0.2 0.2 0.2 0.2 0.62 1.9} $level]]
        set vh [max $h [lindex {0 0.2 0.2 0.2 0.2 0.62 1.9} $level]]
        via $level [- $x [/ $vw 2]] [- $y [/ $vh 2]] [+ $x [/ $vw 2]] [+ $y [/ $vh 2]]
        if {$level > $lo && $level < 5} {
            set pw [/ [max $w 0.4] 2]
            set ph [/ [max $h 0.4] 2]
            rect m$level [- $x $pw] [- $y $ph] [+ $x $pw] [+ $y $ph]
        }
    }
}

# The metal2 of a resistor head is below the minimum area, so it gets a pad.
proc head {hi x y} {
    rect m2 [- $x 0.2] [- $y 0.25] [+ $x 0.2] [+ $y 0.25]
    stack 2 $hi $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Inner nets are labelled so that benches can probe them and extract.py can
# find the rfmode devices by their nets.
proc name {net layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $net c $layer
}

# substrate or well tie strip
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [+ $x1 0.1] [+ $y1 0.1] [- $x2 0.1] [- $y2 0.1]
    rect m1 $x1 $y1 $x2 $y2
}

# Each device is its own cell drawn by the kit. A device with its gate
# contact on one side has its diffusion 95 nm off the cell origin, and place
# puts the diffusion centre where it is asked.
proc device {name kind params} {
    global offset
    load vco_core_$name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    set topc [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]
    set botc [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
    set offset($name) [* 0.095 [- $botc $topc]]
}

# Magic writes rppd without EXTBlock, so the pSD area of the resistor is
# marked for it.
proc resistor {name length} {
    global offset
    device $name rppd [list w 0.5 l $length guard 0 bar 0]
    set half [+ [/ $length 2.0] 0.61]
    property MASKHINTS_EXTBLOCK "-0.43 -$half 0.43 $half"
    set offset($name) 0
}

proc place {name x y {turn ""}} {
    global offset
    set y [- $y $offset($name)]
    if {$turn eq ""} {
        getcell vco_core_$name child 0 0 parent $x $y
    } else {
        getcell vco_core_$name child 0 0 parent $x $y $turn
    }
}

# contact column to a metal3 bus
proc column {x y1 y2} {
    via 2 [- $x 0.1] $y1 [+ $x 0.1] $y2
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# The pair units carry metal2 only where a contact meets its bus, so the tank
# columns do not run beside tail and vcore on metal2 (16 fF less).
set pair  {l 0.13 nf 2 guard 0 conn_gates 1}
set dummy {guard 0 conn_gates 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}

device nmos_a      sg13_lv_nmos [dict merge $pair {w 8 topc 1 botc 0 viasrc +30 viadrn 40}]
device nmos_b      sg13_lv_nmos [dict merge $pair {w 8 topc 0 botc 1 viasrc -30 viadrn 40}]
device nmos_dummy  sg13_lv_nmos [dict merge $dummy {w 8 l 0.13 nf 2}]
device replica_p   sg13_lv_nmos {w 8 l 0.13 nf 1 guard 0 topc 0 botc 1}
device replica_n   sg13_lv_nmos {w 8 l 0.13 nf 1 guard 0 topc 1 botc 0}
device pmos_a      sg13_lv_pmos [dict merge $pair {w 6 topc 1 botc 0 viasrc +30 viadrn 50}]
device pmos_b      sg13_lv_pmos [dict merge $pair {w 6 topc 0 botc 1 viasrc -30 viadrn 50}]
device pmos_dummy  sg13_lv_pmos [dict merge $dummy {w 6 l 0.13 nf 2}]
device tail        sg13_lv_nmos {w 10 l 0.36 nf 24 guard 0 conn_gates 1 topc 1 botc 0}
device tail_ref    sg13_lv_nmos {w 10 l 0.36 nf 4 guard 0 conn_gates 1 topc 1 botc 0}
device tail_dummy  sg13_lv_nmos [dict merge $dummy {w 10 l 0.36 nf 2}]
device header      sg13_lv_pmos {w 5 l 0.13 nf 80 guard 0 conn_gates 1 topc 1 botc 0}
device driver_p    sg13_lv_pmos {w 2 l 0.13 nf 2 guard 0 conn_gates 1 topc 1 botc 0}
device driver_n    sg13_lv_nmos {w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0}
device shift_diode sg13_lv_pmos {w 5 l 0.13 nf 16 guard 0 conn_gates 1 topc 1 botc 0}
device shift_sink  sg13_lv_nmos {w 4 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0}
device coupling    cap_cmim     {w 14 l 14}
set offset(coupling) 0
resistor gate_res  3.8
resistor sense_res 9.6
resistor upper_res 40
resistor lower_res 10
resistor sink_res  20

load vco_core -silent

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the tank edge down are the coupling capacitors, the header, the
# PMOS pair, the NMOS pair with its replicas, the tail with its reference and
# the shift bias. Each y is the diffusion centre of a row.

set y_cap    28.8
set y_header 16.2
set y_pmos    9.6
set y_nmos    0.0
set y_tail  -11.0
set y_bias  -20.6
set y_top    39.0
set pitch     1.6

# ABBAABBAAB turns into BAABBAABBA in the mirror about x = 0, so the tank
# wiring is symmetric and the centroids are 0.2 units apart.
set order {a b b a a b b a a b}

# ------------------------------------------------------------------------------
# NMOS pair row
# ------------------------------------------------------------------------------
# The slots hold a dummy, M11, a dummy, ten pair units, a dummy, M12 and a
# dummy. M1 (a) has its gates on the top bus (tank_n) and M2 (b) on the bottom
# bus (tank_p). A dummy's terminals are shorted to vss on metal1.

set y $y_nmos
for {set slot 0} {$slot < 16} {incr slot} {
    set x [* [- $slot 7.5] $pitch]
    set nmos_x($slot) $x
    if {$slot in {0 2 13 15}} {
        place nmos_dummy $x $y
        rect m1 [- $x 0.64] [- $y 4.7] [+ $x 0.64] [+ $y 4.325]
    } elseif {$slot == 1} {
        place replica_p $x $y
    } elseif {$slot == 14} {
        place replica_n $x $y
    } else {
        place nmos_[lindex $order [- $slot 3]] $x $y
    }
}

# buses
rect m3 -10.9 [+ $y 2.6]  10.9 [+ $y 4.45]
rect m3 -10.9 [+ $y 1.6]  10.9 [+ $y 2.2]
rect m3  -7.8 [- $y 0.8]   7.8 [+ $y 1.2]
rect m3 -10.9 [- $y 1.8]  10.9 [- $y 1.2]
rect m3 -10.9 [- $y 4.45] 10.9 [- $y 2.6]
rect m2 -10.7 [+ $y 4.12] 10.7 [+ $y 4.32]
rect m2 -10.7 [- $y 4.32] 10.7 [- $y 4.12]

for {set slot 3} {$slot <= 12} {incr slot} {
    set x $nmos_x($slot)
    column [- $x 0.51] [- $y 0.75] [+ $y 1.15]
    column [+ $x 0.51] [- $y 0.75] [+ $y 1.15]
    if {[lindex $order [- $slot 3]] eq "a"} {
        column $x [- $y 3.82] [- $y 2.65]
        via 2 [- $x 0.2] [+ $y 4.12] [+ $x 0.2] [+ $y 4.32]
    } else {
        column $x [+ $y 2.65] [+ $y 3.82]
        via 2 [- $x 0.2] [- $y 4.32] [+ $x 0.2] [- $y 4.12]
    }
}

# replica drains and sources
set x $nmos_x(1)
column [- $x 0.255] [+ $y 1.65] [+ $y 2.15]
column [+ $x 0.255] [- $y 1.75] [- $y 1.25]
via 2 [- $x 0.2] [- $y 4.32] [+ $x 0.2] [- $y 4.12]
set x $nmos_x(14)
column [+ $x 0.255] [+ $y 1.65] [+ $y 2.15]
column [- $x 0.255] [- $y 1.75] [- $y 1.25]
via 2 [- $x 0.2] [+ $y 4.12] [+ $x 0.2] [+ $y 4.32]

tap p -24.45 [- $y 5.4] 24.45 [- $y 4.6]

# ------------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------------
# M5 in two halves around M10, with dummies at both ends and between them.
# Even contacts are sources on vss and odd ones drains.

set y $y_tail
foreach {name x} {tail_dummy -23.56 tail -13.24 tail_dummy -2.92 tail_ref 0
                  tail_dummy 2.92 tail 13.24 tail_dummy 23.56} {
    place $name $x $y
    if {$name eq "tail_dummy"} {
        rect m1 [- $x 0.87] [- $y 5.45] [+ $x 0.87] [+ $y 5.325]
        continue
    }
    set fingers [expr {$name eq "tail" ? 24 : 4}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set c [+ $x [* [- $k [/ $fingers 2]] 0.74]]
        if {$k % 2 == 0} {
            rect m1 [- $c 0.13] [- $y 5.45] [+ $c 0.13] [- $y 4.9]
        } elseif {$name eq "tail"} {
            column $c [- $y 1.95] [+ $y 4.25]
        } else {
            column $c [- $y 4.25] [- $y 2.65]
        }
    }
}

rect m3 -22.6 [- $y 2.0] 22.6 [+ $y 4.3]
rect m3  -1.8 [- $y 4.3]  1.8 [- $y 2.6]

# M5's gate rail (ngate) is cut over the inner dummies and bridged on metal3,
# and the middle piece takes M10's gates up to nbias on metal4.
rect m2 -22.2 [+ $y 5.12] -2.2 [+ $y 5.32]
rect m2   2.2 [+ $y 5.12] 22.2 [+ $y 5.32]
rect m2 -1.95 [+ $y 5.12] 1.95 [+ $y 5.32]
foreach x {-3.5 3.5} {
    rect m2 [- $x 0.3] [+ $y 5.02] [+ $x 0.3] [+ $y 5.42]
    stack 2 3 $x [+ $y 5.22]
}
rect m3 -3.7 [+ $y 5.02] 3.7 [+ $y 5.42]
rect m2 0.9 [+ $y 5.12] 1.5 [+ $y 6.3]
stack 2 4 1.2 [+ $y 6.0]
rect m4 1.0 [+ $y 5.8] 1.4 [+ $y_nmos 2.2]
via 3 1.05 [+ $y_nmos 1.65] 1.35 [+ $y_nmos 2.15]
tap p -24.45 [- $y 6.2] 24.45 [- $y 5.4]

# tail and rtail up to the pair row
foreach x {-6.2 -2.6 2.6 6.2} {
    rect m4 [- $x 0.5] [- $y 1.8] [+ $x 0.5] [+ $y_nmos 1.0]
    via 3 [- $x 0.4] [- $y 1.7] [+ $x 0.4] [+ $y 4.0]
    via 3 [- $x 0.4] [- $y_nmos 0.7] [+ $x 0.4] [+ $y_nmos 1.1]
}
rect m4 -0.3 [- $y 4.2] 0.3 [- $y_nmos 1.25]
via 3 -0.25 [- $y 4.2] 0.25 [- $y 2.7]
via 3 -0.25 [- $y_nmos 1.75] 0.25 [- $y_nmos 1.25]

# ------------------------------------------------------------------------------
# PMOS pair row and header
# ------------------------------------------------------------------------------
# M3 (a) has its gates on the top bus (gate_p) and M4 (b) on the bottom bus.

set y $y_pmos
for {set slot 0} {$slot < 22} {incr slot} {
    set x [* [- $slot 10.5] $pitch]
    if {$slot == 0 || $slot == 21} {
        place pmos_dummy $x $y
        rect m1 [- $x 0.64] [- $y 4.1] [+ $x 0.64] [+ $y 3.325]
        continue
    }
    set kind [lindex $order [% [- $slot 1] 10]]
    place pmos_$kind $x $y
    column [- $x 0.51] [- $y 1.15] [+ $y 1.15]
    column [+ $x 0.51] [- $y 1.15] [+ $y 1.15]
    if {$kind eq "a"} {
        column $x [- $y 2.75] [- $y 1.65]
    } else {
        column $x [+ $y 1.65] [+ $y 2.75]
    }
}

rect m3 -15.9 [+ $y 1.6] 15.9 [+ $y 2.8]
rect m3 -15.9 [- $y 1.2] 15.9 [+ $y 1.2]
rect m3 -15.9 [- $y 2.8] 15.9 [- $y 1.6]
rect m2 -15.7 [+ $y 3.12] 15.7 [+ $y 3.32]
rect m2 -15.7 [- $y 3.32] 15.7 [- $y 3.12]
tap n -22.5 [- $y 4.6] 22.5 [- $y 3.6]

# header M7, sources on even contacts
set y $y_header
place header 0 $y
for {set k 0} {$k <= 80} {incr k} {
    set c [* [- $k 40] 0.51]
    if {$k % 2 == 0} {
        column $c [+ $y 0.35] [+ $y 2.15]
    } else {
        column $c [- $y 2.15] [- $y 0.35]
    }
}
rect m3 -20.6 [- $y 2.2] 20.6 [- $y 0.3]
rect m3 -22.5 [+ $y 0.3] 22.5 [+ $y 4.1]
rect m2 -21.05 [+ $y 2.62] 20.4 [+ $y 2.82]
tap n -22.5 [+ $y 3.1] 22.5 [+ $y 4.1]
via 1 -22.3 [+ $y 3.2] 22.3 [+ $y 4.0]
via 2 -22.3 [+ $y 3.2] 22.3 [+ $y 4.0]
rect nwell -22.8 [- $y_pmos 4.9] 22.8 [+ $y 4.5]

# vcore straps
foreach x {-14.4 -7.2 0 7.2 14.4} {
    rect m4 [- $x 0.5] [- $y_pmos 1.0] [+ $x 0.5] [- $y 0.4]
    via 3 [- $x 0.4] [- $y_pmos 1.0] [+ $x 0.4] [+ $y_pmos 1.0]
    via 3 [- $x 0.4] [- $y 2.0] [+ $x 0.4] [- $y 0.5]
}

# vdd to the lower well tie
foreach x {-22.0 22.0} {
    rect m4 [- $x 0.3] [- $y_pmos 4.4] [+ $x 0.3] [+ $y 3.9]
    stack 1 4 $x [- $y_pmos 4.1] 0.4 0.6
    via 3 [- $x 0.25] [+ $y 3.2] [+ $x 0.25] [+ $y 3.8]
}

# ------------------------------------------------------------------------------
# Enable inverter
# ------------------------------------------------------------------------------
# M8 sits in the header's well and M9 below it, left of the pair rows.

set x -19.3
place driver_p $x [+ $y_pmos 1.0]
place driver_n $x [+ $y_nmos 1.0]
rect m1 [- $x 0.13] [- $y_pmos 3.7] [+ $x 0.13] [+ $y_pmos 0.1]
rect m1 [+ $x 0.125] [- $y_nmos 4.7] [+ $x 0.385] [+ $y_nmos 0.1]

rect m2 -21.05 [+ $y_nmos 0.8] -20.75 [+ $y_header 2.82]
rect m2 -21.05 [+ $y_nmos 0.8] [- $x 0.155] [+ $y_nmos 1.2]
rect m3 -20.95 [+ $y_pmos 0.8] [+ $x 0.61] [+ $y_pmos 1.2]
column [- $x 0.51] [+ $y_pmos 0.85] [+ $y_pmos 1.15]
column [+ $x 0.51] [+ $y_pmos 0.85] [+ $y_pmos 1.15]
via 2 -21.0 [+ $y_pmos 0.85] -20.8 [+ $y_pmos 1.15]

rect m3 -18.15 [+ $y_nmos 2.45] -17.85 [+ $y_pmos 2.37]
rect m3 [- $x 0.2] [+ $y_pmos 2.07] -17.85 [+ $y_pmos 2.37]
via 2 [- $x 0.2] [+ $y_pmos 2.12] [+ $x 0.2] [+ $y_pmos 2.32]
rect m1 [- $x 0.215] [+ $y_nmos 2.115] [+ $x 0.215] [+ $y_nmos 2.95]
rect m3 [- $x 0.25] [+ $y_nmos 2.45] -17.85 [+ $y_nmos 2.75]
stack 1 3 $x [+ $y_nmos 2.6]

# ------------------------------------------------------------------------------
# Coupling capacitors and gate and sense resistors
# ------------------------------------------------------------------------------
# C2 (tank_p on the top plate) is left of the axis and C1 right of it. R3 and
# R4 join at cm, R1 and R2 at gset, and both nets run down the axis on metal5.

set y $y_cap
place coupling -10.6 $y
place coupling  10.6 $y
foreach {name x} {gate_res -2.2 sense_res -0.7 sense_res 0.7 gate_res 2.2} {
    place $name $x $y
}

# R3 and R4 to the tank
foreach side {-1 1} {
    set x [* $side 0.7]
    head 4 $x [+ $y 5.04]
    rect m4 [- $x 0.25] [+ $y 5.04] [+ $x 0.25] [+ $y 8.85]
    rect m4 [min $x [* $side 10.6]] [+ $y 8.35] [max $x [* $side 10.6]] [+ $y 8.85]
    stack 4 6 [* $side 10.6] [+ $y 8.6]
}

# cm and gset joins
head 3 -0.7 [- $y 5.04]
head 3  0.7 [- $y 5.04]
rect m3 -1.75 [- $y 5.19] 0.85 [- $y 4.89]
stack 3 5 -1.45 [- $y 5.04]
head 3 -2.2 [+ $y 2.14]
head 3  2.2 [+ $y 2.14]
rect m3 -2.35 [+ $y 1.99] 2.35 [+ $y 2.29]
stack 3 5 1.45 [+ $y 2.14]

rect m5 -1.6 [- $y_bias 1.5] -1.3 [- $y 4.89]
rect m5  1.3 -19.0 1.6 [+ $y 2.29]

# R1 and R2 to the bottom plates and the PMOS gate buses
foreach side {-1 1} {
    set x [* $side 2.2]
    set line [* $side 4.0]
    head 4 $x [- $y 2.14]
    rect m4 [min $x $line] [- $y 2.39] [max $x $line] [- $y 1.89]
    rect m4 [- $line 0.25] [expr {$side < 0 ? $y_pmos - 3.37 : $y_pmos + 3.07}] \
        [+ $line 0.25] [- $y 1.89]
    rect m5 [- $line 0.7] [- $y 9.0] [+ $line 0.7] [- $y 7.6]
    via 4 [- $line 0.2] [- $y 8.6] [+ $line 0.2] [- $y 8.2]
    stack 2 4 $line [expr {$side < 0 ? $y_pmos - 3.22 : $y_pmos + 3.22}] 0.3 0.2
}

# tank straps on TopMetal1, down to the pair rows
foreach {side row_p row_n} [list -1 [- $y_pmos 2.2] [- $y_nmos 3.525] \
                                  1 [+ $y_pmos 2.2] [+ $y_nmos 3.525]] {
    set x [* $side 10.6]
    rect m6 [- $x 1.0] [- $y_nmos 4.5] [+ $x 1.0] $y_top
    stack 3 6 $x $row_p 1.0 0.9
    stack 3 6 $x $row_n 1.0 1.5
}

# ------------------------------------------------------------------------------
# Shift bias
# ------------------------------------------------------------------------------
# M13 in its own well on cm, M6 beside it. R5 is drawn as two 40 um bars in
# series.

set y $y_bias
place shift_diode -8.0 $y
for {set k 0} {$k <= 16} {incr k} {
    set c [+ -8.0 [* [- $k 8] 0.51]]
    if {$k % 2 == 0} {
        column $c [- $y 2.15] [- $y 0.25]
    } else {
        column $c [+ $y 0.25] [+ $y 2.15]
    }
}
via 2 -8.2 [+ $y 2.62] -7.8 [+ $y 2.82]
rect m3 -12.3 [+ $y 0.2] -1.4 [+ $y 2.2]
rect m3 -12.3 [+ $y 2.2] -3.7 [+ $y 2.9]
rect m3 -12.3 [- $y 4.1] -1.0 [- $y 0.2]
tap n -12.5 [- $y 4.1] -3.5 [- $y 3.1]
via 1 -12.3 [- $y 4.0] -3.7 [- $y 3.2]
via 2 -12.3 [- $y 4.0] -3.7 [- $y 3.2]
rect nwell -13.0 [- $y 4.4] -3.0 [+ $y 3.0]
stack 3 5 -1.45 [- $y 1.2]

set x -1.0
place shift_sink $x $y
column [- $x 0.69] [+ $y 0.25] [+ $y 1.8]
stack 2 4 [+ $x 0.69] [- $y 1.0]
rect m4 [+ $x 0.39] -30.5 [+ $x 0.99] [- $y 0.7]
stack 1 2 $x [+ $y 2.22]
pin nref m2 [- $x 0.2] [+ $y 2.07] [+ $x 0.2] [+ $y 3.5]

set upper -27.0
set lower -28.6
set last  -30.2
place upper_res 0 $upper 90
place upper_res 0 $lower 90
place lower_res -14.0 $last 90
place sink_res 9.93 $last 90

# resistor chain
rect m3 -20.54 [- $y 4.1] -12.3 [- $y 3.3]
rect m3 -20.54 [- $upper 0.3] -19.94 [- $y 3.3]
head 3 -20.24 $upper
rect m2 20.04 [- $lower 0.2] 20.44 [+ $upper 0.2]
rect m2 -20.44 [- $last 0.2] -20.04 [+ $lower 0.2]
pin gbias m2 -20.44 [- $last 0.2] -19.04 [+ $last 0.2]
head 4 -8.76 $last
rect m4 -9.06 [- $last 0.3] -8.46 [+ $y 1.5]
via 3 -8.96 [+ $y 0.9] -8.56 [+ $y 1.5]
head 4 -0.31 $last
rect m1 20.04 -31.6 20.3 $last
rect m2 19.97 [- $last 0.25] 20.37 [+ $last 0.25]
tap p -24.45 -32.4 24.45 -31.6

# ------------------------------------------------------------------------------
# Substrate ties joined on metal4
# ------------------------------------------------------------------------------

foreach x {-23.9 23.9} {
    rect m4 [- $x 0.3] -32.3 [+ $x 0.3] [- $y_nmos 4.7]
    foreach tie [list -32.0 [- $y_tail 5.8] [- $y_nmos 5.0]] {
        stack 1 4 $x $tie 0.4 0.4
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin tank_p m6 -11.6 [- $y_top 1.0] -9.6 $y_top
pin tank_n m6   9.6 [- $y_top 1.0] 11.6 $y_top
pin nbias  m3 -10.9 [+ $y_nmos 1.6] -10.3 [+ $y_nmos 2.2]
pin ngate  m2 -22.2 [+ $y_tail 5.12] -21.6 [+ $y_tail 5.32]
pin gset   m5   1.3 -19.0 1.6 -18.4
pin en     m3 -18.15 [+ $y_nmos 3.0] -17.85 [+ $y_nmos 3.6]
pin vdd    m3 -22.5 [+ $y_header 3.1] -21.5 [+ $y_header 4.1]
pin vss    m1 -24.45 -32.4 -23.45 -31.6

name tail   m3  -7.8 [- $y_nmos 0.8]  -7.2 [+ $y_nmos 1.2]
name rtail  m3 -10.9 [- $y_nmos 1.8] -10.3 [- $y_nmos 1.2]
name vcore  m3 -15.9 [- $y_pmos 1.2] -15.3 [+ $y_pmos 1.2]
name gate_p m2 -15.7 [+ $y_pmos 3.12] -15.1 [+ $y_pmos 3.32]
name gate_n m2 -15.7 [- $y_pmos 3.32] -15.1 [- $y_pmos 3.12]
name en_n   m2 -21.05 [+ $y_pmos 2.0] -20.75 [+ $y_pmos 3.0]
name cm     m5  -1.6 [- $y_tail 2.0]  -1.3 [- $y_tail 1.0]
name shift  m3 -12.3 [+ $y_bias 0.2] -11.7 [+ $y_bias 2.2]
name src6   m4 -0.61 -26.0 -0.01 -25.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "vco_core: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
