#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
# Usage: tclsh tests/model_test.tcl [WORKDIR]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests model]}]]
file mkdir $work
cd $root
set failed 0
proc check {name ok detail} {
    global failed
    if {$ok} { puts "PASS $name ($detail)" } else { puts "FAIL $name ($detail)"; incr failed }
}
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { puts "FAIL $tool not found"; exit 1 }
}

# ---- known answers ----------------------------------------------------------------------
set vvp $work/model_test.vvp
if {[catch {exec iverilog -g2012 -o $vvp tests/model_test.sv model/tanlock_model.sv 2>@1} out]} {
    puts "FAIL compile: $out"; exit 1
}
set good "fr 0 4919.5\nfr 127 4919.5\nomega_l 2\npsi_rad 0\nlatency_ps 0\npulse_ps 50\nshift_mhz 0\n"
write $work/good.txt $good
set rc [catch {exec vvp -n $vvp +params=$work/good.txt 2>@1} out]
check model_runs [expr {!$rc}] "exit [expr {$rc ? {non-zero} : 0}]"
# expected value and tolerance (MHz; UI for the drift); a factor of 2, a missing divider stage
# or a lock at the bit rate instead of half of it are each off by hundreds of MHz; the drift
# with s = 0 is 31 x 20 / 4899.5 UI, negative as the clock runs ahead of the bit grid (a phase
# counted with 2 pi a UI instead of a clock period would read twice that)
foreach {name want tol} {freerun_mhz 4919.5 0.5  ckdiv_mhz 153.734 0.02
                         nodata_mhz 4919.5 0.5   locked_mhz 4899.5 0.5
                         cid_s0_ui -0.1266 0.002} {
    if {[regexp -line "^model_test $name = (\[-0-9.\]+)\$" $out -> v]} {
        check $name [expr {abs($v - $want) <= $tol}] "$v against $want +- $tol"
    } else {
        check $name 0 "no line"
    }
}

# ---- bad parameter files must stop the model ----------------------------------------------
set bad [dict create \
    missing_file  "" \
    unparsed_fr   "fr 0 4919.5\nfr 127 abc\n" \
    no_code_127   "fr 0 4919.5\nfr 64 5000\n" \
    unknown_key   "fr 0 4919.5\nfr 127 4919.5\nomega 2\n" \
    extra_field   "fr 0 4919.5\nfr 127 4919.5 7\n"]
dict for {name text} $bad {
    set path $work/bad_$name.txt
    file delete $path
    if {$text ne ""} { write $path $text }
    set rc [catch {exec vvp -n $vvp +params=$path 2>@1} out]
    set fatal [regexp {FATAL|fatal} $out]
    check bad_$name [expr {$fatal && ![regexp {model_test locked_mhz} $out]}] \
        [expr {$fatal ? "stopped" : "ran on"}]
}

# ---- the benches' scripts fail plainly ---------------------------------------------------
write $work/broken_cal.sv "module cal(input logic clk_ref;\nendmodule\n"
set env(SIGNOFF_DIR) $work/calbench_broken
set rc [catch {exec tclsh benches/calbench.tcl $work/broken_cal.sv 2>@1} out]
check calbench_compile_error [expr {$rc && ![regexp -line {^failures = } $out]}] \
    [expr {$rc ? "exit non-zero" : "exit 0"}]
set env(SIGNOFF_DIR) $work/model_nosignoff
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} { catch {unset env($v)} }
set rc [catch {exec tclsh benches/model.tcl 2>@1} out]
check model_without_corner [expr {$rc && ![regexp -line {^cal_err_lsb = } $out]}] \
    [expr {$rc ? "exit non-zero" : "exit 0"}]
unset env(SIGNOFF_DIR)

puts "model_test: $failed failed"
exit [expr {$failed ? 1 : 0}]
