# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/allpass_core.tcl
# writes build/gds/allpass_core.gds, run from the project root

# device sizes in um, as in cells/allpass_core.spice and the cells it includes
# a mirror main device is drawn as two halves, its cascode too, for interdigitation
array set size {
    main_w 2        main_l 0.4
    direct_w 2      direct_l 0.2
    cascode_w 1     cascode_l 0.2
    gatebias_w 1    gatebias_l 0.4
    replica_w 0.3   replica_l 0.5
    cg_w 1          cg_l 0.2
    gate_w 128      gate_l 0.8      gate_parts 16   gate_pitch 1.8
    c_fixed 26.88   c_high 24.72    c_low 29.4
    switch_high_w 4 switch_low_w 8  switch_l 0.13
    inverter_w 0.3  inverter_l 0.13
    c_bias 25.8     c_bias2_w 22    c_bias2_l 30.3
    filter_w 0.3    filter_l 2
    cascode_filter_w 0.3    cascode_filter_l 10
    cascode_pfilter_w 0.3   cascode_pfilter_l 2
    c_cascode 18.3
    c_lead 5.11
    c_lead_high_w 7.0   c_lead_high_l 8.0
    lead_switch_w 1     lead_switch_l 0.13
}

# npn13G2 unit arrays: D dummy, d diode (collector on base), o output
set follower_units {D d o1 o2 o2 o1 d D}
set integrator_units {D o d o o d o D}
set stack_units {o o o o d d D D}

set out_file build/gds/allpass_core.gds

source [file join [file dirname [info script]] common.tcl]
begin allpass_core

# rows, um
set y_follower 0
set y_stack -5.76
set y_integrator 19.2
set y_cg 5.0
set y_main 8.1
set y_cascode 11.7
set y_ncg [expr {$y_cg + [gate_y $size(cg_w)]}]
set y_rail 6.65
set y_main_gate [expr {$y_main + [gate_y [expr {$size(main_w) / 2.0}]]}]
set y_cascode_gate [expr {$y_cascode + [gate_y [expr {$size(cascode_w) / 2.0}]]}]
set track_y {9.3 10.1 10.9}
set output_y {12.75 13.55 14.35}
set y_c2 4.0
set y_c1 4.7
set y_out 15.0
set y_queue -10.0
set y_nb -4.63

# npn arrays
npn_array 0 $y_follower 0 $follower_units
npn_array 0 $y_stack 1 $stack_units
npn_array 0 $y_integrator 1 $integrator_units

# pmos mirrors, interdigitated A B B A from halves of each device
# every cascode half sits above its main half, shifted left so that its source strip
# continues the main drain strip

proc column {x role l_main w_main tracks outputs bottom} {
    global size y_main y_cascode y_rail y_ncg strip_y
    set main_half [expr {$w_main / 2.0}]
    set cascode_half [expr {$size(cascode_w) / 2.0}]
    set dx [expr {$x + [drain_x $l_main]}]
    set sx [expr {$x + [source_x $l_main]}]
    # a device with its gate contact below sits 2 x 0.095 um lower in its cell
    if {$role in $bottom} {
        device sg13_lv_pmos $main_half $l_main $x [expr {$y_main - 0.19}] bottom
    } else {
        device sg13_lv_pmos $main_half $l_main $x $y_main
    }
    rect m2 [expr {$sx - 0.1}] [expr {$y_main + $strip_y}] [expr {$sx + 0.1}] $y_rail
    stack $sx $y_rail 1 2

    if {$role eq "G"} {
        rect m2 [expr {$dx - 0.1}] [expr {$y_main + $strip_y}] [expr {$dx + 0.1}] $y_ncg
        stack $dx $y_ncg 1 2
        return
    }
    if {$role eq "N"} {
        rect m2 [expr {$dx - 0.1}] [expr {$y_main + $strip_y}] [expr {$dx + 0.1}] $y_rail
        stack $dx $y_rail 1 2
        return
    }

    set shift [expr {[drain_x $l_main] - [source_x $size(cascode_l)]}]
    set cascode_x [expr {$x + $shift}]
    device sg13_lv_pmos $cascode_half $size(cascode_l) $cascode_x $y_cascode
    rect m2 [expr {$dx - 0.1}] [expr {$y_main + $strip_y}] [expr {$dx + 0.1}] [expr {$y_cascode + $strip_y}]
    square via1 $dx [dict get $tracks $role] 0.1

    set ox [expr {$cascode_x + [drain_x $size(cascode_l)]}]
    set oy [dict get $outputs $role]
    rect m2 [expr {$ox - 0.1}] [expr {$y_cascode + $strip_y}] [expr {$ox + 0.1}] [expr {$oy + 0.15}]
    square via1 $ox $oy 0.1
}

proc track {y x1 x2} {
    rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# roles listed in bottom take their gate contact below the device, off the shared gate line
proc mirror_group {x0 roles l_main w_main tracks outputs {bottom {}}} {
    global y_main y_main_gate y_cascode y_cascode_gate size
    set k 0
    set extent [dict create]
    foreach role $roles {
        set x [expr {$x0 + 1.4 * $k}]
        column $x $role $l_main $w_main $tracks $outputs $bottom
        if {$role ni {G N}} {
            set dx [expr {$x + [drain_x $l_main]}]
            set ox [expr {$x + [drain_x $l_main] - [source_x $size(cascode_l)] + [drain_x $size(cascode_l)]}]
            dict lappend extent track$role $dx
            dict lappend extent output$role $ox
        }
        incr k
    }
    foreach {key xs} $extent {
        set role [string index $key end]
        if {[string match track* $key]} {
            track [dict get $tracks $role] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
    set x_last [expr {$x0 + 1.4 * ($k - 1)}]
    set half [gate_half $l_main]
    rect m1 [expr {$x0 - $half}] [expr {$y_main_gate - 0.08}] [expr {$x_last + $half}] [expr {$y_main_gate + 0.08}]
    return $extent
}

proc output {extent role y x_end} {
    set xs [dict get $extent output$role]
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs $x_end]
}

# bias mirror: G gate bias source, N dummy on vdd, C dc source, A diode, B follower bias
# the shared gate line on top is biasf, the filtered gate. the diode A takes its gate
# contact below the device, on a line of its own that the diode link joins to its drain
set tracks [dict create A [lindex $track_y 0] B [lindex $track_y 1] C [lindex $track_y 2]]
set outputs [dict create A [lindex $output_y 0] B [lindex $output_y 1] C [lindex $output_y 2]]
set bias_x0 1.0
set bias_link [expr {$bias_x0 + 1.4 * 7 + 1.0}]
set bias_extent [mirror_group $bias_x0 {N C A B B A C G} $size(main_l) $size(main_w) $tracks $outputs {A}]
output $bias_extent A [lindex $output_y 0] $bias_link
output $bias_extent B [lindex $output_y 1] [lindex [dict get $bias_extent outputB] end]
output $bias_extent C [lindex $output_y 2] $bias_link

# diode link of the bias mirror, from the lower gate line of A to the A output
set y_diode_gate [expr {$y_main - 0.19 - [gate_y [expr {$size(main_w) / 2.0}]]}]
rect m1 [expr {$bias_x0 + 1.4 * 2 - [gate_half $size(main_l)]}] [expr {$y_diode_gate - 0.08}] \
    $bias_link [expr {$y_diode_gate + 0.08}]
rect m2 [expr {$bias_link - 0.1}] $y_diode_gate [expr {$bias_link + 0.1}] [lindex $output_y 0]
stack $bias_link $y_diode_gate 1 2
stack $bias_link [lindex $output_y 0] 1 2
# biasf gate line, on to the decoupling capacitor on the left
rect m1 [expr {$bias_x0 - 3.35}] [expr {$y_main_gate - 0.08}] $bias_x0 [expr {$y_main_gate + 0.08}]

# direct mirror
set direct_x0 14.0
set direct_link [expr {$direct_x0 + 1.4 * 3 + 1.0}]
set direct_out [expr {$direct_link + 0.7}]
set extent [mirror_group $direct_x0 {A B B A} $size(direct_l) $size(direct_w) $tracks $outputs]
output $extent A [lindex $output_y 0] $direct_link
output $extent B [lindex $output_y 1] $direct_out

# feed mirror
set feed_x0 23.0
set feed_link [expr {$feed_x0 + 1.4 * 3 + 1.0}]
set extent [mirror_group $feed_x0 {A B B A} $size(main_l) $size(main_w) $tracks $outputs]
output $extent A [lindex $output_y 0] $feed_link
output $extent B [lindex $output_y 1] [unit_x 0 5]

# common-gate stages, their drains are the diode nodes of the feed and direct mirrors
foreach link [list $direct_link $feed_link] {
    set x [expr {$link - [drain_x $size(cg_l)]}]
    device sg13_lv_nmos $size(cg_w) $size(cg_l) $x $y_cg
    rect m2 [expr {$link - 0.1}] [expr {$y_cg + $strip_y}] [expr {$link + 0.1}] [lindex $output_y 0]
    stack $link $y_main_gate 1 2
    stack $link [lindex $output_y 0] 1 2
    rect m1 [expr {$link - 1.0}] [expr {$y_main_gate - 0.08}] $link [expr {$y_main_gate + 0.08}]
}
set cg2_source [expr {$direct_link - [drain_x $size(cg_l)] + [source_x $size(cg_l)]}]
set cg1_source [expr {$feed_link - [drain_x $size(cg_l)] + [source_x $size(cg_l)]}]

# follower collectors to the common-gate sources
# c2 on Metal2 between the inner units, c1 on Metal3 over it
foreach i {3 4} { collector [unit_x 0 $i] $y_follower 0 [expr {$y_c2 + 0.15}] }
rect m2 [expr {[unit_x 0 3] - 0.15}] [expr {$y_c2 - 0.15}] [expr {[unit_x 0 4] + 0.15}] [expr {$y_c2 + 0.15}]
rect m2 [expr {$cg2_source - 0.1}] [expr {$y_c2 - 0.15}] [expr {$cg2_source + 0.1}] [expr {$y_cg + $strip_y}]
collector [unit_x 0 2] $y_follower 0 [expr {$y_c1 + 0.15}]
collector [unit_x 0 5] $y_follower 0 [expr {$y_c1 + 0.15}]
rect m2 [expr {$cg1_source - 0.1}] [expr {$y_c1 - 0.2}] [expr {[unit_x 0 5] + 0.15}] [expr {$y_cg + $strip_y}]
stack [unit_x 0 2] $y_c1 2 3
stack [unit_x 0 5] $y_c1 2 3
rect m3 [expr {[unit_x 0 2] - 0.15}] [expr {$y_c1 - 0.15}] [expr {[unit_x 0 5] + 0.15}] [expr {$y_c1 + 0.15}]

# ncg, gates of the common-gate stages
set gate_x0 45.7
set gate_parts $size(gate_parts)
set gate_pitch $size(gate_pitch)
set gate_w [expr {$size(gate_w) / $gate_parts}]
set gate_last [expr {$gate_x0 + $gate_pitch * ($gate_parts - 1)}]
set gate_end [expr {$gate_last + 0.9}]
rect m1 [expr {$bias_x0 - 0.6}] [expr {$y_ncg - 0.08}] $gate_end [expr {$y_ncg + 0.08}]

# replica, a diode, its drain on Metal3 at y_replica towards the cascode filter
set replica_x 31.8
set y_replica 10.9
device sg13_lv_pmos $size(replica_w) $size(replica_l) $replica_x $y_main
set sx [expr {$replica_x + [source_x $size(replica_l)]}]
rect m2 [expr {$sx - 0.1}] [expr {$y_main + $strip_y}] [expr {$sx + 0.1}] $y_rail
stack $sx $y_rail 1 2
set replica_dx [expr {$replica_x + [drain_x $size(replica_l)]}]
rect m2 [expr {$replica_dx - 0.1}] [expr {$y_main + $strip_y}] [expr {$replica_dx + 0.1}] [expr {$y_replica + 0.2}]
foreach x [list $replica_dx $sx] { rect m1 [expr {$x - 0.15}] [expr {$y_main - 0.35}] [expr {$x + 0.15}] [expr {$y_main + 0.01}] }
rect m1 [expr {$replica_dx - 0.15}] [expr {$y_main + [gate_y $size(replica_w)] - 0.08}] \
    [expr {$replica_x + [gate_half $size(replica_l)]}] [expr {$y_replica + 0.15}]
stack $replica_dx $y_replica 1 3

# cascode gate bus, from the capacitor's tab on the left to the cascode filter's pmos
set cascode_x -1.2
set pfilter_x 39.6
set pfilter_dx [expr {$pfilter_x + [drain_x $size(cascode_pfilter_l)]}]
rect m1 [expr {$cascode_x - 0.15}] [expr {$y_cascode_gate - 0.08}] \
    [expr {$pfilter_dx + 0.15}] [expr {$y_cascode_gate + 0.08}]
stack $cascode_x $y_cascode_gate 1 3

# well and its tap on vdd
rect nwell -0.9 6.1 33.2 [expr {$y_cascode + 0.7}]
rect nsd -0.6 6.4 32.9 6.9
rect m1 -0.55 6.45 32.85 6.85
rect nsc -0.45 6.55 32.75 6.75


set outputs [dict create B [lindex $output_y 1] C [lindex $output_y 2]]
set in_x [tcl::mathfunc::max {*}[dict get $bias_extent outputB]]
set bias_out $bias_link

# in, from the follower bias output down to a q0 collector on Metal3
set y_in [dict get $outputs B]
stack $in_x $y_in 1 3
rect m3 [expr {$in_x - 0.15}] [expr {$y_follower + 1.04}] [expr {$in_x + 0.15}] $y_in
rect via1 [expr {$in_x - 0.1}] [expr {$y_follower + 1.04}] [expr {$in_x + 0.1}] [expr {$y_follower + 1.24}]
rect m2 [expr {$in_x - 0.2}] [expr {$y_follower + 1.04}] [expr {$in_x + 0.2}] [expr {$y_follower + 1.49}]
rect via2 [expr {$in_x - 0.1}] [expr {$y_follower + 1.09}] [expr {$in_x + 0.1}] [expr {$y_follower + 1.29}]

# out: q4 collectors, the direct mirror and the dc source on a Metal3 bar
foreach i {1 3 4 6} {
    collector [unit_x 0 $i] $y_integrator 1 [expr {$y_out - 0.15}]
    stack [unit_x 0 $i] $y_out 2 3
}
rect m3 [expr {[unit_x 0 1] - 0.15}] [expr {$y_out - 0.15}] [expr {[unit_x 0 6] + 0.15}] [expr {$y_out + 0.15}]
foreach {x y} [list $bias_out [dict get $outputs C] $direct_out [dict get $outputs B]] {
    stack $x $y 1 3
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_out
}

# x: feed mirror output into a q3 collector
set x_unit [unit_x 0 5]
collector $x_unit $y_integrator 1 [expr {[dict get $outputs B] - 0.15}]
square via1 $x_unit [dict get $outputs B] 0.1

# integrator capacitors, two halves of each section in common centroid
#   c2a c1a c0a
#   c0b c1b c2b
# cells are 1.2 um wider than their plates and 2 um apart, rows and columns centred
set gap 2.0
set column_w [expr {$size(c_low) + 1.2}]
set middle_w [expr {$size(c_high) + 1.2}]
set x_left [expr {-4.9 + $column_w / 2.0}]
set x_middle [expr {$x_left + $column_w / 2.0 + $gap + $middle_w / 2.0}]
set x_right [expr {2 * $x_middle - $x_left}]
set c_bottom [expr {$y_integrator + 4.6}]
set y_lower [expr {$c_bottom + $column_w / 2.0}]
set y_upper [expr {$y_lower + $column_w + $gap}]
cap $size(c_low) $x_left $y_upper
cap $size(c_high) $x_middle $y_upper
cap $size(c_fixed) $x_right $y_upper
cap $size(c_fixed) $x_left $y_lower
cap $size(c_high) $x_middle $y_lower
cap $size(c_low) $x_right $y_lower

# edges of each cell, um
proc cell_bottom {side y} { return [expr {$y - $side / 2.0 - 0.6}] }
proc cell_top {side y} { return [expr {$y + $side / 2.0 + 0.6}] }

# x: top plates joined on TopMetal1, fed from the middle of the base bar
foreach y [list $y_lower $y_upper] {
    rect m6 [expr {$x_left + 8.0}] [expr {$y - 0.82}] [expr {$x_right - 8.0}] [expr {$y + 0.82}]
}
rect m6 [expr {$x_middle - 0.82}] $y_lower [expr {$x_middle + 0.82}] $y_upper
set x_base [expr {$y_integrator + 1.14}]
set x_stack [expr {$y_integrator + 1.6}]
square via1 20.3 $x_base 0.1
rect m2 20.15 [expr {$x_base - 0.105}] 20.45 [expr {$x_stack + 0.15}]
stack 20.3 $x_stack 2 6
rect m6 19.48 $x_stack 21.12 [expr {[cell_bottom $size(c_fixed) $y_lower] + 1.6}]

# c0b bottom plate to the integrator ring on vss
foreach x {2.0 12.0} {
    set y [expr {$y_integrator + 2.88}]
    stack $x $y 1 5
    rect m5 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {[cell_bottom $size(c_fixed) $y_lower] + 0.05}]
}

# b1: the c1 halves joined on Metal5 across the row gap
rect m5 [expr {$x_middle - 2.0}] [expr {[cell_top $size(c_high) $y_lower] - 0.1}] \
    [expr {$x_middle + 2.0}] [expr {[cell_bottom $size(c_high) $y_upper] + 0.1}]

# b2: the c2 halves joined on Metal4 along the row gap, vias in the plate rims
set gap_bottom [expr {[cell_top $size(c_low) $y_lower] - 0.5}]
set gap_top [expr {[cell_bottom $size(c_low) $y_upper] + 0.5}]
rect m4 $x_left $gap_bottom $x_right $gap_top
foreach {x y} [list $x_left [expr {[cell_bottom $size(c_low) $y_upper] + 0.3}] \
        $x_right [expr {[cell_top $size(c_low) $y_lower] - 0.3}]] {
    square via4 $x $y 0.1
    square m4 $x $y 0.3
    square m5 $x $y 0.2
}

# section switches and the range_high inverter, right of the integrator array
# every gate contact sits at y_switch_gate, gates are joined on Metal1 above it
set y_switch_gate 19.0
set y_gate_line 19.6
set y_tap 8.85
proc switch_device {x w l} {
    global y_switch_gate
    set y [expr {$y_switch_gate - [gate_y $w]}]
    device sg13_lv_nmos $w $l $x $y
    return $y
}
proc strip {x y1 y2} { rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc gate_link {x} {
    global y_switch_gate y_gate_line
    rect m1 [expr {$x - 0.08}] $y_switch_gate [expr {$x + 0.08}] [expr {$y_gate_line + 0.08}]
}
set s1low_x 47.0
set s2low_x 49.0
set s1high_x 52.0
set s2high_x 54.0
set invn_x 57.0
set invp_x 60.5
set l $size(switch_l)
set s1low_y [switch_device $s1low_x $size(switch_high_w) $l]
set s2low_y [switch_device $s2low_x $size(switch_low_w) $l]
set s1high_y [switch_device $s1high_x $size(switch_high_w) $l]
set s2high_y [switch_device $s2high_x $size(switch_low_w) $l]
set invn_y [switch_device $invn_x $size(inverter_w) $size(inverter_l)]
set invp_y [expr {$y_switch_gate - [gate_y $size(inverter_w)]}]
device sg13_lv_pmos $size(inverter_w) $size(inverter_l) $invp_x $invp_y

# substrate tap under the switches, tied to the integrator ring
ring_part 45.0 [expr {$y_tap - 0.25}] 80.5 [expr {$y_tap + 0.25}]
ring_part 45.0 [expr {$y_tap - 0.25}] 45.5 16.6
rect m1 43.4 16.0 45.4 16.4

# sources on vss
foreach {x y w} [list $s1low_x $s1low_y $size(switch_high_w) $s1high_x $s1high_y $size(switch_high_w) \
        $s2high_x $s2high_y $size(switch_low_w) $invn_x $invn_y $size(inverter_w)] {
    set sx [expr {$x + [source_x $l]}]
    strip $sx [expr {$y_tap - 0.15}] [expr {$y + $strip_y}]
    square via1 $sx $y_tap 0.1
}

# s2, between the two switches of the low section
set y_s2 12.0
foreach x [list [expr {$s2low_x + [source_x $l]}] [expr {$s2high_x + [drain_x $l]}]] { stack $x $y_s2 2 3 }
rect m3 [expr {$s2low_x + [source_x $l] - 0.15}] [expr {$y_s2 - 0.15}] \
    [expr {$s2high_x + [drain_x $l] + 0.15}] [expr {$y_s2 + 0.15}]

# b1 up to the lower c1 half on Metal3
set y_b1 20.5
set b1_x [expr {$s1low_x + [drain_x $l]}]
set b1_top [expr {[cell_bottom $size(c_high) $y_lower] + 0.3}]
foreach x [list $b1_x [expr {$s1high_x + [drain_x $l]}]] {
    strip $x [expr {$y_switch_gate - 0.5}] $y_b1
    stack $x $y_b1 2 3
}
rect m3 [expr {$b1_x - 0.15}] [expr {$y_b1 - 0.15}] [expr {$s1high_x + [drain_x $l] + 0.15}] [expr {$y_b1 + 0.15}]
rect m3 [expr {$b1_x - 0.15}] $y_b1 [expr {$b1_x + 0.15}] $b1_top
stack $b1_x $b1_top 3 5

# b2 up to the lower c2 half on Metal2
set y_b2 22.5
set b2_x [expr {$s2low_x + [drain_x $l]}]
set b2_end [expr {$x_right - $column_w / 2.0 + 0.9}]
set b2_top [expr {[cell_bottom $size(c_low) $y_lower] + 0.3}]
strip $b2_x [expr {$y_switch_gate - 0.5}] [expr {$y_b2 + 0.1}]
rect m2 [expr {$b2_x - 0.1}] [expr {$y_b2 - 0.1}] [expr {$b2_end + 0.1}] [expr {$y_b2 + 0.1}]
strip $b2_end $y_b2 $b2_top
stack $b2_end $b2_top 2 5

# c0a bottom plate down to the tap on Metal4
set c0a_x 80.0
stack $c0a_x $y_tap 1 4
rect m4 [expr {$c0a_x - 0.5}] $y_tap [expr {$c0a_x + 0.5}] [expr {[cell_bottom $size(c_fixed) $y_upper] + 0.3}]
set y [expr {[cell_bottom $size(c_fixed) $y_upper] + 0.3}]
square via4 $c0a_x $y 0.1
square m4 $c0a_x $y 0.3
square m5 $c0a_x $y 0.2

# gates: range_low, high_n and range_high
foreach x [list $s1low_x $s2low_x $s1high_x $s2high_x $invn_x $invp_x] { gate_link $x }
foreach {x1 x2} [list $s1low_x $s2low_x $s1high_x $s2high_x $invn_x $invp_x] {
    rect m1 [expr {$x1 - 0.08}] [expr {$y_gate_line - 0.08}] [expr {$x2 + 0.08}] [expr {$y_gate_line + 0.08}]
}

# high_n, the inverter drains to the gate line of the high switches on Metal3
set y_high_n 17.0
set high_n_x 53.0
foreach x [list [expr {$invn_x + [drain_x $size(inverter_l)]}] [expr {$invp_x + [drain_x $size(inverter_l)]}]] {
    strip $x $y_high_n [expr {$y_switch_gate - 0.3}]
    stack $x $y_high_n 2 3
}
stack $high_n_x $y_gate_line 1 3
rect m3 [expr {$high_n_x - 0.15}] [expr {$y_high_n - 0.15}] [expr {$invp_x + [drain_x $size(inverter_l)] + 0.15}] [expr {$y_high_n + 0.15}]
rect m3 [expr {$high_n_x - 0.15}] $y_high_n [expr {$high_n_x + 0.15}] $y_gate_line

# the contacts of the small inverter devices need more Metal1 for its minimum area
foreach {x y} [list $invn_x $invn_y $invp_x $invp_y] {
    foreach edge [list [drain_x $size(inverter_l)] [source_x $size(inverter_l)]] {
        rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
    }
}

# inverter well, shared with the lead enable's pmos, its tap and vdd from the mirror rail on Metal3
set y_well_tap 20.8
rect nwell 59.2 [expr {$invp_y - 1.0}] 67.6 21.4
rect nsd 59.6 [expr {$y_well_tap - 0.25}] 64.1 [expr {$y_well_tap + 0.25}]
rect m1 59.65 [expr {$y_well_tap - 0.2}] 64.05 [expr {$y_well_tap + 0.2}]
rect nsc 59.75 [expr {$y_well_tap - 0.1}] 63.95 [expr {$y_well_tap + 0.1}]
set sx [expr {$invp_x + [source_x $size(inverter_l)]}]
strip $sx [expr {$invp_y + $strip_y}] [expr {$y_well_tap + 0.15}]
square via1 $sx $y_well_tap 0.1
set vdd_x 62.3
stack 32.85 $y_rail 1 3
rect m3 32.7 [expr {$y_rail - 0.15}] [expr {$vdd_x + 0.15}] [expr {$y_rail + 0.15}]
rect m3 [expr {$vdd_x - 0.15}] $y_rail [expr {$vdd_x + 0.15}] $y_well_tap
stack $vdd_x $y_well_tap 1 3

# integrator ring joined to the follower ring on both sides
foreach x [list -2.9 [expr {[unit_x 0 7] + 2.9}]] {
    rect m2 [expr {$x - 0.2}] [expr {$y_follower + 2.8}] [expr {$x + 0.2}] [expr {$y_integrator - 2.8}]
    square via1 $x [expr {$y_follower + 3.0}] 0.1
    square via1 $x [expr {$y_integrator - 3.0}] 0.1
}

# gate filter, right of the replica in an extension of the well, gate on vss
# bias reaches its drain on Metal4 at y_filter_bias, biasf its source on Metal4 at y_filter_biasf
set filter_x 35.4
set filter_y 9.0
set y_filter_bias 8.3
set y_filter_biasf 10.3
rect nwell 33.0 6.1 41.6 [expr {$y_cascode + 0.7}]
device sg13_lv_pmos $size(filter_w) $size(filter_l) $filter_x $filter_y
set fdx [expr {$filter_x + [drain_x $size(filter_l)]}]
set fsx [expr {$filter_x + [source_x $size(filter_l)]}]
# the contacts of a 0.3 um device hold too little Metal1 alone
foreach x [list $fdx $fsx] { rect m1 [expr {$x - 0.15}] [expr {$filter_y - 0.5}] [expr {$x + 0.15}] [expr {$filter_y + 0.01}] }
rect m2 [expr {$fdx - 0.1}] $y_filter_bias [expr {$fdx + 0.1}] [expr {$filter_y + $strip_y}]
stack $fdx $y_filter_bias 2 4
stack $bias_link $y_filter_bias 2 4
rect m4 $bias_link [expr {$y_filter_bias - 0.1}] $fdx [expr {$y_filter_bias + 0.1}]
rect m2 [expr {$fsx - 0.1}] [expr {$filter_y + $strip_y}] [expr {$fsx + 0.1}] $y_filter_biasf
stack $fsx $y_filter_biasf 2 4
rect m4 -2.3 [expr {$y_filter_biasf - 0.1}] $fsx [expr {$y_filter_biasf + 0.1}]
rect m4 -2.3 $y_main_gate -2.1 $y_filter_biasf
# gate down to the follower ring on Metal4, beside the drain strip
set filter_gate_y [expr {$filter_y + [gate_y $size(filter_w)]}]
set y_ring [expr {$y_follower + 3.33}]
stack $filter_x $filter_gate_y 1 4
stack $filter_x $y_ring 1 4
rect m4 [expr {$filter_x - 0.1}] $y_ring [expr {$filter_x + 0.1}] $filter_gate_y

# cascode filter above the mirror row, two nmos in series on a gate line to vdd
# the lower one's left end on the cascode bus, the upper one's left end on the replica strip,
# their right ends joined. the replica sinks reach the replica on Metal5 along y_queue and
# Metal4 up x_sinks
set x_sinks 42.5
set filter_l $size(cascode_filter_l)
set filter_w $size(cascode_filter_w)
set filter_lower_x 36.0
set filter_upper_x [expr {$replica_dx - [drain_x $filter_l]}]
set y_filter_lower 13.0
set y_filter_upper 14.3
set x_filter_vdd 30.1
device sg13_lv_nmos $filter_w $filter_l $filter_lower_x $y_filter_lower
device sg13_lv_nmos $filter_w $filter_l $filter_upper_x $y_filter_upper
foreach {x y} [list $filter_lower_x $y_filter_lower $filter_upper_x $y_filter_upper] {
    foreach edge [list [drain_x $filter_l] [source_x $filter_l]] {
        rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
    }
}
set x [expr {$filter_lower_x + [drain_x $filter_l]}]
rect m1 [expr {$x - 0.15}] $y_cascode_gate [expr {$x + 0.15}] $y_filter_lower
# the drain's Metal2 alone is below the minimum area
rect m2 [expr {$x - 0.1}] [expr {$y_filter_lower - 0.55}] [expr {$x + 0.1}] [expr {$y_filter_lower + 0.25}]
rect m2 [expr {$replica_dx - 0.1}] $y_replica [expr {$replica_dx + 0.1}] [expr {$y_filter_upper + $strip_y}]
set lower_sx [expr {$filter_lower_x + [source_x $filter_l]}]
set upper_sx [expr {$filter_upper_x + [source_x $filter_l]}]
rect m2 [expr {$lower_sx - 0.1}] [expr {$y_filter_lower + $strip_y}] [expr {$lower_sx + 0.1}] [expr {$y_filter_upper + 0.1}]
rect m2 [expr {$lower_sx - 0.1}] [expr {$y_filter_upper - 0.1}] [expr {$upper_sx + 0.1}] [expr {$y_filter_upper + 0.1}]

# the out line passes over the filter's gates on vdd, so Metal2 on vss shields it there
# with a gap for the q4 collector at unit 6
set shield_y $y_out
foreach {x1 x2} [list 30.3 [expr {[unit_x 0 6] - 0.45}] [expr {[unit_x 0 6] + 0.45}] 37.1] {
    rect m2 $x1 [expr {$shield_y - 0.15}] $x2 [expr {$shield_y + 0.15}]
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 [expr {$x - 0.15}] $shield_y [expr {$x + 0.15}] [expr {$y_integrator - 3.4}]
    square via1 $x [expr {$y_integrator - 3.55}] 0.1
}

# gates joined on Metal1, over to the left on Metal3 and down to the well tap line on vdd,
# away from the out pad's drop
set lower_gate_y [expr {$y_filter_lower + [gate_y $filter_w]}]
set upper_gate_y [expr {$y_filter_upper + [gate_y $filter_w]}]
rect m1 [expr {$filter_lower_x - 0.08}] $lower_gate_y [expr {$filter_lower_x + 0.08}] $upper_gate_y
rect m1 [expr {$filter_lower_x - 0.08}] [expr {$upper_gate_y - 0.08}] [expr {$filter_upper_x + 0.08}] [expr {$upper_gate_y + 0.08}]
stack $filter_lower_x $lower_gate_y 1 3
rect m3 $x_filter_vdd [expr {$lower_gate_y - 0.15}] $filter_lower_x [expr {$lower_gate_y + 0.15}]
rect m3 [expr {$x_filter_vdd - 0.15}] 6.65 [expr {$x_filter_vdd + 0.15}] $lower_gate_y
stack $x_filter_vdd 6.65 1 3

# the filter's pmos, right of the gate filter, drain on the cascode bus, source on the replica,
# gate on vss like the gate filter
device sg13_lv_pmos $size(cascode_pfilter_w) $size(cascode_pfilter_l) $pfilter_x $filter_y
set cfsx [expr {$pfilter_x + [source_x $size(cascode_pfilter_l)]}]
foreach x [list $pfilter_dx $cfsx] { rect m1 [expr {$x - 0.15}] [expr {$filter_y - 0.5}] [expr {$x + 0.15}] [expr {$filter_y + 0.01}] }
rect m2 [expr {$pfilter_dx - 0.1}] [expr {$filter_y + $strip_y}] [expr {$pfilter_dx + 0.1}] [expr {$y_cascode_gate + 0.15}]
stack $pfilter_dx $y_cascode_gate 1 2
rect m2 [expr {$cfsx - 0.1}] [expr {$filter_y + $strip_y}] [expr {$cfsx + 0.1}] [expr {$y_replica + 0.2}]
set pfilter_gate_y [expr {$filter_y + [gate_y $size(cascode_pfilter_w)]}]
stack $pfilter_x $pfilter_gate_y 1 4
stack $pfilter_x $y_ring 1 4
rect m4 [expr {$pfilter_x - 0.1}] $y_ring [expr {$pfilter_x + 0.1}] $pfilter_gate_y

# replica on to the sinks
stack $cfsx $y_replica 2 4
rect m3 [expr {$replica_dx - 0.15}] [expr {$y_replica - 0.15}] [expr {$cfsx + 0.15}] [expr {$y_replica + 0.15}]
rect m4 [expr {$cfsx - 0.1}] [expr {$y_replica - 0.1}] [expr {$x_sinks + 0.1}] [expr {$y_replica + 0.1}]
rect m4 [expr {$x_sinks - 0.1}] $y_queue [expr {$x_sinks + 0.1}] [expr {$y_replica + 0.1}]
stack $x_sinks $y_queue 4 5

# bias decoupling capacitor, left of the follower
set side [expr {$size(c_bias) + 1.2}]
set d_x [expr {-3.6 - $side / 2.0}]
cap $size(c_bias) $d_x 4.0
stack -2.2 $y_main_gate 1 6
rect m6 [expr {-3.6 - 1.0}] [expr {$y_main_gate - 0.82}] -2.2 [expr {$y_main_gate + 0.82}]
rect m1 -3.95 [expr {$y_rail - 0.2}] -0.55 [expr {$y_rail + 0.2}]
stack -3.8 $y_rail 1 5

# cascode decoupling capacitor, left of the integrator capacitor
# kept 6 um from its top plate, since 2 um of TopMetal1 side coupling put 1.6 fF from x onto cascode
set side [expr {$size(c_cascode) + 1.2}]
set cascode_right -9.5
set cascode_bottom [expr {$y_integrator + 1.15}]
set y_tab [expr {$y_integrator + 2.8}]
cap $size(c_cascode) [expr {$cascode_right - $side / 2.0}] [expr {$cascode_bottom + $side / 2.0}]
rect m5 -20.0 [expr {4.0 + ($size(c_bias) + 1.2) / 2.0 - 0.1}] -10.0 [expr {$cascode_bottom + 0.3}]
stack $cascode_x $y_tab 3 6
rect m6 [expr {$cascode_right - 1.0}] [expr {$y_tab - 0.82}] $cascode_x [expr {$y_tab + 0.82}]
rect m3 [expr {$cascode_x - 0.15}] $y_cascode_gate [expr {$cascode_x + 0.15}] $y_tab

# second bias decoupling capacitor, above the cascode capacitor, bottom plate on vdd through the
# cascode capacitor's, top plate joined to the first one's on TopMetal1 down the left edge,
# 2.6 um clear of the cascode capacitor's top plate
set d2_right -6.9
set d2_bottom [expr {$cascode_bottom + $side + 2.0}]
set d2_x [expr {$d2_right - ($size(c_bias2_w) + 1.2) / 2.0}]
set d2_y [expr {$d2_bottom + ($size(c_bias2_l) + 1.2) / 2.0}]
cap $size(c_bias2_w) $d2_x $d2_y $size(c_bias2_l)
rect m5 -20.0 [expr {$cascode_bottom + $side - 0.1}] -10.0 [expr {$d2_bottom + 0.1}]
set d1_plate_left [expr {$d_x - $size(c_bias) / 2.0 + 0.2}]
set d1_plate_top [expr {4.0 + $size(c_bias) / 2.0 - 0.2}]
set d2_plate_left [expr {$d2_x - $size(c_bias2_w) / 2.0 + 0.2}]
set d2_plate_bottom [expr {$d2_y - $size(c_bias2_l) / 2.0 + 0.2}]
rect m6 -32.4 [expr {$d1_plate_top - 3.0}] -30.76 [expr {$d2_plate_bottom + 3.0}]
rect m6 -32.4 [expr {$d1_plate_top - 3.0}] [expr {$d1_plate_left + 2.0}] $d1_plate_top
rect m6 -32.4 $d2_plate_bottom [expr {$d2_plate_left + 2.0}] [expr {$d2_plate_bottom + 3.0}]

# cascode replica sinks, q s collectors of the stack
foreach i {0 1 2 3} {
    collector [unit_x 0 $i] $y_stack 1 [expr {$y_queue + 0.15}]
    stack [unit_x 0 $i] $y_queue 2 3
}
rect m3 [expr {[unit_x 0 0] - 0.15}] [expr {$y_queue - 0.15}] [expr {[unit_x 0 3] + 0.15}] [expr {$y_queue + 0.15}]
# on to x_sinks on Metal5, since the macro's Metal3 stubs of the bottom pads reach up to y_queue
stack [unit_x 0 3] $y_queue 3 5
rect m5 [expr {[unit_x 0 3] - 0.15}] [expr {$y_queue - 0.15}] [expr {$x_sinks + 0.15}] [expr {$y_queue + 0.15}]

# gate stack diode, right of the follower
set y_gate 0.5
set gate_pad [expr {$y_gate + [gate_y $gate_w]}]
for {set k 0} {$k < $gate_parts} {incr k} {
    set x [expr {$gate_x0 + $gate_pitch * $k}]
    device sg13_lv_nmos $gate_w $size(gate_l) $x $y_gate
    set dx [expr {$x + [drain_x $size(gate_l)]}]
    set sx [expr {$x + [source_x $size(gate_l)]}]
    rect m2 [expr {$dx - 0.1}] [expr {$y_gate + $strip_y}] [expr {$dx + 0.1}] $y_ncg
    stack $dx $y_ncg 1 2
    rect m2 [expr {$sx - 0.1}] [expr {$y_gate + $strip_y}] [expr {$sx + 0.1}] [expr {$y_nb + 0.1}]
}
rect m1 [expr {$gate_x0 - [gate_half $size(gate_l)]}] [expr {$gate_pad - 0.08}] $gate_end [expr {$gate_pad + 0.08}]
rect m1 [expr {$gate_end - 0.3}] [expr {$gate_pad - 0.08}] $gate_end [expr {$y_ncg + 0.08}]
rect m2 [expr {[unit_x 0 5] - 0.15}] [expr {$y_nb - 0.1}] [expr {$gate_last + [source_x $size(gate_l)] + 0.1}] [expr {$y_nb + 0.1}]
square via1 [unit_x 0 5] $y_nb 0.1

# lead capacitor over the integrator array, in on its bottom plate, out on its top plate
set lead_x 7.0
set lead_y 19.0
set lead_out_x 8.0
cap $size(c_lead) $lead_x $lead_y
stack $in_x $y_in 3 4
rect m4 [expr {$in_x - 0.2}] $y_in [expr {$in_x + 0.2}] [expr {$lead_y - 1.5}]
stack $in_x [expr {$lead_y - 1.5}] 4 5
stack $lead_out_x $y_out 3 6
rect m6 [expr {$lead_out_x - 0.82}] $y_out [expr {$lead_out_x + 0.82}] $lead_y

# range_high lead right of the first, bottom plates joined on Metal5, its top plate lead_high
# down to Metal5 right of the cell and along y_lead_high to the switch, on Metal5 to keep it
# away from the cascode filter's gates on vdd
set lead_high_top 21.6
set lead_high_x [expr {10.4 + ($size(c_lead_high_w) + 1.2) / 2.0}]
set lead_high_y [expr {$lead_high_top - ($size(c_lead_high_l) + 1.2) / 2.0}]
set lead_high_bottom [expr {$lead_high_top - $size(c_lead_high_l) - 1.2}]
cap $size(c_lead_high_w) $lead_high_x $lead_high_y $size(c_lead_high_l)
rect m5 10.0 [expr {$lead_y - 2.5}] 10.6 [expr {$lead_y + 2.0}]
set lead_drop_x 20.6
set lead_drop_y [expr {$lead_high_bottom + 0.6}]
set y_lead_high 13.9
stack $lead_drop_x $lead_drop_y 5 6
rect m6 [expr {$lead_high_x - $size(c_lead_high_w) / 2.0 + 0.2}] [expr {$lead_drop_y - 0.82}] [expr {$lead_drop_x + 0.82}] [expr {$lead_drop_y + 0.82}]
rect m5 [expr {$lead_drop_x - 0.15}] $lead_drop_y [expr {$lead_drop_x + 0.15}] [expr {$y_lead_high + 0.15}]

# pads on the bottom edge, where the macro's straps land, all on Metal4
set y_pad -11.0
proc pad {x half} {
    global y_pad
    rect m4 [expr {$x - $half}] $y_pad [expr {$x + $half}] [expr {$y_pad + 1.0}]
}
proc drop {x y half} {
    global y_pad
    rect m4 [expr {$x - $half}] $y_pad [expr {$x + $half}] $y
}
set pad_vss_x 25.0
set pad_bias_x 30.0
set pad_out_x 37.5
set pad_vdd_x 41.0
set pad_low_x [expr {$s1low_x + 1.0}]
set pad_high_x [expr {$invn_x + 1.0}]

stack $in_x 2.5 3 4
drop $in_x 2.5 0.2
pad $in_x 0.5

stack $pad_vss_x -9.09 1 4
drop $pad_vss_x -9.09 1.0
pad $pad_vss_x 1.0

drop $pad_bias_x $y_filter_bias 0.2
pad $pad_bias_x 0.5

rect m3 [unit_x 0 6] [expr {$y_out - 0.15}] $pad_out_x [expr {$y_out + 0.15}]
stack $pad_out_x $y_out 3 4
drop $pad_out_x $y_out 0.2
pad $pad_out_x 0.5

stack $pad_vdd_x $y_rail 3 4
drop $pad_vdd_x $y_rail 0.5
pad $pad_vdd_x 1.0

foreach x [list $pad_low_x $pad_high_x] {
    stack $x $y_gate_line 1 4
    drop $x $y_gate_line 0.2
    pad $x 0.5
}

# lead switch right of the section switches, in a well of its own on out, with the pmos of
# its gate driver above it. lead_high comes down to the drain at x_jog, the sources join out
set switch_x 55.6
set switch_y 11.6
set y_switch_tap 10.4
set y_switch_out 11.0
set out_drop_x 56.65
set lead_jog_x 54.9
set y_short_link 14.6
set x_lead_on 59.7
set driver_p_x 56.05
set driver_p_y 13.6
set driver_n_x 58.9
set driver_n_y 11.0
set y_lead_gate 12.75
set driver_l $size(inverter_l)
set driver_w $size(inverter_w)
rect nwell 54.8 9.9 56.9 14.3
rect nwell 54.9 14.3 56.9 16.1
device sg13_lv_pmos $size(lead_switch_w) $size(lead_switch_l) $switch_x $switch_y
device sg13_lv_pmos $driver_w $driver_l $driver_p_x $driver_p_y
device sg13_lv_nmos $driver_w $driver_l $driver_n_x $driver_n_y
foreach {x y} [list $driver_n_x $driver_n_y $driver_p_x $driver_p_y] {
    foreach edge [list [drain_x $driver_l] [source_x $driver_l]] {
        rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
    }
}
set sdx [expr {$switch_x + [drain_x $size(lead_switch_l)]}]
set ssx [expr {$switch_x + [source_x $size(lead_switch_l)]}]
rect nsd 55.2 [expr {$y_switch_tap - 0.25}] 56.1 [expr {$y_switch_tap + 0.25}]
rect m1 55.25 [expr {$y_switch_tap - 0.2}] 56.05 [expr {$y_switch_tap + 0.2}]
rect nsc 55.35 [expr {$y_switch_tap - 0.1}] 55.95 [expr {$y_switch_tap + 0.1}]
strip $ssx [expr {$y_switch_tap - 0.15}] [expr {$switch_y + $strip_y}]
square via1 $ssx $y_switch_tap 0.1
strip $sdx [expr {$y_switch_tap - 0.1}] [expr {$switch_y + $strip_y}]
stack $sdx [expr {$y_switch_tap - 0.1}] 2 3

# lead_high from Metal5 down the jog to the switch drain
stack $lead_jog_x $y_lead_high 3 5
rect m5 [expr {$lead_drop_x - 0.15}] [expr {$y_lead_high - 0.15}] [expr {$lead_jog_x + 0.15}] [expr {$y_lead_high + 0.15}]
rect m3 [expr {$lead_jog_x - 0.15}] [expr {$y_switch_tap - 0.3}] [expr {$lead_jog_x + 0.15}] $y_short_link
rect m3 [expr {$lead_jog_x - 0.15}] [expr {$y_switch_tap - 0.3}] [expr {$sdx + 0.2}] [expr {$y_switch_tap + 0.1}]

# out: the switch source over to the out pad's drop on Metal5, below the out line and its
# neighbours, the driver pmos source down to it
rect m2 [expr {$ssx - 0.1}] [expr {$y_switch_out - 0.1}] [expr {$out_drop_x + 0.1}] [expr {$y_switch_out + 0.1}]
stack $out_drop_x $y_switch_out 2 3
set y_out_run 11.7
rect m3 [expr {$out_drop_x - 0.15}] $y_switch_out [expr {$out_drop_x + 0.15}] [expr {$y_out_run + 0.15}]
stack $out_drop_x $y_out_run 3 5
stack $pad_out_x $y_out_run 4 5
rect m5 [expr {$pad_out_x - 0.15}] [expr {$y_out_run - 0.15}] [expr {$out_drop_x + 0.15}] [expr {$y_out_run + 0.15}]
set x [expr {$driver_p_x + [source_x $driver_l]}]
strip $x $y_switch_out [expr {$driver_p_y + $strip_y}]
rect m2 [expr {$x - 0.1}] [expr {$y_switch_out - 0.2}] [expr {$out_drop_x + 0.2}] [expr {$y_switch_out + 0.2}]

# lead_gate: the switch gate and the driver pmos drain on Metal2, the driver nmos drain over on Metal5
set switch_gate_y [expr {$switch_y + [gate_y $size(lead_switch_w)]}]
rect m1 [expr {$switch_x - 0.08}] $switch_gate_y [expr {$switch_x + 0.08}] $y_lead_gate
stack $switch_x $y_lead_gate 1 5
set x [expr {$driver_p_x + [drain_x $driver_l]}]
rect m2 [expr {$x - 0.1}] $y_lead_gate [expr {$x + 0.1}] [expr {$driver_p_y + 0.35}]
set ndx [expr {$driver_n_x + [source_x $driver_l]}]
strip $ndx [expr {$driver_n_y + $strip_y}] $y_lead_gate
stack $ndx $y_lead_gate 2 5
rect m5 [expr {$switch_x - 0.15}] [expr {$y_lead_gate - 0.15}] [expr {$ndx + 0.15}] [expr {$y_lead_gate + 0.15}]

# short switch above the others in the same well, lead_high up from the jog on Metal3, in over on
# Metal5 from the range_high lead's bottom plate, gate on lead_on
set short_x 55.62
set short_y 15.4
set y_in_run 16.3
device sg13_lv_pmos $driver_w $driver_l $short_x $short_y
foreach edge [list [drain_x $driver_l] [source_x $driver_l]] {
    rect m1 [expr {$short_x + $edge - 0.15}] [expr {$short_y - 0.35}] [expr {$short_x + $edge + 0.15}] [expr {$short_y + 0.01}]
}
set x [expr {$short_x + [drain_x $driver_l]}]
strip $x $y_short_link [expr {$short_y + $strip_y}]
stack $x $y_short_link 2 3
rect m3 [expr {$lead_jog_x - 0.15}] [expr {$y_short_link - 0.2}] $x [expr {$y_short_link + 0.2}]
set x [expr {$short_x + [source_x $driver_l]}]
strip $x [expr {$short_y + $strip_y}] $y_in_run
stack $x $y_in_run 2 5
rect m5 [expr {$lead_high_x + $size(c_lead_high_w) / 2.0}] [expr {$y_in_run - 0.15}] [expr {$x + 0.15}] [expr {$y_in_run + 0.15}]
set pad_y [expr {$short_y + [gate_y $driver_w]}]
set y_short_gate 16.05
rect m1 [expr {$short_x - 0.08}] $pad_y [expr {$short_x + 0.08}] [expr {$y_short_gate + 0.08}]
rect m1 [expr {$short_x - 0.08}] [expr {$y_short_gate - 0.08}] [expr {$x_lead_on + 0.08}] [expr {$y_short_gate + 0.08}]

# driver nmos source to the tap ring
set x [expr {$driver_n_x + [drain_x $driver_l]}]
strip $x [expr {$y_tap - 0.15}] [expr {$driver_n_y + $strip_y}]
square via1 $x $y_tap 0.1

# driver gates to range_high, whose pad drop passes at pad_high_x on Metal4
# driver gates to lead_on, joined on Metal1 right of the range_high drop
set y_lead_on 15.2
foreach {x y y_link} [list $driver_n_x $driver_n_y 11.9 $driver_p_x $driver_p_y 14.4] {
    set pad_y [expr {$y + [gate_y $driver_w]}]
    rect m1 [expr {$x - 0.08}] $pad_y [expr {$x + 0.08}] [expr {$y_link + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y_link - 0.08}] [expr {$x_lead_on + 0.08}] [expr {$y_link + 0.08}]
}
rect m1 [expr {$x_lead_on - 0.08}] 11.9 [expr {$x_lead_on + 0.08}] 16.05
stack $x_lead_on $y_lead_on 1 5

# lead enable, lead_on = nor(range_low, high_n): the pmos pair in the inverter's well, the nmos
# pair below it. range_low comes over on Metal4 above the switches, high_n on Metal5
set nor_a_x 64.0
set nor_b_x 66.4
set nor_n_y 14.0
set nor_p_y $invp_y
set x_nor_low 63.2
set x_nor_high 67.35
set y_low_run 22.0
foreach x [list $nor_a_x $nor_b_x] {
    device sg13_lv_nmos $driver_w $driver_l $x $nor_n_y
    device sg13_lv_pmos $driver_w $driver_l $x $nor_p_y
    foreach y [list $nor_n_y $nor_p_y] {
        foreach edge [list [drain_x $driver_l] [source_x $driver_l]] {
            rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
        }
    }
}

# pmos a from vdd, the tap above it, to lead_nor, pmos b from lead_nor to lead_on
set x [expr {$nor_a_x + [drain_x $driver_l]}]
strip $x [expr {$nor_p_y + $strip_y}] [expr {$y_well_tap + 0.15}]
square via1 $x $y_well_tap 0.1
set y_nor 18.0
set xa [expr {$nor_a_x + [source_x $driver_l]}]
set xb [expr {$nor_b_x + [drain_x $driver_l]}]
strip $xa [expr {$y_nor - 0.1}] [expr {$nor_p_y + $strip_y}]
strip $xb [expr {$y_nor - 0.1}] [expr {$nor_p_y + $strip_y}]
rect m2 [expr {$xa - 0.1}] [expr {$y_nor - 0.1}] [expr {$xb + 0.1}] [expr {$y_nor + 0.1}]

# nmos sources down to the tap ring, drains to lead_on
foreach x [list [expr {$nor_a_x + [drain_x $driver_l]}] [expr {$nor_b_x + [drain_x $driver_l]}]] {
    strip $x [expr {$y_tap - 0.15}] [expr {$nor_n_y + $strip_y}]
    square via1 $x $y_tap 0.1
}
set x [expr {$nor_b_x + [source_x $driver_l]}]
strip $x [expr {$nor_n_y + $strip_y}] [expr {$nor_p_y + $strip_y}]
stack $x $y_lead_on 2 3
strip $xa [expr {$nor_n_y + $strip_y}] $y_lead_on
stack $xa $y_lead_on 2 5
rect m3 [expr {$xa - 0.15}] [expr {$y_lead_on - 0.15}] [expr {$x + 0.15}] [expr {$y_lead_on + 0.15}]
rect m5 [expr {$x_lead_on - 0.15}] [expr {$y_lead_on - 0.15}] [expr {$xa + 0.15}] [expr {$y_lead_on + 0.15}]

# gates out sideways on Metal1 to the range_low and high_n verticals on Metal4
foreach {x x_line} [list $nor_a_x $x_nor_low $nor_b_x $x_nor_high] {
    foreach {y y_link} [list $nor_n_y 14.7 $nor_p_y 19.5] {
        set pad_y [expr {$y + [gate_y $driver_w]}]
        rect m1 [expr {$x - 0.08}] $pad_y [expr {$x + 0.08}] [expr {$y_link + 0.08}]
        rect m1 [expr {min($x, $x_line) - 0.08}] [expr {$y_link - 0.08}] [expr {max($x, $x_line) + 0.08}] [expr {$y_link + 0.08}]
        stack $x_line $y_link 1 4
    }
    rect m4 [expr {$x_line - 0.1}] 14.7 [expr {$x_line + 0.1}] 19.5
}
rect m4 [expr {$pad_low_x - 0.1}] $y_gate_line [expr {$pad_low_x + 0.1}] [expr {$y_low_run + 0.1}]
rect m4 [expr {$pad_low_x - 0.1}] [expr {$y_low_run - 0.1}] [expr {$x_nor_low + 0.1}] [expr {$y_low_run + 0.1}]
rect m4 [expr {$x_nor_low - 0.1}] 19.5 [expr {$x_nor_low + 0.1}] $y_low_run
set x [expr {$invp_x + [drain_x $size(inverter_l)]}]
stack $x $y_high_n 3 5
rect m5 [expr {$x - 0.15}] [expr {$y_high_n - 0.15}] [expr {$x_nor_high + 0.15}] [expr {$y_high_n + 0.15}]
stack $x_nor_high $y_high_n 4 5

# ports, on the pads
set y_label [expr {$y_pad + 0.5}]
foreach {name x} [list vdd $pad_vdd_x vss $pad_vss_x in $in_x out $pad_out_x bias $pad_bias_x \
        range_low $pad_low_x range_high $pad_high_x] {
    label_at $name m4 $x $y_label
}
label_at x m1 14.5 $x_base

finish $out_file
quit -noprompt
