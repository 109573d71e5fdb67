# Split-gate PMOS mirror of the ARTFUL reference, drawn from the kit's Magic generators (um)

drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 runs vertical and Metal3 horizontal. Metal4 joins tracks of one net across the
# channel and brings the capacitor plates down.

# vertical Metal2 from y1 to a via on the track at y2
proc drop {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y2 > $y1} {
        rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + 0.15}]
    } else {
        rect m2 [expr {$x - $half}] [expr {$y2 - 0.15}] [expr {$x + $half}] $y1
    }
    via2 $x $y2
}

# VDRV leaves a driver on Metal4 at once, half a pitch aside: beside the plate's Metal2 drop
# it would pick up the plates' swing to VDD at every recharge while VDRV floats
proc rise {x y1 y2 jog} {
    if {$y2 > $y1} {set step 0.5} else {set step -0.5}
    via2 $x $y1
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y1 + $step) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y1 + $step) + 0.15}]
    rect m3 [expr {min($x, $x + $jog) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x, $x + $jog) + 0.15}] [expr {$y1 + 0.15}]
    link [expr {$x + $jog}] $y1 $y2
}

# vertical Metal4 from y1 to a via on the track at y2, and on a track at y1 too unless it
# starts on a Via4
proc link {x y1 y2 {from track}} {
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    if {$from eq "track"} {via3 $x $y1}
    via3 $x $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The 0.5 um drivers take their gate contact on Metal1 only: the generator's Metal2 pad sits
# 0.12 um from their drain and source strips (M2.b). Metal1 leads it to a Via1 clear of them.
proc gate_via {x y_pad y_via} {
    if {$y_via < $y_pad} {
        rect m1 [expr {$x - 0.13}] [expr {$y_via - 0.15}] [expr {$x + 0.13}] $y_pad
    } else {
        rect m1 [expr {$x - 0.13}] $y_pad [expr {$x + 0.13}] [expr {$y_via + 0.15}]
    }
    via1 $x $y_via
    return $y_via
}

set track_width 0.36
proc track {y x1 x2} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Device cells

# Each size is generated once in a scratch cell and placed by getcell, so every unit of a
# branch is the same cell.
load vref_mirror_devices
set devices {
    unit  {sg13_lv_pmos w 5 l 5 nf 1 topc 1 botc 0}
    leg   {sg13_lv_pmos w 4 l 2 nf 1 topc 1 botc 0}
    swp   {sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 1}
    drvp  {sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1}
    drvpt {sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1 viagate 0}
    swn   {sg13_lv_nmos w 4 l 0.13 nf 1 topc 1 botc 0}
    drvn  {sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0}
    drvnt {sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0}
    cfix  {cap_cmim w 7.4 l 7.4}
    csplit {cap_cmim w 6.7 l 6.7}
    cidle {cap_cmim w 6.6 l 6.6}
    cout  {cap_cmim w 9.42 l 9.42}
    ctail {cap_cmim w 4.8 l 4.8}
}
set x 0
foreach {kind spec} $devices {
    box values ${x}um 0 ${x}um 0
    magic::gencell sg13g2::[lindex $spec 0] $kind {*}[lrange $spec 1 end]
    set cell($kind) [instance list celldef $kind]
    set x [expr {$x + 30}]
}

load vref_mirror
proc place {kind x y} {
    global cell
    getcell $cell($kind) child 0 0 parent ${x}um ${y}um
}

# Track heights

# over row 1
set y_vdd -2.0
set y_drain(A) -1.0
set y_drain(B) 0.0
set y_drain(O) 1.0
set y_drain(T) 2.0

# the channel: A and B each run between a VDD shield and another gate, since gates that move
# together take no charge from each other while a static neighbour lowers k. O runs between
# two shields, the upper one 1.24 um off, which brings its wiring load near the 3 fF over B
# that its fixed capacitor assumes (with gates on both sides it was 20 fF under). VDRV has a
# shield of its own against the plates.
set y_vddc 3.5
set y_gate(A) 4.3
set y_gate(T) 5.1
set y_gate(B) 5.9
set y_vdds 6.7
set y_gate(O) 7.5
set y_vddo 9.1
set y_bus 9.9
set y_plate(A) 10.7
set y_plate(B) 11.5
set y_plate(O) 12.3
set y_plate(T) 13.1
set y_vddp 13.9
set y_vdrv 15.5

# gate tracks of the small PMOS, below the nwell tie
set y_recb -4.8
set y_evl -5.6
set y_evlb -6.4

# gate tracks of the NMOS, above them
set y_rec 21.4
set y_evln 22.2

# Row 1: branch units

# A, B and O each have four units and T one, mirrored about T, with a dummy at either end.
set pitch 6.6
set order {D A B O O B A T A B O O B A D}
set strip 2.69
set ntap_top -3.3
set index 0
foreach branch $order {
    set x [expr {3.3 + $pitch * $index}]
    place unit $x 0

    # source to VDD, and its Metal1 down to the nwell tie
    via2 [expr {$x - $strip}] $y_vdd
    rect m1 [expr {$x - 2.79}] [expr {$ntap_top - 0.4}] [expr {$x - 2.59}] -2.4

    if {$branch eq "D"} {
        via2 [expr {$x + $strip}] $y_vdd
        rect m2 [expr {$x - 2.79}] 2.3 [expr {$x - 2.2}] 2.77
    } else {
        via2 [expr {$x + $strip}] $y_drain($branch)
        drop $x 2.6 $y_gate($branch) 0.3
    }
    incr index
}
set row_right [expr {3.3 + $pitch * ($index - 1) + 3.15}]

# P, the output stage's source, beside the units
set x_leg [expr {$row_right + 3.5}]
set y_leg -0.5
place leg $x_leg $y_leg
via2 [expr {$x_leg - 1.19}] $y_vdd
rect m1 [expr {$x_leg - 1.29}] [expr {$ntap_top - 0.4}] [expr {$x_leg - 1.09}] [expr {$y_leg - 1.9}]
via2 [expr {$x_leg + 1.19}] 0.5
rect m3 [expr {$x_leg + 0.9}] 0.32 [expr {$x_leg + 2.5}] 0.68
via2 $x_leg [expr {$y_leg + 2.125}]
rect m3 [expr {$x_leg - 0.8}] [expr {$y_leg + 1.945}] [expr {$x_leg + 0.8}] [expr {$y_leg + 2.305}]

track $y_vdd 0 [expr {$x_leg + 1.6}]
foreach branch {A B O T} {
    track $y_drain($branch) 0 $row_right
}

# Small PMOS beside the units

# Per gate: recharge switch (drain to the gate, source to BUS), plate pull-up and the
# PMOS half of the plate's transmission gate.
set x_small [expr {$x_leg + 7.5}]
set small_pitch 3.0
set index 0
foreach branch {A B O T} {
    if {$branch eq "T"} {set driver drvpt} else {set driver drvp}
    set x [expr {$x_small + $small_pitch * $index}]
    place swp $x 0
    drop [expr {$x - 0.255}] 0 $y_gate($branch)
    drop [expr {$x + 0.255}] 0 $y_bus
    drop $x -2.125 $y_recb

    set x [expr {$x + $small_pitch}]
    place $driver $x 0
    drop [expr {$x - 0.255}] 0 $y_plate($branch)
    drop [expr {$x + 0.255}] 0 $y_vddc
    if {$branch eq "T"} {
        set pad [gate_via $x -0.375 -0.85]
    } else {
        set pad -0.625
    }
    drop $x $pad $y_evl

    set x [expr {$x + $small_pitch}]
    place $driver $x 0
    drop [expr {$x - 0.255}] 0 $y_plate($branch)
    rise [expr {$x + 0.255}] 0 $y_vdrv [expr {$small_pitch / 2.0 - 0.255}]
    if {$branch eq "T"} {gate_via $x -0.375 -0.85}
    drop $x $pad $y_evlb

    incr index 3
}
set small_right [expr {$x_small + $small_pitch * ($index - 1) + 1.0}]
set x_evl_link [expr {$small_right + 1.5}]
set x_nmos [expr {$x_evl_link + 3.0}]
set channel_right [expr {$x_nmos + $small_pitch * 7 + 1.5}]
foreach y [list $y_recb $y_evl $y_evlb] {
    track $y [expr {$x_small - 1.0}] [expr {$x_evl_link + 0.5}]
}

# nwell and its tie under both PMOS groups
set nwell_right [expr {$small_right + 0.8}]
rect nwell -0.6 -4.4 $nwell_right 3.1
rect nsd 0 [expr {$ntap_top - 0.7}] [expr {$nwell_right - 0.6}] $ntap_top
rect nsc 0.2 [expr {$ntap_top - 0.5}] [expr {$nwell_right - 0.8}] [expr {$ntap_top - 0.2}]

# The channel

foreach branch {A B O T} {
    track $y_gate($branch) 0 $channel_right
    track $y_plate($branch) 0 $channel_right
}
foreach y [list $y_vddc $y_vdds $y_vddo $y_vddp $y_bus $y_vdrv] {
    track $y 0 $channel_right
}
link 1.0 $y_vdd $y_vddp
via3 1.0 $y_vddc
via3 1.0 $y_vdds
via3 1.0 $y_vddo

# NMOS switches

# Recharge switch and the NMOS half of each plate's transmission gate, above the channel
# and to the right of the PMOS so that no two Metal2 drops share a column.
set y_nmos 18.2
set index 0
foreach branch {A B O T} {
    if {$branch eq "T"} {set driver drvnt} else {set driver drvn}
    set x [expr {$x_nmos + $small_pitch * $index}]
    place swn $x $y_nmos
    drop [expr {$x - 0.255}] $y_nmos $y_gate($branch)
    drop [expr {$x + 0.255}] $y_nmos $y_bus
    drop $x [expr {$y_nmos + 2.125}] $y_rec

    set x [expr {$x + $small_pitch}]
    place $driver $x $y_nmos
    drop [expr {$x - 0.255}] $y_nmos $y_plate($branch)
    rise [expr {$x + 0.255}] $y_nmos $y_vdrv [expr {$small_pitch / 2.0 - 0.255}]
    if {$branch eq "T"} {
        set pad [gate_via $x [expr {$y_nmos + 0.375}] [expr {$y_nmos + 0.85}]]
    } else {
        set pad [expr {$y_nmos + 0.625}]
    }
    drop $x $pad $y_evln

    incr index 2
}
set nmos_right [expr {$x_nmos + $small_pitch * ($index - 1) + 1.0}]
foreach y [list $y_rec $y_evln] {
    track $y [expr {$x_evl_link - 0.5}] $nmos_right
}
link $x_evl_link $y_evl $y_evln

# substrate tie above the NMOS
set ptap_bottom 23.2
rect psd [expr {$x_nmos - 1.5}] $ptap_bottom $nmos_right [expr {$ptap_bottom + 0.7}]
rect psc [expr {$x_nmos - 1.3}] [expr {$ptap_bottom + 0.2}] [expr {$nmos_right - 0.2}] [expr {$ptap_bottom + 0.5}]

# Gate capacitors

# The top plate (TopMetal1) carries the gate and the bottom plate (Metal5) the plate node,
# as in the schematic. Each plate comes down on Metal4 to its track. Via4 keeps 0.81 um from
# the MIM (MIM.i), and the TopMetal1 pads keep 1.64 um apart (TM1.b).
set caps {
    cidle  A vdd
    cfix   A plate
    csplit A plate
    csplit B plate
    cfix   B plate
    cidle  B vdd
    cout   O plate
    ctail  T plate
}
set cap_bottom 17.8
set cap_gap 4.0
set x 2.0
foreach {kind branch bottom} $caps {
    set size [dict get [lrange [dict get $devices $kind] 1 end] w]
    set half [expr {$size / 2.0 + 0.6}]
    set pad_x [expr {$x + 1.0}]
    set center_x [expr {$pad_x + 1.3 + $half}]
    set center_y [expr {$cap_bottom + $half}]
    place $kind $center_x $center_y

    # top plate to the left
    rect m6 [expr {$pad_x - 0.82}] [expr {$center_y - 0.82}] $center_x [expr {$center_y + 0.82}]
    rect m5 [expr {$pad_x - 0.45}] [expr {$center_y - 1.45}] [expr {$pad_x + 0.45}] [expr {$center_y + 0.45}]
    rect via5 [expr {$pad_x - 0.31}] [expr {$center_y - 0.31}] [expr {$pad_x + 0.31}] [expr {$center_y + 0.31}]
    via4 $pad_x [expr {$center_y - 1.2}]
    link $pad_x [expr {$center_y - 1.2}] $y_gate($branch) via4

    # bottom plate downwards
    rect m5 [expr {$center_x - 0.5}] [expr {$cap_bottom - 1.6}] [expr {$center_x + 0.5}] [expr {$cap_bottom + 0.1}]
    via4 $center_x [expr {$cap_bottom - 1.2}]
    if {$bottom eq "vdd"} {set y $y_vddc} else {set y $y_plate($branch)}
    link $center_x [expr {$cap_bottom - 1.2}] $y via4

    set x [expr {$center_x + $half + $cap_gap}]
}

# Ports

pin DA m3 0.3 $y_drain(A)
pin DB m3 0.3 $y_drain(B)
pin DO m3 0.3 $y_drain(O)
pin DT m3 0.3 $y_drain(T)
pin DP m3 [expr {$x_leg + 2.2}] 0.5
pin VDRV m3 0.3 $y_vdrv
pin REC m3 [expr {$nmos_right - 0.3}] $y_rec
pin RECB m3 [expr {$x_small - 0.7}] $y_recb
pin EVL m3 [expr {$x_small - 0.7}] $y_evl
pin EVLB m3 [expr {$x_small - 0.7}] $y_evlb
pin VDD m3 0.3 $y_vdd
rect m1 [expr {$nmos_right - 0.4}] [expr {$ptap_bottom + 0.2}] [expr {$nmos_right + 0.6}] [expr {$ptap_bottom + 0.5}]
pin VSS m1 [expr {$nmos_right + 0.3}] [expr {$ptap_bottom + 0.35}]
pin BUS m3 0.3 $y_bus
pin PBIAS m3 [expr {$x_leg + 0.5}] [expr {$y_leg + 2.125}]
pin GO m3 0.3 $y_gate(O)

# Checks by construction

# farthest diffusion from its tie, from the generators' extents: the top of a 5u unit's
# diffusion (2.405 um above its centre) and the bottom of a 4u NMOS switch's (2.095 um below)
set pplus [expr {2.405 - $ntap_top}]
set nplus [expr {$ptap_bottom - ($y_nmos - 2.095)}]
puts [format "vref_mirror: farthest p+ from the nwell tie %.2f um, n+ from the substrate tie %.2f um" $pplus $nplus]
puts [format "vref_mirror: Metal5 plates %.2f um apart, Metal3 tracks %.2f um wide at %.2f um spacing" \
    $cap_gap $track_width [expr {0.8 - $track_width}]]

select top cell
puts "vref_mirror: bounding box [box values]"
gds write vref_mirror
quit -noprompt
