# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

proc device {name type w l nf x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf doports 0 {*}$args
}

# Centre of source/drain strip i of a device drawn at x
proc strip {x l i} {
    return [expr {$x + 0.15 + $i * ($l + 0.38)}]
}

proc width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# ROW DEVICES
# NMOS with 5 um fingers drawn at (x, y), every gate on one top contact row. Odd strips
# land on the lower band (yr 0.40 to 2.45), even strips on the upper band (2.90 to 4.95),
# both on Metal2 under a Metal3 copy. The gate row takes a Metal2 line (5.35 to 5.85).
proc rowdevice {name l nf x y} {
    device $name sg13_lv_nmos 5 $l $nf $x $y guard 0 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0
}

proc gate {l nf x y} {
    set left [strip $x $l 0]
    set right [strip $x $l $nf]
    rect metal1 $left [expr {$y + 5.32}] $right [expr {$y + 5.80}]
    rect via1 [expr {$left + 0.1}] [expr {$y + 5.45}] [expr {$right - 0.1}] [expr {$y + 5.65}]
}

proc bands {l nf x y} {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip $x $l $i]
        if {$i % 2} {
            rect via1 [expr {$sx - 0.1}] [expr {$y + 0.5}] [expr {$sx + 0.1}] [expr {$y + 2.35}]
        } else {
            rect via1 [expr {$sx - 0.1}] [expr {$y + 3.0}] [expr {$sx + 0.1}] [expr {$y + 4.85}]
        }
    }
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    set x1 [expr {[strip $x $l 1] - 0.15}]
    set x2 [expr {[strip $x $l $last] + 0.15}]
    foreach layer {metal2 metal3} {rect $layer $x1 [expr {$y + 0.4}] $x2 [expr {$y + 2.45}]}
    rect via2 [expr {$x1 + 0.1}] [expr {$y + 0.6}] [expr {$x2 - 0.1}] [expr {$y + 2.25}]
    set x1 [expr {[strip $x $l 0] - 0.15}]
    set x2 [expr {[strip $x $l $nf] + 0.15}]
    foreach layer {metal2 metal3} {rect $layer $x1 [expr {$y + 2.9}] $x2 [expr {$y + 4.95}]}
    rect via2 [expr {$x1 + 0.1}] [expr {$y + 3.1}] [expr {$x2 - 0.1}] [expr {$y + 4.75}]
}

# Substrate rail under a row, 1 um of Metal1 on VSS, which carries a third of the
# array current at most
proc rail {y} {
    global left right
    rect metal1 $left [expr {$y - 1.5}] $right [expr {$y - 0.5}]
    rect psd [expr {$left + 0.2}] [expr {$y - 1.45}] [expr {$right - 0.2}] [expr {$y - 0.55}]
    rect psc [expr {$left + 0.3}] [expr {$y - 1.35}] [expr {$right - 0.3}] [expr {$y - 0.65}]
}

# Via stack between two metals over one area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect via$level $x1 $y1 $x2 $y2
    }
    rect metal$to [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

load tail_dac
box 0 0 0 0

# FLOORPLAN
set left 0.0
set right 127.2
set centre 63.6
set rows {7.0 15.5 24.0}       ;# current array rows, 8.5 um pitch
set row_v 34.0                 ;# VDD switches and inverters
set row_b 42.5                 ;# tail switches of bits 2 to 0
set row_a 51.0                 ;# tail switch of bit 3
set cap_y 63.5

# CURRENT ARRAY
# Fifteen 50u/0.5u units in three rows of five, point-symmetric about the centre unit
# (bit 0), so that every bit's centroid sits on the array's centre. A two-finger dummy
# closes each row at both ends.
set pattern {{3 1 3 2 3} {2 3 0 3 2} {3 2 3 1 3}}
set unit_l 0.5                 ;# W/L of 100 per unit, Vdsat near 0.13 V at ss_cold
set unit_nf 10                 ;# 5 um fingers as in the schematic
set unit_w [width $unit_l $unit_nf]
set dummy_w [width $unit_l 2]
set gap 0.6
set array_w [expr {2 * $dummy_w + 5 * $unit_w + 6 * $gap}]
set array_x [expr {$centre - $array_w / 2}]
set trunk_x {90.17 71.68 51.21 34.27}   ;# X0 to X3, over each bit's VDD switch
set trunk_w {1.0 1.0 1.4 2.0}            ;# with the bit current, 1.6 mA on X3

set count 0
foreach y $rows line $pattern {
    rail $y

    # dummies
    foreach x [list $array_x [expr {$array_x + $array_w - $dummy_w}]] {
        rowdevice D$count $unit_l 2 $x $y
        incr count
        for {set i 0} {$i <= 2} {incr i} {
            set sx [strip $x $unit_l $i]
            rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.5}] [expr {$sx + 0.13}] [expr {$y + 0.25}]
        }
        rect metal1 [expr {[strip $x $unit_l 0] - 0.13}] [expr {$y + 4.9}] [expr {[strip $x $unit_l 2] + 0.13}] [expr {$y + 5.48}]
    }

    # units: sources down to the rail, drains on a Metal2 plate, a via to the bit's track
    set x [expr {$array_x + $dummy_w + $gap}]
    set used {}
    foreach bit $line {
        rowdevice U$count $unit_l $unit_nf $x $y
        incr count
        gate $unit_l $unit_nf $x $y
        for {set i 0} {$i <= $unit_nf} {incr i} {
            set sx [strip $x $unit_l $i]
            if {$i % 2} {
                rect via1 [expr {$sx - 0.1}] [expr {$y + 0.5}] [expr {$sx + 0.1}] [expr {$y + 4.85}]
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.5}] [expr {$sx + 0.13}] [expr {$y + 0.25}]
            }
        }
        rect metal2 [expr {[strip $x $unit_l 1] - 0.15}] [expr {$y + 0.4}] [expr {[strip $x $unit_l 9] + 0.15}] [expr {$y + 4.95}]
        set track [expr {$y + 0.5 + 1.15 * $bit}]
        set middle [expr {$x + $unit_w / 2}]
        rect via2 [expr {$middle - 2.5}] [expr {$track + 0.15}] [expr {$middle + 2.5}] [expr {$track + 0.65}]
        lappend used $bit
        set x [expr {$x + $unit_w + $gap}]
    }

    # NB line over the gate rows
    rect metal2 10.0 [expr {$y + 5.35}] [expr {$array_x + $array_w}] [expr {$y + 5.85}]

    # one Metal3 track per bit in the row, 0.8 um wide, out to the bit's trunk
    foreach bit [lsort -unique $used] {
        set track [expr {$y + 0.5 + 1.15 * $bit}]
        set tx [lindex $trunk_x $bit]
        set half [expr {[lindex $trunk_w $bit] / 2}]
        set x1 [expr {min($array_x, $tx - $half)}]
        set x2 [expr {max($array_x + $array_w, $tx + $half)}]
        rect metal3 $x1 $track $x2 [expr {$track + 0.8}]
        rect via3 [expr {$tx - $half + 0.1}] [expr {$track + 0.15}] [expr {$tx + $half - 0.1}] [expr {$track + 0.65}]
    }
}
set first [lindex $rows 0]
set last [lindex $rows end]
rect metal2 10.0 [expr {$first + 5.35}] 11.0 [expr {$last + 5.85}]
pin NB metal2 10.0 [expr {$first + 5.35}] 11.0 [expr {$last + 5.85}]

# TAIL SWITCHES
# Bit 3 in row A, bits 2 to 0 in row B, each under a Metal2 gate line that takes the bit's
# code and is brought down to its inverter on Metal4. Even strips are TAIL, odd strips X.
set switch_l 0.13
set m7_w [width $switch_l 144]                       ;# 720u, drop under 20 mV at ss_cold
set m7_x [expr {$centre - $m7_w / 2}]
rail $row_a
rowdevice M7 $switch_l 144 $m7_x $row_a
gate $switch_l 144 $m7_x $row_a
bands $switch_l 144 $m7_x $row_a
rect metal2 $m7_x [expr {$row_a + 5.35}] [expr {$m7_x + $m7_w}] [expr {$row_a + 5.85}]
set tail_a [list $m7_x [expr {$m7_x + $m7_w}]]

rail $row_b
set row_b_w [expr {[width $switch_l 72] + [width $switch_l 36] + [width $switch_l 18] + 2.0}]
set x [expr {$centre - $row_b_w / 2}]
set tail_b [list $x [expr {$x + $row_b_w}]]
foreach name {M6 M5 M4} nf {72 36 18} {              ;# 360u, 180u, 90u, scaled with the bit
    rowdevice $name $switch_l $nf $x $row_b
    gate $switch_l $nf $x $row_b
    bands $switch_l $nf $x $row_b
    set w [width $switch_l $nf]
    rect metal2 $x [expr {$row_b + 5.35}] [expr {$x + $w}] [expr {$row_b + 5.85}]
    set x [expr {$x + $w + 1.0}]
}

# TAIL band on Metal3 across each row
foreach y [list $row_a $row_b] span [list $tail_a $tail_b] {
    rect metal3 [lindex $span 0] [expr {$y + 2.9}] [lindex $span 1] [expr {$y + 4.95}]
}

# VDD SWITCHES AND INVERTERS
# Each bit is a VDD switch, its inverter PMOS and NMOS, left to right, under the row's
# VDD line. The inverter devices have rings contacted on two sides only, so that the
# output leaves both of them on Metal1 towards the gap between them.
rail $row_v
# bit, x, VDD switch fingers, PMOS finger width and fingers, NMOS width: the inverter
# scales with the bit, and each VDD switch sits under its bit's tail switch in row B
set groups {
    3 28.0 24 2 2 2.0
    2 48.0 12 2 1 1.0
    1 70.0 6 1 1 0.5
    0 89.0 3 0.6 1 0.3
}
set inputs {}
foreach {bit x nf p_w p_nf n_w} $groups {
    set name [lindex {M8 M9 M10 M11} $bit]
    rowdevice $name $switch_l $nf $x $row_v                ;# a sixth of the tail switch
    set w [width $switch_l $nf]
    bands $switch_l $nf $x $row_v
    gate $switch_l $nf $x $row_v
    rect metal3 $x [expr {$row_v + 2.9}] [expr {$x + $w}] [expr {$row_v + 5.85}]

    # NWell kept 0.6 um from the NMOS diffusion on both sides
    set y [expr {$row_v + 0.6}]
    set px [expr {$x + $w + 1.06}]
    set p_span [expr {$p_nf == 2 ? 2.5 : 1.99}]
    set nx [expr {$px + $p_span + 0.65}]
    set p_name [lindex {M12 M13 M14 M15} $bit]
    set n_name [lindex {M16 M17 M18 M19} $bit]
    if {$p_nf == 2} {
        device $p_name sg13_lv_pmos $p_w $switch_l 2 $px $y guard 1 full_metal 0 glc 1 grc 1 gbc 1 gtc 0 viagate 0 viasrc 0 viadrn 0
    } else {
        device $p_name sg13_lv_pmos $p_w $switch_l 1 $px $y guard 1 full_metal 0 glc 1 grc 0 gbc 1 gtc 0 viagate 0 viasrc 0 viadrn 0
    }
    device $n_name sg13_lv_nmos $n_w $switch_l 1 $nx $y guard 1 full_metal 0 glc 0 grc 1 gbc 1 gtc 0 viagate 0 viasrc 0 viadrn 0

    # sources to the rings, NMOS ring down to the rail
    set low [expr {$y + 0.66}]
    rect metal1 [expr {$px - 0.08}] $low [expr {$px + 0.64}] [expr {$y + 0.52 + $p_w}]
    if {$p_nf == 2} {
        rect metal1 [expr {$px + 1.40}] $low [expr {$px + 2.12}] [expr {$y + 0.52 + $p_w}]
    }
    rect metal1 [expr {$nx + 0.89}] $low [expr {$nx + 1.61}] [expr {$y + 0.52 + $n_w}]
    rect metal1 [expr {$nx + 0.26}] [expr {$row_v - 0.5}] [expr {$nx + 1.27}] $y

    # output: both drains to the gap, then up to the DB line
    set gx [expr {($px + $p_span - 0.31 + $nx - 0.15) / 2}]
    if {$p_nf == 2} {
        rect via1 [expr {$px + 0.92}] [expr {$y + 0.8}] [expr {$px + 1.12}] [expr {$y + 2.3}]
        rect metal2 [expr {$px + 0.87}] [expr {$y + 0.7}] [expr {$px + 1.17}] [expr {$y + 2.4}]
        rect metal2 [expr {$px + 0.87}] [expr {$y + 0.7}] [expr {$gx + 0.2}] [expr {$y + 1.1}]
    } else {
        rect metal1 [expr {$px + 0.89}] $low $gx [expr {$y + 0.82}]
    }
    rect metal1 [expr {$gx - 0.2}] $low [expr {$nx + 0.64}] [expr {$y + 0.82}]
    rect metal1 [expr {$gx - 0.2}] [expr {$y + 0.6}] [expr {$gx + 0.2}] [expr {$y + 0.95}]
    rect via1 [expr {$gx - 0.1}] [expr {$y + 0.66}] [expr {$gx + 0.1}] [expr {$y + 0.88}]
    rect metal2 [expr {$gx - 0.2}] [expr {$y + 0.6}] [expr {$gx + 0.2}] [expr {$row_v + 5.85}]
    rect metal2 $x [expr {$row_v + 5.35}] [expr {$gx + 0.2}] [expr {$row_v + 5.85}]
    tag DB$bit metal2 $x [expr {$row_v + 5.35}] [expr {$x + 1.0}] [expr {$row_v + 5.85}]

    # gates: up through the open ring tops to a Metal1 link
    set top [expr {$y + 1.6 + $p_w}]
    set gates [list [expr {$px + 0.765}] $p_w [expr {$nx + 0.765}] $n_w]
    if {$p_nf == 2} {lappend gates [expr {$px + 1.275}] $p_w}
    foreach {g w} $gates {
        rect metal1 [expr {$g - 0.13}] [expr {$y + 0.73 + $w}] [expr {$g + 0.13}] [expr {$top + 0.3}]
    }
    rect metal1 [expr {$px + 0.635}] $top [expr {$nx + 0.895}] [expr {$top + 0.3}]
    set dx [expr {$nx + 0.765}]
    stack 1 4 [expr {$dx - 0.1}] [expr {$top + 0.05}] [expr {$dx + 0.1}] [expr {$top + 0.25}]
    lappend inputs $bit $dx $top

    # unused bottom gate contacts, widened to the minimum Metal1 area
    rect metal1 [expr {$px + 0.4}] [expr {$y + 0.29}] [expr {$px + 0.51 * $p_nf + 0.62}] [expr {$y + 0.45}]
    rect metal1 [expr {$nx + 0.4}] [expr {$y + 0.29}] [expr {$nx + 1.13}] [expr {$y + 0.45}]

    # PMOS source and ring up to the VDD line
    set vy [expr {$y + 0.4 + $p_w / 2}]
    rect metal1 [expr {$px - 0.6}] [expr {$vy - 0.2}] [expr {$px + 0.08}] [expr {$vy + 0.2}]
    stack 1 3 [expr {$px - 0.5}] [expr {$vy - 0.1}] [expr {$px - 0.3}] [expr {$vy + 0.1}]
    rect metal3 [expr {$px - 0.6}] [expr {$vy - 0.2}] [expr {$px - 0.2}] [expr {$row_v + 5.85}]
}
rect metal3 28.0 [expr {$row_v + 5.35}] 97.0 [expr {$row_v + 5.85}]
pin VDD metal3 $centre [expr {$row_v + 5.35}] [expr {$centre + 1.0}] [expr {$row_v + 5.85}]

# CODE LINES DOWN TO THE INVERTERS
foreach {bit dx top} $inputs {
    set y [expr {$bit == 3 ? $row_a : $row_b}]
    stack 2 4 [expr {$dx - 0.1}] [expr {$y + 5.5}] [expr {$dx + 0.1}] [expr {$y + 5.7}]
    rect metal4 [expr {$dx - 0.3}] $top [expr {$dx + 0.3}] [expr {$y + 5.8}]
}
set x [lindex $tail_b 0]
foreach bit {2 1 0} nf {72 36 18} {
    pin D$bit metal2 [expr {$x + 0.5}] [expr {$row_b + 5.35}] [expr {$x + 1.5}] [expr {$row_b + 5.85}]
    set x [expr {$x + [width $switch_l $nf] + 1.0}]
}
pin D3 metal2 [expr {$m7_x + 0.5}] [expr {$row_a + 5.35}] [expr {$m7_x + 1.5}] [expr {$row_a + 5.85}]

# BIT TRUNKS
# Metal4 from each bit's switch rows down to its array tracks
foreach bit {0 1 2 3} {
    set tx [lindex $trunk_x $bit]
    set half [expr {[lindex $trunk_w $bit] / 2}]
    set bottom {}
    foreach y $rows line $pattern {
        if {$bit in $line} {lappend bottom [expr {$y + 0.5 + 1.15 * $bit}]}
    }
    set switch_rows [list $row_v [expr {$bit == 3 ? $row_a : $row_b}]]
    set top [expr {[lindex $switch_rows 1] + 2.45}]
    rect metal4 [expr {$tx - $half}] [lindex $bottom 0] [expr {$tx + $half}] $top
    foreach y $switch_rows {
        rect via3 [expr {$tx - $half + 0.1}] [expr {$y + 0.6}] [expr {$tx + $half - 0.1}] [expr {$y + 2.25}]
    }
    tag X$bit metal4 [expr {$tx - $half}] [expr {$row_v - 1.0}] [expr {$tx + $half}] [expr {$row_v - 0.5}]
}

# TAIL STRAPS AND BUS
# Sixteen 2 um Metal4 straps from the TAIL bands up to a 4 um bus on Metal3 and Metal4,
# for the 3 mA full scale. The straps keep clear of the trunks and code lines.
set bus_y 58.0
foreach sx {28.5 31.5 37.5 42.0 48.0 54.0 56.8 61.5 65.0 68.5 74.5 81.0 84.5 87.8 92.7 97.5} {
    set x1 [expr {$sx - 1.0}]
    set x2 [expr {$sx + 1.0}]
    set rows_under [list $row_a]
    if {$x1 > [lindex $tail_b 0] && $x2 < [lindex $tail_b 1]} {lappend rows_under $row_b}
    rect metal4 $x1 [expr {[lindex $rows_under end] + 2.9}] $x2 $bus_y
    foreach y $rows_under {
        rect via3 [expr {$x1 + 0.1}] [expr {$y + 3.1}] [expr {$x2 - 0.1}] [expr {$y + 4.75}]
    }
}
foreach layer {metal3 metal4} {rect $layer [lindex $tail_a 0] $bus_y [lindex $tail_a 1] [expr {$bus_y + 4.0}]}
rect via3 [expr {[lindex $tail_a 0] + 0.2}] [expr {$bus_y + 0.2}] [expr {[lindex $tail_a 1] - 0.2}] [expr {$bus_y + 3.8}]
pin TAIL metal4 $centre [expr {$bus_y + 1.5}] [expr {$centre + 1.0}] [expr {$bus_y + 2.5}]

# TAIL CAPACITOR
# Two 58 um squares of cap_cmim give 10 pF. The generator stops at 30 um by default, so
# its limit is raised to the kit's rule of 5625 um2 a device.
foreach name {C1 C2} x {4.0 64.0} {
    box values [um $x] [um $cap_y] [um $x] [um $cap_y]
    magic::gencell sg13g2::cap_cmim $name w 58 l 58 wmax 75 lmax 75 doports 0
    set c [expr {$x + 29.6}]
    rect metal5 [expr {$c - 5.0}] [expr {$bus_y + 0.2}] [expr {$c + 5.0}] [expr {$bus_y + 3.8}]
    rect via4 [expr {$c - 4.8}] [expr {$bus_y + 0.4}] [expr {$c + 4.8}] [expr {$bus_y + 3.6}]
    rect via5 [expr {$c - 4.5}] [expr {$bus_y + 0.5}] [expr {$c + 4.5}] [expr {$bus_y + 3.5}]
    rect metal6 [expr {$c - 5.0}] $bus_y [expr {$c + 5.0}] [expr {$cap_y + 1.5}]
}

# VSS FRAME AND BUS
# 3 um of Metal1 and Metal2 up both sides, joined to every rail and to the capacitors'
# bottom plates, and a 4 um bus of Metal1 to Metal4 along the bottom
foreach x1 [list $left [expr {$right - 3.0}]] {
    set x2 [expr {$x1 + 3.0}]
    foreach layer {metal1 metal2} {rect $layer $x1 0 $x2 [expr {$cap_y + 2.9}]}
    rect via1 [expr {$x1 + 0.3}] 4.5 [expr {$x2 - 0.3}] [expr {$cap_y - 0.5}]
    stack 2 5 [expr {$x1 + 0.3}] [expr {$cap_y + 0.3}] [expr {$x2 - 0.3}] [expr {$cap_y + 2.5}]
}
rect metal5 $left [expr {$cap_y + 0.2}] [expr {$left + 4.6}] [expr {$cap_y + 2.6}]
rect metal5 [expr {$right - 4.6}] [expr {$cap_y + 0.2}] $right [expr {$cap_y + 2.6}]
foreach layer {metal1 metal2 metal3 metal4} {rect $layer $left 0 $right 4.0}
foreach level {1 2 3} {rect via$level [expr {$left + 0.3}] 0.3 [expr {$right - 0.3}] 3.7}
pin VSS metal4 $centre 1.5 [expr {$centre + 1.0}] 2.5

select top cell
gds write tail_dac.gds
quit -noprompt
