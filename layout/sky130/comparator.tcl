package require json

set root [file normalize [file join [file dirname [info script]] .. ..]]
set design_path [file join $root designs sky130 comparator.json]
set gds_path [file join $root build layout sky130 comparator.gds]

# units and spacings
snap internal
set scale [expr {round(1.0 / [magic::i2u 1])}]

proc um {value} {
    return [expr {int(round($value * $::scale))}]
}

set big [um 1000]
set finger_width 1
set contact_half [um 0.085]
set m1_space [um 0.14]
set poly_space [um 0.21]
set device_gap [um 0.6]
set block_gap [um 1.2]
set bar_height [um 0.36]
set wire [um 0.3]
set exit_joiner [um 0.31]
set exit_mcon [um 0.395]
set exit_via [um 0.67]
set exit_reach [um 0.85]

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
	[expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc around {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
	[expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc mcon {x y} {
    around m1 $x $y [um 0.115] [um 0.145]
    around mcon $x $y [um 0.085] [um 0.085]
}

proc via1 {x y} {
    around m1 $x $y [um 0.18] [um 0.13]
    around m2 $x $y [um 0.13] [um 0.18]
    around via1 $x $y [um 0.13] [um 0.13]
}

proc via2 {x y} {
    around m2 $x $y [um 0.14] [um 0.19]
    around m3 $x $y [um 0.19] [um 0.165]
    around via2 $x $y [um 0.14] [um 0.14]
}

proc hwire {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - $::wire / 2}] $x2 [expr {$y + $::wire / 2}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - $::wire / 2}] $y1 [expr {$x + $::wire / 2}] $y2
}

proc extent {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layers
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4} {
	error "no $layers found in [cellname list self]"
    }
    return $bounds
}

proc label_port {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# design

proc read_design {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

set design [read_design $design_path]
set cell [dict get $design cell]
foreach device [dict get $design transistors] {
    dict set transistors [dict get $device name] $device
}
foreach device [dict get $design resistors] {
    dict set resistors [dict get $device name] $device
}

proc net {name terminal} {
    global transistors resistors
    if {[dict exists $transistors $name]} {
	return [dict get $transistors $name $terminal]
    }
    return [dict get $resistors $name $terminal]
}

# the wiring below is fixed by hand, so stop if the design has moved a net under it
proc same_net {args} {
    set first [net {*}[lindex $args 0]]
    foreach pin [lrange $args 1 end] {
	if {[net {*}$pin] ne $first} {
	    error "layout joins [lindex $args 0] and $pin, but the design has them on $first and [net {*}$pin]"
	}
    }
    return $first
}

# device cells

proc draw_mos {name} {
    global transistors geo big contact_half cell
    set device [dict get $transistors $name]
    set model [dict get $device model]
    set nf [dict get $device fingers]
    set subcell ${cell}_[string tolower $name]
    cellname create $subcell
    load $subcell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
	w $::finger_width l [dict get $device l_um] nf $nf m 1 guard 0 viagate 0]]
    sky130::sky130_fd_pr__${model}_draw $parameters

    set pmos [string match pfet* $model]
    lassign [extent [expr {$pmos ? "pdiffc" : "ndiffc"}] -$big -1 $big 1] x1 - x2 -
    set first [expr {$x1 + $contact_half}]
    set last [expr {$x2 - $contact_half}]
    set geo($name,cell) $subcell
    set geo($name,nf) $nf
    set geo($name,first) $first
    set geo($name,pitch) [expr {($last - $first) / $nf}]
    lassign [extent metal1 [expr {$first - [um 0.2]}] -$big [expr {$first + [um 0.2]}] $big] \
	sx1 geo($name,strip_low) sx2 geo($name,strip_high)
    set geo($name,strip_half) [expr {($sx2 - $sx1) / 2}]
    lassign [extent poly -$big -$big $big $big] - geo($name,poly_low) - geo($name,poly_high)
    set geo($name,top) [extent polycont -$big 1 $big $big]
    set geo($name,bottom) [extent polycont -$big -$big $big -1]
    if {$pmos} {
	lassign [extent nwell -$big -$big $big $big] - geo($name,well_low) - geo($name,well_high)
    }
}

proc draw_resistor {name} {
    global resistors geo big cell
    set device [dict get $resistors $name]
    set model [dict get $device model]
    set subcell ${cell}_[string tolower $name]
    cellname create $subcell
    load $subcell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
	l [dict get $device l_um] m 1 nx 1 guard 0]]
    sky130::sky130_fd_pr__${model}_draw $parameters

    # the cell is placed turned by 90 degrees, so its length runs along x
    select top cell
    lassign [box values] - - geo($name,half_width) geo($name,half_length)
    lassign [extent metal1 -$big 1 $big $big] - geo($name,pad_inner) geo($name,pad_half) geo($name,pad_outer)
    set geo($name,cell) $subcell
}

# placement and wiring helpers

proc place_mos {name x y} {
    global geo
    set geo($name,x) $x
    set geo($name,y) $y
    box values 0 0 0 0
    getcell $geo($name,cell) child 0 0 parent [expr {$x - $geo($name,first)}] $y
}

proc place_resistor {name x y} {
    global geo
    set geo($name,x) $x
    set geo($name,y) $y
    box values 0 0 0 0
    getcell $geo($name,cell) 90 child 0 0 parent $x $y
}

proc column {name k} {
    global geo
    return [expr {$geo($name,x) + $k * $geo($name,pitch)}]
}

proc last {name} {
    return [column $name $::geo($name,nf)]
}

proc width {name} {
    return [expr {$::geo($name,nf) * $::geo($name,pitch)}]
}

# the generator puts the drain of the first finger on the left
proc columns {name terminal} {
    global geo
    set list {}
    for {set k [expr {$terminal eq "drain" ? 0 : 1}]} {$k <= $geo($name,nf)} {incr k 2} {
	lappend list [column $name $k]
    }
    return $list
}

proc span {name terminal} {
    set list [columns $name $terminal]
    set half $::geo($name,strip_half)
    return [list [expr {[lindex $list 0] - $half}] [expr {[lindex $list end] + $half}]]
}

proc strips {name terminal y_to} {
    global geo
    set half $geo($name,strip_half)
    set y $geo($name,y)
    foreach x [columns $name $terminal] {
	if {$y_to > $y} {
	    rect m1 [expr {$x - $half}] [expr {$y + $geo($name,strip_high)}] [expr {$x + $half}] $y_to
	} else {
	    rect m1 [expr {$x - $half}] $y_to [expr {$x + $half}] [expr {$y + $geo($name,strip_low)}]
	}
    }
}

# one metal1 bar across a band over the given terminals and extra x positions
proc bar {band members {extra {}}} {
    set xs $extra
    foreach member $members {
	lappend xs {*}[span {*}$member]
    }
    rect m1 [tcl::mathfunc::min {*}$xs] [lindex $band 0] [tcl::mathfunc::max {*}$xs] [lindex $band 1]
}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
}

proc gate_bars {name x_from x_to} {
    global geo
    set offset [expr {$geo($name,x) - $geo($name,first)}]
    set y $geo($name,y)
    foreach row {top bottom} {
	lassign $geo($name,$row) x1 y1 x2 y2
	rect li [expr {min($x_from, $offset + $x1 - [um 0.08])}] [expr {$y + $y1}] \
	    [expr {max($x_to, $offset + $x2 + [um 0.08])}] [expr {$y + $y2}]
    }
}

# short fingers get their gate contacts alternately above and below, so both
# rows are joined on li at one side and brought out there through mcon, and
# through via1 when the gate leaves on metal2; returns the via and a label point
proc gate_exit {name side {via 1}} {
    global geo exit_joiner exit_mcon exit_via
    set y $geo($name,y)
    if {$side eq "left"} {
	set edge [column $name 0]
	set sign -1
    } else {
	set edge [last $name]
	set sign 1
    }
    set inner [expr {$edge + $sign * $exit_joiner}]
    set outer [expr {$inner + $sign * [um 0.17]}]
    gate_bars $name [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
    rect li $inner [expr {$y + [lindex $geo($name,bottom) 1]}] \
	$outer [expr {$y + [lindex $geo($name,top) 3]}]
    set x_mcon [expr {$edge + $sign * $exit_mcon}]
    mcon $x_mcon $y
    if {!$via} {
	return [list $x_mcon $y]
    }
    set x_via [expr {$edge + $sign * $exit_via}]
    rect m1 $x_mcon [expr {$y - [um 0.13]}] $x_via [expr {$y + [um 0.13]}]
    via1 $x_via $y
    return [list $x_via $y [expr {($x_mcon + $x_via) / 2}]]
}

proc main {} {
    global geo cell gds_path design transistors resistors m1_space poly_space \
	device_gap block_gap bar_height wire exit_via exit_reach

    foreach name {MB MT MP1 MP2 M1 M2 M3 M4 M5 M6 M7 M8} {
	draw_mos $name
    }
    foreach name {RL1 RL2} {
	draw_resistor $name
    }
    cellname create $cell
    load $cell

    # rows and the metal1 bands between them
    set rows {{MB MT M8} {MP1 MP2 M1 M2} {M5 M6} {M3 M7 M4}}
    set band_need [list $bar_height $bar_height [expr {2 * $bar_height + [um 0.2]}]]
    set strip 0
    set poly_low 0
    foreach row $rows {
	foreach name $row {
	    set strip [expr {max($strip, $geo($name,strip_high), -$geo($name,strip_low))}]
	}
    }
    foreach name [lindex $rows 0] {
	set poly_low [expr {min($poly_low, $geo($name,poly_low))}]
    }
    set clear [expr {$strip + $m1_space}]
    set tap_high [um 0.35]
    set y_rows [list [expr {$tap_high + [um 0.2] - $poly_low}]]
    for {set r 0} {$r < 3} {incr r} {
	set above 0
	set below 0
	foreach name [lindex $rows $r] {
	    set above [expr {max($above, $geo($name,poly_high))}]
	}
	foreach name [lindex $rows [expr {$r + 1}]] {
	    set below [expr {max($below, -$geo($name,poly_low))}]
	}
	set pitch [expr {max($above + $below + $poly_space, 2 * $clear + [lindex $band_need $r])}]
	lappend y_rows [expr {[lindex $y_rows end] + $pitch}]
    }
    lassign $y_rows y1 y2 y3 y4
    set band1 [list [expr {$y1 + $clear}] [expr {$y2 - $clear}]]
    set band2 [list [expr {$y2 + $clear}] [expr {$y3 - $clear}]]
    set band3 [list [expr {$y3 + $clear}] [expr {$y4 - $clear}]]
    set band4 [list [expr {$y4 + $clear}] [expr {$y4 + $clear + $bar_height}]]
    set y_preamp_out [middle $band2]
    set y_outp [expr {[lindex $band3 0] + [um 0.18]}]
    set y_outn [expr {[lindex $band3 1] - [um 0.19]}]

    # preamplifier placement
    place_mos MB $exit_reach $y1
    place_mos MT [expr {[last MB] + $device_gap}] $y1
    place_mos MP1 [column MT 0] $y2
    place_mos MP2 [expr {[last MP1] + $device_gap}] $y2

    # load resistors in two rows, the upper one shifted right so that each
    # minus end drops to its own drain bar clear of the other resistor
    set shift [expr {$geo(RL1,pad_outer) - $geo(RL1,pad_inner) + $device_gap}]
    set x_rl1 [expr {[column MP1 0] - $geo(MP1,strip_half) + $geo(RL1,half_length)}]
    set x_rl2 [expr {max([last MP2] + $geo(MP2,strip_half), \
	$x_rl1 + $geo(RL1,half_length) + $shift) - $geo(RL2,half_length)}]
    set y_rl1 [expr {[lindex $band2 1] + $m1_space + $geo(RL1,pad_half) + [um 0.3]}]
    set y_rl2 [expr {$y_rl1 + $geo(RL1,half_width) + $geo(RL2,half_width) + [um 1.5]}]
    place_resistor RL1 $x_rl1 $y_rl1
    place_resistor RL2 $x_rl2 $y_rl2

    set preamp_right [expr {max([last MT], [last MP2] + $exit_reach, \
	$x_rl2 + $geo(RL2,half_length))}]

    # latch placement: the left column is aligned on its first finger, the
    # right column on its last, and the reset switch sits between the pull-ups
    set x_left [expr {$preamp_right + $block_gap + $exit_reach}]
    place_mos M1 $x_left $y2
    place_mos M5 $x_left $y3
    place_mos M3 $x_left $y4
    place_mos M7 [expr {[last M3] + $exit_reach + $m1_space + $geo(M3,strip_half)}] $y4

    if {[lindex [columns M7 source] end] == [last M7]} {
	set x_m7_out [last M7]
    } else {
	set x_m7_out [expr {[last M7] + 2 * $geo(M7,strip_half) + $m1_space}]
    }
    set x_right [expr {max($x_m7_out + $device_gap + [width M4], \
	[lindex [columns M7 drain] end] + $device_gap + [width M6])}]
    foreach lower {M1 M5} {
	foreach upper {M2 M6} {
	    set x_right [expr {max($x_right, [last $lower] + $device_gap + [width $upper])}]
	}
    }
    place_mos M2 [expr {$x_right - [width M2]}] $y2
    place_mos M6 [expr {$x_right - [width M6]}] $y3
    place_mos M4 [expr {$x_right - [width M4]}] $y4
    place_mos M8 [expr {max(($x_left + $x_right - [width M8]) / 2, \
	$preamp_right + $block_gap)}] $y1

    set x_gate_left [expr {$x_left - $exit_via}]
    set x_gate_right [expr {$x_right + $exit_via}]
    set x_clk [expr {max($x_gate_right, [last M8] + $exit_via) + 2 * $wire}]
    set x_max [expr {$x_clk + $wire}]

    # supply rails with substrate and well taps
    set vss [same_net {MB source} {MT source} {M8 source}]
    set vdd [same_net {RL1 plus} {RL2 plus} {M3 source} {M4 source}]
    dict for {name device} [dict merge $transistors $resistors] {
	set well [expr {[string match pfet* [dict get $device model]] ? $vdd : $vss}]
	if {[dict get $device body] ne $well} {
	    error "$name has its body on [dict get $device body], but the layout ties it to $well"
	}
    }
    set rail_low [expr {max([lindex $band4 1], $y_rl2 + $geo(RL2,pad_half)) + $m1_space}]
    set rail_high [expr {$rail_low + [um 0.65]}]
    set y_clk [expr {($rail_low + $rail_high) / 2}]

    rect m1 0 0 $x_max [expr {$y1 - $clear}]
    rect psd [um 0.1] [expr {$tap_high - [um 0.29]}] [expr {$x_max - [um 0.1]}] $tap_high
    set contact [list [expr {$tap_high - [um 0.23]}] [expr {$tap_high - [um 0.06]}]]
    rect li [um 0.14] [lindex $contact 0] [expr {$x_max - [um 0.14]}] [lindex $contact 1]
    rect psc [um 0.22] [lindex $contact 0] [expr {$x_max - [um 0.22]}] [lindex $contact 1]
    rect mcon [um 0.22] [lindex $contact 0] [expr {$x_max - [um 0.22]}] [lindex $contact 1]

    rect m1 0 $rail_low $x_max $rail_high
    set well_left [expr {$x_left - $exit_reach - [um 0.2]}]
    set well_right [expr {$x_right + $exit_reach + [um 0.2]}]
    set well_low $y4
    foreach name [lindex $rows 3] {
	set well_low [expr {min($well_low, $y4 + $geo($name,well_low))}]
    }
    rect nwell $well_left $well_low $well_right $rail_high
    set tap_low [expr {$rail_low + [um 0.15]}]
    set contact [list [expr {$tap_low + [um 0.06]}] [expr {$tap_low + [um 0.23]}]]
    rect nsd [expr {$well_left + [um 0.25]}] $tap_low [expr {$well_right - [um 0.25]}] [expr {$tap_low + [um 0.29]}]
    rect li [expr {$well_left + [um 0.29]}] [lindex $contact 0] [expr {$well_right - [um 0.29]}] [lindex $contact 1]
    rect nsc [expr {$well_left + [um 0.37]}] [lindex $contact 0] [expr {$well_right - [um 0.37]}] [lindex $contact 1]
    rect mcon [expr {$well_left + [um 0.37]}] [lindex $contact 0] [expr {$well_right - [um 0.37]}] [lindex $contact 1]

    # bias mirror
    foreach name {MB MT M8} {
	strips $name source [expr {$y1 - $clear}]
    }
    set ibias [same_net {MB drain} {MB gate} {MT gate}]
    if {[lindex $geo(MB,top) 1] != [lindex $geo(MT,top) 1]} {
	error "MB and MT gate contacts are not in line"
    }
    lassign [gate_exit MB left 0] x_link
    set half $geo(MB,strip_half)
    rect m1 [expr {$x_link - $half}] $y1 [expr {$x_link + $half}] [lindex $band1 1]
    strips MB drain [lindex $band1 1]
    bar $band1 {{MB drain}} [list [expr {$x_link - $half}]]
    set x_gate_mb [expr {[last MB] - $geo(MB,pitch) / 2}]
    gate_bars MT $x_gate_mb $x_gate_mb

    # preamplifier
    same_net {MT drain} {MP1 source} {MP2 source}
    strips MT drain [lindex $band1 1]
    strips MP1 source [lindex $band1 0]
    strips MP2 source [lindex $band1 0]
    bar $band1 {{MT drain} {MP1 source} {MP2 source}}

    same_net {MP1 drain} {RL1 minus} {M2 gate}
    same_net {MP2 drain} {RL2 minus} {M1 gate}
    strips MP1 drain [lindex $band2 1]
    strips MP2 drain [lindex $band2 1]
    set rl1_minus [expr {$x_rl1 - $geo(RL1,pad_outer)}]
    set rl1_plus [expr {$x_rl1 + $geo(RL1,pad_outer) - $wire}]
    set rl2_plus [expr {$x_rl2 - $geo(RL2,pad_outer)}]
    set rl2_minus [expr {$x_rl2 + $geo(RL2,pad_outer) - $wire}]
    bar $band2 {{MP1 drain}} [list $rl1_minus]
    bar $band2 {{MP2 drain}} [list [expr {$rl2_minus + $wire}]]
    foreach {name x} [list RL1 $rl1_minus RL2 $rl2_minus] {
	rect m1 $x [lindex $band2 1] [expr {$x + $wire}] [expr {$geo($name,y) - $geo($name,pad_half)}]
    }
    foreach {name x} [list RL1 $rl1_plus RL2 $rl2_plus] {
	rect m1 $x [expr {$geo($name,y) + $geo($name,pad_half)}] [expr {$x + $wire}] $rail_low
    }
    set inp [net MP1 gate]
    set inn [net MP2 gate]
    lassign [gate_exit MP1 left] - y_inp x_inp
    lassign [gate_exit MP2 right] - y_inn x_inn

    # latch tail and input pair
    same_net {M8 drain} {M1 source} {M2 source}
    strips M8 drain [lindex $band1 1]
    strips M1 source [lindex $band1 0]
    strips M2 source [lindex $band1 0]
    bar $band1 {{M8 drain} {M1 source} {M2 source}}

    same_net {M1 drain} {M5 source}
    same_net {M2 drain} {M6 source}
    strips M1 drain [lindex $band2 1]
    strips M5 source [lindex $band2 0]
    strips M2 drain [lindex $band2 1]
    strips M6 source [lindex $band2 0]
    bar $band2 {{M1 drain} {M5 source}}
    bar $band2 {{M2 drain} {M6 source}}

    # cross-coupled pairs and reset switch; the switch's sources go up to a
    # bar of their own and come down beside it to the outp bar
    set outn [same_net {M5 drain} {M3 drain} {M7 drain} {M6 gate} {M4 gate}]
    set outp [same_net {M6 drain} {M4 drain} {M7 source} {M5 gate} {M3 gate}]
    strips M5 drain [lindex $band3 1]
    strips M6 drain [lindex $band3 1]
    strips M3 drain [lindex $band3 0]
    strips M4 drain [lindex $band3 0]
    strips M7 drain [lindex $band3 0]
    strips M7 source [lindex $band4 1]
    strips M3 source $rail_low
    strips M4 source $rail_low
    set out_edges [list [expr {$x_m7_out - $geo(M7,strip_half)}] [expr {$x_m7_out + $geo(M7,strip_half)}]]
    bar $band3 {{M5 drain} {M3 drain} {M7 drain}}
    bar $band3 {{M6 drain} {M4 drain}} $out_edges
    bar $band4 {{M7 source}} $out_edges
    rect m1 [lindex $out_edges 0] [lindex $band3 0] [lindex $out_edges 1] [lindex $band4 1]

    # latch gates; pn and pp are brought to the far sides of the latch
    foreach {name side} {M1 left M5 left M3 left M2 right M6 right M4 right} {
	gate_exit $name $side
    }
    set x_pn [expr {[lindex [span MP1 drain] 1] - [um 0.18]}]
    via1 $x_pn $y_preamp_out
    via2 $x_pn $y_preamp_out
    hwire m3 $x_pn $x_gate_right $y_preamp_out
    via2 $x_gate_right $y_preamp_out
    vwire m2 $x_gate_right $y2 $y_preamp_out

    set x_pp [expr {[lindex [span MP2 drain] 1] - [um 0.18]}]
    via1 $x_pp $y_preamp_out
    hwire m2 $x_pp $x_gate_left $y_preamp_out
    vwire m2 $x_gate_left $y2 $y_preamp_out

    set x_outp [expr {$x_m7_out + [um 0.065]}]
    via1 $x_outp $y_outp
    hwire m2 $x_outp $x_gate_left $y_outp
    vwire m2 $x_gate_left $y3 $y4

    set x_outn [expr {[lindex [columns M7 drain] end] - [um 0.065]}]
    via1 $x_outn $y_outn
    via2 $x_outn $y_outn
    hwire m3 $x_outn $x_gate_right $y_outn
    via2 $x_gate_right $y_outn
    vwire m2 $x_gate_right $y3 $y4

    # clock, kept on the far side of the latch from the inputs
    set clk [same_net {M8 gate} {M7 gate}]
    lassign [gate_exit M8 right] x_m8 y_m8
    lassign [gate_exit M7 left] x_m7 y_m7
    hwire m2 $x_m8 $x_clk $y_m8
    vwire m2 $x_m7 $y_m7 $y_clk
    hwire m2 $x_m7 $x_clk $y_clk
    vwire m2 $x_clk $y_m8 $y_clk

    # ports
    set pins [dict create \
	$vdd [list metal1 [um 0.3] $y_clk] \
	$vss [list metal1 [um 0.3] [expr {($y1 - $clear) / 2}]] \
	$clk [list metal2 $x_clk [expr {($y_m8 + $y_clk) / 2}]] \
	$inp [list metal1 $x_inp $y_inp] \
	$inn [list metal1 $x_inn $y_inn] \
	$ibias [list metal1 [column MB 0] [middle $band1]] \
	$outn [list metal1 $x_left [middle $band3]] \
	$outp [list metal1 [expr {([lindex $out_edges 1] + $x_right) / 2}] [middle $band3]]]
    set index 1
    foreach port [dict get $design ports] {
	if {![dict exists $pins $port]} {
	    error "port $port has no place in the layout"
	}
	label_port $port {*}[dict get $pins $port] $index
	incr index
    }

    select top cell
    set unit [magic::i2u 1]
    puts [format "%s: %.2f x %.2f um" $cell [expr {[box width] * $unit}] [expr {[box height] * $unit}]]
    select clear
    gds write $gds_path
}

if {[catch main message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
