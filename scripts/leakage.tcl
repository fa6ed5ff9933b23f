lassign $argv liberty netlist

proc fail {message} {
    puts stderr "leakage: $message"
    exit 1
}

proc unit_scale {unit} {
    if {![regexp {^\s*([0-9.]+)\s*([munpf]?)W\s*$} $unit -> number prefix]} {
        fail "unknown leakage_power_unit '$unit'"
    }
    set to_nw {m 1e6 u 1e3 n 1.0 p 1e-3 f 1e-6 {} 1e9}
    return [expr {$number * [dict get $to_nw $prefix]}]
}

# cell leakage from the Liberty file
if {[catch {open $liberty} handle]} { fail "cannot read $liberty" }
set scale ""
set cell ""
set leakage [dict create]
while {[gets $handle line] >= 0} {
    if {[regexp {^\s*leakage_power_unit\s*:\s*"?([^";]+)"?\s*;} $line -> unit]} {
        set scale [unit_scale $unit]
    } elseif {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
    } elseif {$cell ne "" && [regexp {^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;} $line -> value]} {
        dict set leakage $cell $value
    }
}
close $handle
if {$scale eq ""} { fail "no leakage_power_unit in $liberty" }
if {[dict size $leakage] == 0} { fail "no cell_leakage_power in $liberty" }

# mapped instances from the netlist
if {[catch {open $netlist} handle]} { fail "cannot read $netlist" }
set text [read $handle]
close $handle
if {![regexp {\mmodule\s} $text] || ![regexp {\mendmodule\M} $text]} {
    fail "$netlist is not a complete Verilog netlist"
}
set instances 0
set total 0.0
foreach {match type} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+\S+\s*\($} $text] {
    if {$type in {module input output wire assign}} { continue }
    if {![dict exists $leakage $type]} { fail "cell $type has no leakage in $liberty" }
    set total [expr {$total + [dict get $leakage $type]}]
    incr instances
}
if {$instances == 0} { fail "no library cells in $netlist" }

puts "cells = $instances"
puts [format "leakage_nw = %.4f" [expr {$total * $scale}]]
