# usage: tclsh scripts/plot_lock.tcl RUN_FOLDER OUTPUT.png

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_lock.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output
set data [file normalize [file join $folder lock_transient.dat]]
if {![file isfile $data]} {
    puts stderr "plot_lock: $data is missing; run the loop bench first"
    exit 1
}
file mkdir [file dirname $output]

# whole dac codes on the right axis
set codes {}
set handle [open $data]
foreach line [split [read $handle] \n] {
    if {[llength $line] >= 3 && [string is double -strict [lindex $line 2]]} {
        lappend codes [lindex $line 2]
    }
}
close $handle
if {[llength $codes] == 0} {
    puts stderr "plot_lock: $data holds no rows"
    exit 1
}
set span [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
set step [expr {max(1, int(ceil($span / 8.0)))}]

set script [join [list \
    "set terminal pngcairo size 800,500 font 'Sans,10'" \
    "set output '[file normalize $output]'" \
    "set title 'Settling run from the lock code at N = 15, [file tail [file normalize $folder]], transistors with a fitted oscillator and divider' noenhanced" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'phase error, fb - ref (ps)'" \
    "set y2label 'integral dac code'" \
    "set ytics nomirror" \
    "set y2tics $step" \
    "set grid" \
    "set key top right" \
    "plot '$data' using 1:2 with linespoints pointtype 7 pointsize 0.5 title 'phase error' axes x1y1, \\" \
    "     '$data' using 1:3 with steps linewidth 2 title 'dac code' axes x1y2"] \n]

if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_lock: gnuplot failed: $message"
    exit 1
}
