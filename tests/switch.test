package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches switch.tcl]
set scratch [makeDirectory switch_runs]
set spice::cores 1000
set spice::progress 0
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

proc deck_text {name} {
    set handle [open [file join $::root benches switch $name]]
    set text [read $handle]
    close $handle
    return $text
}

# parameters
test parameters-lines {one .param line a value, in the order given} -body {
    switch::parameters {reset1 3.1234567891e-9 stop 87.5e-9}
} -result ".param reset1=3.12345679e-09\n.param stop=8.75e-08\n"

test parameters-garbled {a value that is not a number is an error} -body {
    switch::parameters {reset1 3.1n stop 87.5e-9}
} -returnCodes error -result {reset1 is "3.1n", not a finite number}

test parameters-name {a name ngspice would not take as it stands is an error} -body {
    switch::parameters {Reset-1 3e-9}
} -returnCodes error -match glob -result {parameter name "Reset-1"*}

test parameters-empty {no values, or an odd list, is an error} -body {
    list [catch {switch::parameters {}}] [catch {switch::parameters {stop}}]
} -result {1 1}

# reset_times
test reset-times-known {the first edge after 3 ns from a measured edge, then 13 periods apart at each phase} -body {
    switch::reset_times 2.5e-9 $period 3e-9 {0.06 0.3 0.55 0.8} 13
} -match within -result [list 1e-18 \
    [expr {2.5e-9 + 2 * $period + 0.06 * $period}] [expr {2.5e-9 + 15 * $period + 0.3 * $period}] \
    [expr {2.5e-9 + 28 * $period + 0.55 * $period}] [expr {2.5e-9 + 41 * $period + 0.8 * $period}]]

test reset-times-on-edge {an edge at the start time is the first edge} -body {
    switch::reset_times 1e-9 0.5e-9 3e-9 {0.5} 13
} -match within -result {1e-18 3.25e-9}

test reset-times-garbled {a rising edge that is not a number is an error} -body {
    switch::reset_times failed $period 3e-9 {0.06} 13
} -returnCodes error -result {rising edge is "failed", not a finite number}

test reset-times-period {a period that is not positive is an error} -body {
    switch::reset_times 2.5e-9 0 3e-9 {0.06} 13
} -returnCodes error -match glob -result {the period is 0*}

test reset-values {resets numbered from 1, then the stop time} -body {
    switch::reset_values {3e-9 6e-9} 87.5e-9
} -result {reset1 3e-9 reset2 6e-9 stop 87.5e-9}

# shortest
test shortest-either-order {the shortest width over every case, in either order} -body {
    list [switch::shortest {sequence {130e-12 125e-12} start {121e-12 133e-12}}] \
        [switch::shortest {start {121e-12 133e-12} sequence {130e-12 125e-12}}]
} -match within -result {1e-18 121e-12 121e-12}

test shortest-runt {a case with a runt gives zero} -body {
    switch::shortest {sequence {130e-12 125e-12} start 0.0}
} -result 0.0

test shortest-garbled {a width that is not a number is an error} -body {
    switch::shortest {sequence {130e-12 wide}}
} -returnCodes error -match glob -result {widths of sequence holds "wide"*}

test shortest-empty {no case, or a case without widths, is an error} -body {
    list [catch {switch::shortest {}}] [catch {switch::shortest {sequence {}}}]
} -result {1 1}

# states
test sequence-states {two levels for each reset with the pll selected, then the fixed cases} -body {
    set states [switch::sequence_states {4e-9 8e-9} 3.4e-9]
    list [llength $states] [lrange $states 0 7]
} -match glob -result {72 {5.55e-9 v(ack_pll) 0 {reset with the pll selected} 7.25e-9* v(ack_pll) 1 {release with the pll selected}}}

test start-states {the start's levels at power-up, after the ring started and after the held clear} -body {
    lmap {time name level case} [switch::start_states] {format "%.3f %s %d" [expr {$time * 1e9}] $name $level}
} -result {{1.200 v(ack_pll) 0} {1.200 v(ack_ref) 0} {3.000 v(ack_pll) 0} {7.615 v(ack_pll) 1} {32.615 v(ack_pll) 0}}

# the decks as written
test decks-includes {each deck includes the corner's file beside it, and the sequence its parameters} -body {
    list [regexp {\n\.include corner\.sp\n} [deck_text start.sp]] [regexp {\n\.include params\.sp\n} [deck_text start.sp]] \
        [regexp {\n\.include corner\.sp\n\.include params\.sp\n} [deck_text sequence.sp]]
} -result {1 0 1}

test decks-step-limit {the runner's ladder can set the time step of each deck} -body {
    list [regexp {\n\.tran 1p \{stop\} 0 2p uic\n} [spice::step_limit [deck_text start.sp] 2p]] \
        [regexp {\n\.tran 1p \{stop\} 0 2p uic\n} [spice::step_limit [deck_text sequence.sp] 2p]]
} -result {1 1}

test decks-quit {each deck quits after its control section, so that ngspice -b does not run it again for its .meas} -body {
    list [regexp {\nrusage everything\n(\*[^\n]*\n)*quit\n\.endc\n} [deck_text start.sp]] \
        [regexp {\nrusage everything\n(\*[^\n]*\n)*quit\n\.endc\n} [deck_text sequence.sp]]
} -result {1 1}

test decks-start-times {the start deck's held and stop agree with the bench} -body {
    list [regexp {\n\.param held=7\.715n\n} [deck_text start.sp]] [regexp {\n\.param stop=\{held\+25n\}\n} [deck_text start.sp]] \
        [expr {abs($switch::held + 25e-9 - $switch::start_stop) < 1e-15}]
} -result {1 1 1}

# the start deck's own .meas on a known wave
proc held_deck {fall} {
    regexp {\n(\.meas tran held_clear [^\n]*)\n} [deck_text start.sp] -> line
    return "held clear measure\n.param vdd=0.7\n.param held=7.715n\nvack ack_pll 0 pwl(0 0.7 5n 0.7 5.02n 0 6n 0 6.02n 0.7 $fall 0.7 [expr {$fall + 20e-12}] 0)\nrack ack_pll 0 1k\n$line\n.tran 10p 20n\n.end\n"
}

test held-clear-measure {the time from held to the pll enable's fall, past an earlier fall} -body {
    set dir [spice::folder $scratch held]
    spice::write [file join $dir held.sp] [held_deck 18.7e-9]
    spice::measure [spice::run $dir held.sp 60] held_clear
} -match within -result {1e-13 10.995e-9}

test held-clear-none {no fall after held fails the run} -body {
    set dir [spice::folder $scratch none]
    spice::write [file join $dir none.sp] [held_deck 30e-9]
    spice::run $dir none.sp 60
} -returnCodes error -match glob -result {*held_clear*}

cleanupTests
