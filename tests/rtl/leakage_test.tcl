set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [lindex $argv 0]
file mkdir $work
set passed 0
set failed 0

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc run {args} {
    global root
    set status [catch {exec tclsh $root/scripts/leakage.tcl {*}$args 2>@1} output]
    return [list $status $output]
}

proc expect {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# two cells in pW, with the unit in the header and a decoy pin leakage
write_file $work/cells.lib {library (fixture) {
  leakage_power_unit : "1pW";
  cell ("fixture__inv_1") {
    cell_leakage_power : 1.5;
    leakage_power () { value : 900.0; }
  }
  cell (fixture__dff_1) {
    cell_leakage_power : 250.0;
  }
}
}
write_file $work/good.v {module top (a, y);
  input a;
  output y;
  wire n;
  fixture__inv_1 _0_ (
    .A(a), .Y(n));
  fixture__inv_1 _1_ (
    .A(n), .Y(y));
  fixture__dff_1 _2_ (
    .D(y), .Q());
endmodule
}
write_file $work/unknown.v {module top (a);
  input a;
  fixture__nand2_1 _0_ (
    .A(a));
endmodule
}
write_file $work/truncated.v {module top (a, y);
  input a;
  fixture__inv_1 _0_ (
}
write_file $work/empty.v {module top (a);
  input a;
endmodule
}

# known sum: 2 x 1.5 pW + 250 pW
lassign [run $work/cells.lib $work/good.v] status output
expect "known sum" {$status == 0 && [regexp {leakage_nw = ([0-9.]+)} $output -> value] && abs($value - 0.253) < 1e-4}
expect "cell count" {[regexp {cells = 3\M} $output]}

# inputs that must fail
foreach {name args} [list \
    "unknown cell" [list $work/cells.lib $work/unknown.v] \
    "truncated netlist" [list $work/cells.lib $work/truncated.v] \
    "no cells" [list $work/cells.lib $work/empty.v] \
    "missing netlist" [list $work/cells.lib $work/missing.v] \
    "missing liberty" [list $work/missing.lib $work/good.v]] {
    lassign [run {*}$args] status output
    expect $name {$status != 0 && ![string match "*leakage_nw*" $output]}
}

puts "leakage: $passed passed, $failed failed"
exit [expr {$failed > 0}]
