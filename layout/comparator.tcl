# run from build/layout by make layout

set root [file normalize [file join [file dirname [info script]] ..]]
set internal_unit 0.005

proc on_grid {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# via stack
# the cut is drawn at its smallest square and the metal around it apart,
# because the kit's enclosure rules ask for more than the contact type carries
proc via_stack {cut x y width height args} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $cut]
    foreach layer $args {
        rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
    rect $cut [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# devices of the subcircuit
set devices [dict create]
set netlist [open [file join $root spice comparator.spice]]
set inside 0
while {[gets $netlist line] >= 0} {
    if {[string match ".subckt comparator *" $line]} {
        set ports [lrange $line 2 end]
        set inside 1
    } elseif {[string match ".ends*" $line]} {
        set inside 0
    } elseif {$inside && [string match x* $line]} {
        set name [string range [lindex $line 0] 1 end]
        set params [dict create]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set params $key $value }
        }
        if {[string match "*cap_mim*" $line]} {
            dict set devices $name [list [lindex $line 3] [lrange $line 1 2] $params]
        } else {
            dict set devices $name [list [lindex $line 5] [lrange $line 1 4] $params]
        }
    }
}
close $netlist

# dummies of the input pair, every terminal on vdd
foreach name {dummy_1l dummy_1r dummy_2l dummy_2r} {
    dict set devices $name [list sky130_fd_pr__pfet_01v8_lvt {VDD VDD VDD VDD} {w 4 l 2}]
}

# rows from the bottom up
# the a and b halves of every row mirror about x = 0. the pair sits as a1 b1
# over b2 a2 with a dummy at each end, and each dac bank fills the side of its
# own node
proc bank_units {bank first last} {
    set list {}
    foreach name [dict keys $::devices dac_${bank}*] { lappend list $name }
    set list [lsort -command {apply {{a b} {
        scan $a "dac_%*c%d_%d" abit aunit; scan $b "dac_%*c%d_%d" bbit bunit
        expr {$abit != $bbit ? $abit - $bbit : $aunit - $bunit}}}} $list]
    return [lrange $list $first $last]
}
set bank_a1 [bank_units a 0 15]
set bank_a2 [bank_units a 16 end]
set bank_b1 [string map {dac_a dac_b} [lreverse $bank_a1]]
set bank_b2 [string map {dac_a dac_b} [lreverse $bank_a2]]

set rows [list \
    {flag_a_n2 flag_a_n1 high_a_n reset_regen_a reset_drain_a latch_a footer latch_b reset_drain_b reset_regen_b high_b_n flag_b_n1 flag_b_n2} \
    {dec_n_n2 dec_n_n1 dec_n2 dec_n1 late_1_n late_2_n tail_gate_na tail_gate_nb release_1_n release_2_n} \
    {fixed_a high_a_p flag_a_p2 flag_a_p1 tail flag_b_p1 flag_b_p2 high_b_p fixed_b} \
    {dec_n_p2 dec_n_p1 dec_p2 dec_p1 late_1_p late_2_p tail_gate_pa tail_gate_pb release_1_p release_2_p} \
    {cross_a cross_b} \
    [concat $bank_a1 dummy_1l input_a1 input_b1 dummy_1r $bank_b1] \
    [concat $bank_a2 dummy_2l input_b2 input_a2 dummy_2r $bank_b2]]

# hold capacitors over the pair rows, a1 b1 over b2 a2 like the pair
# 3.6 um off the axis keeps each capacitor 1.34 um from the other's metal3
set overlays [dict create 5 {hold_a1 -3.6 hold_b1 3.6} 6 {hold_b2 -3.6 hold_a2 3.6}]

# generate every device apart from the others
# magic refuses a second copy of a cell on top of the first, so each device is
# generated in its own spot and moved into place afterwards
load comparator
set size [dict create]
set spot 0
foreach name [dict keys $devices] {
    lassign [dict get $devices $name] model nets params
    set extra {}
    if {![string match "*cap_mim*" $model]} { set extra {viagl 100} }
    incr spot
    box values [expr {$spot * 40}]um 0 [expr {$spot * 40}]um 0
    dict set generated $name [expr {$spot * 40}]
    magic::gencell sky130::$model $name {*}[dict filter $params key w l] {*}$extra
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    dict set size $name [lmap value $bbox {expr {$value * $internal_unit}}]
}

# row placement
# devices of equal height abut on their guard rings and share one body tap,
# which leaves from the top of the guard to stay clear of the source pad.
# guard rings of unequal height may not overlap in part, so those keep apart.
proc gap {left right} {
    if {$left eq {}} { return 0.0 }
    set left_height [expr {[lindex [dict get $::size $left] 3] - [lindex [dict get $::size $left] 1]}]
    set right_height [expr {[lindex [dict get $::size $right] 3] - [lindex [dict get $::size $right] 1]}]
    return [expr {abs($left_height - $right_height) < 0.001 ? 0.0 : 0.5}]
}

# terminals as net, x, y above the row centre, direction, layer
# the offsets follow the generator's single-finger drawing: source and drain
# contacts 0.145 um beyond the gate edge, gate contacts 0.51 um inside the guard
set placed {}
set row_index 0
set right_edge 0.0
foreach row $rows {
    set height 0.0
    set width 0.0
    set previous {}
    foreach name $row {
        lassign [dict get $size $name] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        set width [expr {$width + $x2 - $x1}]
        set width [expr {$width + [gap $previous $name]}]
        set previous $name
    }
    set x [expr {-$width / 2}]
    set terminals {}
    set previous {}
    foreach name $row {
        lassign [dict get $size $name] x1 y1 x2 y2
        set x [expr {$x + [gap $previous $name]}]
        set previous_name $previous
        set previous $name
        lassign [dict get $devices $name] model nets params
        set center_x [expr {$x - $x1}]
        set x [expr {$x + $x2 - $x1}]
        lassign $nets drain gate source body
        set offset [expr {[dict get $params l] / 2.0 + 0.145}]
        lappend terminals [list $source [expr {$center_x - $offset}] 0 down metal2]
        lappend terminals [list $drain [expr {$center_x + $offset}] 0 down metal2]
        if {$name eq [lindex $row 0] || [gap $previous_name $name] > 0} {
            lappend terminals [list $body [expr {$center_x + $x1}] [expr {$y2 - 0.3}] up metal2]
        }
        lappend terminals [list $gate $center_x [expr {$y2 - 0.51}] up metal2]
        # the unused lower gate contact is below the metal1 area rule on its own
        lappend terminals [list {} $center_x [expr {$y1 + 0.51}] none metal1]
        lappend placed [list $name $row_index $center_x]
    }

    # plate terminals of the 3.5 um capacitor as the kit draws it. the top
    # plate leaves upwards because the bottom plate's metal4 strap runs along
    # the right edge of the capacitor.
    if {[dict exists $overlays $row_index]} {
        foreach {name center_x} [dict get $overlays $row_index] {
            lassign [dict get $devices $name] model nets params
            lappend terminals [list [lindex $nets 0] [expr {$center_x - 0.73}] 1.55 up metal4]
            lappend terminals [list [lindex $nets 1] [expr {$center_x + 2.42}] -1.88 down metal4]
            lappend placed [list $name $row_index $center_x]
        }
    }
    set right_edge [expr {max($right_edge, $width / 2)}]
    lappend row_height $height
    lappend row_terminals $terminals
    incr row_index
}

# routing channels
# channel k lies under row k. its lower half takes the upward terminals of
# row k - 1 and its upper half the downward ones of row k, so drops from above
# and from below never meet on the same layer.
set pitch 0.8
set margin 1.6
set rows_count [llength $rows]
for {set k 0} {$k <= $rows_count} {incr k} {
    set lower {}
    set upper {}
    if {$k > 0} {
        foreach t [lindex $row_terminals $k-1] { if {[lindex $t 3] eq "up"} { lappend lower [lindex $t 0] } }
    }
    if {$k < $rows_count} {
        foreach t [lindex $row_terminals $k] { if {[lindex $t 3] eq "down"} { lappend upper [lindex $t 0] } }
    }
    lappend channel_nets [list [lsort -unique $lower] [lsort -unique $upper]]
}

# track heights and row centres
set y 0.0
for {set k 0} {$k <= $rows_count} {incr k} {
    lassign [lindex $channel_nets $k] lower upper
    set bottom $y
    set top [expr {$y + 2 * $margin + $pitch * ([llength $lower] + [llength $upper] - 1)}]
    set index 0
    foreach net $lower { dict set track $k lower $net [expr {$bottom + $margin + $pitch * $index}]; incr index }
    set index 0
    foreach net $upper { dict set track $k upper $net [expr {$top - $margin - $pitch * $index}]; incr index }
    if {$k < $rows_count} {
        lappend row_center [expr {$top + [lindex $row_height $k] / 2}]
        set y [expr {$top + [lindex $row_height $k]}]
    } else {
        set y $top
    }
}

# move into place
foreach item $placed {
    lassign $item name row center_x
    lassign [dict get $size $name] x1 y1 x2 y2
    set center_y [lindex $row_center $row]
    select cell $name
    set dx [on_grid [expr {$center_x + $x1 - [dict get $generated $name]}]]
    set dy [on_grid [expr {$center_y + $y1}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# drops from the terminals to their tracks
set spans [dict create]
for {set k 0} {$k < $rows_count} {incr k} {
    set center_y [lindex $row_center $k]
    foreach t [lindex $row_terminals $k] {
        lassign $t net x offset direction layer
        set y [expr {$center_y + $offset}]
        if {$direction eq "none"} {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            continue
        }
        if {$direction eq "down"} {
            set key [list $k upper $net]
        } else {
            set key [list [expr {$k + 1}] lower $net]
        }
        set track_y [dict get $track {*}$key]
        if {$layer eq "metal2"} {
            if {$direction eq "up"} {
                via_stack via1 $x $y 0.32 0.26 metal1 metal2
            } else {
                via_stack via1 $x $y 0.26 0.32 metal1 metal2
            }
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $track_y)}] [expr {$x + 0.1}] [expr {max($y, $track_y)}]
            via_stack via2 $x $track_y 0.28 0.38 metal2 metal3
        } else {
            rect metal4 [expr {$x - 0.25}] [expr {min($y, $track_y - 0.25)}] [expr {$x + 0.25}] [expr {max($y, $track_y + 0.25)}]
            via_stack via3 $x $track_y 0.5 0.5 metal4 metal3
        }
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
}

# trunks on metal4 right of the rows for nets on more than one track
set trunk_x [dict create]
set next_x [expr {$right_edge + 2.0}]
foreach net [lsort -unique [lmap key [dict keys $spans] {lindex $key 2}]] {
    set keys [lsearch -all -inline -index 2 [dict keys $spans] $net]
    if {[llength $keys] > 1} {
        dict set trunk_x $net $next_x
        set ys [lmap key $keys {dict get $track {*}$key}]
        rect metal4 [expr {$next_x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$next_x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        set next_x [expr {$next_x + 1.0}]
    }
}

# tracks on metal3
foreach key [dict keys $spans] {
    lassign [dict get $spans $key] low high
    set net [lindex $key 2]
    set y [dict get $track {*}$key]
    if {[dict exists $trunk_x $net]} {
        set high [dict get $trunk_x $net]
        via_stack via3 $high $y 0.5 0.5 metal4 metal3
    }
    set high [expr {max($high, $low + 0.4)}]
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

# port labels on the first track of each port net
set index 1
foreach net $ports {
    set key [lindex [lsearch -all -inline -index 2 [dict keys $spans] $net] 0]
    lassign [dict get $spans $key] low high
    set y [dict get $track {*}$key]
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$low + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make $index
    incr index
}

# cells and gds
select top cell
writeall force
gds write comparator.gds

# drc
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set errors 0
set report [open drc.txt w]
foreach {rule boxes} [drc listall why] {
    puts $report "[llength $boxes] $rule"
    incr errors [llength $boxes]
}
puts $report "drc_errors = $errors"
close $report
puts "drc_errors = $errors"

# extraction, flat for lvs
extract no resistance
extract do capacitance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o comparator_extracted.spice
quit -noprompt
