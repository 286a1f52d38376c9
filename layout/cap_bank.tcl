# ------------------------------------------------------------------------------
# cap_bank.tcl  Layout of the four-bit switched MIM bank
# ------------------------------------------------------------------------------

set out build/layout/cap_bank.gds

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a box on the A side and its mirror on the B side
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
}

# M2 to M5 stack on a pad of the given size
proc stack {x1 y1 x2 y2} {
    foreach layer {m3 m4} {rect $layer $x1 $y1 $x2 $y2}
    foreach via {via2 via3 via4} {
        rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
                  [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# pitches and half widths as the kit's generators draw them (um)
set unit_pitch   8.7
set trim_half    5.4
set finger_pitch 0.51
set ring_half    0.96
set head_offset  10.24

set fingers      {6 12 24 48}
set columns      {1 1 2 4}
set rows         {1 2 2 2}

foreach bit {0 1 2 3} {
    device cap_bank_mim$bit cap_cmim [list w 6.9 l 6.9 doports 0 \
        nx [lindex $columns $bit] ny [lindex $rows $bit]]
    device cap_bank_switch$bit sg13_lv_nmos [list w 5 l 0.13 \
        nf [lindex $fingers $bit] conn_gates 1 viagate 0 viasrc 0 viadrn 0 \
        doports 0]
}
device cap_bank_trim cap_cmim {w 9.6 l 9.6 doports 0}

# Magic writes no EXTBlock over rppd, so the mask hint adds it: the poly
# grown by 0.18 um, as the kit's deck expects.
device cap_bank_bias rppd {w 0.5 l 20 bar 0 doports 0}
property MASKHINTS_EXTBLOCK "-0.43 -10.61 0.43 10.61"

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The tank axis is y = 0, with the A side (tank_p and the sp nodes) above it
# and its mirror image, the B side (tank_n and the sn nodes), below. The trim
# pair sits at the left edge toward the inductor, the bits follow from the
# MSB, and the code lines leave on the right edge. Heights are the A side's.
load cap_bank -silent

set bus_low     3.05
set bus_high    3.65
set plate_low   4.4
set gate_track  {4.5 5.15 5.8 6.45}
set bias_center 13.59
set tank_low    23.0
set code_track  {23.2 23.85 24.5 25.15}
set rail_low    24.45
set rail_high   25.05
set tank_high   26.0

# ------------------------------------------------------------------------------
# Trim pair
# ------------------------------------------------------------------------------

set trim_x [expr {0.5 + $trim_half}]
set trim_y [expr {$plate_low + $trim_half}]
place cap_bank_trim $trim_x $trim_y
place cap_bank_trim $trim_x [expr {-$trim_y}]

# top plates to the tank buses
mirrored m6 [expr {$trim_x - 3.75}] $trim_y [expr {$trim_x + 3.75}] $tank_low

# substrate tie and vss spine under the left edge of the plates
set spine_x1 0.6
set spine_x2 1.1
rect psd $spine_x1 -2.6 $spine_x2 2.6
rect psc [expr {$spine_x1 + 0.07}] -2.5 [expr {$spine_x2 - 0.07}] 2.5
rect m1  $spine_x1 [expr {-$rail_high}] $spine_x2 $rail_high

# bottom plates down to the spine
foreach sign {1 -1} {
    set y1 [expr {$sign * ($plate_low + 0.4)}]
    set y2 [expr {$sign * ($plate_low + 1.0)}]
    if {$sign < 0} {lassign [list $y2 $y1] y1 y2}
    rect m2 $spine_x1 $y1 $spine_x2 $y2
    stack $spine_x1 $y1 $spine_x2 $y2
    rect via1 [expr {$spine_x1 + 0.1}] [expr {$y1 + 0.1}] \
              [expr {$spine_x2 - 0.1}] [expr {$y2 - 0.1}]
}

set column_left [expr {0.5 + 2 * $trim_half + 1.2}]

# ------------------------------------------------------------------------------
# Bits, MSB first
# ------------------------------------------------------------------------------

foreach bit {3 2 1 0} {
    set nf    [lindex $fingers $bit]
    set nx    [lindex $columns $bit]
    set ny    [lindex $rows $bit]
    set half  [expr {$finger_pitch * $nf / 2.0 + 0.15}]
    set array_width [expr {$nx * $unit_pitch - 0.6}]

    # tie, switch and resistor side by side under the array
    set group_width [expr {0.5 + 0.6 + 2 * $half + 0.6 + 2 * $ring_half}]
    set width [expr {max($array_width, $group_width)}]
    set group_left [expr {$column_left + ($width - $group_width) / 2.0}]
    set array_x [expr {$column_left + $width / 2.0}]

    set tie_x1 $group_left
    set tie_x2 [expr {$group_left + 0.5}]
    set switch_x [expr {$tie_x2 + 0.6 + $half}]
    set bias_x [expr {$switch_x + $half + 0.6 + $ring_half}]

    # switch on the axis
    place cap_bank_switch$bit $switch_x 0

    # Odd strips are drains (sp, up) and even strips sources (sn, down). Each
    # strip rises to metal 2 only at its own end, because metal 2 along the
    # whole finger doubles the drain to source coupling of the open switch.
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x1 [expr {$switch_x + $finger_pitch * ($strip - $nf / 2.0) - 0.13}]
        set x2 [expr {$x1 + 0.26}]
        if {$strip % 2} {
            rect via1 $x1 1.95 $x2 2.41
            rect m2   $x1 1.95 $x2 $bus_low
        } else {
            rect via1 $x1 -2.41 $x2 -1.95
            rect m2   $x1 [expr {-$bus_low}] $x2 -1.95
        }
    }

    # switch node buses, reaching the bias resistor heads
    set bus_x1 [expr {$switch_x - $half + 0.02}]
    set bus_x2 [expr {$bias_x + 0.2}]
    mirrored m2 $bus_x1 $bus_low $bus_x2 $bus_high
    net_label sp$bit m2 $bus_x1 $bus_low $bus_x2 $bus_high
    net_label sn$bit m2 $bus_x1 [expr {-$bus_high}] $bus_x2 [expr {-$bus_low}]

    # bias resistors, heads on the switch nodes and on the code lines
    place cap_bank_bias $bias_x $bias_center
    place cap_bank_bias $bias_x [expr {-$bias_center}]

    # MIM arrays, bottom plates joined along their lower edge
    set array_y [expr {$plate_low + ($ny * $unit_pitch - 0.6) / 2.0}]
    place cap_bank_mim$bit $array_x $array_y
    place cap_bank_mim$bit $array_x [expr {-$array_y}]
    set top_row [expr {$array_y + ($ny - 1) * $unit_pitch / 2.0}]
    set array_x1 [expr {$array_x - $array_width / 2.0}]
    set array_x2 [expr {$array_x + $array_width / 2.0}]
    mirrored m5 $array_x1 $plate_low $array_x2 [expr {$plate_low + 1.0}]

    # each column: bottom plate down to the bus, top plate up to the tank bus
    for {set column 0} {$column < $nx} {incr column} {
        set x [expr {$array_x + ($column - ($nx - 1) / 2.0) * $unit_pitch}]
        mirrored m5 [expr {$x - 0.8}] $bus_low [expr {$x + 0.8}] $plate_low
        foreach sign {1 -1} {
            set y1 [expr {$sign > 0 ? $bus_low : -$bus_high}]
            set y2 [expr {$sign > 0 ? $bus_high : -$bus_low}]
            stack [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2
        }
        mirrored m6 [expr {$x - 3.25}] $top_row [expr {$x + 3.25}] $tank_low
    }

    # substrate tie on the axis, spine up and down to the vss rails
    rect psd $tie_x1 -2.6 $tie_x2 2.6
    rect psc [expr {$tie_x1 + 0.07}] -2.5 [expr {$tie_x2 - 0.07}] 2.5
    rect m1  $tie_x1 [expr {-$rail_high}] $tie_x2 $rail_high

    # gate risers from both gate bars to the gate tracks
    set y [lindex $gate_track $bit]
    mirrored m1 [expr {$switch_x - 0.15}] 2.64 [expr {$switch_x + 0.15}] [expr {$y + 0.2}]
    mirrored m2 [expr {$switch_x - 0.2}] [expr {$y - 0.2}] [expr {$switch_x + 0.2}] [expr {$y + 0.2}]
    mirrored via1 [expr {$switch_x - 0.15}] [expr {$y - 0.15}] [expr {$switch_x + 0.15}] [expr {$y + 0.15}]
    mirrored via2 [expr {$switch_x - 0.15}] [expr {$y - 0.15}] [expr {$switch_x + 0.15}] [expr {$y + 0.15}]
    set gate_start($bit) [expr {$switch_x - 0.2}]

    # far resistor heads up to the code tracks
    set y [lindex $code_track $bit]
    set head [expr {$bias_center + $head_offset}]
    set y1 [expr {min($y, $head) - 0.2}]
    set y2 [expr {max($y, $head) + 0.2}]
    mirrored m2 [expr {$bias_x - 0.2}] $y1 [expr {$bias_x + 0.2}] $y2
    mirrored via2 [expr {$bias_x - 0.15}] [expr {$y - 0.15}] [expr {$bias_x + 0.15}] [expr {$y + 0.15}]
    set code_start($bit) [expr {$bias_x - 0.2}]

    set column_left [expr {$column_left + $width + 1.2}]
}

set bank_right [expr {$column_left - 1.2}]

# ------------------------------------------------------------------------------
# Tank buses and vss rails
# ------------------------------------------------------------------------------

mirrored m6 0 $tank_low $bank_right $tank_high
pin tank_p m6 0 $tank_low 3.0 $tank_high
pin tank_n m6 0 [expr {-$tank_high}] 3.0 [expr {-$tank_low}]

# The rails join the resistor guard rings and the tie spines.
mirrored m1 0.6 $rail_low $bank_right $rail_high
pin vss m1 0.6 $rail_low 3.0 $rail_high

# ------------------------------------------------------------------------------
# Code lines to the right edge
# ------------------------------------------------------------------------------

# Each code line has a track on both sides, joined by a strap at the edge.
set strap_x [expr {$bank_right + 1.0}]
foreach bit {0 1 2 3} {
    foreach {name start track} [list b$bit $gate_start($bit) $gate_track \
                                     b${bit}n $code_start($bit) $code_track] {
        set y [lindex $track $bit]
        mirrored m3 $start [expr {$y - 0.15}] [expr {$strap_x + 0.3}] [expr {$y + 0.15}]
        rect m2 $strap_x [expr {-$y - 0.2}] [expr {$strap_x + 0.3}] [expr {$y + 0.2}]
        mirrored via2 $strap_x [expr {$y - 0.15}] [expr {$strap_x + 0.3}] [expr {$y + 0.15}]
        pin $name m2 $strap_x -0.5 [expr {$strap_x + 0.3}] 0.5
        set strap_x [expr {$strap_x + 0.8}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
expand
gds write $out
quit -noprompt
