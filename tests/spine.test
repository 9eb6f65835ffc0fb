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

# check_switching
test switching-pass {ack high 10 ns after the select rose and low 1.8 ns after it fell} -body {
    spine::check_switching [table 20e-9 v(ack) {5e-9 16e-9}] {2e-9} {15e-9}
} -result {}

test switching-late-rise {ack still low 10 ns after the select rose fails} -body {
    spine::check_switching [table 20e-9 v(ack) {13e-9 16e-9}] {2e-9} {15e-9}
} -returnCodes error -match glob -result {ack is low 10 ns after the select rose at 2e-9}

test switching-late-fall {ack still high 1.8 ns after the select fell fails} -body {
    spine::check_switching [table 20e-9 v(ack) {5e-9 17e-9}] {2e-9} {15e-9}
} -returnCodes error -match glob -result {ack is high 1.8 ns after the select fell at 15e-9}

# check_start
test start-pass {ack low until the ring starts and the spine end quiet until then} -body {
    spine::check_start [table 6.1e-9 v(ack) {4e-9} v(tile) [clock 3.3e-9 8 $period]] 3e-9 6e-9
} -result {}

test start-early-toggle {the spine end toggling before the ring started fails} -body {
    spine::check_start [table 6.1e-9 v(ack) {4e-9} v(tile) [concat {2e-9 2.2e-9} [clock 3.3e-9 8 $period]]] 3e-9 6e-9
} -returnCodes error -match glob -result {*toggled before the ring started}

test start-quiet {a spine end that never toggles fails} -body {
    spine::check_start [table 6.1e-9 v(ack) {4e-9} v(tile) {}] 3e-9 6e-9
} -returnCodes error -match glob -result {*toggled before the ring started}

test start-early-ack {ack high before the ring started fails} -body {
    spine::check_start [table 6.1e-9 v(ack) {1e-9} v(tile) [clock 3.3e-9 8 $period]] 3e-9 6e-9
} -returnCodes error -match glob -result {ack is high at 1.2e-9*}

test start-no-ack {ack that never rises fails} -body {
    spine::check_start [table 6.1e-9 v(ack) {} v(tile) [clock 3.3e-9 8 $period]] 3e-9 6e-9
} -returnCodes error -match glob -result {ack never rose*}

# check_loss
test loss-pass {ack follows the select and the spine end runs at the pll rate} -body {
    spine::check_loss [table 5.1e-9 v(ack) {3e-9} v(tile) [clock 0.1e-9 18 $period]] 2e-9 5e-9
} -result {}

test loss-ack {ack already high at the select fails} -body {
    spine::check_loss [table 5.1e-9 v(ack) {1e-9} v(tile) [clock 0.1e-9 18 $period]] 2e-9 5e-9
} -returnCodes error -match glob -result {ack did not follow*}

test loss-rate {a spine end at 2.5 GHz after the loss fails} -body {
    spine::check_loss [table 5.1e-9 v(ack) {3e-9} v(tile) [clock 0.1e-9 12 0.4e-9]] 2e-9 5e-9
} -returnCodes error -match glob -result {spine end runs at * Hz after the reference was lost}

# duties
test duties-high-share {the duty is the high share of the pll clock before each fall} -body {
    spine::duties [table 7e-9 v(tile) [clock 0.1e-9 25 $period [expr {0.6 * $period}]]] {3e-9 6e-9}
} -match within -result {1e-6 60 60}

test duties-inverted {an inverted clock reads the low share} -body {
    set toggles [concat 0.05e-9 [clock 0.1e-9 25 $period [expr {0.6 * $period}]]]
    spine::duties [table 7e-9 v(tile) $toggles] {3e-9}
} -match within -result {1e-6 40}

test duties-rate {a window at the wrong rate names its select fall} -body {
    set toggles [concat [clock 0.1e-9 12 $period] [clock 3.5e-9 7 0.5e-9]]
    spine::duties [table 7e-9 v(tile) $toggles] {3e-9 6e-9}
} -returnCodes error -match glob -result {spine end runs at * Hz before the select fell at 6e-9}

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

# worst_duty and mean
test worst-duty-order {the duty furthest from 50% is found in either order} -body {
    list [spine::worst_duty {49 52}] [spine::worst_duty {52 49}] [spine::worst_duty {48 51}] [spine::worst_duty {51 48}]
} -result {52 52 48 48}

test worst-duty-tie {of two duties equally far from 50%, the first is kept} -body {
    list [spine::worst_duty {47 53}] [spine::worst_duty {53 47}]
} -result {47 53}

test worst-duty-empty {no duty is an error} -body {
    spine::worst_duty {}
} -returnCodes error -match glob -result {*empty*}

test worst-duty-garbled {a duty that is not a number is an error} -body {
    spine::worst_duty {50.1 nan}
} -returnCodes error -match glob -result {*not a finite number*}

test mean-values {the mean of unequal values} -body {
    spine::mean {1 2 4.5}
} -match within -result {1e-12 2.5}

test mean-empty {the mean of nothing is an error} -body {
    spine::mean {}
} -returnCodes error -match glob -result {*empty*}

# a table written by ngspice through the bench's own control lines
test control-columns {the control lines write the columns the measures read} -body {
    set text [spine::control clock.txt 1.2e-9]
    list [regexp {\nwrdata clock.txt v\(tile\) v\(out\) v\(ack\) v\(pll\)\n} $text] \
        [regexp {\n\.tran 1p 1.2e-09 0 4p uic\n} $text]
} -result {1 1}

test control-table {the measures on a table written by ngspice} -body {
    set table [measure::read_table [case clock.txt]]
    set widths [spine::pulses $table]
    lassign [spine::window [dict get $table time] [dict get $table v(tile)] 0.1e-9 1.2e-9] times tile
    list [expr {[dict keys $table] eq {time v(tile) v(out) v(ack) v(pll)}}] \
        [expr {1e12 * [measure::worst $widths min]}] [expr {1e12 * [measure::worst $widths max]}] \
        [measure::duty $times $tile 0.35] [expr {1e12 * [lindex [spine::delays $table {0.2e-9}] 0]}] \
        [spine::level_at $table v(ack) 0.4e-9] [spine::level_at $table v(ack) 1e-9]
} -match within -result {1e-3 1 106.6667 160 60 100 0 1}

cleanupTests
