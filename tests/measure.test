package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases measure]
set pi [expr {acos(-1)}]

# The expected result is a tolerance followed by the expected numbers.
proc within {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc wave {expression from to step} {
    set times {}
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$from + $n * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    list $times $values
}

proc series {count step {start 0}} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$start + $n * $step}]
    }
    return $values
}

proc case {name} {
    file join $::cases $name
}

# A clock from 0 to 1, low at 0, toggling at each listed time with a linear
# edge. The crossings of 0.5 fall half an edge after each listed time.
proc clock {toggles end {edge 0.2}} {
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach toggle $toggles {
        lappend times $toggle [expr {$toggle + $edge}]
        lappend values $level [expr {1.0 - $level}]
        set level [expr {1.0 - $level}]
    }
    lappend times $end
    lappend values $level
    list $times $values
}

# read_table
test read_table-1 {values of a small table} -body {
    dict get [measure::read_table [case table.txt]] v(y)
} -match within -result {1e-15 0.7 -0.0025 1.25}

test read_table-2 {header names in file order} -body {
    dict keys [measure::read_table [case table.txt]]
} -result {time v(a) v(y)}

test read_table-3 {time column} -body {
    dict get [measure::read_table [case table.txt]] time
} -match within -result {1e-18 0 1e-12 2.5e-12}

test read_table-4 {a table written by ngspice} -body {
    set table [measure::read_table [case ngspice_rc.txt]]
    list [dict keys $table] [llength [dict get $table i(v1)]]
} -result {{time v(a) v(y) i(v1)} 508}

test read_table-5 {integers with a leading zero read as decimal} -body {
    dict get [measure::read_table [case leading_zero.txt]] v(a)
} -match within -result {1e-12 10 -20}

test read_table-6 {missing file} -body {
    measure::read_table [case no_such_file.txt]
} -returnCodes error -match glob -result {*does not exist}

test read_table-7 {empty file} -body {
    measure::read_table [case empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-8 {file of blank lines} -body {
    measure::read_table [case blank.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-9 {header without rows} -body {
    measure::read_table [case header_only.txt]
} -returnCodes error -match glob -result {*no rows}

test read_table-10 {rows without a header} -body {
    measure::read_table [case no_header.txt]
} -returnCodes error -match glob -result {*no header row*}

test read_table-11 {row with a field missing} -body {
    measure::read_table [case short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header has 3}

test read_table-12 {row with a field too many} -body {
    measure::read_table [case long_row.txt]
} -returnCodes error -match glob -result {*line 3 has 4 fields, the header has 3}

test read_table-13 {field that is not a number} -body {
    measure::read_table [case garbled.txt]
} -returnCodes error -match glob -result {*line 3 has a field that is not a number*}

test read_table-14 {nan field} -body {
    measure::read_table [case nan.txt]
} -returnCodes error -match glob -result {*not a number*}

test read_table-15 {repeated time} -body {
    measure::read_table [case time_repeated.txt]
} -returnCodes error -match glob -result {*row 3: time * does not increase*}

test read_table-16 {time going back} -body {
    measure::read_table [case time_backwards.txt]
} -returnCodes error -match glob -result {*does not increase*}

test read_table-17 {repeated name in the header} -body {
    measure::read_table [case repeated_name.txt]
} -returnCodes error -match glob -result {*repeats a name*}

# crossings
test crossings-1 {rising edges of a clock} -body {
    lassign [clock {1 3 5 7} 9] times values
    measure::crossings $times $values 0.5 rise
} -match within -result {1e-12 1.1 5.1}

test crossings-2 {falling edges of a clock} -body {
    lassign [clock {1 3 5 7} 9] times values
    measure::crossings $times $values 0.5 fall
} -match within -result {1e-12 3.1 7.1}

test crossings-3 {both edges in time order} -body {
    lassign [clock {1 3 5 7} 9] times values
    measure::crossings $times $values 0.5 both
} -match within -result {1e-12 1.1 3.1 5.1 7.1}

test crossings-4 {interpolation at a quarter of the swing} -body {
    lassign [clock {1 3} 5] times values
    measure::crossings $times $values 0.25 both
} -match within -result {1e-12 1.05 3.15}

test crossings-5 {zero crossings of a sine} -body {
    lassign [wave {sin(2 * $::pi * 1e9 * $t + 0.4)} 0 3e-9 1e-12] times values
    measure::crossings $times $values 0 both
} -match within -result [list 1e-15 \
    {*}[lmap k {1 2 3 4 5 6} {expr {($k * $pi - 0.4) / (2 * $pi * 1e9)}}]]

test crossings-6 {sample exactly at the level} -body {
    measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 both
} -match within -result {1e-12 1 3}

test crossings-7 {a flat wave has no crossings} -body {
    measure::crossings {0 1 2} {0 0 0} 0.5 both
} -result {}

test crossings-8 {unknown direction} -body {
    measure::crossings {0 1 2} {0 1 0} 0.5 up
} -returnCodes error -match glob -result {*not rise, fall or both}

test crossings-9 {lists of unequal length} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 samples*2*}

test crossings-10 {empty wave} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*is empty}

test crossings-11 {garbled value} -body {
    measure::crossings {0 1 2} {0 x 0} 0.5 rise
} -returnCodes error -match glob -result {*"x", not a finite number}

test crossings-12 {times not increasing} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*do not increase*}

test crossings-13 {garbled level} -body {
    measure::crossings {0 1 2} {0 1 0} half rise
} -returnCodes error -match glob -result {level is "half"*}

# frequency
test frequency-1 {sine} -body {
    lassign [wave {sin(2 * $::pi * 2.5e9 * $t + 1.0)} 0 10e-9 1e-12] times values
    measure::frequency $times $values 0
} -match within -result {1e3 2.5e9}

test frequency-2 {clock with known edges} -body {
    lassign [clock {1 3 5 7 9 11 13} 15] times values
    measure::frequency $times $values 0.5
} -match within -result {1e-12 0.25}

test frequency-3 {whole periods only} -body {
    lassign [clock {1 3 5 7 9 10} 11] times values
    measure::frequency $times $values 0.5
} -match within -result {1e-12 0.25}

test frequency-4 {ngspice table} -body {
    set table [measure::read_table [case ngspice_rc.txt]]
    measure::frequency [dict get $table time] [dict get $table v(a)] 0
} -match within -result {1e6 1e9}

test frequency-5 {one rising crossing} -body {
    lassign [clock {1 3} 5] times values
    measure::frequency $times $values 0.5
} -returnCodes error -match glob -result {1 rising crossings*}

test frequency-6 {garbled wave} -body {
    measure::frequency {0 1 2 3} {0 1 {} 1} 0.5
} -returnCodes error -match glob -result {*not a finite number}

# pulse widths
test pulse_widths-1 {highs and lows in time order} -body {
    lassign [clock {1 4 5 8 9} 12] times values
    measure::pulse_widths $times $values 0.5
} -match within -result {1e-12 3 1 3 1}

test pulse_widths-2 {partial pulses left out} -body {
    lassign [clock {1 2 4} 12] times values
    measure::pulse_widths $times $values 0.5
} -match within -result {1e-12 1 2}

test pulse_widths-3 {one crossing is no pulse} -body {
    lassign [clock {1} 5] times values
    measure::pulse_widths $times $values 0.5
} -returnCodes error -match glob -result {1 crossings*}

test pulse_widths-4 {empty wave} -body {
    measure::pulse_widths {} {} 0.5
} -returnCodes error -match glob -result {*is empty}

test min_pulse-1 {short high} -body {
    lassign [clock {1 1.5 4 6 8} 12] times values
    measure::min_pulse $times $values 0.5
} -match within -result {1e-12 0.5}

test min_pulse-2 {short low} -body {
    lassign [clock {1 3 3.5 6 8} 12] times values
    measure::min_pulse $times $values 0.5
} -match within -result {1e-12 0.5}

test min_pulse-3 {no pulse} -body {
    measure::min_pulse {0 1 2} {0 0 0} 0.5
} -returnCodes error -match glob -result {0 crossings*}

# duty
test duty-1 {high three of four} -body {
    lassign [clock {1 4 5 8 9 12 13} 14] times values
    measure::duty $times $values 0.5
} -match within -result {1e-9 75}

test duty-2 {high one of four} -body {
    lassign [clock {1 2 5 6 9 10 13} 14] times values
    measure::duty $times $values 0.5
} -match within -result {1e-9 25}

test duty-3 {sine above half its amplitude} -body {
    lassign [wave {sin(2 * $::pi * 1e9 * $t)} 0 5e-9 1e-12] times values
    measure::duty $times $values 0.5
} -match within -result {1e-3 33.3333}

test duty-4 {ngspice table} -body {
    set table [measure::read_table [case ngspice_rc.txt]]
    measure::duty [dict get $table time] [dict get $table v(a)] 0
} -match within -result {0.1 50}

test duty-5 {one rising crossing} -body {
    lassign [clock {1 2} 6] times values
    measure::duty $times $values 0.5
} -returnCodes error -match glob -result {1 rising crossings*}

test duty-6 {garbled level} -body {
    measure::duty {0 1 2 3} {0 1 0 1} {}
} -returnCodes error -match glob -result {level is ""*}

# phase errors
test phase_errors-1 {feedback minus reference} -body {
    measure::phase_errors {10 20 30} {10.5 19.8 31}
} -match within -result {1e-12 0.5 -0.2 1}

test phase_errors-2 {nearest feedback edge} -body {
    measure::phase_errors {10 20 30} {2 9 12 14 21 26 33}
} -match within -result {1e-12 -1 1 3}

test phase_errors-3 {feedback edges only on one side} -body {
    list [measure::phase_errors {10 20} {25 27}] [measure::phase_errors {10 20} {1 3}]
} -result {{15 5} {-7 -17}}

test phase_errors-4 {tie goes to the earlier edge} -body {
    measure::phase_errors {10} {8 12}
} -result {-2}

test phase_errors-5 {ngspice table, RC lag} -body {
    set table [measure::read_table [case ngspice_rc.txt]]
    set times [dict get $table time]
    set ref [measure::crossings $times [dict get $table v(a)] 0 rise]
    set fb [measure::crossings $times [dict get $table v(y)] 0 rise]
    lrange [measure::phase_errors $ref $fb] 1 end
} -match within -result [list 1e-12 {*}[lrepeat 3 [expr {atan(2 * $pi * 1e9 * 1e-10) / (2 * $pi * 1e9)}]]]

test phase_errors-6 {no reference edge} -body {
    measure::phase_errors {} {1 2}
} -returnCodes error -match glob -result {reference edges is empty}

test phase_errors-7 {no feedback edge} -body {
    measure::phase_errors {1 2} {}
} -returnCodes error -match glob -result {feedback edges is empty}

test phase_errors-8 {garbled edge} -body {
    measure::phase_errors {1 2} {1 two}
} -returnCodes error -match glob -result {*"two", not a finite number}

test phase_errors-9 {edges out of order} -body {
    measure::phase_errors {1 3 2} {1 2 3}
} -returnCodes error -match glob -result {reference edges do not increase*}

# cycle slips
set reference_edges [series 25 4]

test cycle_slips-1 {no slip} -body {
    measure::cycle_slips $reference_edges [lmap edge $reference_edges {expr {$edge + 0.5}}] 0 100
} -result 0

test cycle_slips-2 {feedback gains an edge} -body {
    set fb [lsort -real [list {*}[lmap edge $reference_edges {expr {$edge + 0.5}}] 50.1]]
    measure::cycle_slips $reference_edges $fb 0 100
} -result 1

test cycle_slips-3 {feedback loses two edges} -body {
    set fb [lmap edge $reference_edges {expr {$edge + 0.5}}]
    measure::cycle_slips $reference_edges [lreplace $fb 10 11] 0 100
} -result -2

test cycle_slips-4 {window includes from and excludes to} -body {
    measure::cycle_slips {0 4 8 12} {2 4 6 8 10 12} 4 12
} -result 2

test cycle_slips-5 {empty feedback list} -body {
    measure::cycle_slips {0 4 8} {} 0 10
} -returnCodes error -match glob -result {feedback edges is empty}

test cycle_slips-6 {empty window} -body {
    measure::cycle_slips {0 4 8} {0 4 8} 8 8
} -returnCodes error -match glob -result {*is empty}

test cycle_slips-7 {window holds no reference edge} -body {
    measure::cycle_slips {0 4 8} {0 4 8} 20 30
} -returnCodes error -match glob -result {no reference edge*}

test cycle_slips-8 {garbled window} -body {
    measure::cycle_slips {0 4 8} {0 4 8} 0 end
} -returnCodes error -match glob -result {to is "end"*}

# average power
test average_power-1 {constant supply current} -body {
    measure::average_power {0 1e-9 2e-9 3e-9} {-1e-3 -1e-3 -1e-3 -1e-3} 0.7 0 3e-9
} -match within -result {1e-15 0.7e-3}

test average_power-2 {ramp over a window between samples} -body {
    set times [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$k * 1e-9}}]
    set current [lmap time $times {expr {-$time * 1e6}}]
    measure::average_power $times $current 2.0 2.5e-9 7.5e-9
} -match within -result {1e-12 0.01}

test average_power-3 {pulse of charge} -body {
    measure::average_power {0 1 2 3 4 5 6 7 8} {0 0 0 -2 -2 0 0 0 0} 0.5 0 8
} -match within -result {1e-12 0.25}

test average_power-4 {window that starts and ends inside one step} -body {
    measure::average_power {0 10} {0 -10} 1.0 2 4
} -match within -result {1e-12 3}

test average_power-5 {supply taking current in} -body {
    measure::average_power {0 1 2} {1e-3 1e-3 1e-3} 0.7 0 2
} -match within -result {1e-15 -0.7e-3}

test average_power-6 {window leaves the wave} -body {
    measure::average_power {0 1 2} {-1 -1 -1} 0.7 0 3
} -returnCodes error -match glob -result {*leaves the wave*}

test average_power-7 {empty window} -body {
    measure::average_power {0 1 2} {-1 -1 -1} 0.7 1 1
} -returnCodes error -match glob -result {*is empty}

test average_power-8 {garbled voltage} -body {
    measure::average_power {0 1 2} {-1 -1 -1} vdd 0 2
} -returnCodes error -match glob -result {voltage is "vdd"*}

test average_power-9 {empty current} -body {
    measure::average_power {0 1 2} {} 0.7 0 2
} -returnCodes error -match glob -result {current is empty}

# spurs
proc sidebands {carrier offset upper lower span} {
    wave "sin(2 * $::pi * $carrier * \$t + 0.3) + $upper * sin(2 * $::pi * ($carrier + $offset) * \$t)\
        + $lower * sin(2 * $::pi * ($carrier - $offset) * \$t + 1.0)" 0 $span 2e-12
}

test spur_dbc-1 {larger sideband above} -body {
    lassign [sidebands 2e9 250e6 0.01 0.005 48e-9] times values
    measure::spur_dbc $times $values 2e9 250e6
} -match within -result {0.05 -40}

test spur_dbc-2 {larger sideband below} -body {
    lassign [sidebands 2e9 250e6 0.005 0.01 48e-9] times values
    measure::spur_dbc $times $values 2e9 250e6
} -match within -result {0.05 -40}

test spur_dbc-3 {sideband twice as large} -body {
    lassign [sidebands 2e9 250e6 0.02 0 48e-9] times values
    measure::spur_dbc $times $values 2e9 250e6
} -match within -result {0.05 -33.979}

test spur_dbc-4 {carrier between bins} -body {
    lassign [sidebands 2.0013e9 250e6 0.01 0.005 41e-9] times values
    measure::spur_dbc $times $values 2.0013e9 250e6
} -match within -result {0.05 -40}

test spur_dbc-5 {small sideband beside a carrier between bins} -body {
    lassign [sidebands 2.0013e9 250e6 1e-4 0 40.5e-9] times values
    measure::spur_dbc $times $values 2.0013e9 250e6
} -match within -result {0.5 -80}

test spur_dbc-6 {amplitude modulation} -body {
    lassign [wave {0.35 + 0.35 * (1 + 0.02 * cos(2 * $::pi * 250e6 * $t)) * sin(2 * $::pi * 3e9 * $t)} 0 60e-9 2e-12] times values
    measure::spur_dbc $times $values 3e9 250e6
} -match within -result {0.05 -40}

test spur_dbc-7 {clean clock} -body {
    lassign [clock [series 180 0.25e-9 0.25e-9] 45.1e-9 20e-12] times values
    expr {[measure::spur_dbc $times $values 2e9 250e6] < -80}
} -result 1

test spur_dbc-8 {record shorter than ten offset periods} -body {
    lassign [sidebands 2e9 250e6 0.01 0 36e-9] times values
    measure::spur_dbc $times $values 2e9 250e6
} -returnCodes error -match glob -result {*spans 9 offset periods, the measure needs 10}

test spur_dbc-9 {offset above the carrier} -body {
    lassign [sidebands 2e9 250e6 0.01 0 48e-9] times values
    measure::spur_dbc $times $values 250e6 2e9
} -returnCodes error -match glob -result {*0 < offset < carrier}

test spur_dbc-10 {no carrier} -body {
    measure::spur_dbc [series 5000 1] [lrepeat 5000 0.0] 0.3 0.01
} -returnCodes error -match glob -result {*no component at the carrier*}

test spur_dbc-11 {garbled wave} -body {
    measure::spur_dbc {0 1 2} {0 1 inf} 0.3 0.01
} -returnCodes error -match glob -result {*"inf", not a finite number}

# worst
test worst-1 {largest of a list, in both orders} -body {
    list [measure::worst {1 3 2} max] [measure::worst {3 1 2} max]
} -result {3 3}

test worst-2 {smallest of a list, in both orders} -body {
    list [measure::worst {1 3 2} min] [measure::worst {3 2 1} min]
} -result {1 1}

test worst-3 {negative values} -body {
    list [measure::worst {-1e-12 -3e-12} max] [measure::worst {-3e-12 -1e-12} min]
} -result {-1e-12 -3e-12}

test worst-4 {empty list} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {values is empty}

test worst-5 {unknown mode} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {*not max or min}

test worst-6 {garbled value} -body {
    measure::worst {1 nan 2} max
} -returnCodes error -match glob -result {*"nan", not a finite number}

# tables that repeat a time point

proc write_table {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test measure-table-replace {a repeated time replaces the row before it} -body {
    set path [file join [temporaryDirectory] table.txt]
    write_table $path " time v(a)\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n"
    set table [measure::read_table $path replace]
    list {*}[dict get $table time] {*}[dict get $table v(a)]
} -match within -result {1e-9 0 1e-12 2e-12 1 3 4}

test measure-table-replace-garbled {a field that is not a number and a short row are errors} -body {
    set garbled [file join [temporaryDirectory] garbled.txt]
    write_table $garbled " time v(a)\n0 1\n1e-12 x\n"
    set short [file join [temporaryDirectory] short.txt]
    write_table $short " time v(a)\n0 1\n1e-12\n"
    list [catch {measure::read_table $garbled replace}] [catch {measure::read_table $short replace}] [catch {measure::read_table [file join [temporaryDirectory] none.txt] replace}]
} -result {1 1 1}

test measure-table-replace-twice {a time below two rows before replaces the last row only, which the rise check then refuses} -body {
    set path [file join [temporaryDirectory] table.txt]
    write_table $path " time v(a)\n0 1\n2e-12 2\n3e-12 3\n1e-12 4\n"
    measure::read_table $path replace
} -returnCodes error -match glob -result {*does not increase*}

test measure-table-replace-word {an unknown word for a repeated scale is an error} -body {
    measure::read_table [file join [temporaryDirectory] table.txt] keep
} -returnCodes error -match glob -result {*not keep*}

foreach name {table.txt short.txt garbled.txt} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
