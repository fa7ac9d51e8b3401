# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias_dac.tcl
# writes build/gds/bias_dac.gds, run from the project root

# device sizes in um, as in cells/bias_dac.spice
# every source is drawn as 1 um fingers, one lower and one upper device a unit
array set size {
    unit_w 1        lower_l 8       upper_l 1
    switch_w 0.3    switch_l 0.5
    inverter_w 0.3  inverter_l 0.13
}

# unit order, outer to inner on the left half, mirrored on the right
# R reference, I ib2, F ib1 fixed part, B0 to B3 the bits, S sense, D dummy
set half {R I B3 R I B2 F B3 R I B1 R I B3 F B2 R I B3}
set units [concat D $half {F B0 S} [lreverse $half] D]

# internal and output net of each group
set nets [dict create R {dref ibias} I {d2 ib2} F {df ib1} B0 {db0 sb0} B1 {db1 sb1} \
    B2 {db2 sb2} B3 {db3 sb3} S {ds isense}]

source [file join [file dirname [info script]] common.tcl]
begin bias_dac

# rows and tracks, um
# the units are turned by 90 degrees, drain strip on top, source strip below, gate bar on the right
# the upper device shares the lower drain diffusion, since a gap between them leaves holes in pSD
set unit_pitch 1.8
set y_lower 0.0
set y_upper 4.88
set lower_strip [expr {$size(lower_l) / 2.0 + 0.19}]
set upper_strip [expr {$size(upper_l) / 2.0 + 0.19}]
set y_rail [expr {$y_lower - $lower_strip}]
set y_tap -5.45
set y_gate_line -2.0
set inner_y [dict create dref 3.4 d2 2.6 df 1.8 db1 1.0 db2 0.2 db3 -0.6]
set output_y [dict create sb0 7.2 sb1 8.0 sb2 8.8 sb3 9.6 ibias 10.4 ib1 11.2 ib2 12.0 isense 12.8]
set y_pad 14.95
set y_top 15.7
set x_edge -14.5

proc unit_at {i} { global unit_pitch; return [expr {$unit_pitch * $i}] }
proc lane {x y1 y2} { rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc turned {w l x y} {
    global generated top
    set key "sg13_lv_pmos $w $l turned"
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 m 1 guard 0 \
            topc 1 botc 0 viagate 0]
        dict set generated $key $cell
        load $top
    }
    place [dict get $generated $key] $x $y 90
}

# one unit, lower and upper device with their gates joined on Metal1
proc unit {x} {
    global size y_lower y_upper
    turned $size(unit_w) $size(lower_l) $x $y_lower
    turned $size(unit_w) $size(upper_l) $x $y_upper
    rect m1 [expr {$x + 0.545}] [expr {$y_lower + 3.9}] [expr {$x + 0.705}] [expr {$y_upper - 0.4}]
}

# source row
set first 1
set last [expr {[llength $units] - 2}]
set reach [dict create]
for {set i 0} {$i < [llength $units]} {incr i} {
    set x [unit_at $i]
    set role [lindex $units $i]
    unit $x
    set branch [expr {$x - 0.095}]
    if {$role eq "D"} {
        # a dummy has every terminal on vdd
        rect m2 [expr {$x - 0.565}] [expr {$y_rail - 0.1}] [expr {$x + 0.375}] [expr {$y_upper + $upper_strip + 0.1}]
        rect m1 [expr {$x + 0.545}] [expr {$y_tap - 0.2}] [expr {$x + 0.705}] [expr {$y_lower - 3.9}]
        continue
    }
    lassign [dict get $nets $role] inner output
    if {[dict exists $inner_y $inner]} {
        set y [dict get $inner_y $inner]
        lane $branch $y [expr {$y_lower + $lower_strip}]
        stack $branch $y 2 3
        dict lappend reach $inner $branch
    }
    set y [dict get $output_y $output]
    lane $branch [expr {$y_upper + $upper_strip}] $y
    stack $branch $y 2 3
    dict lappend reach $output $branch
}

# vdd rail on the lower sources, over the well tap
set x_left [unit_at 0]
set x_right [unit_at [expr {[llength $units] - 1}]]
rect m2 [expr {$x_left - 0.565}] [expr {$y_tap - 0.2}] [expr {$x_right + 0.375}] [expr {$y_rail + 0.1}]

# ibias gate line, on to the ibias track between the first two units
set x_link [expr {[unit_at $first] + 0.9}]
rect m1 [expr {[unit_at $first] + 0.545}] [expr {$y_gate_line - 0.15}] [expr {[unit_at $last] + 0.705}] [expr {$y_gate_line + 0.15}]
stack $x_link $y_gate_line 1 2
rect m2 [expr {$x_link - 0.1}] $y_gate_line [expr {$x_link + 0.1}] [dict get $output_y ibias]
stack $x_link [dict get $output_y ibias] 2 3
dict lappend reach ibias $x_link

# code slices, left of the row, code0 at the bottom
# nmos and pmos of the inverter, the well tap column, then the series switch
set x_vss -12.3
set x_nmos -10.8
set x_pmos -8.4
set x_well -7.0
set x_switch -5.5
set x_code [expr {($x_nmos + $x_pmos) / 2.0}]
set x_ib1 [expr {$x_switch + [drain_x $size(switch_l)]}]
set il $size(inverter_l)
set sl $size(switch_l)
set slice_y {-3.2 -0.1 3.0 6.1}

for {set k 0} {$k < 4} {incr k} {
    set y [lindex $slice_y $k]
    set ys [expr {$y + $strip_y}]
    device sg13_lv_nmos $size(inverter_w) $il $x_nmos $y
    device sg13_lv_pmos $size(inverter_w) $il $x_pmos $y
    device sg13_lv_pmos $size(switch_w) $sl $x_switch [expr {$y - 0.19}] bottom

    # the contacts of the small devices need more Metal1 for its minimum area
    foreach x [list $x_nmos $x_pmos] {
        foreach edge [list [drain_x $il] [source_x $il]] {
            rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
        }
    }
    foreach edge [list [drain_x $sl] [source_x $sl]] {
        rect m1 [expr {$x_switch + $edge - 0.15}] [expr {$y - 0.2}] [expr {$x_switch + $edge + 0.15}] [expr {$y + 0.25}]
    }

    # vss and vdd
    rect m2 [expr {$x_vss - 0.15}] [expr {$ys - 0.1}] [expr {$x_nmos + [drain_x $il] + 0.1}] [expr {$ys + 0.1}]
    square via1 $x_vss $ys 0.1
    rect m2 [expr {$x_pmos + [source_x $il] - 0.1}] [expr {$ys - 0.1}] [expr {$x_well + 0.15}] [expr {$ys + 0.1}]
    square via1 $x_well $ys 0.1

    # nb, the inverter output, to the switch gate below the switch
    rect m2 [expr {$x_nmos + [source_x $il] - 0.1}] [expr {$ys - 0.1}] [expr {$x_pmos + [drain_x $il] + 0.1}] [expr {$ys + 0.1}]
    stack $x_code $ys 2 3
    set x_gate [expr {$x_switch + 0.15}]
    set y_gate [expr {$y - 1.0}]
    rect m1 [expr {$x_switch - 0.08}] $y_gate [expr {$x_switch + 0.08}] [expr {$y - [gate_y $size(switch_w)]}]
    stack $x_gate $y_gate 1 3
    rect m3 [expr {$x_code - 0.15}] [expr {$ys - 0.15}] [expr {$x_gate + 0.15}] [expr {$ys + 0.15}]
    rect m3 [expr {$x_gate - 0.15}] $y_gate [expr {$x_gate + 0.15}] $ys

    # code gate line, up to the code track
    set y_bar [expr {$y + [gate_y $size(inverter_w)]}]
    set y_code [expr {$y + 0.9}]
    rect m1 [expr {$x_nmos - [gate_half $il]}] [expr {$y_bar - 0.08}] [expr {$x_pmos + [gate_half $il]}] [expr {$y_bar + 0.08}]
    rect m1 [expr {$x_code - 0.08}] $y_bar [expr {$x_code + 0.08}] $y_code
    stack $x_code $y_code 1 3
    rect m3 [expr {$x_edge + 1.0}] [expr {$y_code - 0.15}] $x_code [expr {$y_code + 0.15}]
    rect m3 $x_edge [expr {$y_code - 0.5}] [expr {$x_edge + 1.2}] [expr {$y_code + 0.5}]
    label_at code$k m3 [expr {$x_edge + 0.6}] $y_code

    # sb, from the switch up its own lane, each lane right of those of the slices above
    set x_lane [expr {$x_switch + 1.0 + 0.6 * (3 - $k)}]
    set y_track [dict get $output_y sb$k]
    rect m2 [expr {$x_switch + [source_x $sl] - 0.1}] [expr {$ys - 0.1}] [expr {$x_lane + 0.1}] [expr {$ys + 0.1}]
    rect m2 [expr {$x_lane - 0.1}] [expr {$ys - 0.1}] [expr {$x_lane + 0.1}] $y_track
    stack $x_lane $y_track 2 3
    dict lappend reach sb$k $x_lane
}

# ib1 bus on the switch drains
set y_low [expr {[lindex $slice_y 0] + $strip_y}]
lane $x_ib1 [expr {$y_low - 0.1}] [dict get $output_y ib1]
stack $x_ib1 [dict get $output_y ib1] 2 3
dict lappend reach ib1 $x_ib1

# substrate tap column on vss, up to the vss pad
set y_slice_top [expr {[lindex $slice_y end] + 0.9}]
ring_part [expr {$x_vss - 0.25}] [expr {$y_low - 0.6}] [expr {$x_vss + 0.25}] $y_slice_top
rect m1 [expr {$x_vss - 0.15}] [expr {$y_slice_top - 0.3}] [expr {$x_vss + 0.15}] $y_pad
stack $x_vss $y_pad 1 3

# n-well of the row and the code slices, with its tap row under the row and a column between the slices
set x_well_left [expr {$x_pmos - 1.0}]
rect nwell $x_well_left -6.0 [expr {$x_right + 1.2}] 7.4
rect nsd [expr {$x_well - 0.25}] [expr {$y_tap - 0.25}] [expr {$x_right + 0.9}] [expr {$y_tap + 0.25}]
rect m1 [expr {$x_well - 0.2}] [expr {$y_tap - 0.2}] [expr {$x_right + 0.85}] [expr {$y_tap + 0.2}]
rect nsc [expr {$x_well - 0.1}] [expr {$y_tap - 0.1}] [expr {$x_right + 0.75}] [expr {$y_tap + 0.1}]
rect nsd [expr {$x_well - 0.25}] $y_tap [expr {$x_well + 0.25}] $y_slice_top
rect m1 [expr {$x_well - 0.2}] $y_tap [expr {$x_well + 0.2}] [expr {$y_slice_top - 0.05}]
rect nsc [expr {$x_well - 0.1}] $y_tap [expr {$x_well + 0.1}] [expr {$y_slice_top - 0.15}]
for {set x [expr {$x_left + 0.9}]} {$x < $x_right} {set x [expr {$x + 3.6}]} {
    square via1 $x $y_tap 0.1
}

# top pads, each fed from its track between two units on Metal2
set pads [dict create ib1 [expr {[unit_at 10] + 0.9}] ib2 [expr {[unit_at 20] + 0.9}] \
    isense [expr {[unit_at 23] + 0.9}]]
foreach {name x} $pads {
    set y [dict get $output_y $name]
    stack $x $y 2 3
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_pad
    stack $x $y_pad 2 3
    rect m3 [expr {$x - 0.6}] [expr {$y_top - 1.5}] [expr {$x + 0.6}] $y_top
    label_at $name m3 $x $y_pad
    dict lappend reach $name $x
}

# vdd up the right dummy, vss from the tap column
set x_vdd [expr {$x_right - 0.095}]
rect m2 [expr {$x_vdd - 0.15}] $y_upper [expr {$x_vdd + 0.15}] $y_pad
stack $x_vdd $y_pad 2 3
rect m3 [expr {$x_vdd - 1.0}] [expr {$y_top - 1.5}] [expr {$x_vdd + 1.0}] $y_top
label_at vdd m3 $x_vdd $y_pad
rect m3 [expr {$x_vss - 1.0}] [expr {$y_top - 1.5}] [expr {$x_vss + 1.0}] $y_top
label_at vss m3 $x_vss $y_pad

# ibias pad on the left edge
set y_ibias [dict get $output_y ibias]
rect m3 $x_edge [expr {$y_ibias - 0.5}] [expr {$x_edge + 1.2}] [expr {$y_ibias + 0.5}]
label_at ibias m3 [expr {$x_edge + 0.6}] $y_ibias
dict lappend reach ibias [expr {$x_edge + 1.0}]

# tracks on Metal3
foreach {net xs} $reach {
    if {[dict exists $inner_y $net]} {
        set y [dict get $inner_y $net]
    } else {
        set y [dict get $output_y $net]
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

finish build/gds/bias_dac.gds
quit -noprompt
