#!/usr/bin/env tclsh
# Frequency tables of the phase model for the calibration bench: the free-running frequency
# against the code, injection off, one file a corner, as tests/cases/ftable_CORNER.txt (or
# into the folder given as argument). Each corner is a quadratic through (0, f0),
# (code reached, 4899.5 MHz) and (127, f127), from whole-macro readings (schematic core);
# tabulated at every code. Two edge tables put the target
# exactly at code 0 and at code 127 (linear, the tt span).

set here [file dirname [file normalize [info script]]]
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. tests cases]}]
file mkdir $out
set ftarget 4899.5

# corner f(0) f(127) code_reached note. f(0) and f(127): bench fcover on the present DAC
# (signoff sim, schematic core, 2026-12-22); code reached: bench freerun's trim search, at
# ff_cold on the present DAC (2026-12-22), elsewhere sign-off run 3 (the DAC before its finger
# counts changed, same share law within 0.1 %).
set corners {
    tt      3765.6 6861.9 50 "fcover 2026-12-22; code 50 from sign-off run 3"
    ss_cold 3079.0 5904.6 86 "fcover 2026-12-22; code 86 from sign-off run 3"
    ss_hot  3175.8 5443.2 98 "fcover 2026-12-22; code 98 from sign-off run 3"
    ff_hot  4664.0 7960.7 10 "fcover 2026-12-22; code 10 from sign-off run 3"
    ff_cold 4516.3 8724.5 14 "fcover and freerun 2026-12-22"
}

proc quad {x0 y0 x1 y1 x2 y2 x} {
    expr {$y0*($x-$x1)*($x-$x2)/double(($x0-$x1)*($x0-$x2))
        + $y1*($x-$x0)*($x-$x2)/double(($x1-$x0)*($x1-$x2))
        + $y2*($x-$x0)*($x-$x1)/double(($x2-$x0)*($x2-$x1))}
}

proc write_table {path lines} {
    set f [open $path w]
    foreach l $lines { puts $f $l }
    close $f
}

foreach {name f0 f127 c note} $corners {
    set lines [list "# written by scripts/ftables.tcl: free-running frequency, injection off, corner $name" \
        "# quadratic through (0, $f0), ($c, $ftarget), (127, $f127) MHz; $note" \
        "# fr CODE MHZ"]
    set prev -1
    for {set k 0} {$k < 128} {incr k} {
        set f [quad 0 $f0 $c $ftarget 127 $f127 $k]
        if {$f <= $prev} { puts stderr "ftables: $name not rising at code $k"; exit 1 }
        set prev $f
        lappend lines [format "fr %d %.2f" $k $f]
    }
    write_table [file join $out ftable_$name.txt] $lines
}

# Edge tables: the target exactly at an end of the range; the tt span.
set span [expr {6861.9 - 3765.6}]
foreach {name f0} [list edge0 $ftarget edge127 [expr {$ftarget - $span}]] {
    set f127 [expr {$f0 + $span}]
    write_table [file join $out ftable_$name.txt] [list \
        "# written by scripts/ftables.tcl: edge case, the target [expr {$name eq "edge0" ? "at code 0" : "at code 127"}], linear" \
        [format "fr 0 %.2f" $f0] [format "fr 127 %.2f" $f127]]
}
