# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gain_cell.tcl
# writes build/gds/gain_cell.gds, run from the project root

# device sizes in um, as in cells/gain_loop.spice
array set size {
    servo_w 0.8     servo_l 1
    sense_w 0.5     sense_l 4
    compare_w 1     compare_l 4
    clamp_w 1       clamp_l 0.5
    holdn_w 1       holdn_l 0.5
    holdu_w 0.15    holdu_l 40
    hold_w 0.5      hold_l 0.5
    c_comp 18       c_b1 26         c_b3 26
}

# translinear loop, 8 x 9 units with a ring of dummies
# 1 to 4 are Q1g to Q4g, Q1g and Q4g fill the centre row, Q2g and Q3g alternate around it
set columns 10
set rows 11
set centre_row {1 4 4 1 1 4 4 1}

set out_file build/gds/gain_cell.gds

source [file join [file dirname [info script]] common.tcl]
begin gain_cell

proc unit_type {row column} {
    global rows columns centre_row
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} { return D }
    if {$row == ($rows - 1) / 2} { return [lindex $centre_row [expr {$column - 1}]] }
    return [expr {($row + $column) % 2 == 0 ? 2 : 3}]
}

# unit terminals: emitter net, base net, collector net (diode when on the base)
array set emitter_net {1 vss 2 e 3 e 4 vss}
array set base_net {1 ib1 2 ib1 3 iptat 4 iptat}
array set collector_net {1 diode 2 ib2 3 diode 4 io}

# rows alternate in orientation, so that the bases of two rows face one band and the
# collectors of two rows the next. a flipped row has its base above the emitter, and the
# rings of neighbouring rows coincide at 6.66 um across collectors and 5.76 um across bases
set row_y {}
set y 0.0
for {set row 0} {$row < $rows} {incr row} {
    if {$row > 0} { set y [expr {$y + ($row % 2 ? 6.66 : 5.76)}] }
    lappend row_y $y
}
proc row_flip {row} { return [expr {$row % 2}] }

# tracks in each band, Metal3, 1.1 um apart about the band centre
array set track_offset {ib1 0.55 iptat -0.55 ib2 -0.55 io 0.55}

# vertical Metal4 spines over the array, between unit columns
array set spine_x {io 2.9 iptat 8.7 ib1 14.5 e 31.9 ib2 37.7}

set ring_left -3.15
set ring_right [expr {$pitch * ($columns - 1) + 3.15}]
set ring_bottom [expr {[lindex $row_y 0] - 3.13}]
set ring_top [expr {[lindex $row_y end] + 3.58}]
set ring_x_left [expr {$ring_left + 0.25}]
set ring_x_right [expr {$ring_right - 0.25}]
set ring_y_top [expr {$ring_top - 0.25}]

# one row of units with split emitters, bases and collectors
# every terminal leaves on a Metal2 stub into the band beside it, and the stub of the row
# above a band sits left of the unit centre, the stub of the row below right of it
set tracks [dict create]
proc track_point {net y x} {
    global tracks
    dict lappend tracks [list $net [format %.3f $y]] $x
}

proc stub {x pin_y direction centre_offset net} {
    global track_offset
    set band [expr {$pin_y + $direction * $centre_offset}]
    set track_y [expr {$band + $track_offset($net)}]
    set stub_x [expr {$x + ($direction < 0 ? -0.45 : 0.45)}]
    square via1 $stub_x $pin_y 0.1
    rect m2 [expr {$stub_x - 0.15}] [expr {$pin_y - $direction * 0.105}] [expr {$stub_x + 0.15}] $track_y
    stack $stub_x $track_y 2 3
    track_point $net $track_y $stub_x
}

proc loop_row {row} {
    global pitch columns row_y emitter_net base_net collector_net ring_x_left ring_x_right
    set y0 [lindex $row_y $row]
    set flip [row_flip $row]
    set s [expr {$flip ? -1 : 1}]
    set base_y [expr {$y0 - $s * 1.14}]
    set collector_y [expr {$y0 + $s * 1.14}]
    set emitters {}

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$pitch * $column}]
        set unit [unit_type $row $column]
        place npn13G2 $x $y0 [expr {$flip ? "v" : ""}]

        if {$unit eq "D" || $collector_net($unit) eq "diode"} {
            rect m1 [expr {$x - 0.925}] [expr {$y0 + $s * -1.26}] [expr {$x - 0.725}] [expr {$y0 + $s * 1.25}]
        }

        # a dummy has collector, base and emitter on the ring
        if {$unit eq "D"} {
            rect m1 [expr {$x - 0.35}] [expr {$y0 + $s * -1.02}] [expr {$x + 0.35}] [expr {$y0 + $s * -0.785}]
            if {$column == 0} {
                rect m1 [expr {$ring_x_left - 0.15}] [expr {$y0 - 0.15}] [expr {$x - 0.8}] [expr {$y0 + 0.15}]
            } elseif {$column == $columns - 1} {
                rect m1 [expr {$x - 0.9}] [expr {$y0 - 0.15}] [expr {$ring_x_right + 0.15}] [expr {$y0 + 0.15}]
            } elseif {$row == 0} {
                rect m1 [expr {$x - 0.3}] [expr {$y0 - 2.75}] [expr {$x + 0.3}] [expr {$y0 - 1.1}]
            } else {
                rect m1 [expr {$x - 0.3}] [expr {$y0 + 1.1}] [expr {$x + 0.3}] [expr {$y0 + 3.3}]
            }
            continue
        }

        # band centres lie 1.74 um past a base pin and 2.19 um past a collector pin
        stack $x $y0 2 3
        lappend emitters $x
        stub $x $base_y [expr {-$s}] 1.74 $base_net($unit)
        if {$collector_net($unit) ne "diode"} {
            stub $x $collector_y $s 2.19 $collector_net($unit)
        }
    }

    if {[llength $emitters] > 0} {
        set net $emitter_net([unit_type $row 1])
        track_point $net $y0 [lindex $emitters 0]
        track_point $net $y0 [lindex $emitters end]
    }
}

for {set row 0} {$row < $rows} {incr row} { loop_row $row }

# outer ring on vss, the inner rings of the kit cells coincide
ring_part $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
ring_part $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
ring_part $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
ring_part [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top

# tracks out to their spine, the vss emitter track to the ring at both ends
set spine_low [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    if {$net eq "vss"} {
        lappend xs $ring_x_left $ring_x_right
        stack $ring_x_left $y 1 3
        stack $ring_x_right $y 1 3
    } else {
        lappend xs $spine_x($net)
        stack $spine_x($net) $y 3 4
        if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {
            dict set spine_low $net $y
        }
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# rows above the array, um
set y_nmos 67.6
set y_spine_end [expr {$y_nmos - 1.0}]
set bus_y [dict create ipull 69.0 isense 69.8 nhold 70.6 ib2 71.4]
set y_pmos 73.2
set y_tap [expr {$y_pmos + 2.0}]
set y_pad [expr {$y_tap + 1.6}]
set pad_side 2.0

# spines and buses end 1.4 um below the pads and reach them on Metal2, since no other
# Metal3 to Metal5 may lie within 1 um of a pad where the macro's straps land
set y_feed [expr {$y_pad - 1.6}]

proc spine {net y_end} {
    global spine_x spine_low
    set x $spine_x($net)
    rect m4 [expr {$x - 0.2}] [expr {[dict get $spine_low $net] - 0.2}] [expr {$x + 0.2}] [expr {$y_end + 0.2}]
}

proc bus {net x1 x2} {
    global bus_y
    set y [dict get $bus_y $net]
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Metal2 from a point to a bus, with its via
proc drop {x y net} {
    global bus_y
    set bus [dict get $bus_y $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $bus
    stack $x $bus 2 3
}

# gate contact of a device to a Metal2 via above it, moved to the source side on short
# devices so that it clears the drain strip, returns the via point
proc gate_via {x y w l} {
    set gate [expr {$y + [gate_y $w]}]
    set via_y [expr {$gate + 0.5}]
    set via_x [expr {$l < 1 ? $x + 0.5 : $x}]
    rect m1 [expr {$x - 0.08}] $gate [expr {$x + 0.08}] [expr {$via_y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$via_y - 0.08}] [expr {$via_x + 0.08}] [expr {$via_y + 0.08}]
    stack $via_x $via_y 1 2
    return [list $via_x $via_y]
}

# source strip down to the ring on vss
proc to_ring {x y} {
    global strip_y ring_y_top
    rect m2 [expr {$x - 0.1}] $ring_y_top [expr {$x + 0.1}] [expr {$y + $strip_y}]
    stack $x $ring_y_top 1 2
}

# nmos row, sources on the array's top ring
proc nmos {name x} {
    global size y_nmos
    device sg13_lv_nmos $size(${name}_w) $size(${name}_l) $x $y_nmos
    to_ring [expr {$x + [source_x $size(${name}_l)]}] $y_nmos
}

set holdn_x 5.0
set clamp_x [expr {$spine_x(iptat) - [drain_x $size(clamp_l)]}]
set compare_x 14.0
set sense_x 21.0
set servo_x [expr {$spine_x(e) - [drain_x $size(servo_l)]}]
foreach {name x} [list holdn $holdn_x clamp $clamp_x compare $compare_x sense $sense_x servo $servo_x] {
    nmos $name $x
    set gate($name) [gate_via $x $y_nmos $size(${name}_w) $size(${name}_l)]
}
foreach name {holdn compare sense} {
    set drain($name) [expr {[set ${name}_x] + [drain_x $size(${name}_l)]}]
}

# clamp and servo drains down onto their spines
foreach {net x} [list iptat $spine_x(iptat) e $spine_x(e)] {
    rect m2 [expr {$x - 0.1}] [expr {$y_spine_end - 0.1}] [expr {$x + 0.1}] [expr {$y_nmos + $strip_y}]
    stack $x $y_spine_end 2 4
}
spine e $y_spine_end

# ipull: holdn and clamp gates, compare drain, the pull-up gate and the pad
set ipull_x 20.3
drop {*}$gate(holdn) ipull
drop {*}$gate(clamp) ipull
drop $drain(compare) [expr {$y_nmos + $strip_y}] ipull
bus ipull [lindex $gate(holdn) 0] $ipull_x

# isense: compare gate, sense diode and the pad
set isense_x 26.1
drop {*}$gate(compare) isense
drop {*}$gate(sense) isense
drop $drain(sense) [expr {$y_nmos + $strip_y}] isense
bus isense [lindex $gate(compare) 0] $isense_x

# pmos row in one well, the pull-up with its vdd strip on the left
# the generator's gate contact bar on a 0.15 um device comes within 0.15 um of the source and
# drain Metal1, so the pull-up is generated without one and gets a poly contact of its own
# at the middle of its gate, with its strips where the generator puts them
set holdu_x 18.5
set hold_x 42.0
set holdu_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $size(holdu_w) l $size(holdu_l) \
    nf 1 m 1 guard 0 topc 0 botc 0 viagate 0]
load $top
place $holdu_cell $holdu_x $y_pmos
device sg13_lv_pmos $size(hold_w) $size(hold_l) $hold_x $y_pmos
set holdu_left [expr {$holdu_x - 20.22}]
set holdu_right [expr {$holdu_x + 20.22}]

# its contacts hold too little Metal1 alone, so each gets a patch below
foreach x [list $holdu_left $holdu_right] {
    rect m1 [expr {$x - 0.15}] [expr {$y_pmos - 0.45}] [expr {$x + 0.15}] [expr {$y_pmos + 0.105}]
}

# nhold: holdn drain, pull-up drain and the hold gate
drop $drain(holdn) [expr {$y_nmos + $strip_y}] nhold
set hold_gate [expr {$y_pmos + [gate_y $size(hold_w)]}]
set y_jumper [expr {$hold_gate + 0.5}]
rect m2 [expr {$holdu_right - 0.1}] [dict get $bus_y nhold] [expr {$holdu_right + 0.1}] $y_jumper
stack $holdu_right [dict get $bus_y nhold] 2 3
stack $holdu_right $y_jumper 1 2
rect m1 [expr {$hold_x - 0.08}] $hold_gate [expr {$hold_x + 0.08}] [expr {$y_jumper + 0.08}]
rect m1 $holdu_right [expr {$y_jumper - 0.08}] [expr {$hold_x + 0.08}] [expr {$y_jumper + 0.08}]
bus nhold $drain(holdn) $holdu_right

# ib2: servo gate, hold drain and the spine
set hold_drain [expr {$hold_x + [drain_x $size(hold_l)]}]
drop {*}$gate(servo) ib2
drop $hold_drain [expr {$y_pmos + $strip_y}] ib2
bus ib2 [lindex $gate(servo) 0] $hold_drain
stack $spine_x(ib2) [dict get $bus_y ib2] 3 4

# ipull on the pull-up gate
set y_poly [expr {$y_pmos + 0.6}]
rect poly [expr {$ipull_x - 0.15}] [expr {$y_pmos + 0.2}] [expr {$ipull_x + 0.15}] [expr {$y_poly + 0.15}]
square pc $ipull_x $y_poly 0.15
rect m1 [expr {$ipull_x - 0.15}] [expr {$y_poly - 0.15}] [expr {$ipull_x + 0.15}] [expr {$y_pmos + 1.15}]
stack $ipull_x [expr {$y_pmos + 1.0}] 1 2

# well and its tap on vdd, with both pmos sources
set well_left [expr {$holdu_x - 20.9}]
set well_right 46.0
rect nwell $well_left [expr {$y_pmos - 0.9}] $well_right [expr {$y_tap + 0.55}]
rect nsd [expr {$well_left + 0.3}] [expr {$y_tap - 0.25}] [expr {$well_right - 0.3}] [expr {$y_tap + 0.25}]
rect m1 [expr {$well_left + 0.35}] [expr {$y_tap - 0.2}] [expr {$well_right - 0.35}] [expr {$y_tap + 0.2}]
rect nsc [expr {$well_left + 0.45}] [expr {$y_tap - 0.1}] [expr {$well_right - 0.45}] [expr {$y_tap + 0.1}]
foreach x [list $holdu_left [expr {$hold_x + [source_x $size(hold_l)]}]] {
    rect m2 [expr {$x - 0.1}] [expr {$y_pmos + $strip_y}] [expr {$x + 0.1}] $y_tap
    stack $x $y_tap 1 2
}

# capacitors right of the array, bottom plates to the ring on vss
# each top plate is fed on TopMetal1 from its spine
proc cap_cell {side} { return [expr {$side + 1.2}] }
set cap_left [expr {$ring_right + 2.0}]
set cb1_y [expr {$ring_bottom + [cap_cell $size(c_b1)] / 2.0}]
set cb3_y [expr {$cb1_y + [cap_cell $size(c_b1)] / 2.0 + 2.0 + [cap_cell $size(c_b3)] / 2.0}]
set comp_y [expr {$cb3_y + [cap_cell $size(c_b3)] / 2.0 + 2.0 + [cap_cell $size(c_comp)] / 2.0}]
set ground_y [dict create b1 $cb1_y b3 $cb3_y comp [expr {$comp_y - 5.0}]]
foreach {name net y} [list b1 ib1 $cb1_y b3 iptat $cb3_y comp ib2 $comp_y] {
    set side $size(c_$name)
    set x [expr {$cap_left + [cap_cell $side] / 2.0}]
    cap $side $x $y
    stack $spine_x($net) $y 4 6
    rect m6 [expr {$spine_x($net) - 0.82}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
    set gy [dict get $ground_y $name]
    stack $ring_x_right $gy 1 5
    rect m5 [expr {$ring_x_right - 0.15}] [expr {$gy - 0.3}] [expr {$cap_left + 0.5}] [expr {$gy + 0.3}]
}

# pads on the top edge, fed from below on Metal2
proc pad {net x feed_y} {
    global y_pad pad_side
    set y [expr {$y_pad + $pad_side / 2.0}]
    rect m3 [expr {$x - $pad_side / 2.0}] $y_pad [expr {$x + $pad_side / 2.0}] [expr {$y_pad + $pad_side}]
    rect m2 [expr {$x - 0.1}] $feed_y [expr {$x + 0.1}] $y
    stack $x $y 2 3
    label_at $net m3 $x $y
}

foreach net {io iptat ib1 ib2} {
    spine $net $y_feed
    stack $spine_x($net) $y_feed 2 4
    pad $net $spine_x($net) $y_feed
}
foreach {net x} [list ipull $ipull_x isense $isense_x] {
    stack $x [dict get $bus_y $net] 2 3
    pad $net $x [dict get $bus_y $net]
}

# supplies, vdd from the well tap and vss from the array's top ring
set vdd_x 44.8
stack $vdd_x $y_tap 1 2
pad vdd $vdd_x $y_tap

set vss_x 51.0
stack $vss_x $ring_y_top 1 2
pad vss $vss_x $ring_y_top

finish $out_file
quit -noprompt
