# lpf_core layout

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc um {value} { return [format %.3fum $value] }

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
    port make
}

# Capacitor cells from the kit's generator
proc capacitor {name w l} {
    load $name
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l wmax 70 lmax 70]]
}
# The dummy ring is 10 um wide, because full-size dummies would take the MIM area past MIM.gR.
capacitor cap_unit 64.5 64.5
capacitor cap_side 10 64.5
capacitor cap_end 64.5 10
capacitor cap_corner 10 10
capacitor cap_c3 30 30
capacitor cap_bx 70 70
capacitor cap_dec 64.5 64.5

load lpf_core

# Floorplan
# Transistor cells abut on their pSD rings; the arrays keep 1 um of space and a 1.4 um tie outside them.
set px 6.7
set py 7.11
set xa 5.75
set ya 5.73
set xb 143.15
set xc 48.35
set yc [expr {$ya + 201.83 + 3 * 3.4}]
set pitch 66.5
set dummy 39.25

# Transistor rows, with a substrate tie row after every fourth so that ties lie within 20 um
proc row_y {row} {
    global ya py
    return [expr {$ya + $row * $py + ($row / 4) * 3.4}]
}

# Devices: collector, base and emitter nets
array set pins {
    Q1 {b afb vlift}   Q2 {ccol b a}      Q3 {ccol b x1}
    Q4 {c4 x1 x2}      Q5 {b5 b5 x2}      Q6 {c6 b5 vlift}
    Q7 {x1 c4 vlift}   Q8 {ccol h c4}     Q9 {m9 m9 vlift}   Q10 {h h m9}
}

# Rails above the transistors, lowest first, each from its first strap to its pin or capacitor
# c6 carries the output current and b5 the output's base, so they lie lowest, where no strap of
# the input nets a, afb and b crosses c6 and b5 lies beside x2. The input nets lie highest, with
# vlift and ccol between them and the output side.
set rails {
    c6 184.45 192.15   b5 174.3 324.2   x2 1 258       c4 1 206
    m9 1 137           h 1 240          x1 1 240       vlift 1 348
    ccol 1 240         a 148 240        afb 148 240    b 148 374.2
}
set index 0
foreach {net left right} $rails {
    set rail($net) [expr {$yc - 86 + 2 * $index}]
    rect m4 $left [expr {$rail($net) - 0.4}] $right [expr {$rail($net) + 0.4}]
    incr index
}
foreach net {a afb b b5 x1 x2 vlift h ccol} {
    pin $net m4 236 [expr {$rail($net) - 0.4}] 240 [expr {$rail($net) + 0.4}]
}
pin c6 m4 186 [expr {$rail(c6) - 0.4}] 190 [expr {$rail(c6) + 0.4}]

# One transistor column: straps up to the rails
proc column {device x first last} {
    global pins rail
    lassign $pins($device) collector base emitter
    set y0 [row_y $first]
    for {set row $first} {$row <= $last} {incr row} {
        set y [row_y $row]
        place npn13G2 $x $y
        rect m1 [expr {$x + 0.5}] [expr {$y + 1.01}] [expr {$x + 1.85}] [expr {$y + 1.25}]
        rect via1 [expr {$x + 1.35}] [expr {$y + 0.88}] [expr {$x + 1.85}] [expr {$y + 1.38}]
        rect m1 [expr {$x - 1.85}] [expr {$y - 1.26}] [expr {$x - 0.5}] [expr {$y - 1.02}]
        rect via1 [expr {$x - 1.85}] [expr {$y - 1.39}] [expr {$x - 1.35}] [expr {$y - 0.89}]
        rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect m2 [expr {$x + 1.35}] [expr {$y0 + 0.88}] [expr {$x + 1.85}] [expr {$rail($collector) + 0.25}]
    rect m2 [expr {$x - 1.85}] [expr {$y0 - 1.39}] [expr {$x - 1.35}] [expr {$rail($base) + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y0 - 0.25}] [expr {$x + 0.25}] [expr {$rail($emitter) + 0.25}]
    foreach {net left right} [list $collector 1.35 1.85 $base -1.85 -1.35] {
        set y $rail($net)
        rect via2 [expr {$x + $left}] [expr {$y - 0.25}] [expr {$x + $right}] [expr {$y + 0.25}]
        rect via3 [expr {$x + $left}] [expr {$y - 0.25}] [expr {$x + $right}] [expr {$y + 0.25}]
    }
    rect via3 [expr {$x - 0.25}] [expr {$rail($emitter) - 0.25}] [expr {$x + 0.25}] [expr {$rail($emitter) + 0.25}]
}

# Dummy column shorted to the substrate ring by one Metal1 bar
proc dummy_column {x first last ring_x} {
    for {set row $first} {$row <= $last} {incr row} {
        place npn13G2 $x [row_y $row]
    }
    rect m1 [expr {min($x - 0.975, $ring_x)}] [expr {[row_y $first] - 1.26}] \
        [expr {max($x + 0.975, $ring_x)}] [expr {[row_y $last] + 1.25}]
}

# Dummies under a short column, shorted down to the bottom of the substrate ring
proc dummy_stack {x first last} {
    for {set row $first} {$row <= $last} {incr row} {
        place npn13G2 $x [row_y $row]
    }
    rect m1 [expr {$x - 0.975}] 0.4 [expr {$x + 0.975}] [expr {[row_y $last] + 1.25}]
}

# Q7 to Q10: mirrored columns put every centroid on the middle line
set order {Q7 Q8 Q9 Q10 Q7 Q8 Q9 Q10 Q7 Q7 Q10 Q9 Q8 Q7 Q10 Q9 Q8 Q7}
dummy_column $xa 0 15 0.7
set k 1
foreach device $order {
    column $device [expr {$xa + $k * $px}] 0 15
    incr k
}
dummy_column [expr {$xa + 19 * $px}] 0 15 138.1

# Q1 to Q6 beside them: Q1 to Q4 in full mirrored columns, Q5 and Q6 in the top four rows of theirs
set order {Q1 Q2 Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 Q2 Q1}
dummy_column $xb 0 15 138.1
set k 1
foreach device $order {
    set x [expr {$xb + $k * $px}]
    if {$device in {Q5 Q6}} {
        dummy_stack $x 0 11
        column $device $x 12 15
    } else {
        column $device $x 0 15
    }
    incr k
}
dummy_column [expr {$xb + 13 * $px}] 0 15 235.3

# Substrate ring around both arrays and between them, and the tie rows
proc substrate_tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}
set ring_top [expr {[row_y 15] + 4.78}]
foreach x {0 137.4 234.6} {
    substrate_tie $x 0 [expr {$x + 1.4}] [expr {$ring_top + 1.4}]
}
foreach y [list 0 $ring_top] {
    substrate_tie 0 $y 236 [expr {$y + 1.4}]
}
foreach row {4 8 12} {
    set y [expr {[row_y $row] - 3.33 - 2.4}]
    substrate_tie 0 $y 236 [expr {$y + 1.4}]
}
pin vssa m1 0.4 10 1.0 12

# C1 and C2: interleaved units, each row mirrored about the middle
for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$xc + $i * $pitch}]
        set y [expr {$yc + $j * $pitch}]
        place cap_unit $x $y
        if {(($i + 1) / 2 + $j) % 2 == 0} {
            rect via6 [expr {$x - 12}] [expr {$y - 28}] [expr {$x - 10}] [expr {$y + 28}]
        } else {
            rect via6 [expr {$x + 10}] [expr {$y - 28}] [expr {$x + 12}] [expr {$y + 28}]
        }
    }
}

# Dummy ring, top plates tied to a vssa ring on TopMetal1
# The dummies then decouple vlift, whose bottom plate sheet they share, by 24 pF.
proc tie {x y dx dy} {
    set px [expr {$x + 7.3 * $dx}]
    set py [expr {$y + 7.3 * $dy}]
    rect m6 [expr {min($x + 4 * $dx, $px) - 1.5}] [expr {min($y + 4 * $dy, $py) - 1.5}] \
        [expr {max($x + 4 * $dx, $px) + 1.5}] [expr {max($y + 4 * $dy, $py) + 1.5}]
}
set left [expr {$xc - $dummy}]
set right [expr {$xc + 7 * $pitch + $dummy}]
set bottom [expr {$yc - $dummy}]
set top [expr {$yc + 3 * $pitch + $dummy}]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xc + $i * $pitch}]
    place cap_end $x $bottom
    tie $x $bottom 0 -1
    place cap_end $x $top
    tie $x $top 0 1
}
for {set j 0} {$j < 4} {incr j} {
    set y [expr {$yc + $j * $pitch}]
    place cap_side $left $y
    tie $left $y -1 0
    place cap_side $right $y
    tie $right $y 1 0
}
foreach x [list $left $right] dx {-1 1} {
    foreach y [list $bottom $top] {
        place cap_corner $x $y
        tie $x $y $dx 0
    }
}
rect m5 [expr {$left - 9.1}] [expr {$bottom - 9.1}] [expr {$right + 9.1}] [expr {$top + 9.1}]

# vssa ring 1.8 um outside the dummies, down to the substrate ring at its top left corner
rect m6 [expr {$left - 8.8}] [expr {$bottom - 8.8}] [expr {$right + 8.8}] [expr {$bottom - 6.8}]
rect m6 [expr {$left - 8.8}] [expr {$top + 6.8}] [expr {$right + 8.8}] [expr {$top + 8.8}]
rect m6 [expr {$left - 8.8}] [expr {$bottom - 8.8}] [expr {$left - 6.8}] [expr {$top + 8.8}]
rect m6 [expr {$right + 6.8}] [expr {$bottom - 8.8}] [expr {$right + 8.8}] [expr {$top + 8.8}]
set ring_top [expr {[row_y 15] + 4.78}]
rect m1 0 $ring_top 1.4 [expr {$ring_top + 3.2}]
foreach via {via1 via2 via3 via4} {
    rect $via 0.45 [expr {$ring_top + 2.1}] 0.95 [expr {$ring_top + 2.6}]
}
rect m5 0 [expr {$ring_top + 1.9}] 3 [expr {$bottom - 12.5}]
rect via5 0.5 [expr {$bottom - 14.9}] 2.5 [expr {$bottom - 12.9}]
rect m6 0 [expr {$bottom - 15.4}] 3.3 [expr {$bottom - 6.8}]

# Top plate strips down to the x2 bus on TopMetal1 and the x1 bus on TopMetal2
# The strips are at the 2 um minimum, as each one crosses units of the other net.
set strip_top [expr {$yc + 3 * $pitch + 30}]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xc + $i * $pitch}]
    rect m7 [expr {$x - 12}] [expr {$yc - 60}] [expr {$x - 10}] $strip_top
    rect m7 [expr {$x + 10}] [expr {$yc - 54}] [expr {$x + 12}] $strip_top
    rect via6 [expr {$x + 10}] [expr {$yc - 53.5}] [expr {$x + 12}] [expr {$yc - 50.75}]
}
rect m6 28 [expr {$yc - 54}] [expr {$xc + 7 * $pitch + 12}] [expr {$yc - 50}]
rect m7 38 [expr {$yc - 60}] [expr {$xc + 7 * $pitch - 10}] [expr {$yc - 56.5}]

# Drops to the rails: x2, x1 and vlift
rect m5 28.5 [expr {$rail(x2) - 0.4}] 31.5 [expr {$yc - 50.5}]
rect via5 28.75 [expr {$yc - 53.5}] 31.25 [expr {$yc - 50.75}]
rect via4 29.75 [expr {$rail(x2) - 0.25}] 30.25 [expr {$rail(x2) + 0.25}]
rect m6 38 [expr {$yc - 60}] 41.5 [expr {$yc - 56.5}]
rect via6 38.5 [expr {$yc - 59.5}] 41 [expr {$yc - 57}]
rect m5 38 [expr {$rail(x1) - 0.4}] 41.5 [expr {$yc - 56.5}]
rect via5 38.5 [expr {$yc - 59.5}] 41 [expr {$yc - 57}]
rect via4 39.5 [expr {$rail(x1) - 0.25}] 40 [expr {$rail(x1) + 0.25}]
rect m5 18 [expr {$rail(vlift) - 0.4}] 22 [expr {$bottom - 9}]
rect via4 19.75 [expr {$rail(vlift) - 0.25}] 20.25 [expr {$rail(vlift) + 0.25}]

# Capacitor right of the arrays: bottom plate up to one rail, top plate out to another
proc side_capacitor {cell x y half bottom_net top_net} {
    global rail
    place $cell $x $y
    rect m5 [expr {$x - $half + 4}] [expr {$y + $half}] [expr {$x - $half + 8}] [expr {$rail($bottom_net) + 0.4}]
    rect via4 [expr {$x - $half + 5.75}] [expr {$rail($bottom_net) - 0.25}] [expr {$x - $half + 6.25}] [expr {$rail($bottom_net) + 0.25}]
    rect m6 [expr {$x + $half - 1}] [expr {$y - 1.5}] [expr {$x + $half + 4.2}] [expr {$y + 1.5}]
    rect via5 [expr {$x + $half + 1.7}] [expr {$y - 1}] [expr {$x + $half + 3.7}] [expr {$y + 1}]
    rect m5 [expr {$x + $half + 1.6}] [expr {$y - 1.1}] [expr {$x + $half + 4.2}] [expr {$rail($top_net) + 0.4}]
    rect via4 [expr {$x + $half + 2.65}] [expr {$rail($top_net) - 0.25}] [expr {$x + $half + 3.15}] [expr {$rail($top_net) + 0.25}]
}

# CBX from b5 to x2, then C3 from b to vlift
side_capacitor cap_bx 285 80 35 x2 b5

# vlift strips on Metal3 under CBX, its b5 strip and the ends of the b5 and x2 rails
# They take the substrate capacitance of x2's bottom plate and of b5's wiring, so that both
# follow vlift above 1 MHz. Each strip stays under the 30 um width that asks for slits.
for {set y 43} {$y < $rail(x2)} {set y [expr {$y + 9.5}]} {
    rect m3 248 $y 329 [expr {min($y + 8, $rail(x2) + 0.4)}]
}
rect m3 326 43 329 [expr {$rail(vlift) + 0.4}]
rect via3 327.25 [expr {$rail(vlift) - 0.25}] 327.75 [expr {$rail(vlift) + 0.25}]
side_capacitor cap_c3 355 110 15 vlift b

# CDEC: bottom plates up to the sheet under C1 and C2, top plates round to the vssa ring
foreach x {425 491.5} {
    place cap_dec $x 85
    rect m5 [expr {$x - 20}] 116 [expr {$x - 16}] 170
    rect m6 [expr {$x - 2}] 40 [expr {$x + 2}] 54.75
}
rect m6 423 40 545 44
rect m6 541 40 545 [expr {$bottom - 6.8}]

gds write build/lpf_core.gds
quit -noprompt
