# model bench: block simulations at the corner, fitted parameters, the model against the transistors
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set dir [environment SIGNOFF_DIR]
set temp [environment SIGNOFF_TEMP]
set vdd [environment SIGNOFF_VDD]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
cd $dir

# ngspice settings of the sign-off's own runs
set init [open .spiceinit w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
close $init

# reads every "name = number" line of an output
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "unparsed figure line: $line"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc require {result names source} {
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "$source printed no $name"
        }
    }
}

# one block run: the sign-off's models and cells, the tank model, the parameters, the body
proc simulate {name body parameters wanted} {
    global header netlist root
    set deck [open $name.sp w]
    puts $deck "olowur model block run $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $root/benches/dual_tank.spice"
    dict for {key value} $parameters {
        puts $deck ".param $key=$value"
    }
    puts $deck ".include $root/benches/$body"
    puts $deck ".end"
    close $deck
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp: $message"
    }
    set log [open $name.log]
    set text [read $log]
    close $log
    if {[regexp -line {^(Error|error)\W.*$} $text line]} {
        fail "$name.log: $line"
    }
    set result [figures $text]
    require $result $wanted $name.log
    return $result
}

# rectifier runs
set rectifier_figures {rect_idle_mv rect_idle_diff_mv rect_coupling rect_diff_1us_mv rect_diff_2us_mv rect_diff_5us_mv rect_diff_10us_mv vin_a_mv vin_b_mv rect_noise_uv input_noise_uv}
foreach level {60 100 140} {
    set rect($level) [simulate rectifier_$level model_rectifier.spice [dict create vin [expr {$level / 1000.0}]] $rectifier_figures]
}

# comparator thresholds
set comparator_figures {comparator_noise_uv}
foreach common {0 200 450} {
    foreach code {a0 a31 b31} {
        lappend comparator_figures thr_${code}_${common}_mv
    }
}
set comparator [simulate comparator model_comparator.spice {} $comparator_figures]

# first-order settling through the 5 us and 10 us levels: D(t) = D_ss (1 - exp(-t/tau))
proc settling {d5 d10 level} {
    set ratio [expr {$d10 / $d5 - 1.0}]
    if {$d5 <= 0 || $ratio <= 0.02 || $ratio >= 0.98} {
        fail "the $level mV rectifier run does not settle as one pole: $d5 mV at 5 us, $d10 mV at 10 us"
    }
    return [list [expr {-5.0 / log($ratio)}] [expr {$d10 / (1.0 - $ratio * $ratio)}]]
}

# modified Bessel function of the first kind, order 0
proc bessel_i0 {x} {
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < 200} {incr k} {
        set term [expr {$term * ($x / (2.0 * $k)) ** 2}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-12 * $sum} {
            break
        }
    }
    return $sum
}

# detector law of the stack without its loss, 2 stages n Vt ln I0(k v / (n Vt)), in mV
proc detector {v ideality} {
    global thermal stages coupling
    set scale [expr {$ideality * $thermal}]
    return [expr {2.0 * $stages * $scale * log([bessel_i0 [expr {$coupling * $v / $scale}]])}]
}

# difference of the two outputs, each rectifier on its own tank node
proc difference {level ideality} {
    global vin_a vin_b
    return [expr {[detector $vin_a($level) $ideality] - [detector $vin_b($level) $ideality]}]
}

# the divider is measured; the ideality sets the law's bend between the two levels,
# and the efficiency, the share of the rectified current that reaches the output
set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * 1000.0}]
set stages 4
set coupling [dict get $rect(60) rect_coupling]
foreach level {60 140} {
    set vin_a($level) [dict get $rect($level) vin_a_mv]
    set vin_b($level) [dict get $rect($level) vin_b_mv]
    lassign [settling [dict get $rect($level) rect_diff_5us_mv] [dict get $rect($level) rect_diff_10us_mv] $level] tau($level) steady_level($level)
}

# the ratio of the two levels climbs with the ideality towards square law
set wanted [expr {$steady_level(140) / $steady_level(60)}]
set low 0.5
set high 20.0
foreach bound {low high} {
    set ratio($bound) [expr {[difference 140 [set $bound]] / [difference 60 [set $bound]]}]
}
if {$wanted <= $ratio(low) || $wanted >= $ratio(high)} {
    fail "no ideality within 0.5 to 20 gives the levels' ratio [format %.3f $wanted] ($steady_level(60) and $steady_level(140) mV)"
}
for {set step 0} {$step < 60} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    if {[difference 140 $middle] / [difference 60 $middle] < $wanted} {
        set low $middle
    } else {
        set high $middle
    }
}
set ideality [expr {($low + $high) / 2.0}]
set efficiency [expr {$steady_level(60) / [difference 60 $ideality]}]

# settling time constant against amplitude, a power law through the two fitted runs
set exponent [expr {log($tau(140) / $tau(60)) / log($vin_a(140) / $vin_a(60))}]
proc time_constant {v} {
    global tau vin_a exponent
    return [expr {$tau(60) * ($v / $vin_a(60)) ** $exponent}]
}

# comparator: offset at code 0 and one step per code for each test, at each common mode
foreach common {0 200 450} {
    set offset($common) [dict get $comparator thr_a0_${common}_mv]
    set step_a($common) [expr {([dict get $comparator thr_a31_${common}_mv] - $offset($common)) / 31.0}]
    set step_b($common) [expr {($offset($common) - [dict get $comparator thr_b31_${common}_mv]) / 31.0}]
    if {$step_a($common) <= 0 || $step_b($common) <= 0} {
        fail "the dac step is not positive at $common mV common mode"
    }
}

# fitted parameters for the model
set parameters [dict create \
    temp_c $temp \
    vdd_v $vdd \
    rect_stages $stages \
    rect_ideality $ideality \
    rect_coupling $coupling \
    rect_efficiency $efficiency \
    rect_tau_60_us [time_constant 60.0] \
    rect_tau_140_us [time_constant 140.0] \
    rect_idle_mv [dict get $rect(100) rect_idle_mv] \
    rect_noise_uv [dict get $rect(100) rect_noise_uv] \
    cmp_noise_uv [dict get $comparator comparator_noise_uv]]
foreach common {0 200 450} {
    dict set parameters cmp_offset_${common}_mv $offset($common)
    dict set parameters cmp_step_a_${common}_mv $step_a($common)
    dict set parameters cmp_step_b_${common}_mv $step_b($common)
}
set file [open model_params.txt w]
puts $file "# generated by scripts/model.tcl from the block runs in this folder, corner $::env(SIGNOFF_CORNER)"
dict for {name value} $parameters {
    puts $file "$name = $value"
}
close $file

# the model's own runs
proc model_run {bench arguments wanted} {
    global root
    set build [file join [pwd] $bench.vvp]
    if {[catch {exec iverilog -g2012 -s $bench -o $build {*}[glob $root/model/*.sv] $root/rtl/olowur_trim.sv $root/rtl/olowur_trim_cosim.sv $root/benches/model/$bench.sv 2>@1} message]} {
        fail "iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $build +params=[file join [pwd] model_params.txt] {*}$arguments > $bench.log 2>@1} message]} {
        fail "vvp failed on $bench: $message"
    }
    set log [open $bench.log]
    set result [figures [read $log]]
    close $log
    require $result $wanted $bench.log
    return $result
}

# the transistors' own 100 mV amplitude, so both sides see the same drive
set agreement [model_run agreement [list +amplitude_mv=[dict get $rect(100) vin_a_mv]] {model_rect_diff_5us_mv model_rect_diff_10us_mv}]
set transistors [dict get $rect(100) rect_diff_10us_mv]
set model_level [dict get $agreement model_rect_diff_10us_mv]
set error [expr {100.0 * ($model_level - $transistors) / $transistors}]

set noise [model_run false_wakes {} {decisions false_wakes}]
if {[dict get $noise decisions] != 100000} {
    fail "the false-wake record ran [dict get $noise decisions] decisions"
}

# figures
puts "rect_diff_mv = $transistors"
puts "model_rect_diff_mv = $model_level"
puts "rect_error_pct = [expr {abs($error)}]"
puts "rect_error_signed_pct = $error"
puts "rect_diff_5us_mv = [dict get $rect(100) rect_diff_5us_mv]"
puts "model_rect_diff_5us_mv = [dict get $agreement model_rect_diff_5us_mv]"
foreach name {rect_ideality rect_coupling rect_efficiency rect_tau_60_us rect_tau_140_us rect_noise_uv cmp_noise_uv} {
    puts "$name = [dict get $parameters $name]"
}
puts "input_noise_uv = [dict get $rect(100) input_noise_uv]"
puts "rect_idle_mv = [dict get $rect(100) rect_idle_mv]"
puts "rect_idle_diff_mv = [dict get $rect(100) rect_idle_diff_mv]"
foreach common {0 200 450} {
    puts "model_thr_a8_${common}_mv = [expr {$offset($common) + 8 * $step_a($common)}]"
    puts "model_thr_b8_${common}_mv = [expr {$offset($common) - 8 * $step_b($common)}]"
}
puts "decisions = [dict get $noise decisions]"
puts "false_wakes = [dict get $noise false_wakes]"
