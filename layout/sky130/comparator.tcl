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
set bar_height [um 0.36]
set wire [um 0.3]
set exit_joiner [um 0.31]
set exit_mcon [um 0.395]
set exit_via [um 0.67]
set exit_reach [um 0.85]
set rail_height [um 0.65]
set rail_clear [um 1.5]
set tap_clear [um 0.2]
set well_space [um 0.34]
set side_gap [um 0.5]

# diffusion contact and via coverage in percent; full contacts where the latch current
# flows into xn, xp and lt, one contact a strip elsewhere, because fuller strips add more
# capacitance on the outputs than their lower resistance saves
array set cover {
    default,diffusion 20 default,via 1
    M1,diffusion 100 M1,via 100
    M2,diffusion 100 M2,via 100
    M8,diffusion 100 M8,via 100
    M5,diffusion 100 M5,via 1
    M6,diffusion 100 M6,via 1
}

# the outputs cross between the reset halves on metal2, metal3 and metal4
# in turn, so that no two of their wires side by side share a layer
set crossing_low [um 0.6]
set crossing_high [um 1.4]
set crossing_step [um 1.0]
set reset_gap [um 1.6]
set spine_gap [um 0.6]
set bias_gap [um 1.0]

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

proc mcon {x y {flat 0}} {
    if {$flat} {
	around m1 $x $y [um 0.145] [um 0.115]
    } else {
	around m1 $x $y [um 0.115] [um 0.145]
    }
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

proc via3 {x y} {
    around m3 $x $y [um 0.25] [um 0.25]
    around m4 $x $y [um 0.165] [um 0.165]
    around via3 $x $y [um 0.16] [um 0.16]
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
    # an empty selection reports a box of one unit at the origin
    if {[llength $bounds] != 4 || $bounds eq {0 0 1 1}} {
	error "no $layers found in [cellname list self]"
    }
    return $bounds
}

proc label_port {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

proc tap {diffusion contact x1 x2 y} {
    around $diffusion [expr {($x1 + $x2) / 2}] $y [expr {($x2 - $x1) / 2}] [um 0.145]
    rect li [expr {$x1 + [um 0.04]}] [expr {$y - [um 0.085]}] [expr {$x2 - [um 0.04]}] [expr {$y + [um 0.085]}]
    foreach layer [list $contact mcon] {
	rect $layer [expr {$x1 + [um 0.12]}] [expr {$y - [um 0.085]}] [expr {$x2 - [um 0.12]}] [expr {$y + [um 0.085]}]
    }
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

proc subcell {instance} {
    return ${::cell}_[string tolower $instance]
}

# the generator's drain columns include both ends of an even count, so they
# take the quieter terminal, called outer here; one contact per strip keeps
# the strips of the two terminals short
proc coverage {name kind} {
    if {[info exists ::cover($name,$kind)]} {
	return $::cover($name,$kind)
    }
    return $::cover(default,$kind)
}

proc draw_mos {name instance fingers outer outer_exit} {
    global transistors geo big contact_half
    set device [dict get $transistors $name]
    set model [dict get $device model]
    set cell [subcell $instance]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
	w $::finger_width l [dict get $device l_um] nf $fingers m 1 guard 0 viagate 0 \
	diffcov [coverage $name diffusion] viadrn [coverage $name via] viasrc [coverage $name via]]]
    # gate contacts on the outer side
    dict set parameters [expr {$outer_exit eq "up" ? "botc" : "topc"}] 0
    sky130::sky130_fd_pr__${model}_draw $parameters

    set pmos [string match pfet* $model]
    lassign [extent [expr {$pmos ? "pdiffc" : "ndiffc"}] -$big -$big $big $big] x1 y1 x2 y2
    set first [expr {$x1 + $contact_half}]
    set pitch [expr {($x2 - $x1 - 2 * $contact_half) / $fingers}]
    set middle [expr {($y1 + $y2) / 2}]
    set geo($cell,nf) $fingers
    set geo($cell,first) $first
    set geo($cell,pitch) $pitch
    set geo($cell,middle) $middle
    set geo($cell,diffusion_high) [expr {$y2 + [um 0.06]}]
    set geo($cell,outer) $outer
    set inner [expr {$outer eq "drain" ? "source" : "drain"}]
    foreach {terminal x} [list $outer $first $inner [expr {$first + $pitch}]] {
	lassign [extent metal1 [expr {$x - [um 0.2]}] -$big [expr {$x + [um 0.2]}] $big] \
	    sx1 geo($cell,$terminal,low) sx2 geo($cell,$terminal,high)
    }
    set geo($cell,strip_half) [expr {($sx2 - $sx1) / 2}]
    lassign [extent poly -$big -$big $big $big] - geo($cell,poly_low) - geo($cell,poly_high)
    lassign [extent metal1 -$big -$big $big $big] - metal_low - metal_high
    set geo($cell,low) [expr {min($metal_low, $geo($cell,poly_low))}]
    set geo($cell,high) [expr {max($metal_high, $geo($cell,poly_high))}]
    set geo($cell,rows) {}
    foreach {row from to} [list top [expr {$middle + 1}] $big bottom -$big [expr {$middle - 1}]] {
	if {![catch {extent polycont -$big $from $big $to} bounds]} {
	    set geo($cell,$row) $bounds
	    lappend geo($cell,rows) $row
	}
    }
    if {$pmos} {
	lassign [extent nwell -$big -$big $big $big] - geo($cell,well_low) - -
    }
}

proc draw_resistor {name} {
    global resistors geo big
    set device [dict get $resistors $name]
    set model [dict get $device model]
    set cell [subcell $name]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
	l [dict get $device l_um] m 1 nx 1 guard 0]]
    sky130::sky130_fd_pr__${model}_draw $parameters

    # the cell stands upright, with its minus end at the bottom
    select top cell
    lassign [box values] - - geo($cell,half_width) geo($cell,half_length)
    lassign [extent metal1 -$big 1 $big $big] - geo($cell,pad_inner) geo($cell,pad_half) geo($cell,pad_outer)
}

# placement and wiring helpers

proc geometry {instance key} {
    return $::geo([subcell $instance],$key)
}

# a mirrored instance runs its columns in the generator's reverse order
proc place_mos {instance x y {mirrored 0}} {
    global at
    set at($instance,x) $x
    set at($instance,y) $y
    set at($instance,mirrored) $mirrored
    box values 0 0 0 0
    if {$mirrored} {
	set at($instance,origin) [expr {$x + [geometry $instance first] + [width $instance]}]
	getcell [subcell $instance] h child 0 0 parent $at($instance,origin) $y
    } else {
	set at($instance,origin) [expr {$x - [geometry $instance first]}]
	getcell [subcell $instance] child 0 0 parent $at($instance,origin) $y
    }
}

proc place_resistor {name x y {mirrored 0}} {
    box values 0 0 0 0
    getcell [subcell $name] {*}[expr {$mirrored ? "h" : ""}] child 0 0 parent $x $y
}

proc mirror {x} {
    return [expr {2 * $::axis - $x}]
}

proc local_x {instance x} {
    global at
    if {$at($instance,mirrored)} {
	return [expr {$at($instance,origin) - $x}]
    }
    return [expr {$at($instance,origin) + $x}]
}

proc column {instance k} {
    return [expr {$::at($instance,x) + $k * [geometry $instance pitch]}]
}

proc last {instance} {
    return [column $instance [geometry $instance nf]]
}

proc width {instance} {
    return [expr {[geometry $instance nf] * [geometry $instance pitch]}]
}

proc middle_of {instance} {
    return [expr {$::at($instance,y) + [geometry $instance middle]}]
}

# columns of one terminal
proc columns {instance terminal} {
    set nf [geometry $instance nf]
    set outer [expr {$terminal eq [geometry $instance outer]}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
	set generated [expr {$::at($instance,mirrored) ? $nf - $k : $k}]
	if {($generated % 2 == 0) == $outer} {
	    lappend list [column $instance $k]
	}
    }
    return $list
}

proc span {instance terminal} {
    set list [columns $instance $terminal]
    set half [geometry $instance strip_half]
    return [list [expr {[lindex $list 0] - $half}] [expr {[lindex $list end] + $half}]]
}

proc strips {instance terminal y_to} {
    set half [geometry $instance strip_half]
    set y $::at($instance,y)
    foreach x [columns $instance $terminal] {
	if {$y_to > $y} {
	    rect m1 [expr {$x - $half}] [expr {$y + [geometry $instance $terminal,high]}] [expr {$x + $half}] $y_to
	} else {
	    rect m1 [expr {$x - $half}] $y_to [expr {$x + $half}] [expr {$y + [geometry $instance $terminal,low]}]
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

proc gate_rows {instance} {
    set y $::at($instance,y)
    set list {}
    foreach row [geometry $instance rows] {
	lassign [geometry $instance $row] x1 y1 x2 y2
	set a [local_x $instance $x1]
	set b [local_x $instance $x2]
	lappend list [list [expr {min($a, $b)}] [expr {$y + $y1}] [expr {max($a, $b)}] [expr {$y + $y2}]]
    }
    return $list
}

proc gate_bars {instance x_from x_to} {
    foreach row [gate_rows $instance] {
	lassign $row x1 y1 x2 y2
	rect li [expr {min($x_from, $x1 - [um 0.08])}] $y1 [expr {max($x_to, $x2 + [um 0.08])}] $y2
    }
}

# gate rows joined on li at one side
proc gate_join {instance side} {
    global exit_joiner
    set y [middle_of $instance]
    if {$side eq "left"} {
	set edge [column $instance 0]
	set sign -1
    } else {
	set edge [last $instance]
	set sign 1
    }
    set inner [expr {$edge + $sign * $exit_joiner}]
    set outer [expr {$inner + $sign * [um 0.17]}]
    gate_bars $instance [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
    set low [expr {$y - [um 0.165]}]
    set high [expr {$y + [um 0.165]}]
    foreach row [gate_rows $instance] {
	set low [expr {min($low, [lindex $row 1])}]
	set high [expr {max($high, [lindex $row 3])}]
    }
    rect li $inner $low $outer $high
    return [list $edge $sign]
}

# gate brought out at one side
proc gate_exit {instance side {via 1}} {
    global exit_mcon exit_via
    lassign [gate_join $instance $side] edge sign
    set y [middle_of $instance]
    set x_mcon [expr {$edge + $sign * $exit_mcon}]
    mcon $x_mcon $y
    set x_via [expr {$edge + $sign * $exit_via}]
    rect m1 $x_mcon [expr {$y - [um 0.13]}] $x_via [expr {$y + [um 0.13]}]
    if {$via} {
	via1 $x_via $y
    }
    return [list $x_via $y [expr {($x_mcon + $x_via) / 2}]]
}

# contact onto the first gate row, with a flat pad that clears a full source strip below
proc gate_tap {instance x {via 1}} {
    lassign [lindex [gate_rows $instance] 0] - y1 - y2
    set y [expr {($y1 + $y2) / 2}]
    mcon $x $y 1
    if {$via} {
	via1 $x $y
    }
    return $y
}

proc main {} {
    global cell gds_path design transistors resistors m1_space poly_space \
	device_gap bar_height wire exit_via exit_reach rail_height rail_clear tap_clear \
	well_space side_gap crossing_low crossing_high crossing_step reset_gap spine_gap bias_gap

    # device cells, outer terminal and its exit
    foreach {name outer outer_exit} {MB source up MP1 source up MP2 source up \
	M8 source down M1 source down M2 source down M5 source down M6 source down \
	M3 source up M4 source up} {
	draw_mos $name $name [dict get $transistors $name fingers] $outer $outer_exit
    }
    # tail mirror and reset switch in halves
    foreach {name halves} {MT {MT_left source up MT_right source up} \
	M7 {M7_left drain down M7_right source down}} {
	set fingers [dict get $transistors $name fingers]
	if {$fingers < 2} {
	    error "$name is drawn in two halves, so it needs two fingers or more"
	}
	set half [expr {$fingers / 2}]
	foreach {instance outer outer_exit} $halves {
	    draw_mos $name $instance $half $outer $outer_exit
	    set half [expr {$fingers - $half}]
	}
    }
    foreach name {RL1 RL2} {
	draw_resistor $name
    }
    cellname create $cell
    load $cell

    # rows and the bands between them
    set rows {{MP2 MP1} {MT_left MB MT_right} {M8} {M1 M2} {M5 M6} {M3 M7_left M7_right M4}}
    set needs [list [expr {2 * $bar_height + $m1_space}] $rail_height $bar_height $bar_height $bar_height]
    foreach row $rows {
	set high 0
	set low 0
	set poly_high 0
	set poly_low 0
	foreach instance $row {
	    set high [expr {max($high, [geometry $instance high])}]
	    set low [expr {max($low, -[geometry $instance low])}]
	    set poly_high [expr {max($poly_high, [geometry $instance poly_high])}]
	    set poly_low [expr {max($poly_low, -[geometry $instance poly_low])}]
	}
	lappend clear_above [expr {$high + $m1_space}]
	lappend clear_below [expr {$low + $m1_space}]
	lappend poly_above $poly_high
	lappend poly_below $poly_low
    }
    set well_low 0
    foreach instance [lindex $rows 5] {
	set well_low [expr {min($well_low, [geometry $instance well_low])}]
    }
    set diffusion_high 0
    foreach instance [lindex $rows 4] {
	set diffusion_high [expr {max($diffusion_high, [geometry $instance diffusion_high])}]
    }

    set y_rows [list [expr {$bar_height + [lindex $clear_below 0]}]]
    set bands {}
    for {set r 0} {$r < 5} {incr r} {
	set poly_pitch [expr {[lindex $poly_above $r] + [lindex $poly_below [expr {$r + 1}]]}]
	set pitch [expr {max($poly_pitch + $poly_space, [lindex $clear_above $r] + \
	    [lindex $needs $r] + [lindex $clear_below [expr {$r + 1}]])}]
	if {$r == 1} {
	    set pitch [expr {max($pitch, $poly_pitch + [um 0.29] + 2 * $tap_clear)}]
	}
	if {$r == 4} {
	    set pitch [expr {max($pitch, $diffusion_high + $well_space - $well_low)}]
	}
	set y_next [expr {[lindex $y_rows end] + $pitch}]
	lappend bands [list [expr {[lindex $y_rows end] + [lindex $clear_above $r]}] \
	    [expr {$y_next - [lindex $clear_below [expr {$r + 1}]]}]]
	lappend y_rows $y_next
    }
    lassign $y_rows y_input y_bias y_tail y_latch y_couple y_load
    set band_preamp [list 0 $bar_height]
    lassign [lindex $bands 0] low high
    set band_tail [list $low [expr {$low + $bar_height}]]
    set band_bias [list [expr {$high - $bar_height}] $high]
    set band_ground [lindex $bands 1]
    set band_lt [lindex $bands 2]
    set band_internal [lindex $bands 3]
    lassign [lindex $bands 4] - high
    set band_out [list [expr {$high - $bar_height}] $high]
    set low [expr {$y_load + [lindex $clear_above 5]}]
    set band_reset [list $low [expr {$low + $bar_height}]]
    set y_reset [middle $band_reset]
    set rail_low [expr {[lindex $band_reset 1] + $rail_clear}]
    set rail_high [expr {$rail_low + $rail_height}]

    # x positions from the axis
    set reset_left [expr {-$reset_gap - [width M7_left]}]
    set reset_span [expr {max([width M7_left], [width M7_right])}]
    set inner [expr {-$reset_gap - $reset_span - $exit_reach - $m1_space - [geometry M7_left strip_half] - $spine_gap}]
    set x_spine [expr {$inner + $exit_via}]
    set input_left [expr {-$device_gap / 2 - [width MP2]}]
    set bias_left [expr {-[width MB] / 2}]
    set tail_left [expr {$bias_left - $bias_gap - [width MT_left]}]
    set latch_left [expr {min($inner - [width M1] - $exit_via, $inner - [width M3] - $exit_reach - [um 0.2])}]
    set x_preamp [expr {min($input_left, $tail_left, $latch_left) - $exit_reach - $wire / 2}]
    set x_strap [expr {$x_preamp - $wire / 2 - $side_gap}]
    set x_resistor [expr {$x_strap - $wire / 2 - [geometry RL2 half_width]}]
    set axis [expr {[geometry RL2 half_width] - $x_resistor}]
    foreach name {reset_left inner x_spine input_left bias_left tail_left latch_left x_preamp x_strap x_resistor} {
	set $name [expr {[set $name] + $axis}]
    }
    set ::axis $axis

    # placement
    place_mos MP2 $input_left $y_input
    place_mos MP1 [mirror [last MP2]] $y_input 1
    place_mos MB $bias_left $y_bias
    place_mos MT_left $tail_left $y_bias
    place_mos MT_right [mirror [last MT_left]] $y_bias 1
    place_mos M8 [expr {$axis - [width M8] / 2}] $y_tail
    place_mos M1 [expr {$inner - [width M1]}] $y_latch
    place_mos M2 [mirror $inner] $y_latch 1
    place_mos M5 [expr {$inner - [width M5]}] $y_couple
    place_mos M6 [mirror $inner] $y_couple 1
    place_mos M3 [expr {$inner - [width M3]}] $y_load
    place_mos M4 [mirror $inner] $y_load 1
    place_mos M7_left $reset_left $y_load
    place_mos M7_right [expr {$axis + $reset_gap}] $y_load 1
    set y_resistor [expr {[lindex $band_preamp 0] + [geometry RL2 pad_outer]}]
    place_resistor RL2 $x_resistor $y_resistor
    place_resistor RL1 [mirror $x_resistor] $y_resistor 1

    # supply rails with substrate and well taps
    set vss [same_net {MB source} {MT source} {M8 source}]
    set vdd [same_net {RL1 plus} {RL2 plus} {M3 source} {M4 source}]
    dict for {name device} [dict merge $transistors $resistors] {
	set well [expr {[string match pfet* [dict get $device model]] ? $vdd : $vss}]
	if {[dict get $device body] ne $well} {
	    error "$name has its body on [dict get $device body], but the layout ties it to $well"
	}
    }
    set ground_left [expr {$x_preamp + $wire}]
    rect m1 $ground_left [lindex $band_ground 0] [mirror $ground_left] [lindex $band_ground 1]
    set y_ground [expr {($y_bias + [lindex $poly_above 1] + $y_tail - [lindex $poly_below 2]) / 2}]
    tap psd psc [expr {$ground_left + [um 0.1]}] [mirror [expr {$ground_left + [um 0.1]}]] $y_ground

    rect m1 [expr {$x_strap - $wire / 2}] $rail_low [mirror [expr {$x_strap - $wire / 2}]] $rail_high
    set well_left [expr {[column M3 0] - $exit_reach - [um 0.2]}]
    rect nwell $well_left [expr {$y_load + $well_low}] [mirror $well_left] $rail_high
    tap nsd nsc [expr {$well_left + [um 0.25]}] [mirror [expr {$well_left + [um 0.25]}]] \
	[expr {$rail_low + [um 0.295]}]

    # load resistors and supply straps
    set pad_low [expr {$y_resistor + [geometry RL2 pad_inner]}]
    set pad_high [expr {$y_resistor + [geometry RL2 pad_outer]}]
    foreach {x x_to} [list $x_resistor $x_strap [mirror $x_resistor] [mirror $x_strap]] {
	rect m1 $x $pad_low $x_to $pad_high
	vwire m1 $x_to [expr {min($pad_low, $rail_low)}] [expr {max($pad_high, $rail_high)}]
    }

    # bias mirror, diode linked on both sides
    set ibias [same_net {MB drain} {MB gate} {MT gate}]
    if {[lindex [gate_rows MB] 0 1] != [lindex [gate_rows MT_left] 0 1]} {
	error "MB and MT gate contacts are not in line"
    }
    foreach instance {MT_left MB MT_right} {
	strips $instance source [lindex $band_ground 0]
	gate_bars $instance $tail_left [mirror $tail_left]
    }
    strips MB drain [lindex $band_bias 1]
    set x_link [expr {$bias_left - $bias_gap / 2}]
    set half [geometry MB strip_half]
    foreach x [list $x_link [mirror $x_link]] {
	set y_link [gate_tap MB $x 0]
	rect m1 [expr {$x - $half}] [lindex $band_bias 0] [expr {$x + $half}] $y_link
    }
    bar $band_bias {{MB drain}} [list [expr {$x_link - $half}] [mirror [expr {$x_link - $half}]]]

    # preamplifier
    same_net {MT drain} {MP1 source} {MP2 source}
    foreach instance {MT_left MT_right} {
	strips $instance drain [lindex $band_tail 1]
    }
    strips MP1 source [lindex $band_tail 0]
    strips MP2 source [lindex $band_tail 0]
    bar $band_tail {{MT_left drain} {MT_right drain} {MP1 source} {MP2 source}}

    same_net {MP2 drain} {RL2 minus} {M1 gate}
    same_net {MP1 drain} {RL1 minus} {M2 gate}
    strips MP2 drain [lindex $band_preamp 1]
    strips MP1 drain [lindex $band_preamp 1]
    set pad_half [geometry RL2 pad_half]
    bar $band_preamp {{MP2 drain}} [list [expr {$x_resistor - $pad_half}]]
    bar $band_preamp {{MP1 drain}} [list [mirror [expr {$x_resistor - $pad_half}]]]
    set inn [net MP2 gate]
    set inp [net MP1 gate]
    lassign [gate_exit MP2 left 0] - y_inn x_inn
    lassign [gate_exit MP1 right 0] - y_inp x_inp

    # preamplifier outputs to the latch inputs
    lassign [gate_exit M1 left] x_m1 y_m1
    gate_exit M2 right
    foreach {x x_to} [list $x_preamp $x_m1 [mirror $x_preamp] [mirror $x_m1]] {
	via1 $x [middle $band_preamp]
	vwire m2 $x [middle $band_preamp] $y_m1
	hwire m2 $x $x_to $y_m1
    }

    # latch tail and input pair
    same_net {M8 drain} {M1 source} {M2 source}
    strips M8 source [lindex $band_ground 1]
    strips M8 drain [lindex $band_lt 0]
    strips M1 source [lindex $band_lt 1]
    strips M2 source [lindex $band_lt 1]
    bar $band_lt {{M8 drain} {M1 source} {M2 source}}

    same_net {M1 drain} {M5 source}
    same_net {M2 drain} {M6 source}
    strips M1 drain [lindex $band_internal 0]
    strips M5 source [lindex $band_internal 1]
    strips M2 drain [lindex $band_internal 0]
    strips M6 source [lindex $band_internal 1]
    bar $band_internal {{M1 drain} {M5 source}}
    bar $band_internal {{M2 drain} {M6 source}}

    # cross-coupled pairs and reset halves; each reset half drops one output
    # into the bar below and lifts the other into a bar above it
    set outn [same_net {M5 drain} {M3 drain} {M7 drain} {M6 gate} {M4 gate}]
    set outp [same_net {M6 drain} {M4 drain} {M7 source} {M5 gate} {M3 gate}]
    foreach instance {M5 M6} {
	strips $instance drain [lindex $band_out 0]
    }
    foreach {instance terminal} {M3 drain M4 drain M7_left drain M7_right source} {
	strips $instance $terminal [lindex $band_out 1]
    }
    foreach instance {M3 M4} {
	strips $instance source $rail_low
    }
    strips M7_left source [lindex $band_reset 0]
    strips M7_right drain [lindex $band_reset 0]
    set x_low [expr {$axis - $crossing_low}]
    set x_high [expr {$axis - $crossing_high}]
    bar $band_out {{M5 drain} {M3 drain} {M7_left drain}} [list [expr {$x_low + [um 0.18]}]]
    bar $band_out {{M6 drain} {M4 drain} {M7_right source}} [list [mirror [expr {$x_low + [um 0.18]}]]]
    bar $band_reset {{M7_left source}} [list [expr {$x_spine - [um 0.18]}] [expr {$x_high + [um 0.18]}]]
    bar $band_reset {{M7_right drain}} [list [mirror [expr {$x_high + [um 0.18]}]] [mirror [expr {$x_spine - [um 0.18]}]]]

    # cross-coupled gates on inner spines
    foreach {instance side} {M5 right M3 right M6 left M4 left} {
	gate_exit $instance $side
    }
    foreach x [list $x_spine [mirror $x_spine]] {
	vwire m2 $x [middle_of M5] $y_reset
	via1 $x $y_reset
    }

    # output crossing
    set y_out [middle $band_out]
    set y_step [middle_of M7_left]
    foreach {x_from x_to y} [list $x_low [mirror $x_high] [expr {$y_step - $crossing_step / 2}] \
	[mirror $x_low] $x_high [expr {$y_step + $crossing_step / 2}]] {
	via1 $x_from $y_out
	vwire m2 $x_from $y_out $y
	via2 $x_from $y
	hwire m3 $x_from $x_to $y
	via3 $x_to $y
	rect m4 [expr {$x_to - [um 0.165]}] $y [expr {$x_to + [um 0.165]}] $y_reset
	foreach layer {3 2 1} {
	    via$layer $x_to $y_reset
	}
    }

    # clock up the axis
    set clk [same_net {M8 gate} {M7 gate}]
    gate_bars M7_left $axis $axis
    gate_bars M7_right $axis $axis
    set y_reset_gate [gate_tap M7_left $axis]
    gate_join M8 left
    gate_join M8 right
    set x_tap [lindex [columns M8 source] 0]
    foreach x [columns M8 source] {
	if {abs($x - $axis) < abs($x_tap - $axis)} {
	    set x_tap $x
	}
    }
    set y_tap [gate_tap M8 $x_tap]
    hwire m2 $x_tap $axis $y_tap
    vwire m2 $axis $y_tap $y_reset_gate

    # ports
    set pins [dict create \
	$vdd [list metal1 $x_strap [middle [list $rail_low $rail_high]]] \
	$vss [list metal1 $ground_left [middle $band_ground]] \
	$clk [list metal2 $axis [middle $band_internal]] \
	$inp [list metal1 $x_inp $y_inp] \
	$inn [list metal1 $x_inn $y_inn] \
	$ibias [list metal1 $axis [middle $band_bias]] \
	$outn [list metal1 [lindex [columns M3 drain] 0] $y_out] \
	$outp [list metal1 [lindex [columns M4 drain] end] $y_out]]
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
