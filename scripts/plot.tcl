proc fail {message} {
    puts stderr "plot.tcl: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh scripts/plot.tcl stamp
       tclsh scripts/plot.tcl power OUT.csv LOG...
       tclsh scripts/plot.tcl rectifier OUT.csv TRACE.dat
       tclsh scripts/plot.tcl plot OUT.png -note TEXT \[-run FILE\] -xlabel TEXT -ylabel TEXT
           \[-logx\] \[-logy\] \[-yrange MIN:MAX\] \[-key POSITION\] \[-hline VALUE:TITLE\]... -curve CSV:XCOLUMN:YCOLUMN:TITLE..."
    exit 2
}

# commit and uncommitted circuit files, recorded when the runs start
proc stamp {} {
    set commit [exec git rev-parse --short HEAD]
    set changes [split [string trim [exec git status --short spice benches]] \n]
    if {[llength $changes] == 0} {
        return "commit $commit, spice and benches clean"
    }
    set names {}
    foreach line $changes {
        lappend names [string trim $line]
    }
    return "commit $commit with uncommitted [join $names {, }]"
}

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix] || ![string is double -strict $mantissa]} {
        fail "not a number: $text"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc write_csv {path header rows} {
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }
    set file [open $path.tmp w]
    puts $file [join $header ,]
    foreach row $rows {
        puts $file [join $row ,]
    }
    close $file
    file rename -force $path.tmp $path
    puts "$path: [llength $rows] rows"
}

# header line, then numbers, all separated by commas
proc read_csv {path} {
    if {![file readable $path]} {
        fail "$path: no such table"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [split $line ,]
        if {[llength $row] != [llength $header]} {
            fail "$path: [llength $row] fields where the header has [llength $header]: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path: header only"
    }
    return [list $header $rows]
}

proc column {path header name} {
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        fail "$path: no column $name (has [join $header {, }])"
    }
    return $index
}

# power against clock frequency from the summary lines of signoff sim
proc collect_power {output logs} {
    set rows {}
    foreach log $logs {
        if {![file readable $log]} {
            fail "$log: no such log"
        }
        set file [open $log r]
        set text [read $file]
        close $file
        if {![regexp -line {^power \S+ tclk=(\S+): (.*)$} $text -> period figures]} {
            fail "$log: no power figures"
        }
        set values [dict create]
        foreach pair [split $figures ,] {
            lassign [split [string trim $pair] =] name value
            dict set values $name $value
        }
        foreach name {analog_nw logic_leakage_nw total_nw} {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                fail "$log: no $name"
            }
        }
        set frequency [expr {1e-3 / [spice_number $period]}]
        lappend rows [list [format %.6g $frequency] \
            [dict get $values analog_nw] [dict get $values logic_leakage_nw] [dict get $values total_nw]]
    }
    write_csv $output {clock_khz analog_nw logic_nw total_nw} [lsort -real -index 0 $rows]
}

# rectifier traces from the bench's wrdata file, in mV against time after the burst
proc collect_rectifier {output trace} {
    if {[llength $trace] != 1 || ![file readable [lindex $trace 0]]} {
        fail "exactly one readable trace expected, got: $trace"
    }
    set trace [lindex $trace 0]

    set deck [file join [file dirname $trace] run.sp]
    if {![file readable $deck]} {
        fail "$deck: no deck beside the trace"
    }
    set file [open $deck r]
    set text [read $file]
    close $file
    if {![regexp -nocase -line {^\.param\s.*\mtburst\s*=\s*([^\s]+)} $text -> start]} {
        fail "$deck: no tburst"
    }
    set burst [expr {[spice_number $start] * 1e6}]

    set file [open $trace r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {time rect_a rect_b rect_diff rect_area}} {
        fail "$trace: unexpected columns: $names"
    }

    # each row's difference is also given as its mean over the step before it,
    # from the running integral, because the samples alias the rf ripple
    set rows {}
    set previous {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5} {
            fail "$trace: short row: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$trace: not a number: $value"
            }
        }
        lassign $values time rect_a rect_b difference area
        if {$previous ne ""} {
            lassign $previous last_time last_area
            set mean [expr {($area - $last_area) / ($time - $last_time)}]
            lappend rows [list [format %.4f [expr {$time * 1e6 - $burst}]] \
                [format %.4f [expr {$rect_a * 1e3}]] [format %.4f [expr {$rect_b * 1e3}]] \
                [format %.4f [expr {$difference * 1e3}]] [format %.4f [expr {$mean * 1e3}]]]
        }
        set previous [list $time $area]
    }
    write_csv $output {time_us rect_a_mv rect_b_mv diff_mv diff_mean_mv} $rows
}

proc quoted {text} {
    return '[string map {' ''} $text]'
}

source [file join [file dirname [info script]] png_chunk.tcl]

# text chunk placed straight after IHDR, so every reader meets it
proc add_note {png note} {
    if {[string range $png 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $png 12 15] ne "IHDR"} {
        fail "gnuplot wrote no png"
    }
    set text [chunk tEXt "Comment\x00[encoding convertto iso8859-1 $note]"]
    return [string range $png 0 32]$text[string range $png 33 end]
}

proc plot {output options} {
    set note ""
    set run ""
    set xlabel ""
    set ylabel ""
    set key "top left"
    set yrange ""
    set logx 0
    set logy 0
    set lines {}
    set curves {}
    while {[llength $options] > 0} {
        set options [lassign $options option]
        switch -- $option {
            -logx { set logx 1; continue }
            -logy { set logy 1; continue }
        }
        if {[llength $options] == 0} {
            usage
        }
        set options [lassign $options value]
        switch -- $option {
            -note { set note $value }
            -run { set run $value }
            -xlabel { set xlabel $value }
            -ylabel { set ylabel $value }
            -key { set key $value }
            -yrange { set yrange $value }
            -hline {
                if {![regexp {^([^:]+):(.*)$} $value -> level title] || ![string is double -strict $level]} {
                    fail "bad -hline: $value"
                }
                lappend lines $level $title
            }
            -curve {
                if {![regexp {^([^:]+):([^:]+):([^:]+):(.*)$} $value -> path x y title]} {
                    fail "bad -curve: $value"
                }
                lappend curves $path $x $y $title
            }
            default { usage }
        }
    }
    if {$note eq "" || $xlabel eq "" || $ylabel eq "" || [llength $curves] == 0} {
        usage
    }
    if {$run ne ""} {
        if {![file readable $run]} {
            fail "$run: no run record"
        }
        set file [open $run r]
        append note ", " [string trim [read $file]]
        close $file
    }

    # data as inline blocks, so gnuplot reads no files of its own
    set script ""
    set xvalues {}
    set items {}
    set index 0
    foreach {path x y title} $curves {
        lassign [read_csv $path] header rows
        set xcolumn [column $path $header $x]
        set ycolumn [column $path $header $y]
        incr index
        append script "\$curve$index << EOD\n"
        set points 0
        foreach row $rows {
            set xvalue [lindex $row $xcolumn]
            set yvalue [lindex $row $ycolumn]

            # a run that ended without the event has no point
            if {$yvalue eq "none"} {
                continue
            }
            foreach value [list $xvalue $yvalue] {
                if {![string is double -strict $value]} {
                    fail "$path: not a number: $value"
                }
            }
            incr points
            if {($logx && $xvalue <= 0) || ($logy && $yvalue <= 0)} {
                fail "$path: $x = $xvalue, $y = $yvalue on a log axis"
            }
            append script "$xvalue $yvalue\n"
            lappend xvalues $xvalue
        }
        if {$points == 0} {
            fail "$path: no point of $y"
        }
        append script "EOD\n"
        set style [expr {[llength $rows] <= 30 ? "linespoints pointtype 7 pointsize 0.8" : "lines"}]
        lappend items "\$curve$index using 1:2 with $style linewidth 2 title [quoted $title]"
    }
    foreach {level title} $lines {
        lappend items "$level with lines dashtype 2 linewidth 1.5 linecolor 'black' title [quoted $title]"
    }

    set temporary $output.tmp
    append script "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' noenhanced\n"
    append script "set output [quoted $temporary]\n"
    append script "set xlabel [quoted $xlabel]\nset ylabel [quoted $ylabel]\n"
    append script "set grid\nset key $key box opaque\nset autoscale xfix\n"

    # margins off the frame, none at the bottom where a y range is given,
    # because gnuplot widens even a fixed limit by its offset
    if {$yrange eq ""} {
        append script "set offsets graph 0.04, graph 0.04, graph 0.08, graph 0.08\n"
    } else {
        append script "set offsets graph 0.04, graph 0.04, graph 0.08, 0\nset yrange \[$yrange\]\n"
    }
    if {$logx} {
        append script "set logscale x\n"
        set ticks [lsort -real -unique $xvalues]
        if {[llength $ticks] <= 10} {
            append script "set xtics ([join $ticks ,])\n"
        }
    }
    if {$logy} {
        append script "set logscale y\n"
    }
    append script "plot [join $items {, }]\n"

    # any message from gnuplot, even a warning, fails the plot
    file delete $temporary
    if {[catch {exec gnuplot << $script} message]} {
        file delete $temporary
        fail "gnuplot: $message"
    }
    set file [open $temporary rb]
    set png [read $file]
    close $file
    file delete $temporary

    set file [open $output wb]
    puts -nonewline $file [add_note $png "generated by $note"]
    close $file
    puts "$output: [file size $output] bytes"
}

set options [lassign $argv command]
switch -- $command {
    stamp {
        if {[llength $options] != 0} usage
        puts [stamp]
    }
    power {
        if {[llength $options] < 2} usage
        collect_power [lindex $options 0] [lrange $options 1 end]
    }
    rectifier {
        if {[llength $options] < 2} usage
        collect_rectifier [lindex $options 0] [lrange $options 1 end]
    }
    plot {
        if {[llength $options] < 1} usage
        plot [lindex $options 0] [lrange $options 1 end]
    }
    default usage
}
