drc off
cellname create core
load core
select top cell

# Each shape of the upper half is painted twice, the second time turned by 180
# degrees about the pair's centre. The turn maps M1 onto M2, C1 onto C2, R1 onto
# R2, OUTN onto OUTP and G1 onto G2, so both halves carry the same wiring.
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    box values [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
    paint $layer
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    box values [expr {-$x}] [expr {-$y}] [expr {-$x}] [expr {-$y}]
    getcell $cell 180 child 0 0
}

proc pin {name layer x y {port 1}} {
    box values $x $y $x $y
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# DEVICES
# The pair is split into four pieces of six fingers each, in two rows: ABBA over
# BAAB, with A = M1 and B = M2. Every piece has its own diffusion, so the gate
# rails of neighbouring A and B pieces stay apart.
# Via1 covers the outer 45% of each drain strip and the inner 45% of each TAIL
# strip, so the Metal2 of the two nets never runs side by side.
set piece [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 6 \
    guard 0 conn_gates 1 topc 1 botc 0 viasrc -45 viadrn +45 \
    doports 0]   ;# 5u fingers, 24 a device as in the schematic
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 2 \
    guard 0 conn_gates 1 topc 1 botc 0 doports 0]   ;# two fingers at each row end
set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 6.2 \
    bar 0 guard 0 doports 0]
set coupling [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 \
    wmax 75 lmax 75 doports 0]   ;# the generator stops at 30u, the kit's rule at 5625 um2
load core
select top cell

set pitch 3.57   ;# piece width 3.36 plus 0.21 diffusion space
set row 3.095    ;# puts the upper row's diffusion at y 0.5 to 5.5
set inner [expr {$pitch / 2.0}]
set outer [expr {$inner + $pitch}]
set end [expr {$outer + 1.68 + 0.21 + 0.66}]

foreach x [list -$outer -$inner $inner $outer] {
    place $piece $x $row
}
place $dummy -$end $row
place $dummy $end $row

place $resistor -10.6 3.82          ;# top contact on the G1 bus, bottom one beside VG
place $coupling 0 30.9              ;# C1, 0.8u above the OUTN collector

# SUBSTRATE RING
rect psd -9.7 6.3 9.7 6.7
rect psd -9.7 -6.7 -9.3 6.7
rect psc -9.0 6.42 9.0 6.58
rect psc -9.58 -6.0 -9.42 6.0
rect m1 -9.7 6.3 9.7 6.7
rect m1 -9.7 -6.7 -9.3 6.7

# DRAINS AND TAIL
# Magic's drain strips sit at the piece ends and serve as sources here, so
# each piece has TAIL at both ends and three drain strips inside.
rect m3 -8.6 -2.7 8.6 2.7            ;# TAIL plate over both rows' inner halves
foreach x [list -$outer -$inner $inner $outer] {
    foreach offset {-1.53 -0.51 0.51 1.53} {
        set s [expr {$x + $offset}]
        rect via2 [expr {$s - 0.1}] 0.85 [expr {$s + 0.1}] 2.6
    }
    foreach offset {-1.02 0 1.02} {
        set d [expr {$x + $offset}]
        rect via2 [expr {$d - 0.1}] 3.4 [expr {$d + 0.1}] 5.2
    }
}
foreach x [list -$end $end] {
    foreach offset {-0.51 0 0.51} {
        set s [expr {$x + $offset}]
        rect via2 [expr {$s - 0.1}] 0.75 [expr {$s + 0.1}] 2.6
    }
    rect m2 [expr {$x - 0.61}] 5.3 [expr {$x + 0.61}] 5.82   ;# dummy gate to TAIL
}

set bar 1.25   ;# drain bar half width, over the three drain strips
rect m3 [expr {-$outer - $bar}] 3.3 [expr {-$outer + $bar}] 5.3
rect m3 [expr {-$inner - $bar}] 3.3 [expr {$inner + $bar}] 5.3
rect m3 [expr {$outer - $bar}] 3.3 [expr {$outer + $bar}] 5.3

# drain straps, 1u apart from the opposite drain's
rect m4 -1.5 3.3 1.5 11.5
rect via3 -1.4 3.4 1.4 5.2
foreach x [list -$outer $outer] {
    rect m4 [expr {$x - 1.5}] -5.3 [expr {$x - 0.5}] 11.5
    rect via3 [expr {$x - 1.15}] -5.2 [expr {$x - 0.6}] -3.4
}
rect m4 [expr {-$outer - 1.5}] 9.5 [expr {$outer - 0.5}] 11.5   ;# OUTN collector

# OUTN up to the top plate of C1
rect via4 -1.8 9.6 1.8 11.4
rect m5 -2.0 9.5 2.0 11.5
rect via5 -1.5 9.9 1.5 11.1
rect m6 -2.0 9.5 2.0 14.0

# GATES
# Every piece is contacted on its outer side only. G1 reaches the upper row's
# A pieces over the near bus and the lower row's A pieces over the far line,
# through the strap on the left.
rect m3 -12.6 6.9 [expr {$outer + 1.0}] 7.5         ;# G1 near bus
rect m3 [expr {-$inner - 0.3}] 8.3 12.6 8.9         ;# G2 far line
# A stub either covers a via bump of the gate rail or keeps 0.21u from it.
foreach x [list -$outer $outer] {
    rect m2 [expr {$x - 1.53}] 5.62 [expr {$x + 1.53}] 7.5
    rect via2 [expr {$x - 1.4}] 6.95 [expr {$x + 1.4}] 7.45
}
foreach x [list -$inner $inner] {
    rect m2 [expr {$x - 0.4}] 5.62 [expr {$x + 0.4}] 8.9
    rect via2 [expr {$x - 0.3}] 8.4 [expr {$x + 0.3}] 8.8
}

rect m4 -12.6 -8.9 -11.6 14.0                       ;# G1 strap
rect via3 -12.5 7.0 -11.7 7.4
rect via3 -12.5 -8.8 -11.7 -8.4
rect via4 -12.5 12.5 -11.7 13.9                     ;# onto the bottom plate of C1

# BIAS
rect m2 -10.85 6.9 -10.35 7.5
rect via2 -10.7 7.1 -10.5 7.3
rect m2 -10.9 -0.35 -10.3 0.625
rect via2 -10.8 -0.25 -10.4 0.25
rect m3 -10.9 -0.35 -10.3 0.35
rect via3 -10.8 -0.25 -10.4 0.25
rect m4 -10.9 -0.35 -10.3 0.35
rect via4 -10.8 -0.25 -10.4 0.25
rect m5 -11.0 -0.4 11.0 0.4                         ;# VG line through the centre

# LABELS
pin OUTP m6 0 -12.0
pin OUTN m6 0 12.0
pin TAIL m3 -8.0 0
pin VG m5 0 0
pin VSS m1 -9.5 6.5
pin G1 m4 -12.1 3.0 0
pin G2 m4 12.1 -3.0 0

select top cell
gds write core.gds
quit -noprompt
