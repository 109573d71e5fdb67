# vref_array: output-branch capacitor array, bridge and idle capacitors, plate drivers and reset switch
load vref_array
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# M1 line, M1 via pad, contacts
proc m1_line {x y0 y1} { rect m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1 }

proc via1_at {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc diff_contact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# poly pad with its contact, M1 and a via to M2
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.23}] [expr {$x + 0.11}] [expr {$y + 0.23}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked vias from M1 up to the top layer named, with pads big enough for the area rules
proc via_stack {x y top} {
    set vias {via1 via2 via3 via4}
    set metals {m2 m3 m4 m5}
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    foreach via $vias metal $metals {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$metal eq $top} break
    }
}

# gate across one diffusion run: channel only, poly ends are drawn by the caller
proc channel {fet gate y0 y1} {
    rect $fet [expr {$gate - 0.065}] $y0 [expr {$gate + 0.065}] $y1
}

proc poly_line {gate y0 y1} {
    rect poly [expr {$gate - 0.065}] $y0 [expr {$gate + 0.065}] $y1
}

# Plate driver, one per bit. Five gate columns at a 1.4 um pitch, NMOS below and PMOS in the
# well above: A (EVL) and B (BIT) form the NAND, C the inverter, D drives the pull-up and the
# NMOS half of the transmission gate, E the PMOS half. Inside the cell EVL, sb, s and VDRV run
# on M2 tracks, BIT leaves downwards on M3 and the plate upwards on M4.
proc plate_driver {x0 bit} {
    set nbot 0.8
    set pbot 4.0
    set nc [expr {$nbot + 0.15}]
    set pcy [expr {$pbot + 0.15}]
    foreach {name offset} {a 1.0 b 2.4 c 3.8 d 5.2 e 6.6} { set g($name) [expr {$x0 + $offset}] }
    # Contact columns. Edge and inner are VSS below and VDD above, middle is sb below and VDD
    # above, vdrv is VDRV below and VDD above.
    set x(edge) [expr {$x0 + 0.6}]
    set x(sb) [expr {$x0 + 1.7}]
    set x(middle) [expr {$x0 + 2.8}]
    set x(inner) [expr {$x0 + 3.4}]
    set x(s) [expr {$x0 + 4.2}]
    set x(vdrv) [expr {$x0 + 4.8}]
    set x(plate_n) [expr {$x0 + 5.6}]
    set x(plate_p) [expr {$x0 + 5.9}]
    set x(vdrv_p) [expr {$x0 + 7.0}]

    # NMOS runs: EVL and BIT in series, then the inverter, then the pass device
    rect ndiff [expr {$x0 + 0.45}] $nbot [expr {$x0 + 2.95}] [expr {$nbot + 0.3}]
    rect ndiff [expr {$x0 + 3.25}] $nbot [expr {$x0 + 4.35}] [expr {$nbot + 0.3}]
    rect ndiff [expr {$x0 + 4.65}] $nbot [expr {$x0 + 5.75}] [expr {$nbot + 1.0}]
    channel nfet $g(a) $nbot [expr {$nbot + 0.3}]
    channel nfet $g(b) $nbot [expr {$nbot + 0.3}]
    channel nfet $g(c) $nbot [expr {$nbot + 0.3}]
    channel nfet $g(d) $nbot [expr {$nbot + 1.0}]
    foreach net {edge middle inner s vdrv plate_n} { diff_contact ndc $x($net) $nc }

    # PMOS runs
    rect pdiff [expr {$x0 + 0.45}] $pbot [expr {$x0 + 2.95}] [expr {$pbot + 0.3}]
    rect pdiff [expr {$x0 + 3.25}] $pbot [expr {$x0 + 4.35}] [expr {$pbot + 0.6}]
    rect pdiff [expr {$x0 + 4.65}] $pbot [expr {$x0 + 7.15}] [expr {$pbot + 1.0}]
    channel pfet $g(a) $pbot [expr {$pbot + 0.3}]
    channel pfet $g(b) $pbot [expr {$pbot + 0.3}]
    channel pfet $g(c) $pbot [expr {$pbot + 0.6}]
    channel pfet $g(d) $pbot [expr {$pbot + 1.0}]
    channel pfet $g(e) $pbot [expr {$pbot + 1.0}]
    foreach net {edge sb middle inner s vdrv plate_p vdrv_p} { diff_contact pdc $x($net) $pcy }

    # poly: end caps and the runs between the rows
    foreach gate {a b c d} { poly_line $g($gate) [expr {$nbot - 0.18}] $nbot }
    poly_line $g(a) [expr {$nbot + 0.3}] $pbot
    poly_line $g(b) [expr {$nbot + 0.3}] $pbot
    poly_line $g(c) [expr {$nbot + 0.3}] $pbot
    poly_line $g(d) [expr {$nbot + 1.0}] $pbot
    poly_line $g(e) 2.55 $pbot
    poly_line $g(a) [expr {$pbot + 0.3}] [expr {$pbot + 0.48}]
    poly_line $g(b) [expr {$pbot + 0.3}] [expr {$pbot + 0.48}]
    poly_line $g(c) [expr {$pbot + 0.6}] [expr {$pbot + 0.78}]
    poly_line $g(d) [expr {$pbot + 1.0}] [expr {$pbot + 1.18}]
    poly_line $g(e) [expr {$pbot + 1.0}] [expr {$pbot + 1.18}]
    gate_contact $g(a) 1.5
    gate_contact $g(b) 2.2
    gate_contact $g(c) 2.7
    gate_contact $g(d) 2.2
    gate_contact $g(e) 2.7

    # M1: supplies to the rails, then the local nets
    m1_line $x(edge) 0.2 $nc
    m1_line $x(inner) 0.2 $nc
    foreach net {edge middle inner vdrv} { m1_line $x($net) $pcy 5.6 }
    m1_line $x(middle) $nc 2.85
    via1_at $x(middle) 2.7
    m1_line $x(sb) 2.55 $pcy
    via1_at $x(sb) 2.7
    m1_line $x(s) $nc $pcy
    via1_at $x(s) 2.2
    m1_line $x(vdrv) $nc 3.35
    via1_at $x(vdrv) 3.2
    rect m2 [expr {$x(vdrv) - 0.1}] 3.05 [expr {$x(vdrv) + 0.1}] 5.1
    m1_line $x(vdrv_p) $pcy 5.15
    via1_at $x(vdrv_p) 5.0
    m1_line $x(plate_n) $nc 3.83
    rect m1 [expr {$x(plate_n) - 0.11}] 3.6 [expr {$x(plate_p) + 0.08}] 3.9
    m1_line $x(plate_p) 3.67 $pcy

    # M2 tracks inside the cell: s at 2.2, sb at 2.7
    rect m2 [expr {$x(s) - 0.15}] 2.1 [expr {$g(d) + 0.15}] 2.3
    rect m2 [expr {$x(sb) - 0.15}] 2.6 [expr {$g(e) + 0.15}] 2.8

    # BIT down to the bottom edge on M3
    rect m2 [expr {$g(b) - 0.25}] 2.05 [expr {$g(b) + 0.25}] 2.35
    rect via2 [expr {$g(b) - 0.1}] 2.1 [expr {$g(b) + 0.1}] 2.3
    rect m3 [expr {$g(b) - 0.1}] 0.0 [expr {$g(b) + 0.1}] 2.45
    port_label C$bit m3 $g(b) 0.2

    # plate up on M4
    set py 3.75
    set px $x(plate_n)
    rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    rect m2 [expr {$px - 0.25}] [expr {$py - 0.15}] [expr {$px + 0.25}] [expr {$py + 0.15}]
    rect via2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    rect m3 [expr {$px - 0.25}] [expr {$py - 0.15}] [expr {$px + 0.25}] [expr {$py + 0.15}]
    rect via3 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
}

# ---------------------------------------------------------------------------------------------
# Floorplan: the six plate drivers and the reset switch in one row at the bottom, the six bit
# buses above them, the 10 x 10 unit array above the buses, the bridge and idle capacitors on
# the right of the array.

set driver_pitch 7.2
set unit_pitch 3.6
set array_x0 3.8
set array_y0 12.0
set bus_y0 6.8
set bus_pitch 0.6
set reset_x0 44.25
set row_end 46.3

# driver row
for {set bit 0} {$bit < 6} {incr bit} {
    plate_driver [expr {$bit * $driver_pitch}] $bit
}

# reset PMOS on m: VDD on the left, m on the right, RECB from below
set gate [expr {$reset_x0 + 1.0}]
rect pdiff [expr {$reset_x0 + 0.45}] 4.0 [expr {$reset_x0 + 1.55}] 4.5
channel pfet $gate 4.0 4.5
poly_line $gate 3.4 4.0
poly_line $gate 4.5 4.68
rect poly [expr {$gate - 0.15}] 3.4 [expr {$gate + 0.15}] 3.7
rect pc [expr {$gate - 0.08}] 3.47 [expr {$gate + 0.08}] 3.63
rect m1 [expr {$gate - 0.1}] 3.32 [expr {$gate + 0.1}] 3.78
port_label RECB m1 $gate 3.4
diff_contact pdc [expr {$reset_x0 + 0.6}] 4.15
diff_contact pdc [expr {$reset_x0 + 1.4}] 4.15
m1_line [expr {$reset_x0 + 0.6}] 4.15 5.6
set m_x [expr {$reset_x0 + 1.4}]
m1_line $m_x 4.02 5.05
rect via1 [expr {$m_x - 0.1}] 4.8 [expr {$m_x + 0.1}] 5.0
rect m1 [expr {$m_x - 0.11}] 4.75 [expr {$m_x + 0.11}] 5.05
rect m2 [expr {$m_x - 0.25}] 4.75 [expr {$m_x + 0.25}] 5.05
rect via2 [expr {$m_x - 0.1}] 4.8 [expr {$m_x + 0.1}] 5.0

# rails with their taps, and the well
rect m1 -0.5 0.0 $row_end 0.4
rect m1 -0.5 5.5 $row_end 5.9
rect ptap -0.4 0.05 [expr {$row_end - 0.1}] 0.35
rect ntap -0.4 5.55 [expr {$row_end - 0.1}] 5.85
for {set x -0.2} {$x < $row_end - 0.3} {set x [expr {$x + 1.0}]} {
    rect ptapc $x 0.12 [expr {$x + 0.16}] 0.28
    rect ntapc $x 5.62 [expr {$x + 0.16}] 5.78
}
rect nwell -0.8 3.69 [expr {$row_end + 0.2}] 6.09
port_label VSS m1 -0.3 0.2
port_label VDD m1 -0.3 5.7

# EVL and VDRV across the drivers on M2. VDRV runs above the PMOS row, clear of sb and s: a set
# bit's sb falls rail to rail as evaluate starts, and where it ran beside VDRV the kick made the
# step at the major carry depend on how many bits are set.
set bus_end [expr {6 * $driver_pitch + 0.1}]
rect m2 -0.8 1.4 $bus_end 1.6
rect m2 -0.8 4.9 $bus_end 5.1
port_label EVL m2 -0.6 1.5
port_label VDRV m2 -0.6 5.0

# ---------------------------------------------------------------------------------------------
# Unit array. Bit 5 takes the checkerboard, and the other bits take point-symmetric pairs
# about the centre, handed out from the centre outwards in the order 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4,
# so every bit above 0 has its centroid on the array's centre. Bit 0 and the one free site share
# the corner pair. The free site, top right, is where m leaves the top-plate sheet.
# Rows are listed top row first.
set placement {
    {5 4 5 4 5 4 5 -}
    {3 5 1 5 3 5 3 5}
    {5 4 5 4 5 2 5 2}
    {4 5 3 5 4 5 4 5}
    {5 4 5 4 5 3 5 4}
    {2 5 2 5 4 5 4 5}
    {5 3 5 3 5 1 5 3}
    {0 5 4 5 4 5 4 5}
}

proc unit_centre {column row} {
    global array_x0 array_y0 unit_pitch
    return [list [expr {$array_x0 + $column * $unit_pitch}] [expr {$array_y0 + $row * $unit_pitch}]]
}

# each unit: 1.6 um MIM, Vmim 0.2 um inside, Metal5 plate 0.6 um outside
proc mim_unit {cx cy} {
    rect mimcap [expr {$cx - 0.8}] [expr {$cy - 0.8}] [expr {$cx + 0.8}] [expr {$cy + 0.8}]
    rect mimcc [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + 0.6}] [expr {$cy + 0.6}]
    rect m5 [expr {$cx - 1.4}] [expr {$cy - 1.4}] [expr {$cx + 1.4}] [expr {$cy + 1.4}]
}

# Each core column carries one M4 track per bit under the plates, at a fixed offset, so the
# tab below a plate lands on its own bit's track. Via4 stays 0.85 um clear of the MIM (MIM.i).
proc track_offset {bit} { return [expr {-1.125 + 0.45 * $bit}] }

for {set column 1} {$column <= 8} {incr column} {
    for {set bit 0} {$bit < 6} {incr bit} { set track_top($column,$bit) "" }
}

set row 8
foreach line $placement {
    set column 1
    foreach bit $line {
        lassign [unit_centre $column $row] cx cy
        if {$bit ne "-"} {
            mim_unit $cx $cy
            set tx [expr {$cx + [track_offset $bit]}]
            set plate_bottom [expr {$cy - 1.4}]
            rect m5 [expr {$tx - 0.15}] [expr {$plate_bottom - 0.55}] [expr {$tx + 0.15}] $plate_bottom
            rect via4 [expr {$tx - 0.1}] [expr {$plate_bottom - 0.45}] [expr {$tx + 0.1}] [expr {$plate_bottom - 0.25}]
            if {$track_top($column,$bit) eq ""} {
                set track_top($column,$bit) [expr {$plate_bottom - 0.2}]
            }
        }
        incr column
    }
    incr row -1
}

# tracks down to their bit's M3 bus, and each driver's plate line up to it
for {set bit 0} {$bit < 6} {incr bit} {
    set bus_y [expr {$bus_y0 + $bit * $bus_pitch}]
    set driver_x [expr {$bit * $driver_pitch + 5.6}]
    set bus_left $driver_x
    set bus_right $driver_x
    for {set column 1} {$column <= 8} {incr column} {
        if {$track_top($column,$bit) eq ""} continue
        lassign [unit_centre $column 0] cx cy
        set tx [expr {$cx + [track_offset $bit]}]
        rect m4 [expr {$tx - 0.1}] [expr {$bus_y - 0.15}] [expr {$tx + 0.1}] $track_top($column,$bit)
        rect via3 [expr {$tx - 0.1}] [expr {$bus_y - 0.1}] [expr {$tx + 0.1}] [expr {$bus_y + 0.1}]
        set bus_left [expr {min($bus_left, $tx)}]
        set bus_right [expr {max($bus_right, $tx)}]
    }
    rect m4 [expr {$driver_x - 0.1}] 3.6 [expr {$driver_x + 0.1}] [expr {$bus_y + 0.15}]
    rect via3 [expr {$driver_x - 0.1}] [expr {$bus_y - 0.1}] [expr {$driver_x + 0.1}] [expr {$bus_y + 0.1}]
    rect m3 [expr {$bus_left - 0.2}] [expr {$bus_y - 0.15}] [expr {$bus_right + 0.2}] [expr {$bus_y + 0.15}]
}

# Top-plate sheet for m on TopMetal1 over the 8 x 8 core (26.8 um, under the 30 um slot limit)
lassign [unit_centre 1 1] core_x0 core_y0
lassign [unit_centre 8 8] core_x1 core_y1
rect m6 [expr {$core_x0 - 0.82}] [expr {$core_y0 - 0.82}] [expr {$core_x1 + 0.82}] [expr {$core_y1 + 0.82}]

# m leaves the sheet at the free site: TopVia1 to a Metal5 pad, then down to M3
lassign [unit_centre 8 8] fx fy
rect m5 [expr {$fx - 0.6}] [expr {$fy - 0.35}] [expr {$fx + 0.8}] [expr {$fy + 0.35}]
rect via5 [expr {$fx - 0.56}] [expr {$fy - 0.31}] [expr {$fx + 0.06}] [expr {$fy + 0.31}]
set vx [expr {$fx + 0.5}]
rect via4 [expr {$vx - 0.1}] [expr {$fy - 0.1}] [expr {$vx + 0.1}] [expr {$fy + 0.1}]
rect m4 [expr {$vx - 0.2}] [expr {$fy - 0.2}] [expr {$vx + 0.2}] [expr {$fy + 0.2}]
rect via3 [expr {$vx - 0.1}] [expr {$fy - 0.1}] [expr {$vx + 0.1}] [expr {$fy + 0.1}]

# Dummy ring: full units whose plates are both tied to VDD, so they are shorted in LVS. Their
# TopMetal1 ring keeps 1.96 um from the m sheet (TM1.b is 1.64 um).
for {set index 0} {$index <= 9} {incr index} {
    foreach {column row} [list $index 0 $index 9 0 $index 9 $index] {
        lassign [unit_centre $column $row] cx cy
        mim_unit $cx $cy
    }
}
lassign [unit_centre 0 0] ring_x0 ring_y0
lassign [unit_centre 9 9] ring_x1 ring_y1
foreach {x0 y0 x1 y1} [list $ring_x0 $ring_y0 $ring_x1 $ring_y0  $ring_x0 $ring_y1 $ring_x1 $ring_y1 \
                            $ring_x0 $ring_y0 $ring_x0 $ring_y1  $ring_x1 $ring_y0 $ring_x1 $ring_y1] {
    rect m5 [expr {$x0 - 1.4}] [expr {$y0 - 1.4}] [expr {$x1 + 1.4}] [expr {$y1 + 1.4}]
    rect m6 [expr {$x0 - 0.82}] [expr {$y0 - 0.82}] [expr {$x1 + 0.82}] [expr {$y1 + 0.82}]
}

# ring to VDD: a Metal5 strip down to the rail, and TopVia1 from the ring below its corner
rect m5 [expr {$ring_x0 - 1.0}] 5.5 [expr {$ring_x0 + 1.0}] $ring_y0
via_stack $ring_x0 5.7 m5
rect m6 [expr {$ring_x0 - 0.82}] [expr {$ring_y0 - 3.63}] [expr {$ring_x0 + 0.82}] $ring_y0
rect via5 [expr {$ring_x0 - 0.31}] [expr {$ring_y0 - 3.31}] [expr {$ring_x0 + 0.31}] [expr {$ring_y0 - 2.69}]

# ---------------------------------------------------------------------------------------------
# Bridge (G over m) level with the free site, idle capacitor (G over VDD) below it.
set cap_x 42.0
set bridge_y $fy
set idle_y 33.5

rect mimcap [expr {$cap_x - 2.67}] [expr {$bridge_y - 2.67}] [expr {$cap_x + 2.67}] [expr {$bridge_y + 2.67}]
rect mimcc [expr {$cap_x - 2.47}] [expr {$bridge_y - 2.47}] [expr {$cap_x + 2.47}] [expr {$bridge_y + 2.47}]
rect m5 [expr {$cap_x - 3.27}] [expr {$bridge_y - 3.27}] [expr {$cap_x + 3.27}] [expr {$bridge_y + 3.27}]
rect m6 [expr {$cap_x - 2.69}] [expr {$bridge_y - 2.69}] [expr {$cap_x + 2.69}] [expr {$bridge_y + 2.69}]

rect mimcap [expr {$cap_x - 2.75}] [expr {$idle_y - 2.75}] [expr {$cap_x + 2.75}] [expr {$idle_y + 2.75}]
rect mimcc [expr {$cap_x - 2.55}] [expr {$idle_y - 2.55}] [expr {$cap_x + 2.55}] [expr {$idle_y + 2.55}]
rect m5 [expr {$cap_x - 3.35}] [expr {$idle_y - 3.35}] [expr {$cap_x + 3.35}] [expr {$idle_y + 3.35}]
rect m6 [expr {$cap_x - 2.77}] [expr {$idle_y - 2.77}] [expr {$cap_x + 2.77}] [expr {$idle_y + 2.77}]

# G joins the two top plates; the idle bottom plate joins the VDD ring
rect m6 [expr {$cap_x - 1.0}] [expr {$idle_y + 2.7}] [expr {$cap_x + 1.0}] [expr {$bridge_y - 2.6}]
rect m5 [expr {$ring_x1 + 1.3}] [expr {$idle_y - 1.0}] [expr {$cap_x - 3.25}] [expr {$idle_y + 1.0}]
port_label G m6 $cap_x [expr {($idle_y + $bridge_y) / 2}]

# m: bridge bottom plate tab on the right, M3 from the free site across to it and down to the
# reset switch
set tab_x [expr {$cap_x + 3.65}]
rect m5 [expr {$cap_x + 3.2}] [expr {$bridge_y - 0.2}] [expr {$tab_x + 0.2}] [expr {$bridge_y + 0.2}]
rect via4 [expr {$tab_x - 0.1}] [expr {$bridge_y - 0.1}] [expr {$tab_x + 0.1}] [expr {$bridge_y + 0.1}]
rect m4 [expr {$tab_x - 0.2}] [expr {$bridge_y - 0.2}] [expr {$tab_x + 0.2}] [expr {$bridge_y + 0.2}]
rect via3 [expr {$tab_x - 0.1}] [expr {$bridge_y - 0.1}] [expr {$tab_x + 0.1}] [expr {$bridge_y + 0.1}]
rect m3 [expr {$vx - 0.2}] [expr {$fy - 0.15}] [expr {$tab_x + 0.2}] [expr {$fy + 0.15}]
rect m3 [expr {$m_x - 0.25}] 4.75 [expr {$m_x + 0.25}] 5.05
rect m3 [expr {$m_x - 0.1}] 4.75 [expr {$m_x + 0.1}] [expr {$fy + 0.15}]

select top cell
puts "vref_array: [box width] x [box height] um"
gds write vref_array
quit -noprompt
