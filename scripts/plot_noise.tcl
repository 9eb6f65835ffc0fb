# usage: tclsh scripts/plot_noise.tcl TABLE TITLE OUTPUT.png

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plot_noise.tcl TABLE TITLE OUTPUT.png"
    exit 2
}
lassign $argv table title output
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

# the total first and thick, then each source
set curves {}
set column 2
foreach name [lrange $names 1 end] {
    set width [expr {$name eq "total" ? 3 : 1.5}]
    set dash [expr {$column < 10 ? 1 : 2}]
    lappend curves "'$table' using 1:$column with lines linewidth $width dashtype $dash title '[string map {_ { }} $name]'"
    incr column
}
set script [join [list \
    "set terminal pngcairo size 800,500 font 'Sans,10' noenhanced" \
    "set output '[file normalize $output]'" \
    "set title '$title'" \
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
