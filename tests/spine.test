package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches spine.tcl]
set cases [file join $root tests cases spine]
set vdd 0.7
set spine::vdd $vdd
set period [expr {1.0 / 3.75e9}]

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

# Toggle times of count whole pulses from a first rise.
proc clock {first count period {high {}}} {
    if {$high eq ""} {
        set high [expr {$period / 2}]
    }
    set toggles {}
    for {set n 0} {$n < $count} {incr n} {
        set rise [expr {$first + $n * $period}]
        lappend toggles $rise [expr {$rise + $high}]
    }
    return $toggles
}

# A table on a 5 ps grid from zero to end. Each column is given by the times
# at which it toggles, low first, with 20 ps linear edges, so that it crosses
# half the supply 10 ps after each listed time.
proc table {end args} {
    set count [expr {int(round($end / 5e-12))}]
    set times {}
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$n * 5e-12}]
    }
    set table [dict create time $times]
    foreach {name toggles} $args {
        dict set table $name [wave $times [lsort -real $toggles]]
    }
    return $table
}

proc wave {times toggles} {
    set values {}
    set index 0
    set level 0.0
    set count [llength $toggles]
    foreach time $times {
        while {$index < $count && $time >= [lindex $toggles $index] + 20e-12} {
            set level [expr {1.0 - $level}]
            incr index
        }
        set value $level
        if {$index < $count && $time > [lindex $toggles $index]} {
            set fraction [expr {($time - [lindex $toggles $index]) / 20e-12}]
            set value [expr {$level + (1.0 - 2.0 * $level) * $fraction}]
        }
        lappend values [expr {$value * $::vdd}]
    }
    return $values
}

# A table of the tile column alone from {time share-of-supply} corners.
proc corners {points} {
    set times {}
    set values {}
    foreach {time share} $points {
        lappend times $time
        lappend values [expr {$share * $::vdd}]
    }
    dict create time $times v(tile) $values
}

# A clean clock of three 200 ps pulses with a shape in the middle.
proc shaped {middle} {
    corners [concat {0 0 100e-12 0 120e-12 1 300e-12 1 320e-12 0 500e-12 0} $middle \
        {900e-12 0 920e-12 1 1100e-12 1 1120e-12 0 1300e-12 0}]
}

proc case {name} {
    file join $::cases $name
}

# steps
test steps-rise-fall {a select that rises and falls, from low} -body {
    spine::steps 0 {1e-9 1 2.5e-9 0}
} -result {pwl(0 0.0 1e-09 0.0 1.02e-09 0.7 2.5e-09 0.7 2.52e-09 0.0)}

test steps-from-high {a reset that starts high and falls} -body {
    spine::steps 1 {0.3e-9 0}
} -result {pwl(0 0.7 3e-10 0.7 3.2e-10 0.0)}

# window
test window-inside {a window keeps the sample at or before its start} -body {
    spine::window {0 1 2 3 4 5} {10 11 12 13 14 15} 1.5 3.5
} -result {{1 2 3} {11 12 13}}

test window-before {a window that starts before the table starts at its first sample} -body {
    spine::window {0 1 2 3 4 5} {10 11 12 13 14 15} -1 2
} -result {{0 1 2} {10 11 12}}

# pulses
test pulses-widths {widths between crossings of half the supply, highs and lows in turn} -body {
    spine::pulses [table 2e-9 v(tile) {1e-9 1.2e-9 1.5e-9 1.6e-9}]
} -match within -result {1e-16 2e-10 3e-10 1e-10}

test pulses-full {a pulse that reaches 82% of the swing counts with its width} -body {
    spine::pulses [shaped {520e-12 0.82 540e-12 0.82 560e-12 0 700e-12 0}]
} -match within -result {1e-16 200e-12 202.19512e-12 35.60976e-12 362.19512e-12 200e-12}

test pulses-runt-high {a high pulse that reaches 78% of the swing is a runt of no width} -body {
    spine::pulses [shaped {520e-12 0.78 540e-12 0.78 560e-12 0 700e-12 0}]
} -result 0.0 -errorOutput "runt at the spine end at 0.513 ns\n"

test pulses-runt-low {a low pulse that stays above 22% of the swing is a runt} -body {
    spine::pulses [shaped {520e-12 1 700e-12 1 720e-12 0.22 740e-12 0.22 760e-12 1 880e-12 1 890e-12 0}]
} -result 0.0 -errorOutput "runt at the spine end at 0.713 ns\n"

test pulses-low-full {a low pulse that reaches 18% of the swing counts} -body {
    llength [spine::pulses [shaped {520e-12 1 700e-12 1 720e-12 0.18 740e-12 0.18 760e-12 1 880e-12 1 890e-12 0}]]
} -result 7

test pulses-glitch {a glitch that does not reach half the supply is no pulse} -body {
    spine::pulses [shaped {520e-12 0.45 540e-12 0.45 560e-12 0 700e-12 0}]
} -match within -result {1e-16 200e-12 600e-12 200e-12}

test pulses-one-edge {a single edge is an error} -body {
    spine::pulses [table 2e-9 v(tile) {1e-9}]
} -returnCodes error -match glob -result {*a whole pulse needs two*}

test pulses-no-column {a table without the spine end is an error} -body {
    spine::pulses [table 2e-9 v(out) {1e-9 1.2e-9}]
} -returnCodes error -match glob -result {*v(tile)*}

# level_at
test level-at {ack read at either side of its rise} -body {
    set ack [table 2e-9 v(ack) {1e-9}]
    list [spine::level_at $ack v(ack) 0.9e-9] [spine::level_at $ack v(ack) 1.1e-9] [spine::level_at $ack v(ack) 1.95e-9]
} -result {0 1 1}

test level-at-supply {a level is read against half the supply of the corner} -body {
    set table [dict create time {0 1e-9} v(ack) {0.38 0.38}]
    set high [spine::level_at $table v(ack) 0.5e-9]
    set spine::vdd 0.8
    set low [spine::level_at $table v(ack) 0.5e-9]
    list $high $low
} -cleanup {
    set spine::vdd $vdd
} -result {1 0}

test level-at-outside {a time before or after the table is an error} -body {
    set ack [table 2e-9 v(ack) {1e-9}]
    list [catch {spine::level_at $ack v(ack) -1e-12}] [catch {spine::level_at $ack v(ack) 2.001e-9}]
} -result {1 1}

test level-at-no-column {a missing column is an error} -body {
    spine::level_at [table 2e-9 v(tile) {1e-9}] v(ack) 1e-9
} -returnCodes error -match glob -result {*v(ack)*}

# check_rate
test rate-pll {a 3.75 GHz clock passes} -body {
    spine::check_rate [table 4e-9 v(tile) [clock 0.1e-9 14 $period]] 0.5e-9 3e-9 here
} -result {}

test rate-double {a clock at twice the rate fails and names its frequency} -body {
    catch {spine::check_rate [table 4e-9 v(tile) [clock 0.1e-9 28 [expr {$period / 2}]]] 0.5e-9 3e-9 here} message
    list [regexp {^spine end runs at (\S+) Hz here$} $message -> frequency] [expr {abs($frequency - 7.5e9) < 1e3}]
} -result {1 1}

test rate-tolerance {a clock 0.5% slow passes and one 1.5% slow fails} -body {
    list [catch {spine::check_rate [table 4e-9 v(tile) [clock 0.1e-9 14 [expr {$period * 1.005}]]] 0.5e-9 3.5e-9 here}] \
        [catch {spine::check_rate [table 4e-9 v(tile) [clock 0.1e-9 14 [expr {$period * 1.015}]]] 0.5e-9 3.5e-9 here}]
} -result {0 1}

test rate-no-clock {a window without two rises fails} -body {
    spine::check_rate [table 4e-9 v(tile) {1e-9}] 0.5e-9 3e-9 here
} -returnCodes error -match glob -result {*rising crossings*}

# check_reference
test reference-pass {a 2 ns pulse after pll pulses passes} -body {
    spine::check_reference [table 9e-9 v(tile) [concat [clock 1e-9 4 $period] {4e-9 6e-9}]] {1e-9} {8e-9}
} -result {}

test reference-first {a 2 ns pulse before pll pulses passes} -body {
    spine::check_reference [table 9e-9 v(tile) [concat {1.5e-9 3.5e-9} [clock 5e-9 4 $period]]] {1e-9} {8e-9}
} -result {}

test reference-short {a 1.5 ns pulse fails} -body {
    spine::check_reference [table 9e-9 v(tile) [concat [clock 1e-9 4 $period] {4e-9 5.5e-9}]] {1e-9} {8e-9}
} -returnCodes error -match glob -result {no reference pulse at the spine end after the select fell at 1e-9}

test reference-window {a reference pulse outside the window does not count} -body {
    spine::check_reference [table 9e-9 v(tile) [concat [clock 1e-9 4 $period] {4e-9 6e-9}]] {1e-9} {3e-9}
} -returnCodes error -match glob -result {no reference pulse*}

test reference-none {a window without a whole pulse is an error} -body {
    spine::check_reference [table 9e-9 v(tile) {}] {1e-9} {8e-9}
} -returnCodes error -match glob -result {*values is empty*}

# delays
# Out carries two reference pulses, then from 10 ns a run of pll pulses; the
# spine end follows out by a known delay. The select rises at 4 ns.
proc switched {start delay} {
    set out [concat [list [expr {$start + 1e-9}] [expr {$start + 3e-9}] [expr {$start + 5e-9}] [expr {$start + 7e-9}]] \
        [clock [expr {$start + 10e-9}] 6 $::period]]
    set tile [lmap toggle $out {expr {$toggle + $delay}}]
    list $out $tile
}

test delays-first-pll-edge {the delay of the first pll edge after a quiet spine} -body {
    lassign [switched 0 135e-12] out tile
    spine::delays [table 14e-9 v(out) $out v(tile) $tile] {4e-9}
} -match within -result {1e-16 135e-12}

test delays-order {each switch gives its own delay, in order} -body {
    lassign [switched 0 100e-12] out tile
    lassign [switched 20e-9 150e-12] second_out second_tile
    spine::delays [table 34e-9 v(out) [concat $out $second_out] v(tile) [concat $tile $second_tile]] {4e-9 24e-9}
} -match within -result {1e-16 100e-12 150e-12}

test delays-no-pll {a switch output without a run of pll edges is an error} -body {
    lassign [switched 0 135e-12] out tile
    spine::delays [table 14e-9 v(out) [lrange $out 0 3] v(tile) [lrange $tile 0 3]] {4e-9}
} -returnCodes error -match glob -result {no run of pll edges*}

test delays-no-tile {a spine end that does not follow is an error} -body {
    lassign [switched 0 135e-12] out tile
    spine::delays [table 14e-9 v(out) $out v(tile) [lrange $tile 0 3]] {4e-9}
} -returnCodes error -match glob -result {the spine end did not rise*}

# mean
test mean-values {the mean of unequal values} -body {
    spine::mean {1 2 4.5}
} -match within -result {1e-12 2.5}

test mean-empty {the mean of nothing is an error} -body {
    spine::mean {}
} -returnCodes error -match glob -result {*empty*}

# a table written by ngspice through the bench's own control lines
test control-columns {the control lines write the columns the measures read} -body {
    set text [spine::control clock.txt 1.2e-9]
    list [regexp {\nwrdata clock.txt v\(tile\) v\(out\) v\(ack_pll\) v\(ack_ref\) v\(pll\)\n} $text] \
        [regexp {\n\.tran 1p 1.2e-09 0 3p uic\n} $text] [regexp {\nrusage everything\n} $text]
} -result {1 1 1}

test control-table {the measures on a table written by ngspice} -body {
    set table [measure::read_table [case clock.txt]]
    set widths [spine::pulses $table]
    lassign [spine::window [dict get $table time] [dict get $table v(tile)] 0.1e-9 1.2e-9] times tile
    list [expr {[dict keys $table] eq {time v(tile) v(out) v(ack_pll) v(ack_ref) v(pll)}}] \
        [expr {1e12 * [measure::worst $widths min]}] [expr {1e12 * [measure::worst $widths max]}] \
        [measure::duty $times $tile 0.35] [expr {1e12 * [lindex [spine::delays $table {0.2e-9}] 0]}] \
        [spine::level_at $table v(ack_pll) 0.4e-9] [spine::level_at $table v(ack_pll) 1e-9]
} -match within -result {1e-3 1 106.6667 160 60 100 0 1}

# check_states
test states-pass {every listed level holds} -body {
    spine::check_states [table 4e-9 v(ack_pll) {1e-9} v(ack_ref) {2e-9 3e-9}] \
        {0.5e-9 v(ack_pll) 0 start 1.5e-9 v(ack_pll) 1 "pll on" 2.5e-9 v(ack_ref) 1 "reference on" 3.5e-9 v(ack_ref) 0 "reference off"}
} -result {}

test states-wrong-level {a level that does not hold names its case, column and time} -body {
    spine::check_states [table 4e-9 v(ack_pll) {1e-9} v(ack_ref) {2e-9 3e-9}] \
        {1.5e-9 v(ack_pll) 1 "pll on" 3.5e-9 v(ack_ref) 1 "reference lost"}
} -returnCodes error -result {reference lost: v(ack_ref) is low at 3.500 ns}

test states-high-when-low {a high level where low is wanted fails} -body {
    spine::check_states [table 4e-9 v(ack_pll) {1e-9}] {2e-9 v(ack_pll) 0 "reset with the pll selected"}
} -returnCodes error -result {reset with the pll selected: v(ack_pll) is high at 2.000 ns}

test states-no-column {a missing column is an error} -body {
    spine::check_states [table 4e-9 v(ack_pll) {1e-9}] {2e-9 v(ack_ref) 0 "reference"}
} -returnCodes error -match glob -result {*}

# check_rate with a period and tolerance of its own
test rate-own-period {a 2 GHz clock passes against its own period and fails against 3.75 GHz} -body {
    set table [table 6e-9 v(tile) [clock 0.1e-9 10 0.5e-9]]
    list [catch {spine::check_rate $table 0.5e-9 5e-9 here 0.5e-9 0.03}] [catch {spine::check_rate $table 0.5e-9 5e-9 here}]
} -result {0 1}

test rate-own-tolerance {a clock 2% slow passes at 3% and fails at 1%} -body {
    set table [table 6e-9 v(tile) [clock 0.1e-9 20 [expr {$period * 1.02}]]]
    list [catch {spine::check_rate $table 0.5e-9 5e-9 here $period 0.03}] [catch {spine::check_rate $table 0.5e-9 5e-9 here $period 0.01}]
} -result {0 1}

# duty_over
test duty-over-share {the high share of a 2 GHz clock of 60% duty} -body {
    spine::duty_over [table 6e-9 v(tile) [clock 0.1e-9 10 0.5e-9 0.3e-9]] 0.5e-9 5e-9 0.5e-9
} -match within -result {1e-6 60}

test duty-over-inverted {an inverted clock reads the low share} -body {
    spine::duty_over [table 6e-9 v(tile) [concat 0.05e-9 [clock 0.1e-9 10 0.5e-9 0.3e-9]]] 0.5e-9 5e-9 0.5e-9
} -match within -result {1e-6 40}

test duty-over-rate {a window at a rate 10% off fails} -body {
    spine::duty_over [table 6e-9 v(tile) [clock 0.1e-9 10 0.55e-9]] 0.5e-9 5e-9 0.5e-9
} -returnCodes error -match glob -result {spine end runs at * Hz from 0.500 ns}

# held_clear
test held-clear-time {the time from a reset to the fall of ack_pll after it} -body {
    spine::held_clear [table 30e-9 v(ack_pll) {1e-9 5e-9 6e-9 20e-9}] 6.5e-9
} -match within -result {1e-15 13.51e-9}

test held-clear-none {ack_pll that never falls after the reset is an error} -body {
    spine::held_clear [table 30e-9 v(ack_pll) {1e-9 5e-9}] 6.5e-9
} -returnCodes error -result {ack_pll did not fall after the reset at 6.500 ns}

# phases and edge_after
test phases-known {times at a tenth and at 0.6 of a 400 ps period} -body {
    spine::phases {1e-9 1.4e-9 1.8e-9 2.2e-9} {1.04e-9 2.04e-9}
} -match within -result {1e-9 0.1 0.6}

test phases-outside {a time after the last whole period is an error} -body {
    spine::phases {1e-9 1.4e-9 1.8e-9} {1.9e-9}
} -returnCodes error -match glob -result {no whole period of the clock around 1.900 ns}

test edge-after-extended {the first edge at or after a time, from the measured period} -body {
    list [spine::edge_after {1e-9 1.4e-9 1.8e-9} 3.1e-9] [spine::edge_after {1e-9 1.4e-9 1.8e-9} 3.0e-9]
} -match within -result {1e-15 3.4e-9 3.0e-9}

# candidate_bands and choose
test candidates-interpolated {the band that a line in log frequency puts at the target, and its neighbours} -body {
    list [spine::candidate_bands {0 4 8 12} {5.0e9 4.0e9 3.2e9 2.7e9} 3.75e9] \
        [spine::candidate_bands {0 4 8 12} {5.0e9 4.0e9 3.2e9 2.7e9} 3.3e9]
} -result {{4 5 6} {6 7 8}}

test candidates-too-slow {a window too slow to measure lies below the target} -body {
    spine::candidate_bands {20 24 28 31} {2.02e9 1.80e9 1.62e9 {}} 1.5e9
} -result {29 30 31}

test candidates-ends {the neighbours stop at bands 0 and 31} -body {
    spine::candidate_bands {0 4} {5.0e9 4.0e9} 4.98e9
} -result {0 1}

test candidates-none {a target above every band is an error} -body {
    spine::candidate_bands {0 4 8} {5.0e9 4.0e9 3.2e9} 5.5e9
} -returnCodes error -match glob -result {no two coarse bands bracket 5.5 GHz}

test candidates-garbled {a frequency that is not a number is an error} -body {
    spine::candidate_bands {0 4 8} {5.0e9 fast 3.2e9} 3.5e9
} -returnCodes error -match glob -result {frequency fast of band 4 is not a number}

test choose-nearest-mid {of two bands that reach the target, the code nearer mid, in either order} -body {
    list [spine::choose {4 5} {3.6e9 3.4e9} {3.9e9 3.8e9} 3.75e9] [spine::choose {5 4} {3.4e9 3.6e9} {3.8e9 3.9e9} 3.75e9]
} -result {{4 512} {4 512}}

test choose-line {the code on a straight line between the two ends of the dac} -body {
    spine::choose {7} {2.0e9} {3.0e9} 2.25e9
} -result {7 256}

test choose-none {no band that reaches the target is an error} -body {
    spine::choose {4 5} {3.8e9 3.76e9} {4.0e9 3.9e9} 3.75e9
} -returnCodes error -match glob -result {no band of 4, 5 reaches 3.75 GHz*}

# ring_sources and reference
test ring-sources-change {band, dac and modulus step together, steady pins are levels} -body {
    set text [spine::ring_sources {{0 5 526 15} {33e-9 20 439 8}}]
    list [regexp {\nvband2 band2 0 0.7\n} "\n$text"] [regexp {\nvband0 band0 0 pwl\(0 0.7 3.3e-08 0.7 3.302e-08 0.0\)\n} "\n$text"] \
        [regexp {\nvp0 p0 0 pwl\(0 0.7 3.3e-08 0.7 3.302e-08 0.0\)\n} "\n$text"] [regexp {\nvunary_n16 unary_n16 0 0.7\n} "\n$text"] \
        [regexp {\nvunary_n15 unary_n15 0 pwl\(0 0.0 3.3e-08 0.0 3.302e-08 0.7\)\n} "\n$text"] \
        [regexp {\nvband1 band1 0 0.0\n} "\n$text"] [regexp {\nvunary_n12 unary_n12 0 0.0\n} "\n$text"]
} -result {1 1 1 1 1 1 1}

test ring-sources-modulus {a modulus outside 8 to 15 is an error} -body {
    spine::ring_sources {{0 5 526 16}}
} -returnCodes error -result {divide by 16 is outside 8 to 15}

test reference-stops {the reference toggles every 2 ns from 1 ns and holds its last level} -body {
    spine::reference 5.5e-9
} -result {pwl(0 0.0 1e-09 0.0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0.0 5e-09 0.0 5.02e-09 0.7)}

# initial_lines, from an operating point written by ngspice's wrnodev
test initial-lines {node voltages as .ic lines, with the ring's first stage pulled low in place of its operating point} -body {
    set text [spine::initial_lines [case operating.ic]]
    list [regexp {\n\.ic v\(xring\.stage1\)=0\n$} $text] [regexp {\n\.ic v\(xring\.stage1\)=0\.} $text] \
        [regexp {\.ic v\(vtail\)=0\.268412\n} $text] [llength [split [string trim $text] \n]]
} -result {1 0 1 140}

test initial-lines-missing {a missing operating point is an error} -body {
    spine::initial_lines [case no_such.ic]
} -returnCodes error -match glob -result {no operating point*}

test initial-lines-short {an operating point with too few nodes is an error} -body {
    spine::initial_lines [case short.ic]
} -returnCodes error -match glob -result {*too few for the ring}

cleanupTests
