# usage: tclsh scripts/plot_noise.tcl TABLE TITLE OUTPUT.png ?RUN_TABLE?

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh scripts/plot_noise.tcl TABLE TITLE OUTPUT.png ?RUN_TABLE?"
    exit 2
}
lassign $argv table title output run
set table [file normalize $table]
if {![file isfile $table]} {
    puts stderr "plot_noise: $table is missing; run the noise bench first"
    exit 1
}
set handle [open $table]
set names [regexp -all -inline {\S+} [gets $handle]]
set rows 0
while {[gets $handle line] >= 0} {
    if {[llength $line] != [llength $names]} {
        puts stderr "plot_noise: $table has a row of [llength $line] fields, the header has [llength $names]"
        exit 1
    }
    incr rows
}
close $handle
if {[lindex $names 0] ne "frequency" || [lindex $names 1] ne "total" || $rows < 2} {
    puts stderr "plot_noise: $table is not a phase noise table"
    exit 1
}
file mkdir [file dirname $output]

# the noise run's phase noise, two columns under a header
if {$run ne ""} {
    set run [file normalize $run]
    if {![file isfile $run]} {
        puts stderr "plot_noise: $run is missing; run the model bench's jitter group first"
        exit 1
    }
    set handle [open $run]
    set header [regexp -all -inline {\S+} [gets $handle]]
    set rows 0
    while {[gets $handle line] >= 0} {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            puts stderr "plot_noise: $run has a row that is not a frequency and a level: $line"
            exit 1
        }
        incr rows
    }
    close $handle
    if {$header ne {frequency run} || $rows < 2} {
        puts stderr "plot_noise: $run is not the noise run's phase noise table"
        exit 1
    }
}

# the total first and thick, then each source
set curves {}
set column 2
foreach name [lrange $names 1 end] {
    set width [expr {$name eq "total" ? 3 : 1.5}]
    set dash [expr {$column < 10 ? 1 : 2}]
    lappend curves "'$table' using 1:$column with lines linewidth $width dashtype $dash title '[string map {_ { }} $name]'"
    incr column
}
if {$run ne ""} {
    lappend curves "'$run' using 1:2 with points pointtype 7 pointsize 0.3 linecolor rgb 'black' title 'noise run, fb edges'"
}
set script [join [list \
    "set terminal pngcairo size 1000,540 font 'Sans,10' noenhanced" \
    "set output '[file normalize $output]'" \
    "set title '[string map {' ''} $title]'" \
    "set xlabel 'offset frequency (Hz)'" \
    "set ylabel 'L(f) (dBc/Hz)'" \
    "set logscale x" \
    "set xrange \[1e5:1.25e8\]" \
    "set format x '%.0e'" \
    "set grid" \
    "set key outside right" \
    "plot [join $curves {, }]"] \n]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_noise: gnuplot failed: $message"
    exit 1
}
