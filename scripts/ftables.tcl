#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. tests cases]}]
file mkdir $out
set ftarget 4899.5

# Each corner is a quadratic through (0, f0), (code reached, 4899.5 MHz) and (127, f127), from
# whole-macro readings on the drawn core: bench fcover (codes 0 and 127) and bench lock's trim
# search (the code reached), sign-off run 13. Two edge tables put the target exactly at code 0
# and at code 127 (linear, the tt span).
set corners {
    tt      3444.6 6594.2  65 "sign-off run 13, drawn core"
    ss_cold 2843.9 5790.2  94 "sign-off run 13, drawn core"
    ss_hot  2904.1 5310.8 108 "sign-off run 13, drawn core"
    ff_cold 4134.2 8262.0  28 "sign-off run 13, drawn core"
    ff_hot  4179.7 7458.4  32 "sign-off run 13, drawn core"
}
set ttspan [expr {6594.2 - 3444.6}]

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
set span $ttspan
foreach {name f0} [list edge0 $ftarget edge127 [expr {$ftarget - $span}]] {
    set f127 [expr {$f0 + $span}]
    write_table [file join $out ftable_$name.txt] [list \
        "# written by scripts/ftables.tcl: edge case, the target [expr {$name eq "edge0" ? "at code 0" : "at code 127"}], linear" \
        [format "fr 0 %.2f" $f0] [format "fr 127 %.2f" $f127]]
}
