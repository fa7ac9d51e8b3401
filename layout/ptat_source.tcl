# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptat_source.tcl
# writes build/gds/ptat_source.gds, run from the project root

# device sizes in um, as in cells/ptat_source.spice
array set size {
    lower_w 3       lower_l 2.5
    upper_w 4       upper_l 0.5
    weak_lower_w 0.2  weak_lower_l 10
    weak_upper_w 0.2  weak_upper_l 1
    pullup_w 0.15   pullup_l 40
    sense_w 0.5     sense_l 2
    kick_w 4        kick_l 2
    pulldown_w 0.5  pulldown_l 1
    c_gate 52
    r_w 1
}

# the rppd leg length follows the default of lres in the schematic
set cell_file [file join [file dirname [info script]] .. cells ptat_source.spice]
set handle [open $cell_file]
set netlist [read $handle]
close $handle
if {![regexp -line {^\.subckt ptat_source .*lres=([0-9.]+)u} $netlist -> lres]} {
    error "no default of lres on the .subckt line of $cell_file"
}

# the schematic's xr is one rppd of four legs and three bends (b=3). It is drawn as four straight
# legs in series, so each leg is longer than lres by a quarter of the length that the kit's model
# adds for three bends (2 weff / 1.85 + 0.18 um each) and shorter by the six extra end contacts
# (35 ohm um each, against 260 ohm per square)
set weff [expr {$size(r_w) + 0.006}]
set leg [expr {$lres + 0.75 * (2.0 * $weff / 1.85 + 0.18) - 1.5 * 35.0 * $weff / 260.0}]
set leg [expr {round($leg * 100.0) / 100.0}]

# npn13G2 rows, bottom up: D dummy, a Qa (diode, emitter on vss), b Qb (emitter on eb)
set row_units {
    {D D D D D D D D}
    {D b b b b b b D}
    {D b b b b b b D}
    {D b b a a b b D}
    {D b b a a b b D}
    {D b b b b b b D}
    {D b b b b b b D}
    {D D D D D D D D}
}

set out_file build/gds/ptat_source.gds

source [file join [file dirname [info script]] common.tcl]
begin ptat_source

# rows pair up on their base side (5.76 um) and meet the next pair on the collector side (6.66 um)
set row_y {0 5.76 12.42 18.18 24.84 30.6 37.26 43.02}
set array_right [expr {$pitch * 7 + 3.15}]

# one row of the delta-vbe pair, with its emitters split between vss and eb
proc delta_row {y0 flip units} {
    global pitch array_right
    set s [expr {$flip ? -1 : 1}]
    set n [llength $units]
    set left -3.15
    set right $array_right
    set bottom [expr {$y0 + $s * -3.13}]
    set top [expr {$y0 + $s * 3.58}]

    for {set i 0} {$i < $n} {incr i} {
        place npn13G2 [expr {$pitch * $i}] $y0 [expr {$flip ? "v" : ""}]
    }

    ring_part $left $bottom $right [expr {$y0 + $s * -2.63}]
    ring_part $left [expr {$y0 + $s * 3.08}] $right $top
    ring_part $left $bottom [expr {$left + 0.5}] $top
    ring_part [expr {$right - 0.5}] $bottom $right $top

    set e1 [expr {$y0 + $s * -0.785}]
    set e2 [expr {$y0 + $s * 0.77}]

    # dummy rows tie every emitter to the ring
    if {[lsearch -not $units D] < 0} {
        rect m2 [expr {$left + 0.05}] $e1 [expr {$right - 0.05}] $e2
        square via1 [expr {$left + 0.25}] $y0 0.1
        square via1 [expr {$right - 0.25}] $y0 0.1
    } else {
        rect m2 [expr {$left + 0.05}] $e1 0.925 $e2
        square via1 [expr {$left + 0.25}] $y0 0.1
        rect m2 [expr {$pitch * ($n - 1) - 0.925}] $e1 [expr {$right - 0.05}] $e2
        square via1 [expr {$right - 0.25}] $y0 0.1

        set first [lsearch -not $units D]
        set last [expr {$n - 1 - [lsearch -not [lreverse $units] D]}]
        rect m1 [expr {$pitch * $first - 0.975}] [expr {$y0 + $s * -1.26}] \
            [expr {$pitch * $last + 0.975}] [expr {$y0 + $s * -1.02}]
    }

    # eb bars over each run of Qb units
    set start -1
    for {set i 0} {$i <= $n} {incr i} {
        set unit [expr {$i < $n ? [lindex $units $i] : ""}]
        if {$unit eq "b" && $start < 0} { set start $i }
        if {$unit ne "b" && $start >= 0} {
            rect m2 [expr {$pitch * $start - 0.925}] $e1 [expr {$pitch * ($i - 1) + 0.925}] $e2
            set start -1
        }
    }

    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$pitch * $i}]
        set unit [lindex $units $i]
        switch $unit {
            D {
                rect m1 [expr {$x - 0.925}] [expr {$y0 + $s * -1.26}] [expr {$x - 0.725}] [expr {$y0 + $s * 1.25}]
                rect m1 [expr {$x - 0.35}] [expr {$y0 + $s * -1.02}] [expr {$x + 0.35}] [expr {$y0 + $s * -0.785}]
            }
            a {
                # collector on base, emitter down to the ring on the base side
                rect m1 [expr {$x - 0.925}] [expr {$y0 + $s * -1.26}] [expr {$x - 0.725}] [expr {$y0 + $s * 1.25}]
                set ring_y [expr {$y0 + $s * -2.88}]
                rect m2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] [expr {$ring_y - $s * 0.1}]
                square via1 $x $ring_y 0.1
            }
            b {
                # collector to the gate bar over the ring on the collector side
                collector $x $y0 $flip [expr {$y0 + $s * 3.53}]
            }
        }
    }
}

set flip 1
foreach y $row_y units $row_units {
    delta_row $y $flip $units
    set flip [expr {!$flip}]
}

# gate: bars over the collector-side rings, one Metal3 column
set gate_x 26.1
set gate_bars {}
foreach r {1 3 5} {
    set y [expr {[lindex $row_y $r] + 3.33}]
    lappend gate_bars $y
    rect m2 [expr {$pitch - 0.2}] [expr {$y - 0.2}] [expr {$pitch * 6 + 0.2}] [expr {$y + 0.2}]
    square via2 $gate_x $y 0.1
}

# base: taps on the base bars at the centre column, rows 2 and 3, 4 and 5 joined across their ring
set base_x 20.3
proc base_tap {y0 s} {
    global base_x
    set yb [expr {$y0 - $s * 1.14}]
    square via1 $base_x $yb 0.1
    return $yb
}
set yb1 [base_tap [lindex $row_y 1] 1]
rect m2 [expr {$base_x - 0.15}] [expr {$yb1 + 0.1}] [expr {$base_x + 0.15}] [expr {$yb1 - 0.72}]
square via2 $base_x [expr {$yb1 - 0.5}] 0.1
set base_bottom [expr {$yb1 - 0.5}]
foreach {lower upper} {2 3 4 5} {
    set ya [base_tap [lindex $row_y $lower] -1]
    set yc [base_tap [lindex $row_y $upper] 1]
    rect m2 [expr {$base_x - 0.15}] [expr {$ya - 0.1}] [expr {$base_x + 0.15}] [expr {$yc + 0.1}]
    square via2 $base_x [expr {($ya + $yc) / 2.0}] 0.1
}
set yb6 [base_tap [lindex $row_y 6] -1]
rect m2 [expr {$base_x - 0.15}] [expr {$yb6 - 0.1}] [expr {$base_x + 0.15}] [expr {$yb6 + 0.72}]
square via2 $base_x [expr {$yb6 + 0.5}] 0.1

# eb: two Metal3 columns on the Qb emitters, joined below the array and led to the resistor
set eb_y 1.2
foreach x [list $pitch [expr {$pitch * 6}]] {
    foreach r {1 2 3 4 5 6} { square via2 $x [lindex $row_y $r] 0.1 }
    rect m3 [expr {$x - 0.15}] [expr {$eb_y - 0.15}] [expr {$x + 0.15}] [expr {[lindex $row_y 6] + 0.15}]
}

# resistor: six legs side by side in a substrate ring, the outer two dummies on vss
# series order eb, leg 1 bottom, 1-2 top, 2-3 bottom, 3-4 top, leg 4 bottom to vss
set r_x 49.7
set r_y [expr {([lindex $row_y 1] + [lindex $row_y 6]) / 2.0}]
set r_cell [magic::gencell_makecell sg13g2::rppd w $size(r_w) l $leg m 1 nx 6 bar 0 guard 1 doports 0]
load $top
place $r_cell $r_x $r_y
proc leg_x {i} { global r_x; return [expr {$r_x + ($i - 2.5) * 1.48}] }
set head_top [expr {$r_y + $leg / 2.0 + 0.24}]
set head_bottom [expr {$r_y - $leg / 2.0 - 0.24}]
set ring_top [expr {$r_y + $leg / 2.0 + 0.99}]
set ring_bottom [expr {$r_y - $leg / 2.0 - 0.99}]
proc jumper {i j y} {
    rect m1 [leg_x $i] [expr {$y - 0.145}] [leg_x $j] [expr {$y + 0.145}]
}
jumper 1 2 $head_top
jumper 3 4 $head_top
jumper 2 3 $head_bottom
jumper 4 5 $head_bottom
foreach i {0 5} {
    foreach {y ring} [list $head_top $ring_top $head_bottom $ring_bottom] {
        rect m1 [expr {[leg_x $i] - 0.3}] $y [expr {[leg_x $i] + 0.3}] $ring
    }
}
set eb_leg [leg_x 1]
rect m2 [expr {$eb_leg - 0.15}] $eb_y [expr {$eb_leg + 0.15}] $head_bottom
stack $eb_leg $eb_y 2 3
rect m3 $pitch [expr {$eb_y - 0.15}] $eb_leg [expr {$eb_y + 0.15}]

# resistor ring to the array ring
rect m1 [expr {$array_right - 0.45}] [expr {$r_y - 0.3}] [expr {$r_x - 4.7}] [expr {$r_y + 0.3}]

# gate decoupling capacitor, right of the resistor, gate on the top plate
set side [expr {$size(c_gate) + 1.2}]
set c_left [expr {$r_x + 4.94 + 1.0}]
set c_x [expr {$c_left + $side / 2.0}]
set c_y [expr {-3.58 + $side / 2.0}]
set c_top [expr {-3.58 + $side}]
cap $size(c_gate) $c_x $c_y

# rows of the mos devices above the array, um
set y_gate_n 51.7
set y_rail 52.85
set y_lower 55.2
set y_lower_gate 57.5
set y_upper 60.2
set y_upper_gate 63.0
set y_base 64.0
set y_kick 64.3
set y_vss 65.3
set y_pad 66.0
set y_top 67.5

# a mos from the kit's generator, with its gate contact over half the gate length so that
# the contact stays clear of the source and drain Metal1 of a narrow device
set generated_mos [dict create]
proc mos {type w l x y {orientation ""}} {
    global generated_mos top
    set key "$type $w $l"
    if {![dict exists $generated_mos $key]} {
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
            topc 1 botc 0 viagate 0 polycov 50]
        dict set generated_mos $key $cell
        load $top
    }
    place [dict get $generated_mos $key] $x $y $orientation
}

# source and drain strips sit 0.03 um further out on a narrow device
proc side {l w} { return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}] }
proc strip {x y1 y2} { rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# the contacts of a narrow device hold too little Metal1 alone
proc contact_metal {x y l w} {
    if {$w >= 0.3} { return }
    foreach edge [list [expr {-[side $l $w]}] [side $l $w]] {
        rect m1 [expr {$x + $edge - 0.15}] [expr {$y - 0.35}] [expr {$x + $edge + 0.15}] [expr {$y + 0.01}]
    }
}
proc stub {x y1 y2} { rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] [expr {$y2 + 0.08}] }

# self-cascoded branches, the upper device shifted left so that its source meets the lower drain
set branches {
    m3 2.0  lower upper
    m1 8.0  lower upper
    m2 14.0 lower upper
    m4 28.0 weak_lower weak_upper
    m5 44.0 weak_lower weak_upper
}
set drains [dict create]
foreach {name x lower upper} $branches {
    set wl $size(${lower}_w)
    set ll $size(${lower}_l)
    set wu $size(${upper}_w)
    set lu $size(${upper}_l)
    set lower_drain [expr {$x - [side $ll $wl]}]
    set upper_x [expr {$lower_drain - [side $lu $wu]}]
    set upper_drain [expr {$upper_x - [side $lu $wu]}]
    mos sg13_lv_pmos $wl $ll $x $y_lower
    mos sg13_lv_pmos $wu $lu $upper_x $y_upper
    contact_metal $x $y_lower $ll $wl
    contact_metal $upper_x $y_upper $lu $wu
    dict set drains $name $upper_drain

    # source to the rail, lower drain to upper source
    set sx [expr {$x + [side $ll $wl]}]
    strip $sx $y_rail $y_lower
    stack $sx $y_rail 1 2
    rect m2 [expr {$lower_drain - 0.15}] $y_lower [expr {$lower_drain + 0.15}] $y_upper

    # gates up to the two gate lines
    stub $x [expr {$y_lower + $wl / 2.0 + 0.125}] $y_lower_gate
    stub $upper_x [expr {$y_upper + $wu / 2.0 + 0.125}] $y_upper_gate
}
set gate_left [expr {[dict get $drains m3] + 0.44 - 0.1}]
foreach y [list $y_lower_gate $y_upper_gate] {
    rect m1 $gate_left [expr {$y - 0.08}] 44.1 [expr {$y + 0.08}]
    stack $gate_x $y 1 3
}
rect m3 [expr {$gate_x - 0.15}] [expr {[lindex $gate_bars 0] - 0.15}] [expr {$gate_x + 0.15}] $y_upper_gate

# diode of the mirror on the upper gate line
set x [dict get $drains m1]
strip $x $y_upper [expr {$y_upper_gate + 0.15}]
square m1 $x $y_upper_gate 0.15
square via1 $x $y_upper_gate 0.1

# base, from the second branch to the array's base column
set x [dict get $drains m2]
strip $x $y_upper $y_base
stack $x $y_base 2 3
rect m3 [expr {$base_x - 0.15}] [expr {$base_bottom - 0.15}] [expr {$base_x + 0.15}] [expr {$y_base + 0.15}]
rect m3 $x [expr {$y_base - 0.15}] $base_x [expr {$y_base + 0.15}]

# gate to the top plate of the capacitor on TopMetal1
set y_cap_feed 44.0
set cap_feed_x [expr {$c_left - 1.4}]
rect m3 $gate_x [expr {$y_cap_feed - 0.15}] $cap_feed_x [expr {$y_cap_feed + 0.15}]
stack $cap_feed_x $y_cap_feed 3 6
rect m6 [expr {$cap_feed_x - 0.82}] [expr {$y_cap_feed - 0.82}] [expr {$c_left + 1.6}] [expr {$y_cap_feed + 0.82}]

# start-up devices, the pull-up pair in series along the well
set pull_x 77.5
set pull_side [side $size(pullup_l) $size(pullup_w)]
mos sg13_lv_pmos $size(pullup_w) $size(pullup_l) $pull_x $y_lower
mos sg13_lv_pmos $size(pullup_w) $size(pullup_l) $pull_x $y_upper h
foreach y [list $y_lower $y_upper] { contact_metal $pull_x $y $size(pullup_l) $size(pullup_w) }
strip [expr {$pull_x + $pull_side}] $y_rail $y_lower
stack [expr {$pull_x + $pull_side}] $y_rail 1 2
rect m2 [expr {$pull_x - $pull_side - 0.15}] $y_lower [expr {$pull_x - $pull_side + 0.15}] $y_upper

# pull-up gates on vss, joined above the well to the vss column
foreach y [list $y_lower $y_upper] {
    square m1 $pull_x [expr {$y + 0.2}] 0.15
    square via1 $pull_x [expr {$y + 0.2}] 0.1
}
strip $pull_x [expr {$y_lower + 0.05}] [expr {$y_vss + 0.15}]
set vss_x 53.5
rect m2 [expr {$vss_x - 0.15}] [expr {$y_vss - 0.15}] $pull_x [expr {$y_vss + 0.15}]
rect m2 [expr {$vss_x - 0.15}] $ring_top [expr {$vss_x + 0.15}] [expr {$y_pad + 0.5}]
stack $vss_x $ring_top 1 2

# nmos of the start-up, gate contacts on one line
set ms4_x 29.0
set ms1_x 33.0
set ms2_x 38.0
foreach {x w l} [list $ms4_x $size(pulldown_w) $size(pulldown_l) $ms1_x $size(sense_w) $size(sense_l) \
        $ms2_x $size(kick_w) $size(kick_l)] {
    set y [expr {$y_gate_n - $w / 2.0 - 0.125}]
    mos sg13_lv_nmos $w $l $x $y
    # sources down to the array ring
    set sx [expr {$x + [side $l $w]}]
    rect m1 [expr {$sx - 0.15}] [expr {[lindex $row_y 7] + 3.3}] [expr {$sx + 0.15}] $y
    # short strips of the small devices need more Metal2 for its minimum area
    if {$w < 1} {
        foreach edge [list [expr {-[side $l $w]}] [side $l $w]] { strip [expr {$x + $edge}] [expr {$y - 0.7}] $y }
    }
}

# sense: the weak copy's drain, the diode and the kick device's gate
set ms1_drain [expr {$ms1_x - [side $size(sense_l) $size(sense_w)]}]
set ms1_y [expr {$y_gate_n - $size(sense_w) / 2.0 - 0.125}]
rect m1 [expr {$ms1_drain - 0.15}] $ms1_y [expr {$ms1_x - 0.9}] [expr {$y_gate_n + 0.08}]
rect m1 [expr {$ms1_x - 0.98}] [expr {$y_gate_n - 0.08}] [expr {$ms2_x + 0.98}] [expr {$y_gate_n + 0.08}]
set x [dict get $drains m5]
strip $x [expr {$y_gate_n - 0.15}] $y_upper
square m1 $x $y_gate_n 0.15
square via1 $x $y_gate_n 0.1

# kick: the kick device's drain, the pull-down's gate and the pull-up
set ms2_drain [expr {$ms2_x - [side $size(kick_l) $size(kick_w)]}]
set y_kick_n 50.0
stack $ms2_drain $y_kick_n 2 3
stack $ms4_x $y_gate_n 1 3
set kick_column 51.5
rect m3 [expr {$ms4_x - 0.15}] [expr {$y_kick_n - 0.15}] [expr {$kick_column + 0.15}] [expr {$y_kick_n + 0.15}]
rect m3 [expr {$ms4_x - 0.15}] $y_kick_n [expr {$ms4_x + 0.15}] $y_gate_n
rect m3 [expr {$kick_column - 0.15}] $y_kick_n [expr {$kick_column + 0.15}] $y_kick
set x [expr {$pull_x + $pull_side}]
strip $x $y_upper $y_kick
stack $x $y_kick 2 3
rect m3 $kick_column [expr {$y_kick - 0.15}] $x [expr {$y_kick + 0.15}]

# pull-down drain to the gate column
set ms4_drain [expr {$ms4_x - [side $size(pulldown_l) $size(pulldown_w)]}]
set y_pulldown 49.0
rect m2 [expr {$ms4_drain - 0.1}] $y_pulldown [expr {$ms4_drain + 0.1}] $y_gate_n
rect m2 [expr {$gate_x - 0.15}] [expr {$y_pulldown - 0.15}] [expr {$ms4_drain + 0.1}] [expr {$y_pulldown + 0.15}]
stack $gate_x $y_pulldown 2 3

# well and its tap on vdd
set well_right 103.0
rect nwell -2.0 [expr {$y_rail - 0.55}] $well_right [expr {$y_upper_gate + 0.3}]
rect nsd -1.7 [expr {$y_rail - 0.25}] [expr {$well_right - 0.3}] [expr {$y_rail + 0.25}]
rect m1 -1.65 [expr {$y_rail - 0.2}] [expr {$well_right - 0.35}] [expr {$y_rail + 0.2}]
rect nsc -1.55 [expr {$y_rail - 0.1}] [expr {$well_right - 0.45}] [expr {$y_rail + 0.1}]

# capacitor bottom plate to the rail
set vdd_x 101.5
set rim_y [expr {$c_top - 0.3}]
stack $vdd_x $rim_y 1 5
rect m1 [expr {$vdd_x - 0.15}] $rim_y [expr {$vdd_x + 0.15}] $y_rail

# pads on the top edge
proc pad {name x half} {
    global y_pad y_top
    rect m2 [expr {$x - 0.15}] [expr {$y_pad + 0.1}] [expr {$x + 0.15}] [expr {$y_pad + 0.6}]
    rect m3 [expr {$x - $half}] $y_pad [expr {$x + $half}] $y_top
    label_at $name m3 $x [expr {($y_pad + $y_top) / 2.0}]
}
set x [dict get $drains m3]
strip $x $y_upper [expr {$y_pad + 0.5}]
square via2 $x [expr {$y_pad + 0.4}] 0.1
pad iptat $x 0.6
set x [dict get $drains m4]
strip $x $y_upper [expr {$y_pad + 0.5}]
square via2 $x [expr {$y_pad + 0.4}] 0.1
pad ipull $x 0.6
square via2 $vss_x [expr {$y_pad + 0.4}] 0.1
pad vss $vss_x 1.0
stack $vdd_x $y_rail 1 2
rect m2 [expr {$vdd_x - 0.15}] $y_rail [expr {$vdd_x + 0.15}] [expr {$y_pad + 0.5}]
square via2 $vdd_x [expr {$y_pad + 0.4}] 0.1
pad vdd $vdd_x 1.0

finish $out_file
quit -noprompt
