# the model bench's fit against a known answer, with fake block runs, and its refusal of bad runs
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build tests model]
file delete -force $work
file mkdir [file join $work bin]
file link -symbolic [file join $work bin ngspice] [file join $root tests model fake_ngspice.tcl]
set ::env(PATH) [file join $work bin]:$::env(PATH)
set blank [file join $work blank.spice]
close [open $blank w]

set failures 0
proc check {condition message} {
    global failures
    if {![uplevel 1 [list expr $condition]]} {
        incr failures
        puts "FAIL $message"
    }
}

proc run {case} {
    global root work blank
    set folder [file join $work $case]
    file mkdir $folder
    set ::env(FAKE_CASE) $case
    foreach {name value} [list SIGNOFF_HEADER $blank SIGNOFF_NETLIST $blank SIGNOFF_DIR $folder \
            SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt] {
        set ::env($name) $value
    }
    set status [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} output]
    return [list $status $output $folder]
}

proc values {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance * abs($wanted)}]
}

# known answer, within 1%, so a factor of 2 or a swapped pair of runs shows
lassign [run clean] status output folder
check {$status == 0} "clean runs: the bench failed: $output"
if {$status == 0} {
    set file [open [file join $folder model_params.txt]]
    set parameters [values [read $file]]
    close $file
    set figures [values $output]
    foreach {name wanted} {rect_ideality 1.5 rect_coupling 0.9 rect_efficiency 0.07 rect_tau_60_us 20.0
            rect_tau_140_us 8.0 cmp_offset_200_mv 0.2 cmp_step_a_200_mv 1.0 cmp_step_b_450_mv 1.0} {
        check {[near [dict get $parameters $name] $wanted 0.01]} "$name = [dict get $parameters $name], wanted $wanted"
    }
    check {[dict get $figures rect_error_pct] < 1.0} "model against the law's own runs: [dict get $figures rect_error_pct] %"
    check {[near [dict get $figures model_thr_a8_0_mv] 8.2 0.01]} "code-8 A threshold [dict get $figures model_thr_a8_0_mv] mV, wanted 8.2"
    check {[near [dict get $figures model_thr_b8_0_mv] -7.8 0.01]} "code-8 B threshold [dict get $figures model_thr_b8_0_mv] mV, wanted -7.8"
}

# the model refuses a parameter file with a name missing
if {$status == 0} {
    set file [open [file join $folder model_params.txt]]
    set lines [split [string trim [read $file]] \n]
    close $file
    set broken [file join $work broken_params.txt]
    set file [open $broken w]
    puts $file [join [lsearch -all -inline -not -glob $lines rect_efficiency*] \n]
    close $file
    set status [catch {exec vvp -n [file join $folder agreement.vvp] +params=$broken +amplitude_mv=100 2>@1} output]
    check {$status != 0} "the model ran without rect_efficiency: $output"
}

# a garbled figure, a missing figure and the 60 and 140 mV runs swapped must fail
foreach case {garbled incomplete swapped} {
    lassign [run $case] status output folder
    check {$status != 0} "$case runs: the bench passed"
}

puts "failures = $failures"
exit [expr {$failures > 0}]
