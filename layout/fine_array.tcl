# UNIT GEOMETRY
set unit_width 9.4     ;# two rppd pairs beside the MIM column, the TopVia2 pad 0.6 um clear of CP
set unit_height 32.4   ;# a 30 um rppd piece with its heads, and the VSS rails
set columns 9
set rows 7
set x_mid [expr {$unit_width / 2.0}]
set y_mid [expr {$unit_height / 2.0}]
set track_pitch 0.6    ;# Metal3 at 0.3 um, with room for a via pad beside the next track
set track_base 2.4     ;# F tracks below the SWN plate, clear of the resistor heads

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square pads on each metal from bottom to top, then one cut per level. A 0.4 um
# pad meets the Metal2 to Metal5 minimum area, and a 0.26 um via holds one cut.
proc stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# TopVia1 from a Metal5 pad to a TopMetal1 pad of the minimum TopMetal1 width
proc top_via {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc label_at {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ONE UNIT
# The unit is symmetric about its centre under a half turn: the P half (switch node
# SWP, bias RP1 and RP2, caps CP and CGP, run OUTP) maps onto the N half. The node
# capacitors have their top plate on VSS, so each switch node is one Metal5 plate
# under its two MIMs.
proc draw_unit {name dummy} {
    global unit_width unit_height x_mid y_mid track_base
    load $name
    set w $unit_width
    set h $unit_height
    set xm $x_mid
    set ym $y_mid

    # Devices, sized as in the schematic. The rppd pitch of 1.2 um keeps the
    # EXTBlock that the build adds 0.31 um apart, and CP needs the deck's MIM
    # minimum in place of the generator's 2 um.
    box values 0.95um 0.77um 0.95um 0.77um
    magic::gencell sg13g2::rppd RP w 0.5 l 30 nx 2 res_spacing 0.7 guard 0 bar 0 vias 0
    box values [expr {$w - 2.65}]um 0.77um [expr {$w - 2.65}]um 0.77um
    magic::gencell sg13g2::rppd RN w 0.5 l 30 nx 2 res_spacing 0.7 guard 0 bar 0 vias 0
    box values [expr {$xm - 1.42}]um [expr {$ym + 5.1}]um [expr {$xm - 1.42}]um [expr {$ym + 5.1}]um
    magic::gencell sg13g2::cap_cmim CP w 1.64 l 1.64 wmin 1.14 lmin 1.14
    box values [expr {$xm - 1.42}]um [expr {$ym - 7.94}]um [expr {$xm - 1.42}]um [expr {$ym - 7.94}]um
    magic::gencell sg13g2::cap_cmim CN w 1.64 l 1.64 wmin 1.14 lmin 1.14
    box values [expr {$xm - 1.6}]um [expr {$ym + 1.6}]um [expr {$xm - 1.6}]um [expr {$ym + 1.6}]um
    magic::gencell sg13g2::cap_cmim CGP w 2.0 l 2.0
    box values [expr {$xm - 1.6}]um [expr {$ym - 4.8}]um [expr {$xm - 1.6}]um [expr {$ym - 4.8}]um
    magic::gencell sg13g2::cap_cmim CGN w 2.0 l 2.0
    box values [expr {$xm - 0.405}]um [expr {$ym - 1.37}]um [expr {$xm - 0.405}]um [expr {$ym - 1.37}]um
    magic::gencell sg13g2::sg13_lv_nmos M1 w 2 l 0.13 nf 1 guard 0
    select clear

    # VSS rails, shared with the rows above and below
    rect metal1 0 -0.3 $w 0.3
    rect metal1 0 [expr {$h - 0.3}] $w [expr {$h + 0.3}]

    # Resistor heads: SWP and the VSS end at the top, BIASP at the bottom
    set top [expr {$ym + 15.24}]
    set bottom [expr {$ym - 15.24}]
    rect metal1 0.97 [expr {$bottom - 0.18}] 2.63 [expr {$bottom + 0.18}]
    rect metal1 2.17 [expr {$top - 0.18}] 2.63 $h
    rect metal1 [expr {$w - 2.63}] [expr {$top - 0.18}] [expr {$w - 0.97}] [expr {$top + 0.18}]
    rect metal1 [expr {$w - 2.63}] 0 [expr {$w - 2.17}] [expr {$bottom + 0.18}]

    # Switch node plates and their runs to the resistor heads
    rect metal5 [expr {$xm - 1.6}] [expr {$ym + 1.6}] [expr {$xm + 1.6}] [expr {$ym + 7.94}]
    rect metal5 [expr {$xm - 1.6}] [expr {$ym - 7.94}] [expr {$xm + 1.6}] [expr {$ym - 1.6}]
    rect metal5 [expr {$xm - 1.6}] [expr {$ym + 7.94}] [expr {$xm - 0.8}] [expr {$top + 0.4}]
    rect metal5 0.8 [expr {$top - 0.4}] [expr {$xm - 0.8}] [expr {$top + 0.4}]
    rect metal5 [expr {$xm + 0.8}] [expr {$bottom - 0.4}] [expr {$xm + 1.6}] [expr {$ym - 7.94}]
    rect metal5 [expr {$xm + 0.8}] [expr {$bottom - 0.4}] [expr {$w - 0.8}] [expr {$bottom + 0.4}]
    stack 1.2 $top 1 5
    stack [expr {$w - 1.2}] $bottom 1 5
    label_at SWP metal5 $xm [expr {$ym + 6.0}]
    label_at SWN metal5 $xm [expr {$ym - 6.0}]
    label_at BIASP metal1 1.8 $bottom
    label_at BIASN metal1 [expr {$w - 1.8}] $top

    # Switch drain and source up to the plates
    rect metal2 [expr {$xm - 0.9}] [expr {$ym + 0.6}] [expr {$xm - 0.155}] [expr {$ym + 0.8}]
    rect metal2 [expr {$xm - 1.0}] [expr {$ym + 0.6}] [expr {$xm - 0.8}] [expr {$ym + 1.9}]
    stack [expr {$xm - 0.9}] [expr {$ym + 1.9}] 2 5
    rect metal2 [expr {$xm + 0.155}] [expr {$ym - 0.8}] [expr {$xm + 0.9}] [expr {$ym - 0.6}]
    rect metal2 [expr {$xm + 0.8}] [expr {$ym - 1.9}] [expr {$xm + 1.0}] [expr {$ym - 0.6}]
    stack [expr {$xm + 0.9}] [expr {$ym - 1.9}] 2 5

    # VSS at the centre: node MIM top plates, substrate taps and runs to the rails
    rect metal6 [expr {$xm - 0.82}] [expr {$ym - 3.2}] [expr {$xm + 0.82}] [expr {$ym + 3.2}]
    rect metal6 [expr {$xm - 1.64}] [expr {$ym - 0.82}] [expr {$xm + 1.64}] [expr {$ym + 0.82}]
    foreach side {-1 1} {
        set x [expr {$xm + 1.0 * $side}]
        top_via $x $ym
        stack $x $ym 1 5
        box values [expr {$x - 0.08}]um [expr {$ym - 0.5 * $side - 0.38}]um \
            [expr {$x + 0.08}]um [expr {$ym - 0.5 * $side + 0.38}]um
        sg13g2::subconn_draw
    }
    rect metal2 [expr {$xm - 1.1}] 0 [expr {$xm - 0.9}] $ym
    rect metal2 [expr {$xm + 0.9}] $ym [expr {$xm + 1.1}] $h
    stack [expr {$xm - 1.0}] 0 1 2
    stack [expr {$xm + 1.0}] $h 1 2
    label_at VSS metal1 [expr {$w / 2.0}] 0

    # Gate down to the F tracks. The unused upper gate pad is lengthened to the
    # Metal2 minimum area.
    rect metal2 [expr {$xm - 0.1}] [expr {$ym + 1.075}] [expr {$xm + 0.1}] [expr {$ym + 1.9}]
    rect metal2 [expr {$xm - 0.1}] [expr {$track_base - 0.2}] [expr {$xm + 0.1}] [expr {$ym - 1.1}]
    label_at F metal2 $xm [expr {$ym - 2.0}]

    # Tank side: one TopMetal1 run per row through the series MIMs' top plates. The
    # run keeps to the MIM's own edges, since the deck counts any TopMetal1 beside a
    # MIM as a space to it. A dummy instead ties its plates to the VSS plates below,
    # so that LVS drops it.
    if {$dummy} {
        rect metal5 [expr {$xm - 1.6}] [expr {$ym - 1.6}] [expr {$xm + 1.6}] [expr {$ym + 1.6}]
        rect metal6 [expr {$xm - 0.82}] [expr {$ym + 3.2}] [expr {$xm + 0.82}] [expr {$ym + 5.92}]
        rect metal6 [expr {$xm - 0.82}] [expr {$ym - 5.92}] [expr {$xm + 0.82}] [expr {$ym - 3.2}]
        rect metal1 0.97 0 1.43 [expr {$bottom}]
        rect metal1 [expr {$w - 1.43}] $top [expr {$w - 0.97}] $h
        rect metal2 [expr {$xm - 1.1}] [expr {$track_base - 0.2}] [expr {$xm + 0.1}] $track_base
    } else {
        rect metal6 0 [expr {$ym + 5.7}] $w [expr {$ym + 7.34}]
        rect metal6 0 [expr {$ym - 7.34}] $w [expr {$ym - 5.7}]
        label_at OUTP metal6 2.2 [expr {$ym + 6.52}]
        label_at OUTN metal6 [expr {$w - 2.2}] [expr {$ym - 6.52}]
    }

    # Placed by its frame, not by the rails that reach into the next row
    property FIXED_BBOX [list 0 0 $w $h]
}

draw_unit fine_unit 0
draw_unit fine_dummy 1

# ARRAY
# Code 0 sits at the centre, and each later pair of codes takes two places
# symmetric about it, nearest first, so a linear gradient cancels in both
# directions after every pair.
load fine_array
set centre_column [expr {($columns - 1) / 2}]
set centre_row [expr {($rows - 1) / 2}]
set places {}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set dx [expr {($column - $centre_column) * $unit_width}]
        set dy [expr {($row - $centre_row) * $unit_height}]
        if {$dx > 0 || ($dx == 0 && $dy > 0)} {
            lappend places [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $column $row]
        }
    }
}
set order [list [list $centre_column $centre_row]]
set flip 0
foreach place [lsort -real -index 0 [lsort -real -index 1 $places]] {
    lassign $place distance angle column row
    set image [list [expr {2 * $centre_column - $column}] [expr {2 * $centre_row - $row}]]
    if {$flip} {
        lappend order $image [list $column $row]
    } else {
        lappend order [list $column $row] $image
    }
    set flip [expr {!$flip}]
}

set code 0
foreach place $order {
    set unit_at($place) $code
    incr code
}

set dummies 0
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        box values [expr {$column * $unit_width}]um [expr {$row * $unit_height}]um \
            [expr {$column * $unit_width}]um [expr {$row * $unit_height}]um
        if {[info exists unit_at([list $column $row])]} {
            getcell fine_unit
            identify XU_$unit_at([list $column $row])
        } else {
            getcell fine_dummy
            identify XD_$dummies
            incr dummies
        }
    }
}

# F TRACKS
# The left half of a row runs its gates out to the left edge and the right half
# to the right, on one Metal3 track each below the SWN plates.
set left_edge [expr {-$unit_width}]
set right_edge [expr {($columns + 1) * $unit_width}]
foreach place $order {
    lassign $place column row
    set code $unit_at($place)
    set x [expr {$column * $unit_width + $x_mid}]
    if {$column <= $centre_column} {
        set slot $column
        set edge $left_edge
    } else {
        set slot [expr {$columns - 1 - $column}]
        set edge $right_edge
    }
    set y [expr {$row * $unit_height + $track_base + $slot * $track_pitch}]
    rect metal3 [expr {min($x, $edge)}] [expr {$y - 0.15}] [expr {max($x, $edge)}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$row * $unit_height + $track_base - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    stack $x $y 2 3
    label_at F$code metal3 $edge $y
    port make
}

# OUTP AND OUTN BUSES
# The TopMetal1 runs of a row end at the first unit for OUTP and at the last for
# OUTN, where TopVia2 takes them over the dummies to a TopMetal2 collector. Runs
# along the short side of the units are a third as long as column buses, and the
# OUTP and OUTN runs stay 13 um apart.
set row_low [expr {$y_mid - 6.52}]
set row_high [expr {$y_mid + 6.52}]
set collector_left [expr {$left_edge - 4.0}]
set collector_right [expr {$right_edge + 4.0}]
set pad_left 2.2
set pad_right [expr {$columns * $unit_width - 2.2}]
for {set row 0} {$row < $rows} {incr row} {
    foreach {x y edge} [list $pad_left [expr {$row * $unit_height + $row_high}] $collector_left \
                            $pad_right [expr {$row * $unit_height + $row_low}] $collector_right] {
        rect metal6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        rect metal7 [expr {min($x - 1.0, $edge)}] [expr {$y - 1.0}] [expr {max($x + 1.0, $edge)}] [expr {$y + 1.0}]
    }
}
set bottom [expr {$row_low - 1.0}]
set top [expr {($rows - 1) * $unit_height + $row_high + 1.0}]
# Collectors at the TopMetal2 minimum width
rect metal7 $collector_left $bottom [expr {$collector_left + 2.0}] $top
rect metal7 [expr {$collector_right - 2.0}] $bottom $collector_right $top
label_at OUTP metal7 [expr {$collector_left + 1.0}] [expr {$rows * $unit_height / 2.0}]
port make
label_at OUTN metal7 [expr {$collector_right - 1.0}] [expr {$rows * $unit_height / 2.0}]
port make

# SUPPLY PORTS
# VSS straps join the rails at both sides. VDD is a port of the schematic that no
# unit uses, so it is one labelled pad.
set rail_low [expr {-$unit_height - 0.3}]
set rail_high [expr {($rows + 1) * $unit_height + 0.3}]
rect metal1 [expr {$left_edge - 1.0}] $rail_low $left_edge $rail_high
rect metal1 $right_edge $rail_low [expr {$right_edge + 1.0}] $rail_high
label_at VSS metal1 [expr {$left_edge - 0.5}] [expr {$rows * $unit_height / 2.0}]
port make
rect metal1 [expr {$left_edge - 2.5}] [expr {$rail_low - 1.5}] [expr {$left_edge - 1.5}] [expr {$rail_low - 0.5}]
label_at VDD metal1 [expr {$left_edge - 2.0}] [expr {$rail_low - 1.0}]
port make

gds write fine_array.gds
quit -noprompt
