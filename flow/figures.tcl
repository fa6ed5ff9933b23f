lassign $argv logs

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "missing report $path"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OpenSTA reports 1e30 where no path was timed, so such a slack fails too
proc metric {text key type} {
    if {![regexp "\"$key\": *(\[^,\\s\}\]+)" $text -> value]
            || ![string is $type -strict $value] || abs($value) >= 1e20} {
        puts stderr "no $type value for $key"
        exit 1
    }
    return $value
}

# both corners in the final timing
set final [slurp $logs/6_report.log]
foreach corner {slow fast} {
    if {![regexp "read_liberty -corner $corner " $final]} {
        puts stderr "the final report did not load the $corner corner"
        exit 1
    }
}

set finish [slurp $logs/6_report.json]
set route [slurp $logs/5_2_route.json]

set setup [metric $finish finish__timing__setup__ws double]
set hold [metric $finish finish__timing__hold__ws double]
set violations [metric $route detailedroute__route__drc_errors integer]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
