# SIZES (um)
# Every device is drawn as four fingers of a quarter of its width, two in each
# half of its ABBA row. Widths per cell size:
# balanced nfet, balanced pfet, diode nfet, diode pfet, cross-coupled nfet, pfet.
set length 0.7
array set widths {
    unit {6 30 3 15 3.54 17.7}
    q    {8.85 44.25 4.43 22.15 5.22 26.1}
}
set clamp_width 1.0
set clamp_length 0.35
array set mim {
    a {21.84 21.84}
    b {22.79 22.79}
}

# CELLS AND NETS
# Each cell: size, then the nets on its inp, inn, outp and outn.
set cells {
    gm_in unit {inp inn a_p a_n}
    gm_ab unit {a_p a_n outp outn}
    gm_ba unit {outn outp a_p a_n}
    gm_q  q    {a_n a_p a_p a_n}
}

# Rows from the bottom. The nfet rows hold the p side inverter at the ends of the
# ABBA row and the pfet rows hold the n side there, so every node reaches as many
# inner halves as outer ones.
set rows {
    {neg n} {cm n} {bal n} {bal p} {cm p} {neg p}
}
array set column {bal 0 cm 2 neg 4}
array set nets_of {
    bal {{inp outn} {inn outp}}
    cm  {{outp outp} {outn outn}}
    neg {{outn outp} {outp outn}}
}
array set trunk_slot {inp -3 inn 3 outp -1 outn 1}

# Four buses over the cells, bottom to top. Each side couples to its own
# neighbour alone, and the bottom-plate taps of both rows of capacitors reach
# their bus without crossing.
set buses {a_n outn outp a_p}

set gds build/layout/gmc_core.gds

# HELPERS
proc fmt {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc centred {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [fmt [expr {$x - $hw}]] [fmt [expr {$y - $hh}]] \
        [fmt [expr {$x + $hw}]] [fmt [expr {$y + $hh}]]
}

proc via1 {x y} {centred $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {centred $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.32 0.32; sky130::via3_draw}

proc extent {type} {
    box values -500um -500um 500um 500um
    select clear
    select area $type
    set values {}
    foreach value [select bbox] {lappend values [expr {[magic::i2u $value]}]}
    select clear
    return $values
}

# Horizontal tap strip with its first metal, centred on y.
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    rect $diff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.17}] [expr {$x2 - 0.02}] [expr {$y + 0.17}]
}

proc tap_column {x y1 y2} {
    rect psd [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.13}] [expr {$x + 0.085}] [expr {$y2 - 0.13}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.13}] [expr {$x + 0.085}] [expr {$y2 - 0.13}]
    rect m1 [expr {$x - 0.17}] [expr {$y1 + 0.02}] [expr {$x + 0.17}] [expr {$y2 - 0.02}]
}

proc rail_via {x1 x2 y} {
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

# DEVICE ROW
# An lvt fet from the kit's generator; returns the extent of its diffusion
proc draw_fet {kind parameters} {
    set device sky130::sky130_fd_pr__${kind}fet_01v8_lvt
    ${device}_draw [dict merge [${device}_defaults] $parameters]
    return [extent ${kind}diff]
}

# One ABBA row: a shorted dummy, A A B B B B A A, a shorted dummy, ten fingers in
# all. The generator centres the device on its bounding box, so the diffusion and
# gate contacts are measured after drawing. Returns the measured geometry.
proc draw_row {name kind finger} {
    global length
    load $name -force
    set diff [draw_fet $kind [dict create w $finger l $length nf 10 guard 0 botc 0]]
    set gate [extent polycont]
    lassign $diff left bottom right top
    set well_top $top
    if {$kind eq "p"} {set well_top [lindex [extent nwell] 3]}
    set pitch [expr {($right - $left - 0.29) / 10.0}]
    set pad [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    set half_pad [expr {$length / 2.0 - 0.02}]
    set rail [expr {$bottom - 1.3}]
    for {set j 0} {$j <= 10} {incr j} {set strip($j) [expr {($j - 5) * $pitch}]}
    for {set i 0} {$i < 10} {incr i} {set finger_x($i) [expr {($i - 4.5) * $pitch}]}

    # sources down to the rail
    foreach j {0 1 3 5 7 9 10} {
        rect m1 [expr {$strip($j) - 0.115}] $rail [expr {$strip($j) + 0.115}] $bottom
    }

    # dummy gates to the rail
    foreach {j i} {0 0 10 9} {
        rect m1 [expr {$strip($j) - 0.115}] $top [expr {$strip($j) + 0.115}] [expr {$pad + 0.115}]
        set x1 [expr {min($strip($j) - 0.115, $finger_x($i) - $half_pad)}]
        set x2 [expr {max($strip($j) + 0.115, $finger_x($i) + $half_pad)}]
        rect m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
    }

    # gate bars: A at both ends, B in the middle
    foreach {first last} {1 2 3 6 7 8} {
        rect m1 [expr {$finger_x($first) - $half_pad}] [expr {$pad - 0.115}] \
            [expr {$finger_x($last) + $half_pad}] [expr {$pad + 0.115}]
    }

    # A gates joined over the row
    set strap_a [expr {$pad + 0.6}]
    foreach j {2 8} {
        via1 $strip($j) $pad
        rect m2 [expr {$strip($j) - 0.13}] $pad [expr {$strip($j) + 0.13}] $strap_a
    }
    rect m2 [expr {$strip(2) - 0.13}] [expr {$strap_a - 0.19}] [expr {$strip(8) + 0.13}] [expr {$strap_a + 0.19}]

    # drain straps under the row, clear of the diffusion at any finger width
    set drain_a [expr {$bottom - 0.25}]
    set drain_b [expr {$bottom - 0.77}]
    foreach j {2 8} {
        rect m1 [expr {$strip($j) - 0.115}] [expr {$drain_a - 0.13}] [expr {$strip($j) + 0.115}] $bottom
        via1 $strip($j) $drain_a
    }
    foreach j {4 6} {
        rect m1 [expr {$strip($j) - 0.115}] [expr {$drain_b - 0.13}] [expr {$strip($j) + 0.115}] $bottom
        via1 $strip($j) $drain_b
    }
    rect m2 [expr {$strip(2) - 0.13}] [expr {$drain_a - 0.19}] [expr {$strip(8) + 0.13}] [expr {$drain_a + 0.19}]
    rect m2 [expr {$strip(4) - 0.13}] [expr {$drain_b - 0.19}] [expr {$strip(6) + 0.13}] [expr {$drain_b + 0.19}]

    return [dict create pitch $pitch bottom $bottom top $top pad $pad strap_a $strap_a \
        drain_a $drain_a drain_b $drain_b half $right well_top $well_top rail $rail]
}

# CLAMP PAIR
# Two clamp devices sharing vcm in the middle strip; node strips at the ends.
proc draw_clamp {name kind} {
    global clamp_width clamp_length
    load $name -force
    set diff [draw_fet $kind [dict create w $clamp_width l $clamp_length nf 2 guard 0 botc 0]]
    set gate [extent polycont]
    lassign $diff left bottom right top
    set pitch [expr {($right - $left - 0.29) / 2.0}]
    set pad [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    set half_pad [expr {$clamp_length / 2.0 - 0.02}]

    # gates
    rect m1 [expr {-$pitch / 2.0 - $half_pad}] [expr {$pad - 0.115}] \
        [expr {$pitch / 2.0 + $half_pad}] [expr {$pad + 0.115}]
    set strap [expr {$pad + 0.6}]
    via1 0 $pad
    rect m2 -0.13 $pad 0.13 $strap

    # vcm under the row
    set vcm [expr {$bottom - 0.4}]
    rect m1 -0.115 $vcm 0.115 $bottom

    # node taps
    set node [expr {($bottom + $top) / 2.0}]
    foreach x [list [expr {-$pitch}] $pitch] {
        via1 $x $node
        via2 $x $node
    }
    return [dict create pitch $pitch bottom $bottom top $top pad $pad strap $strap \
        vcm $vcm node $node half $right]
}

# MIM HALF
# A half wider than the generator's 30 um unit is drawn as two units of half the
# width, stacked and joined by the generator, which LVS merges in parallel.
proc draw_mim {name size} {
    load $name -force
    lassign $size w l
    set units 1
    if {$w > 30} {set units 2; set w [expr {$w / 2.0}]}
    if {$w > 30 || $l > 30} {error "$name: [join $size { x }] um needs units longer than 30 um"}
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l ny $units]]
    set plate [extent mimcap]
    set bottom [extent m3]
    set contact [extent via3]
    return [dict create plate $plate bottom $bottom \
        tap_x [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}] \
        tap_y1 [lindex $contact 1] tap_y2 [lindex $contact 3]]
}

# DEVICES
foreach size [lsort [array names widths]] {
    foreach row $rows {
        lassign $row pair kind
        set index [expr {$column($pair) + ($kind eq "p")}]
        set finger [expr {[lindex $widths($size) $index] / 4.0}]
        set geometry($size,$pair,$kind) [draw_row gmc_${kind}_${pair}_$size $kind $finger]
    }
}
set clamp(n) [draw_clamp gmc_clamp_n n]
set clamp(p) [draw_clamp gmc_clamp_p p]
set cap(a) [draw_mim gmc_mim_a $mim(a)]
set cap(b) [draw_mim gmc_mim_b $mim(b)]

load gmc_core -force
box values 0 0 0 0

# SLOTS
# Rails line up across the cells, so each slot is as tall as its widest row.
set rail_y 0.0
set slot 0
foreach row $rows {
    lassign $row pair kind
    if {$slot == 5} {
        # the vdd_q well must clear the vdd_f well by 1.27 um
        set rail_y [expr {max($rail_y, $row_top(4) + 1.75)}]
    }
    set rail($slot) $rail_y
    set above 0.0
    set top 0.0
    foreach size [lsort [array names widths]] {
        set g $geometry($size,$pair,$kind)
        set shift [expr {$rail_y - [dict get $g rail]}]
        set row_shift($size,$slot) $shift
        set above [expr {max($above, $shift + [dict get $g strap_a])}]
        set top [expr {max($top, $shift + [dict get $g well_top])}]
    }
    set row_top($slot) $top
    set rail_y [expr {$above + 0.6}]
    incr slot
}
set well_f_bottom [expr {$rail(3) - 0.4}]
set well_f_top [expr {$row_top(4) + 0.05}]
set well_q_bottom [expr {$rail(5) - 0.4}]
set well_q_top [expr {$row_top(5) + 0.05}]
set ring_top [expr {max($rail_y, $well_q_top + 0.7)}]

# CELL ROW
# The trunks of a cell stand half a finger pitch apart.
set pitch [dict get $geometry(unit,bal,n) pitch]
if {$pitch < 0.72} {error "a finger pitch of $pitch um leaves no room between the trunks"}
set half_row [dict get $geometry(unit,bal,n) half]
set ring_x [expr {$half_row + 1.0}]
set cell_pitch [expr {2 * ($ring_x + 0.2) + 0.4}]
set bus_pitch 1.3
set bus_y0 [expr {round(($ring_top / 2.0 - 1.5 * $bus_pitch) * 200) / 200.0}]
set bus_index 0
foreach bus $buses {
    set bus_y($bus) [expr {$bus_y0 + $bus_index * $bus_pitch}]
    incr bus_index
}

set x 0.0
foreach {cell size nets} $cells {
    set centre [expr {$x + $ring_x + 0.2}]
    set cell_x($cell) $centre
    lassign $nets cell_net(inp) cell_net(inn) cell_net(outp) cell_net(outn)

    # guard ring, nfet rails
    set left [expr {$centre - $ring_x}]
    set right [expr {$centre + $ring_x}]
    tap_strip p [expr {$left - 0.21}] [expr {$right + 0.21}] 0.0
    tap_strip p [expr {$left - 0.21}] [expr {$right + 0.21}] $ring_top
    tap_column $left -0.21 [expr {$ring_top + 0.21}]
    tap_column $right -0.21 [expr {$ring_top + 0.21}]
    foreach slot {1 2} {
        tap_strip p [expr {$left - 0.21}] [expr {$right + 0.21}] $rail($slot)
    }

    # n-wells and their rails
    set well_x1 [expr {$centre - $half_row - 0.3}]
    set well_x2 [expr {$centre + $half_row + 0.3}]
    rect nwell $well_x1 $well_f_bottom $well_x2 $well_f_top
    rect nwell $well_x1 $well_q_bottom $well_x2 $well_q_top
    foreach slot {3 4 5} {
        tap_strip n [expr {$centre - $half_row}] [expr {$centre + $half_row}] $rail($slot)
    }
    foreach slot {0 1 2 3 4 5} {
        rail_via [expr {$centre - $half_row + 0.2}] [expr {$centre + $half_row - 0.2}] $rail($slot)
    }

    # rows and their trunk taps
    foreach slot {0 1 2 3 4 5} row $rows {
        lassign $row pair kind
        set g $geometry($size,$pair,$kind)
        set shift $row_shift($size,$slot)
        place gmc_${kind}_${pair}_$size $centre $shift
        if {$kind eq "n"} {set outer 0} else {set outer 1}
        lassign [lindex $nets_of($pair) $outer] gate_a drain_a
        lassign [lindex $nets_of($pair) [expr {1 - $outer}]] gate_b drain_b
        set pad [expr {$shift + [dict get $g pad]}]
        via2 [expr {$centre + $trunk_slot($gate_a) * $pitch / 2.0}] [expr {$shift + [dict get $g strap_a]}]
        via1 [expr {$centre + $trunk_slot($gate_b) * $pitch / 2.0}] $pad
        via2 [expr {$centre + $trunk_slot($gate_b) * $pitch / 2.0}] $pad
        via2 [expr {$centre + $trunk_slot($drain_a) * $pitch / 2.0}] [expr {$shift + [dict get $g drain_a]}]
        via2 [expr {$centre + $trunk_slot($drain_b) * $pitch / 2.0}] [expr {$shift + [dict get $g drain_b]}]
    }

    # trunks and their buses
    foreach port {inp inn outp outn} {
        set trunk [expr {$centre + $trunk_slot($port) * $pitch / 2.0}]
        rect m3 [expr {$trunk - 0.2}] -0.2 [expr {$trunk + 0.2}] [expr {$ring_top + 0.2}]
        if {[info exists bus_y($cell_net($port))]} {via3 $trunk $bus_y($cell_net($port))}
    }
    set x [expr {$x + $cell_pitch}]
}

# CLAMPS
# nfets in the bottom slot, pfets in the vdd_f well of the balanced slot. The
# nodes rise on third metal to the buses, vcm joins both rows in the middle.
set clamp_pair [expr {[dict get $clamp(n) pitch] + [dict get $clamp(n) half] + 0.55}]
set clamp_ring [expr {$clamp_pair + [dict get $clamp(n) half] + 1.0}]
set clamp_centre [expr {$x + $clamp_ring + 0.2}]
set clamp_left [expr {$clamp_centre - $clamp_ring}]
set clamp_right [expr {$clamp_centre + $clamp_ring}]
tap_strip p [expr {$clamp_left - 0.21}] [expr {$clamp_right + 0.21}] 0.0
tap_strip p [expr {$clamp_left - 0.21}] [expr {$clamp_right + 0.21}] $ring_top
tap_column $clamp_left -0.21 [expr {$ring_top + 0.21}]
tap_column $clamp_right -0.21 [expr {$ring_top + 0.21}]
set clamp_half [expr {$clamp_pair + [dict get $clamp(p) half]}]
rect nwell [expr {$clamp_centre - $clamp_half - 0.3}] $well_f_bottom \
    [expr {$clamp_centre + $clamp_half + 0.3}] [expr {$rail(3) + 3.0}]
tap_strip n [expr {$clamp_centre - $clamp_half}] [expr {$clamp_centre + $clamp_half}] $rail(3)
foreach slot {0 3} {
    rail_via [expr {$clamp_centre - $clamp_half + 0.2}] [expr {$clamp_centre + $clamp_half - 0.2}] $rail($slot)
}

set node_nets {a_p a_n outp outn}
foreach kind {n p} slot {0 3} gate_net {clamp_on clamp_off} {
    set g $clamp($kind)
    set shift [expr {$rail($slot) + 1.0 - [dict get $g bottom]}]
    set vcm_y [expr {$shift + [dict get $g vcm]}]
    set strap_y [expr {$shift + [dict get $g strap]}]
    foreach side {-1 1} {
        place gmc_clamp_$kind [expr {$clamp_centre + $side * $clamp_pair}] $shift
    }
    rect m1 [expr {$clamp_centre - $clamp_pair - 0.115}] [expr {$vcm_y - 0.17}] \
        [expr {$clamp_centre + $clamp_pair + 0.115}] [expr {$vcm_y + 0.17}]
    via1 $clamp_centre $vcm_y
    via2 $clamp_centre $vcm_y
    rect m2 [expr {$clamp_centre - $clamp_pair - 0.13}] [expr {$strap_y - 0.19}] \
        [expr {$clamp_centre + $clamp_pair + 0.13}] [expr {$strap_y + 0.19}]
    set gate_label($gate_net) [list $clamp_centre $strap_y]
    set vcm_row($kind) $vcm_y
}
rect m3 [expr {$clamp_centre - 0.2}] [expr {$vcm_row(n) - 0.2}] \
    [expr {$clamp_centre + 0.2}] [expr {$vcm_row(p) + 0.2}]
set index 0
foreach net $node_nets {
    set side [expr {$index < 2 ? -1 : 1}]
    set end [expr {$index % 2 == 0 ? -1 : 1}]
    set line [expr {$clamp_centre + $side * $clamp_pair + $end * [dict get $clamp(n) pitch]}]
    rect m3 [expr {$line - 0.2}] [expr {$rail(0) + 0.5}] [expr {$line + 0.2}] [expr {$bus_y($net) + 0.2}]
    via3 $line $bus_y($net)
    incr index
}

# SUPPLY STRAPS
set strap_left -0.4
set strap_right [expr {$clamp_left - 0.6}]
foreach slot {0 1 2 3 4 5} {
    set end $strap_right
    if {$slot == 0 || $slot == 3} {set end [expr {$clamp_right + 0.2}]}
    rect m2 $strap_left [expr {$rail($slot) - 0.2}] $end [expr {$rail($slot) + 0.2}]
}

# Both vdd_f rails sit in one well, which Magic takes as a wire. Join them in
# metal at both ends of the row.
foreach x [list $strap_left [expr {$strap_right - 0.4}]] {
    rect m2 $x $rail(3) [expr {$x + 0.4}] $rail(4)
}

# CAPACITOR BLOCK
# A on one diagonal and B on the other; the first schematic node of each half is
# its top plate. Top plates and bottom-plate taps reach the buses through a
# channel between the two rows of capacitors.
set block_x [expr {$clamp_right + 3.0}]
set block_right $block_x
set bus_bottom [expr {$bus_y([lindex $buses 0]) - 0.4}]
set bus_top [expr {$bus_y([lindex $buses end]) + 0.4}]
set width_max 0.0
set height_max 0.0
foreach c {a b} {
    lassign [dict get $cap($c) bottom] x1 y1 x2 y2
    set width_max [expr {max($width_max, $x2 - $x1)}]
    set height_max [expr {max($height_max, $y2 - $y1)}]
}
set column_x(0) [expr {$block_x + $width_max / 2.0}]
set column_x(1) [expr {$column_x(0) + $width_max + 2.0}]
set row_y(0) [expr {$bus_bottom - 1.5 - $height_max / 2.0}]
set row_y(1) [expr {$bus_top + 1.5 + $height_max / 2.0}]

# half, column, row, top plate, bottom plate
set halves {
    a 0 0 a_p a_n
    b 1 0 outp outn
    b 0 1 outn outp
    a 1 1 a_n a_p
}
foreach {c col row top_net bottom_net} $halves {
    lassign [dict get $cap($c) bottom] x1 y1 x2 y2
    set origin_x [expr {$column_x($col) - ($x1 + $x2) / 2.0}]
    set origin_y [expr {$row_y($row) - ($y1 + $y2) / 2.0}]
    place gmc_mim_$c $origin_x $origin_y
    lassign [dict get $cap($c) plate] p1 q1 p2 q2
    set plate_x1 [expr {$origin_x + $p1}]
    set plate_x2 [expr {$origin_x + $p2}]
    set plate_y1 [expr {$origin_y + $q1}]
    set plate_y2 [expr {$origin_y + $q2}]

    # top plate
    set stub_x [expr {($plate_x1 + $plate_x2) / 2.0 + ($row == 0 ? -1 : 1) * ($plate_x2 - $plate_x1) / 4.0}]
    if {$row == 0} {
        rect m4 [expr {$stub_x - 1.0}] [expr {$plate_y2 - 1.0}] [expr {$stub_x + 1.0}] [expr {$bus_y($top_net) + 0.4}]
    } else {
        rect m4 [expr {$stub_x - 1.0}] [expr {$bus_y($top_net) - 0.4}] [expr {$stub_x + 1.0}] [expr {$plate_y1 + 1.0}]
    }
    for {set k -1} {$k <= 1} {incr k} {via3 [expr {$stub_x + $k * 0.6}] $bus_y($top_net)}

    # bottom plate
    set tap_x [expr {$origin_x + [dict get $cap($c) tap_x]}]
    if {$row == 0} {
        rect m4 [expr {$tap_x - 0.24}] [expr {$origin_y + [dict get $cap($c) tap_y2] - 1.0}] \
            [expr {$tap_x + 0.24}] [expr {$bus_y($bottom_net) + 0.4}]
    } else {
        rect m4 [expr {$tap_x - 0.24}] [expr {$bus_y($bottom_net) - 0.4}] \
            [expr {$tap_x + 0.24}] [expr {$origin_y + [dict get $cap($c) tap_y1] + 1.0}]
    }
    via3 $tap_x $bus_y($bottom_net)
    set block_right [expr {max($block_right, $tap_x + 0.6)}]
}

# BUSES
set bus_left [expr {$cell_x(gm_in) - 2.0 * $pitch}]
set bus_turn [expr {$clamp_right + 1.2}]
foreach bus $buses {
    rect m4 $bus_left [expr {$bus_y($bus) - 0.4}] [expr {$bus_turn + 0.3}] [expr {$bus_y($bus) + 0.4}]
    via3 $bus_turn $bus_y($bus)
    rect m3 [expr {$bus_turn - 0.3}] [expr {$bus_y($bus) - 0.4}] $block_right [expr {$bus_y($bus) + 0.4}]
}

# PORTS
proc port_label {name layer x y} {
    centred $x $y 0.1 0.1
    label $name center $layer
    port make
}
set in_x $cell_x(gm_in)
port_label inp metal3 [expr {$in_x + $trunk_slot(inp) * $pitch / 2.0}] 1.0
port_label inn metal3 [expr {$in_x + $trunk_slot(inn) * $pitch / 2.0}] 1.0
port_label outp metal4 [expr {$bus_left + 0.5}] $bus_y(outp)
port_label outn metal4 [expr {$bus_left + 0.5}] $bus_y(outn)
port_label a_p metal4 [expr {$bus_left + 0.5}] $bus_y(a_p)
port_label a_n metal4 [expr {$bus_left + 0.5}] $bus_y(a_n)
port_label vcm metal3 $clamp_centre [expr {($vcm_row(n) + $vcm_row(p)) / 2.0}]
port_label clamp_on metal2 {*}$gate_label(clamp_on)
port_label clamp_off metal2 {*}$gate_label(clamp_off)
port_label vdd_f metal2 [expr {$strap_left + 0.3}] $rail(3)
port_label vdd_q metal2 [expr {$strap_left + 0.3}] $rail(5)
port_label vss metal2 [expr {$strap_left + 0.3}] $rail(0)

# OUTPUT
select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
