#!/usr/bin/env tclsh
# stands in for ngspice in the model bench's test: prints the figures that a rectifier obeying
# the model's own law, and a comparator with linear thresholds, would give. FAKE_CASE picks
# a clean, garbled or incomplete output, or the 60 and 140 mV runs swapped
set deck [lindex $argv end]
set file [open $deck]
set text [read $file]
close $file
set case [expr {[info exists env(FAKE_CASE)] ? $env(FAKE_CASE) : "clean"}]

# I0 by its integral form, apart from the series that the fit uses
proc bessel_i0 {x} {
    set steps 2000
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set weight [expr {$k == 0 || $k == $steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * exp($x * cos(3.141592653589793 * $k / $steps))}]
    }
    return [expr {$sum / $steps}]
}

# known answer: ideality 1.5, divider 0.9, efficiency 0.07, 20 us at 60 mV and 8 us at 140 mV
proc level {v} {
    set scale [expr {1.5 * 1.380649e-23 * 300.15 / 1.602176634e-19 * 1000.0}]
    return [expr {0.07 * 8.0 * $scale * log([bessel_i0 [expr {0.9 * $v / $scale}]])}]
}

if {[regexp {model_rectifier} $text]} {
    regexp {\.param vin=([0-9.]+)} $text -> vin
    set target [expr {round($vin * 1000)}]
    if {$case eq "swapped" && $target != 100} {
        set target [expr {200 - $target}]
    }
    set vin_a [expr {1.02 * $target}]
    set vin_b [expr {0.075 * $target}]
    set tau [expr {20.0 * ($vin_a / 60.0) ** (log(8.0 / 20.0) / log(140.0 / 60.0))}]
    set steady [expr {[level $vin_a] - [level $vin_b]}]
    foreach time {1 2 5 10} {
        puts "rect_diff_${time}us_mv = [expr {$steady * (1.0 - exp(-$time / $tau))}]"
    }
    puts "vin_a_mv = $vin_a"
    if {$case ne "incomplete"} {
        puts "vin_b_mv = $vin_b"
    }
    puts "rect_idle_mv = 230.0"
    puts "rect_idle_diff_mv = 0.0"
    puts "rect_coupling = 0.9"
    puts "rect_noise_uv = [expr {$case eq "garbled" ? "nan0" : 300.0}]"
    puts "input_noise_uv = 240.0"
} else {
    # offsets 0.2 mV, steps 1.0 mV per code at every common mode
    puts "comparator_noise_uv = 230.0"
    foreach common {0 200 450} {
        puts "thr_a0_${common}_mv = 0.2"
        puts "thr_a31_${common}_mv = 31.2"
        puts "thr_b31_${common}_mv = -30.8"
    }
}
