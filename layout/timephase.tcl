# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/timephase.tcl
# writes build/gds/timephase.gds and build/lef/timephase.lef from the four block layouts

set gds_dir build/gds
set out_file $gds_dir/timephase.gds
set lef_file build/lef/timephase.lef

# floorplan
# the core and the dac (turned by 180 degrees) on top, the gain cell and the ptat source below,
# every pad facing the strap channel between the two rows
set blocks {allpass_core bias_dac gain_cell ptat_source}
set instances {
    xcore   {allpass_core 0}
    xdac    {bias_dac 180}
    xgain   {gain_cell 0}
    xptat   {ptat_source 0}
}
set gap 8.0

# channel tracks on Metal4, the first nearest the top row
# in and out leave to the left edge, short and clear of the range tracks, since every fF on them costs
# phase at 2 f_o. the range pins leave to the right edge, vdd and vss to the left edge
set tracks {
    in          signal
    out         signal
    range_low   signal
    range_high  signal
    vdd         power
    io          signal
    vss         power
    ib1         signal
    ib2         signal
    isense      signal
    iptat       signal
    ipull       signal
}
set signal_half 0.2
set power_half 1.0
set signal_pitch 1.2
set power_pitch 3.0

# the pads that each strap joins, instance or instance:port
set joins {
    vdd         {xcore xdac xgain xptat}
    vss         {xcore xdac xgain xptat}
    io          {xcore:bias xgain}
    ib1         {xdac xgain}
    ib2         {xdac xgain}
    isense      {xdac xgain}
    iptat       {xgain xptat}
    ipull       {xgain xptat}
    in          {xcore}
    out         {xcore}
    range_low   {xcore}
    range_high  {xcore}
}
set left_pins {in out}
set right_pins {range_low range_high}
set host_pins {ibias code3 code2 code1 code0}

source [file join [file dirname [info script]] common.tcl]

drc off
gds readonly true
foreach block $blocks {
    gds read $gds_dir/$block.gds
}
units microns

proc cell_box {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# a port's label in a block, in the block's own um
proc label_box {cell name} {
    load $cell
    box -9999 -9999 -9999 -9999
    findlabel $name
    set values [box values]
    if {[lindex $values 0] == -9999} {
        error "no label $name in $cell"
    }
    return $values
}

set boxes [dict create]
foreach cell $blocks {
    dict set boxes $cell [cell_box $cell]
}

# a point of an instance's cell in macro um
set offsets [dict create]
proc to_macro {instance x y} {
    global instances offsets
    lassign [dict get $offsets $instance] dx dy
    if {[lindex [dict get $instances $instance] 1] == 180} {
        return [list [expr {$dx - $x}] [expr {$dy - $y}]]
    }
    return [list [expr {$dx + $x}] [expr {$dy + $y}]]
}

# an instance's box in macro um, as left bottom right top
proc placed_box {instance} {
    global instances boxes
    lassign [dict get $boxes [lindex [dict get $instances $instance] 0]] left bottom right top
    lassign [to_macro $instance $left $bottom] x1 y1
    lassign [to_macro $instance $right $top] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# lower row, tops lined up, its lowest block on y = 0
lassign [dict get $boxes gain_cell] gain_left gain_bottom gain_right gain_top
lassign [dict get $boxes ptat_source] ptat_left ptat_bottom ptat_right ptat_top
set row_top [expr {max($gain_top - $gain_bottom, $ptat_top - $ptat_bottom)}]
dict set offsets xgain [list [expr {-$gain_left}] [expr {$row_top - $gain_top}]]
dict set offsets xptat [list [expr {$gain_right - $gain_left + $gap - $ptat_left}] [expr {$row_top - $ptat_top}]]

# track heights, from the lower row up
set heights [dict create]
set y [expr {$row_top + 2.0}]
foreach net [lreverse [dict keys $tracks]] {
    set kind [dict get $tracks $net]
    set half [expr {$kind eq "power" ? $power_half : $signal_half}]
    set y [expr {$y + $half}]
    dict set heights $net $y
    set y [expr {$y + ($kind eq "power" ? $power_pitch : $signal_pitch) - $half}]
}
set channel_top [expr {$y + 2.0}]

# upper row, bottoms lined up on the channel
lassign [dict get $boxes allpass_core] core_left core_bottom core_right core_top
dict set offsets xcore [list [expr {-$core_left}] [expr {$channel_top - $core_bottom}]]
lassign [dict get $boxes bias_dac] dac_left dac_bottom dac_right dac_top
set dac_x [expr {$core_right - $core_left + $gap}]
dict set offsets xdac [list [expr {$dac_x + $dac_right}] [expr {$channel_top + $dac_top}]]

cellname create timephase
load timephase
set top timephase

foreach {instance placement} $instances {
    lassign $placement cell orientation
    lassign [dict get $offsets $instance] dx dy
    if {$orientation == 0} {
        place $cell $dx $dy
    } else {
        place $cell $dx $dy $orientation
    }
    identify $instance
    select clear
}

set macro_left 0.0
set macro_right 0.0
foreach instance [dict keys $instances] {
    lassign [placed_box $instance] left bottom right top
    set macro_left [expr {min($macro_left, $left)}]
    set macro_right [expr {max($macro_right, $right)}]
}

# pad of a port in macro um, on a 10 nm grid
# a via off that grid is cut narrower than its 0.19 um square, and Magic then writes no cut
proc pad {instance name} {
    global instances
    lassign [label_box [lindex [dict get $instances $instance] 0] $name] x1 y1 x2 y2
    load timephase
    lassign [to_macro $instance [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] x y
    return [list [expr {round($x * 100) / 100.0}] [expr {round($y * 100) / 100.0}]]
}

# a power via array sits on a 0.5 um grid, so that two arrays of one net that overlap share their cuts
proc vias {x y half} {
    if {$half < 0.5} {
        stack $x $y 3 4
        return
    }
    set x1 [expr {ceil(($x - $half + 0.3) / 0.5) * 0.5}]
    set y1 [expr {ceil(($y - $half + 0.3) / 0.5) * 0.5}]
    for {set vx $x1} {$vx <= $x + $half - 0.3} {set vx [expr {$vx + 0.5}]} {
        for {set vy $y1} {$vy <= $y + $half - 0.3} {set vy [expr {$vy + 0.5}]} {
            square via3 $vx $vy 0.1
        }
    }
    square m3 $x $y $half
    square m4 $x $y $half
}

# a stub on Metal3 from a pad to its track
# the core's pads are Metal4, so its stubs start with a via inside the pad
proc stub {instance net x y_pad} {
    global heights tracks signal_half power_half
    set y_track [dict get $heights $net]
    set half [expr {[dict get $tracks $net] eq "power" ? $power_half : $signal_half}]
    set y_end $y_pad
    if {$instance eq "xcore"} {
        set y_end [expr {$y_pad - 0.2}]
        vias $x $y_end $half
    }
    rect m3 [expr {$x - $half}] $y_track [expr {$x + $half}] $y_end
    vias $x $y_track $half
}

# straps
set ends [dict create]
foreach {net joined} $joins {
    foreach end $joined {
        lassign [split $end :] instance port
        if {$port eq ""} { set port $net }
        dict lappend ends $net [list $instance {*}[pad $instance $port]]
    }
}

foreach {net kind} $tracks {
    set y [dict get $heights $net]
    set half [expr {$kind eq "power" ? $power_half : $signal_half}]
    set xs [lmap end [dict get $ends $net] { lindex $end 1 }]
    set x1 [expr {$kind eq "power" || $net in $left_pins ? $macro_left : [tcl::mathfunc::min {*}$xs] - $half}]
    set x2 [expr {$net in $right_pins ? $macro_right : [tcl::mathfunc::max {*}$xs] + $half}]
    rect m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

dict for {net joined} $ends {
    foreach end $joined {
        lassign $end instance x y
        stub $instance $net $x $y
    }
}

# pins
proc pin {name layer x1 y1 x2 y2 use class} {
    rect $layer $x1 $y1 $x2 $y2
    label_at $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    port make
    port use $use
    port class $class
}

foreach net {vdd vss} use {power ground} {
    set y [dict get $heights $net]
    pin $net m4 $macro_left [expr {$y - $power_half}] [expr {$macro_left + 2.0}] [expr {$y + $power_half}] $use inout
}
foreach net $left_pins class {input output} {
    set y [dict get $heights $net]
    pin $net m4 $macro_left [expr {$y - $signal_half}] [expr {$macro_left + 1.0}] [expr {$y + $signal_half}] signal $class
}
foreach net $right_pins class {input input} {
    set y [dict get $heights $net]
    pin $net m4 [expr {$macro_right - 1.0}] [expr {$y - $signal_half}] $macro_right [expr {$y + $signal_half}] signal $class
}

# the dac's host pads face the right edge
foreach net $host_pins {
    lassign [pad xdac $net] x y
    rect m3 $x [expr {$y - 0.5}] $macro_right [expr {$y + 0.5}]
    pin $net m3 [expr {$macro_right - 1.0}] [expr {$y - 0.5}] $macro_right [expr {$y + 0.5}] signal input
}

finish $out_file
file mkdir [file dirname $lef_file]
lef write $lef_file -hide
quit -noprompt
