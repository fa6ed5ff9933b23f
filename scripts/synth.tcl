lassign $argv liberty out
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $out

# yosys-abc writes its scratch files under TMPDIR
set env(TMPDIR) /tmp

# probe cells and the power-domain lpflow cells stay out, as in the stock flow
set dont_use "-dont_use *__probe* -dont_use *__lpflow_*"

set commands [list \
    "read_liberty -lib $liberty" \
    "read_slang $root/rtl/olowur_trim.sv" \
    "synth -top olowur_trim -flatten" \
    "dfflibmap $dont_use -liberty $liberty" \
    "abc $dont_use -liberty $liberty" \
    "opt_clean -purge" \
    "check -assert" \
    "tee -o $out/stat.txt stat -liberty $liberty" \
    "write_verilog -noattr $out/olowur_trim.v"]

if {[catch {exec yosys -q -l $out/yosys.log -p [join $commands "; "] 2>@ stderr} message]} {
    puts stderr $message
    exit 1
}
