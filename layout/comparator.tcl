# the comparator with its dacs, hold capacitors and footer, drawn from the
# kit's device generators. run from build/layout by make layout, which writes
# comparator.gds there for signoff/comparator.toml (drc, lvs, extraction) and
# the benches of signoff/olowur.toml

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

# dac banks
# the schematic's units of a bit are drawn as one device of as many fingers,
# which the extraction merges back into parallel units. the a bank stands
# left of the cross pair and the b bank mirrors it, the smallest bits next to
# the pair. one gate drop per bit instead of one per unit keeps the
# regeneration nodes' wiring small
foreach bank {a b} {
    set bank_$bank {}
    foreach bit {4 3 2 1 0} {
        set units [dict keys $devices dac_${bank}${bit}_*]
        if {[llength $units] != 1 << $bit} { error "bit $bit of bank $bank has [llength $units] units" }
        lassign [dict get $devices [lindex $units 0]] model nets params
        foreach unit $units { set devices [dict remove $devices $unit] }
        dict set devices dac_${bank}${bit} [list $model $nets [dict merge $params [list nf [llength $units]]]]
        lappend bank_$bank dac_${bank}${bit}
    }
}
if {[llength [dict keys $devices dac_*_*]] > 0} { error "dac units left out of the banks" }
set bank_b [lreverse $bank_b]

# rows from the bottom up
# the a and b halves of every row mirror about x = 0. the clock and decision
# logic sits at the bottom, its shared clock and release chain on the axis and
# the decision latch's halves, driven by OUTA and OUTB, on their own sides,
# under the latch and load rows, so the regeneration nodes reach only the
# three rows of the latch, the loads and the cross pair with its dac banks
# beside it. the pair sits as a1 b1 over b2 a2 with a dummy at each end
set rows [list \
    {dec_n_p2 dec_n_p1 late_1_p tail_gate_pa release_1_p release_2_p tail_gate_pb late_2_p dec_p1 dec_p2} \
    {dec_n_n2 dec_n_n1 late_1_n tail_gate_na release_1_n release_2_n tail_gate_nb late_2_n dec_n1 dec_n2} \
    {flag_a_n2 flag_a_n1 high_a_n reset_regen_a reset_drain_a latch_a footer latch_b reset_drain_b reset_regen_b high_b_n flag_b_n1 flag_b_n2} \
    {fixed_a high_a_p flag_a_p2 flag_a_p1 tail flag_b_p1 flag_b_p2 high_b_p fixed_b} \
    [concat $bank_a cross_a cross_b $bank_b] \
    {dummy_1l input_a1 input_b1 dummy_1r} \
    {dummy_2l input_b2 input_a2 dummy_2r}]

# hold capacitors over the pair rows, a1 b1 over b2 a2 like the pair
# 3.6 um off the axis keeps each capacitor 1.34 um from the other's metal3
set overlays [dict create 5 {hold_a1 -3.6 hold_b1 3.6} 6 {hold_b2 -3.6 hold_a2 3.6}]
proc overlay_x {name} {
    foreach {row list} $::overlays { if {[dict exists $list $name]} { return [dict get $list $name] } }
    error "$name is not an overlay"
}

# guard rings
# only the two devices at the ends of each row keep the generator's guard
# ring, which ties the substrate or the row's nwell to its supply. the others
# stand bare beside each other, so the rows and their tracks stay short; each
# row of pfets sits in one nwell
set guarded {}
foreach row $rows { lappend guarded [lindex $row 0] [lindex $row end] }
proc is_pfet {name} { return [string match "*pfet*" [lindex [dict get $::devices $name] 0]] }

# generate every device apart from the others
# magic refuses a second copy of a cell on top of the first, so each device is
# generated in its own spot and moved into place afterwards. every device the
# generator draws is symmetric about its origin, so the centre of its bounding
# box is the device's centre
load comparator
set size [dict create]
set bounds [dict create]
set spot 0
foreach name [dict keys $devices] {
    lassign [dict get $devices $name] model nets params
    set extra {}
    if {![string match "*cap_mim*" $model]} {
        set extra [expr {$name in $guarded ? {viagl 100} : {guard 0}}]
    }
    incr spot
    box values [expr {$spot * 40}]um 0 [expr {$spot * 40}]um 0
    magic::gencell sky130::$model $name {*}[dict filter $params key w l nf] {*}$extra
    select cell $name
    set bbox [lmap value [box values] {expr {$value * $internal_unit}}]
    select clear
    lassign $bbox x1 y1 x2 y2
    dict set generated $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    dict set bounds $name [list [expr {($x2 - $x1) / 2}] [expr {($y2 - $y1) / 2}]]
    if {[string match "*cap_mim*" $model]} {
        # the capacitor is not symmetric: the generator puts the lower left
        # corner of its fixed outline at the box
        set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
        lassign [lmap value $fixed {expr {$value * $internal_unit}}] fx1 fy1
        set origin_x [expr {$spot * 40 - $fx1}]
        # a capacitor right of the axis is flipped, so the plates' terminals
        # and the bottom plate's strap mirror those of its partner
        if {[overlay_x $name] > 0} {
            select cell $name
            sideways
            select clear
            set origin_x [expr {$x1 + $x2 - $origin_x}]
        }
        dict set generated $name [list $origin_x [expr {-$fy1}]]
    }
    if {$name in $guarded} {
        set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
        dict set size $name [lmap value $fixed {expr {$value * $internal_unit}}]
    }
}

# row placement
# neighbours keep 0.35 um between their outlines: diffusion to diffusion for
# bare nfets, whose outline is their diffusion, and well inside the shared
# nwell for pfets
set spacing 0.35

# terminals as net, x, y above the row centre, direction, layer
# the offsets follow the generator's drawing: source and drain contacts
# 0.145 um beyond the gate edge, gate contacts 0.51 um inside a guard ring,
# and on a bare device 0.32 um (pfet) or 0.275 um (nfet) beyond the diffusion
set placed {}
set straps {}
set rails {}
set wells {}
set row_index 0
foreach row $rows {
    set height 0.0
    set width [expr {-$spacing}]
    foreach name $row {
        lassign [dict get $bounds $name] half_width half_height
        set height [expr {max($height, 2 * $half_height)}]
        set width [expr {$width + 2 * $half_width + $spacing}]
    }
    set x [expr {-$width / 2}]
    set terminals {}
    if {[is_pfet [lindex $row 0]]} { lappend wells [list $row_index [expr {-$width / 2}] [expr {$width / 2}] $height] }
    foreach name $row {
        lassign [dict get $bounds $name] half_width half_height
        set center_x [expr {$x + $half_width}]
        set x [expr {$x + 2 * $half_width + $spacing}]
        lassign [dict get $devices $name] model nets params
        lassign $nets drain gate source body
        set w [dict get $params w]
        if {$name in $guarded} {
            lassign [dict get $size $name] x1 y1 x2 y2
            set gate_y [expr {$y2 - 0.51}]
        } else {
            set gate_y [expr {$w / 2.0 + ([is_pfet $name] ? 0.32 : 0.275)}]
        }
        set offset [expr {[dict get $params l] / 2.0 + 0.145}]
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        if {$nf > 1} {
            # the generator's fingers sit at l + 0.33 um, with gate contacts on
            # alternate fingers at the top and the bottom. a poly strap above
            # the diffusion ties every finger to the top contacts, a metal1
            # strap across the middle ties every contact column, all of one
            # net, and one drop from the middle column reaches its track
            if {$source ne $drain} { error "$name: fingers only for units with one diffusion net" }
            if {$nf % 2} { error "$name: an even number of fingers puts a contact column in the middle" }
            set finger_pitch [expr {[dict get $params l] + 0.33}]
            lappend terminals [list $source $center_x 0 down metal2]
            lappend rails [list $row_index [expr {$center_x - $nf / 2.0 * $finger_pitch - 0.115}] \
                [expr {$center_x + $nf / 2.0 * $finger_pitch + 0.115}]]
            set half_l [expr {[dict get $params l] / 2.0}]
            lappend straps [list $row_index \
                [expr {$center_x - ($nf - 1) / 2.0 * $finger_pitch - $half_l}] [expr {$center_x + ($nf - 1) / 2.0 * $finger_pitch + $half_l}] \
                [expr {$w / 2.0 + 0.08}] [expr {$w / 2.0 + 0.235}]]
            # a device right of the axis is drawn flipped, so its contacts mirror
            set mirror [expr {$center_x > 0 ? -1 : 1}]
            set gate_x [expr {$center_x + $mirror * (1 - ($nf - 1) / 2.0) * $finger_pitch}]
            for {set finger 0} {$finger < $nf} {incr finger} {
                set finger_x [expr {$center_x + $mirror * ($finger - ($nf - 1) / 2.0) * $finger_pitch}]
                if {$finger % 2 == 0} {
                    lappend terminals [list {} $finger_x [expr {-$gate_y}] none metal1]
                } elseif {$finger != 1} {
                    lappend terminals [list {} $finger_x $gate_y none metal1]
                }
            }
        } else {
            # a device right of the axis takes its source on the right, so
            # each row's terminals mirror about x = 0 with their nets
            set side [expr {$center_x > 0 ? -1 : 1}]
            lappend terminals [list $source [expr {$center_x - $side * $offset}] 0 down metal2]
            lappend terminals [list $drain [expr {$center_x + $side * $offset}] 0 down metal2]
            set gate_x $center_x
            # the unused lower gate contact is below the metal1 area rule on its own
            lappend terminals [list {} $center_x [expr {-$gate_y}] none metal1]
        }
        if {$name in $guarded} {
            lappend terminals [list $body [expr {$center_x + ($center_x > 0 ? $x2 : $x1)}] [expr {$y2 - 0.3}] up metal2]
        }
        lappend terminals [list $gate $gate_x $gate_y up metal2]
        lappend placed [list $name $row_index $center_x]
    }

    # plate terminals of the 3.5 um capacitor as the kit draws it. the top
    # plate leaves upwards because the bottom plate's metal4 strap runs along
    # the right edge of the capacitor, or the left edge of a flipped one.
    if {[dict exists $overlays $row_index]} {
        foreach {name center_x} [dict get $overlays $row_index] {
            lassign [dict get $devices $name] model nets params
            set side [expr {$center_x > 0 ? -1 : 1}]
            lappend terminals [list [lindex $nets 0] [expr {$center_x - $side * 0.73}] 1.55 up metal4]
            lappend terminals [list [lindex $nets 1] [expr {$center_x + $side * 2.42}] -1.88 down metal4]
            lappend placed [list $name $row_index $center_x]
        }
    }
    lappend row_height $height
    puts [format "row %d: %.1f um wide, %.1f um high" $row_index $width $height]
    lappend row_terminals $terminals
    incr row_index
}

# routing channels
# channel k lies under row k. its lower half takes the upward terminals of
# row k - 1 and its upper half the downward ones of row k, so drops from above
# and from below never meet on the same layer.
set pitch 0.8
set margin 1.0
set rows_count [llength $rows]

# nets of the a half and their b partners, the most sensitive first
set partners {regen_a regen_b drain_a drain_b INA INB high_a_n high_b_n flag_a_mid flag_b_mid
    OUTA OUTB DA4 DB4 DA3 DB3 DA2 DB2 DA1 DB1 DA0 DB0}

# track order within a half channel
# partners stand at equal distances either side of one shared net, the most
# sensitive pair nearest it, so that each of them couples alike to it. a
# switching net takes the middle where there is one, because it then kicks
# both halves the same. two supplies flank the pairs, so the outermost pair
# sees a quiet net on either side, and the other shared nets stand beyond
# them, half on each side
proc track_order {nets} {
    set pairs {}
    foreach {net_a net_b} $::partners {
        if {$net_a in $nets && $net_b in $nets} { lappend pairs $net_a $net_b }
    }
    set shared [lmap net $nets {expr {$net in $pairs ? [continue] : $net}}]
    set quiet [lmap net $shared {expr {$net in {VDD VSS RXS} ? $net : [continue]}}]
    set switching [lmap net $shared {expr {$net in $quiet ? [continue] : $net}}]
    if {[llength $switching] > 0} {
        set middle [lindex $switching 0]
        set switching [lrange $switching 1 end]
    } else {
        set middle [lindex $quiet 0]
        set quiet [lrange $quiet 1 end]
    }
    set left [lindex $quiet 0]
    set right [lindex $quiet 1]
    set beyond [concat $switching [lrange $quiet 2 end]]
    set half [expr {[llength $beyond] / 2}]
    set a_side [lmap {net_a net_b} $pairs {set net_a}]
    set b_side [lmap {net_a net_b} $pairs {set net_b}]
    return [concat [lrange $beyond 0 $half-1] $left [lreverse $a_side] $middle $b_side $right [lrange $beyond $half end]]
}

# a net's drops grow with its track's distance from the row, so each half
# channel takes the order above or its reverse, whichever keeps the a and b
# partners' summed drop lengths closer, counted over the channels so far
set drop_excess [dict create]
proc balanced_order {terminal_nets} {
    global drop_excess partners
    set order [track_order [lsort -unique $terminal_nets]]
    set best {}
    foreach candidate [list $order [lreverse $order]] {
        set cost 0.0
        set excess [dict create]
        foreach {net_a net_b} $partners {
            set count_a [llength [lsearch -all -exact $terminal_nets $net_a]]
            set count_b [llength [lsearch -all -exact $terminal_nets $net_b]]
            set before [expr {[dict exists $drop_excess $net_a] ? [dict get $drop_excess $net_a] : 0}]
            set after [expr {$before + $count_a * max(0, [lsearch -exact $candidate $net_a]) \
                - $count_b * max(0, [lsearch -exact $candidate $net_b])}]
            dict set excess $net_a $after
            set cost [expr {$cost + abs($after)}]
        }
        if {$best eq {} || $cost < $best_cost} {
            set best $candidate
            set best_cost $cost
            set best_excess $excess
        }
    }
    set drop_excess $best_excess
    return $best
}

for {set k 0} {$k <= $rows_count} {incr k} {
    set lower {}
    set upper {}
    if {$k > 0} {
        foreach t [lindex $row_terminals $k-1] { if {[lindex $t 3] eq "up"} { lappend lower [lindex $t 0] } }
    }
    if {$k < $rows_count} {
        foreach t [lindex $row_terminals $k] { if {[lindex $t 3] eq "down"} { lappend upper [lindex $t 0] } }
    }
    lappend channel_nets [list [balanced_order $lower] [balanced_order $upper]]
    puts "channel $k: [llength [lindex $channel_nets end 0]] + [llength [lindex $channel_nets end 1]] tracks"
}

# track heights and row centres
set y 0.0
for {set k 0} {$k <= $rows_count} {incr k} {
    lassign [lindex $channel_nets $k] lower upper
    # tracks on a 0.01 um grid, so both edges of each track land on the grid
    set bottom [expr {ceil($y * 100) / 100.0}]
    set top [expr {$bottom + 2 * $margin + $pitch * ([llength $lower] + [llength $upper] - 1)}]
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
    if {![dict exists $generated $name]} { continue }
    lassign [dict get $generated $name] origin_x origin_y
    set center_y [lindex $row_center $row]
    select cell $name
    set dx [on_grid [expr {$center_x - $origin_x}]]
    set dy [on_grid [expr {$center_y - $origin_y}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    # a transistor right of the axis is flipped about its centre, so its
    # guard ring's vias and every other detail mirror its partner's
    if {$center_x > 0 && ![string match "*cap_mim*" [lindex [dict get $devices $name] 0]]} { sideways }
    select clear
}

# one nwell over each row of pfets
foreach well $wells {
    lassign $well row x1 x2 height
    set center_y [lindex $row_center $row]
    rect nwell $x1 [expr {$center_y - $height / 2}] $x2 [expr {$center_y + $height / 2}]
}

# poly straps of the fingered devices
foreach strap $straps {
    lassign $strap row x1 x2 y1 y2
    set center_y [lindex $row_center $row]
    rect poly $x1 [expr {$center_y + $y1}] $x2 [expr {$center_y + $y2}]
}
foreach rail $rails {
    lassign $rail row x1 x2
    set center_y [lindex $row_center $row]
    rect metal1 $x1 [expr {$center_y - 0.085}] $x2 [expr {$center_y + 0.085}]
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

# trunks on metal4 for nets on more than one track
# trunks keep 1 um apart where their heights overlap, and out of the hold
# capacitors' metal4 over the pair rows.
set trunk_x [dict create]
set trunk_nets {}
foreach net [lsort -unique [lmap key [dict keys $spans] {lindex $key 2}]] {
    if {[llength [lsearch -all -index 2 [dict keys $spans] $net]] > 1} { lappend trunk_nets $net }
}
proc trunk_reach {net} {
    set keys [lsearch -all -inline -index 2 [dict keys $::spans] $net]
    set ys [lmap key $keys {dict get $::track {*}$key}]
    set middles [lmap key $keys {expr {([lindex [dict get $::spans $key] 0] + [lindex [dict get $::spans $key] 1]) / 2.0}}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
        [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$middles]] / [llength $middles]}]]
}
set overlay_rows [lsort -integer [dict keys $overlays]]
set keep_out_low [expr {[lindex $row_center [lindex $overlay_rows 0]] - [lindex $row_height [lindex $overlay_rows 0]] / 2 - 1.0}]
set keep_out_x 7.0
set standing {}
proc trunk_free {x low high} {
    if {$high > $::keep_out_low && abs($x) < $::keep_out_x} { return 0 }
    foreach other $::standing {
        lassign $other other_x other_low other_high
        if {abs($x - $other_x) < 1.0 && $low < $other_high + 1.0 && $high > $other_low - 1.0} { return 0 }
    }
    return 1
}
proc trunk_place {wanted low high mirrored} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($wanted + $sign * $step * 0.1) * 10) / 10.0}]
            if {$mirrored && $x < 0.5} { continue }
            if {![trunk_free $x $low $high]} { continue }
            if {$mirrored && ![trunk_free [expr {-$x}] $low $high]} { continue }
            return $x
        }
    }
    error "no place for a trunk near $wanted"
}
# the shared switching nets stand first, as near the axis as they fit, so
# their tracks reach as far into either half; those that move while the pair
# integrates come first
set supplies {VDD VSS}
set twins {common}
set nearest {tail_n drain_reset tail_p ck_late ck_n CK DEC dec_n latch_source}
set shared_order [concat [lmap net $nearest {expr {$net in $trunk_nets ? $net : [continue]}}] \
    [lmap net $trunk_nets {expr {$net in $nearest ? [continue] : $net}}]]
foreach net $shared_order {
    if {$net in $partners || $net in $supplies || $net in $twins} { continue }
    lassign [trunk_reach $net] low high middle
    set x [trunk_place 0.0 $low $high 0]
    dict set trunk_x $net [list $x]
    lappend standing [list $x $low $high]
}
# the nets of the a half then stand at -x and their b partners at +x
foreach {net_a net_b} $partners {
    set has_a [expr {$net_a in $trunk_nets}]
    if {$has_a != ($net_b in $trunk_nets)} { error "only one of $net_a and $net_b needs a trunk" }
    if {!$has_a} { continue }
    lassign [trunk_reach $net_a] low_a high_a middle_a
    lassign [trunk_reach $net_b] low_b high_b middle_b
    set low [expr {min($low_a, $low_b)}]
    set high [expr {max($high_a, $high_b)}]
    set x [trunk_place [expr {($middle_b - $middle_a) / 2.0}] $low $high 1]
    dict set trunk_x $net_a [list [expr {-$x}]]
    dict set trunk_x $net_b [list $x]
    lappend standing [list [expr {-$x}] $low $high] [list $x $low $high]
}
# the pair's common source, which reaches the pair rows and so cannot stand
# on the axis, takes twin trunks at -x and +x, so it couples alike to both
# halves; the supplies stand outside
foreach net $twins {
    if {$net ni $trunk_nets} { continue }
    lassign [trunk_reach $net] low high middle
    set x [trunk_place 0.0 $low $high 1]
    dict set trunk_x $net [list [expr {-$x}] $x]
    lappend standing [list [expr {-$x}] $low $high] [list $x $low $high]
}
foreach net $supplies {
    if {$net ni $trunk_nets} { continue }
    lassign [trunk_reach $net] low high middle
    set x [trunk_place $middle $low $high 0]
    dict set trunk_x $net [list $x]
    lappend standing [list $x $low $high]
}
puts "trunks: $trunk_x"
dict for {net xs} $trunk_x {
    set keys [lsearch -all -inline -index 2 [dict keys $spans] $net]
    set ys [lmap key $keys {dict get $track {*}$key}]
    foreach x $xs {
        rect metal4 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
}

# tracks on metal3
foreach key [dict keys $spans] {
    lassign [dict get $spans $key] low high
    set net [lindex $key 2]
    set y [dict get $track {*}$key]
    if {[dict exists $trunk_x $net]} {
        foreach x [dict get $trunk_x $net] {
            via_stack via3 $x $y 0.5 0.5 metal4 metal3
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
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

quit -noprompt
