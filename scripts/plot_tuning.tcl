namespace eval tuning {}

# Band spans from a ring bench log, one line "ring: band B  LOW to HIGH GHz"
# for each band. Returns a dict band -> {low high}; a log with no band line,
# a repeated band or a band whose span is not two numbers is an error.
proc tuning::spans {path} {
    if {![file isfile $path]} {
        error "tuning: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set spans [dict create]
    foreach line [split $text \n] {
        if {![regexp {^ring: band\s+\d+\s+\S+ to } $line]} continue
        if {![regexp {^ring: band\s+(\d+)\s+(\S+) to (\S+) GHz$} $line -> band low high]
                || ![string is double -strict $low] || ![string is double -strict $high]} {
            error "tuning: cannot read the band line: $line"
        }
        set band [scan $band %d]
        if {[dict exists $spans $band]} {
            error "tuning: band $band appears twice in $path"
        }
        dict set spans $band [list $low $high]
    }
    if {[dict size $spans] == 0} {
        error "tuning: no band line in $path"
    }
    return $spans
}

proc tuning::plot {folders output} {
    set plots {}
    set blocks {}
    foreach folder $folders {
        set spans [spans [file join $folder command.log]]
        set corner [file tail [file normalize $folder]]
        set rows {}
        foreach band [lsort -integer [dict keys $spans]] {
            lassign [dict get $spans $band] low high
            lappend rows "$band $low $high"
        }
        lappend blocks [join $rows \n]\ne
        lappend plots "'-' using 1:2:3 with filledcurves fillstyle transparent solid 0.3 title '$corner'"
    }
    set script [join [list \
        "set terminal pngcairo size 800,500 font 'Sans,10' noenhanced" \
        "set output '[file normalize $output]'" \
        "set title 'Ring bands from the lowest to the highest integral code, transistors'" \
        "set xlabel 'band code'" \
        "set ylabel 'frequency (GHz)'" \
        "set xrange \[0:31\]" \
        "set grid" \
        "set key top right" \
        "set arrow from graph 0, first 2.0 to graph 1, first 2.0 nohead dashtype 2" \
        "set arrow from graph 0, first 3.75 to graph 1, first 3.75 nohead dashtype 2" \
        "plot [join $plots {, }]" \
        [join $blocks \n]] \n]
    file mkdir [file dirname $output]
    exec gnuplot << $script
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/plot_tuning.tcl OUTPUT.png RUN_FOLDER ..."
        exit 2
    }
    tuning::plot [lrange $argv 1 end] [lindex $argv 0]
}
