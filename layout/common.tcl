# drawing helpers that every block script of timephase sources
# a block script sets top and pitch, then calls begin, draws, and calls finish

proc begin {cell} {
    global top
    set top $cell
    drc off
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    cellname create $cell
    load $cell
}

proc finish {out_file} {
    select top cell
    file mkdir [file dirname $out_file]
    gds write $out_file
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal $from up to metal $to, metal 6 is TopMetal1
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        switch $level {
            5 { if {$to == 6} { square m5 $x $y 0.31 } else { square m5 $x $y 0.15 } }
            6 { square m6 $x $y 0.82 }
            1 { square m1 $x $y 0.15 }
            default { square m$level $x $y 0.2 }
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} { square via5 $x $y 0.31 } else { square via$level $x $y 0.1 }
    }
}

proc place {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# a MOS from the kit's generator, one cell for each type, size and gate side
set generated [dict create]
proc device {type w l x y {contact top}} {
    global generated top
    set key "$type $w $l $contact"
    if {![dict exists $generated $key]} {
        set on_top [expr {$contact eq "top"}]
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
            topc $on_top botc [expr {!$on_top}] viagate 0]
        dict set generated $key $cell
        load $top
    }
    place [dict get $generated $key] $x $y
}

# terminal geometry of a generated MOS with its gate contact on top, or at -gate_y below
# the drain strip is on the left, the source strip on the right, both Metal2
# a device with its gate contact below sits 2 x 0.095 um lower in its cell
proc drain_x {l} { return [expr {-($l / 2.0 + 0.19)}] }
proc source_x {l} { return [expr {$l / 2.0 + 0.19}] }
proc gate_y {w} { return [expr {$w / 2.0 + 0.125}] }
proc gate_half {l} { return [expr {max($l / 2.0 - 0.02, 0.13)}] }
set strip_y -0.095

# a cap_cmim, square unless a length is given, its cell 1.2 um wider and longer than the plate
proc cap {side x y {length ""}} {
    global top
    if {$length eq ""} { set length $side }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $length \
        wmax 75 lmax 75 doports 0]
    load $top
    place $cell $x $y
}

# npn13G2 arrays
# the kit cell is placed at a pitch where neighbouring substrate rings coincide,
# and the outer ring of the array gets contacts and Metal1 on vss
set pitch 5.8

proc ring_part {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# one row of units, D dummy, d diode (collector on base), any other name an output
# the emitters share a Metal2 bar tied to the ring, the bases a Metal1 bar
proc npn_array {x0 y0 flip units} {
    global pitch
    set s [expr {$flip ? -1 : 1}]
    set n [llength $units]
    set left [expr {$x0 - 3.15}]
    set right [expr {$x0 + $pitch * ($n - 1) + 3.15}]
    set bottom [expr {$y0 + $s * -3.13}]
    set top [expr {$y0 + $s * 3.58}]

    for {set i 0} {$i < $n} {incr i} {
        place npn13G2 [expr {$x0 + $pitch * $i}] $y0 [expr {$flip ? "v" : ""}]
    }

    ring_part $left $bottom $right [expr {$y0 + $s * -2.63}]
    ring_part $left [expr {$y0 + $s * 3.08}] $right $top
    ring_part $left $bottom [expr {$left + 0.5}] $top
    ring_part [expr {$right - 0.5}] $bottom $right $top

    # emitters on a Metal2 bar, tied to the ring at both ends
    rect m2 [expr {$left + 0.05}] [expr {$y0 + $s * -0.785}] [expr {$right - 0.05}] [expr {$y0 + $s * 0.77}]
    square via1 [expr {$left + 0.25}] $y0 0.1
    square via1 [expr {$right - 0.25}] $y0 0.1

    # bases
    set first [lsearch -not $units D]
    set last [expr {$n - 1 - [lsearch -not [lreverse $units] D]}]
    rect m1 [expr {$x0 + $pitch * $first - 0.975}] [expr {$y0 + $s * -1.26}] \
        [expr {$x0 + $pitch * $last + 0.975}] [expr {$y0 + $s * -1.02}]

    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $pitch * $i}]
        set unit [lindex $units $i]
        if {$unit eq "d" || $unit eq "D"} {
            rect m1 [expr {$x - 0.925}] [expr {$y0 + $s * -1.26}] [expr {$x - 0.725}] [expr {$y0 + $s * 1.25}]
        }
        # a dummy has collector, base and emitter on vss
        if {$unit eq "D"} {
            rect m1 [expr {$x - 0.35}] [expr {$y0 + $s * -1.02}] [expr {$x + 0.35}] [expr {$y0 + $s * -0.785}]
        }
    }
}

proc unit_x {x0 i} { global pitch; return [expr {$x0 + $pitch * $i}] }

# collector contact, Metal2 leaving away from the emitter bar to $y_end
proc collector {x y0 flip y_end} {
    set s [expr {$flip ? -1 : 1}]
    rect via1 [expr {$x - 0.1}] [expr {$y0 + $s * 1.04}] [expr {$x + 0.1}] [expr {$y0 + $s * 1.24}]
    rect m2 [expr {$x - 0.15}] [expr {$y0 + $s * 1.04}] [expr {$x + 0.15}] $y_end
}

proc label_at {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
