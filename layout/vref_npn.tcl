# vref_npn: Banba diode pair, 4 + 32 npn13G2 units in a common-centroid 6 x 6 array

# Magic's own npn generator gives GDS that the DRC deck refuses, so the kit's cell is read
# as it is and written back unchanged.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
# Start from an empty cell: Magic would otherwise load a vref_npn.mag left in the folder.
file delete -force vref_npn.mag
load vref_npn

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_on {text layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    port make
}

# Pitch at which the kit cell's substrate rings (Activ 0.5 um, pSD 0.9 um) of neighbours
# fall exactly on each other.
set pitch_x 5.8
set pitch_y 6.21
set count 6
set ring_x 2.9
set ring_bottom -3.13
set ring_top [expr {($count - 1) * $pitch_y + 3.58}]
set left [expr {-$ring_x - 0.2}]
set right [expr {($count - 1) * $pitch_x + $ring_x + 0.2}]

# Q1's units on the four centre sites
proc is_q1 {column row} {
    expr {$column in {2 3} && $row in {2 3}}
}

# Units
set q1_index 0
set q2_index 0
for {set row 0} {$row < $count} {incr row} {
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
        if {[is_q1 $column $row]} {
            identify xq1_$q1_index
            incr q1_index
        } else {
            identify xq2_$q2_index
            incr q2_index
        }
    }
}

# Substrate ties: contacts down every vertical ring line, strapped in Metal1. The lines
# are 5.8 um apart, far inside the 20 um of LU.b.
for {set line 0} {$line <= $count} {incr line} {
    set x [expr {$line * $pitch_x - $ring_x}]
    rect psc [expr {$x - 0.08}] [expr {$ring_bottom + 0.15}] [expr {$x + 0.08}] [expr {$ring_top - 0.15}]
    rect m1 [expr {$x - 0.2}] $ring_bottom [expr {$x + 0.2}] $ring_top
}

# Emitters: one Metal2 bar along each row over the cells' emitter plates, dropped onto
# every tie strap
for {set row 0} {$row < $count} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m2 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    for {set line 0} {$line <= $count} {incr line} {
        set x [expr {$line * $pitch_x - $ring_x}]
        cut via1 $x [expr {$y - 0.3}]
        cut via1 $x [expr {$y + 0.3}]
    }
}

# Collector (top bar) and base (bottom bar) of each unit up to Metal3. The Metal2 pads
# run 0.62 um along the 1.49 um emitter plate: long enough for the minimum area (M2.d) and
# short of the 1 um run at which the plate's width would ask 0.24 um (M2.e) and not 0.21.
set collector_y 1.13
set base_y -1.14
set pad_half 0.31
for {set row 0} {$row < $count} {incr row} {
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        foreach offset [list $collector_y $base_y] {
            set yc [expr {$y + $offset}]
            rect m2 [expr {$x - $pad_half}] [expr {$yc - 0.12}] [expr {$x + $pad_half}] [expr {$yc + 0.12}]
            cut via1 $x $yc
            cut via2 $x $yc
        }
    }
}

# Metal3 down each column joins collector and base. In the two centre columns it is cut
# between rows 1 and 2 and between rows 3 and 4, which leaves Q1 its own segment.
proc column_segment {x first last} {
    global pitch_y
    rect m3 [expr {$x - 0.25}] [expr {$first * $pitch_y - 1.3}] [expr {$x + 0.25}] [expr {$last * $pitch_y + 1.3}]
}
for {set column 0} {$column < $count} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {$column in {2 3}} {
        column_segment $x 0 1
        column_segment $x 2 3
        column_segment $x 4 5
    } else {
        column_segment $x 0 [expr {$count - 1}]
    }
}

# Metal4 straps across the array, midway between rows: QB between rows 0 and 1 and
# between rows 4 and 5, VA between rows 2 and 3, all symmetric about the centre. They run
# to both sides, so the level above can reach VA and QB from either side in Metal4.
set strap_left $left
set strap_right $right
foreach {net row_pair} {QB 0 VA 2 QB 4} {
    set y [expr {($row_pair + 0.5) * $pitch_y}]
    rect m4 $strap_left [expr {$y - 0.25}] $strap_right [expr {$y + 0.25}]
    for {set column 0} {$column < $count} {incr column} {
        if {$net eq "VA" && $column ni {2 3}} continue
        cut via3 [expr {$column * $pitch_x}] $y
    }
}

# Ports
set qb_y [expr {0.5 * $pitch_y}]
set va_y [expr {2.5 * $pitch_y}]
label_on VA metal4 $strap_left [expr {$va_y - 0.25}] $strap_right [expr {$va_y + 0.25}]
label_on QB metal4 $strap_left [expr {$qb_y - 0.25}] $strap_right [expr {$qb_y + 0.25}]
label_on VSS metal2 $left -0.5 $right 0.5

# Drawn margins. The kit cell's emitter plate spans y -0.78 to 0.77 and its N+ spans
# x -0.975 to 0.975 about the unit's centre.
set tie_distance [expr {$ring_x - 0.08}]
set pad_space [expr {min($collector_y - 0.12 - 0.77, -0.78 - ($base_y + 0.12))}]
puts [format "vref_npn: largest N+ to substrate tie distance %.2f um (LU.b 20 um)" $tie_distance]
puts [format "vref_npn: smallest space beside the emitter plate %.2f um over a %.2f um run (M2.b 0.21 um)" \
    $pad_space [expr {2 * $pad_half}]]

gds write vref_npn.gds
quit -noprompt
