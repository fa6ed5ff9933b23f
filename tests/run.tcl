# runs the project's own tests and closes with the count
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set tests {
    {sequencer reset, Icarus} {make -s logic-reset}
    {sequencer directed searches, Icarus} {make -s test-directed}
    {leakage sum} {make -s test-leakage}
    {model fit, known answer and bad block runs} {tclsh tests/model/fit_test.tcl}
}

set passed 0
set failed 0
foreach {name command} $tests {
    if {[catch {exec {*}$command 2>@1} output]} {
        incr failed
        puts "FAIL $name"
        puts $output
    } else {
        incr passed
        puts "ok   $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
