package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches drift.tcl]
set cases [file join $root tests cases drift]
set scratch [makeDirectory drift]
set pi [expr {acos(-1)}]

foreach {key value} [list CORNER tt_0p70v_25c HEADER [file join $cases header.spice] NETLIST cells.spice DIR $scratch VDD 0.7 TEMP 25] {
    set ::env(SIGNOFF_$key) $value
}

# The expected result is a relative tolerance followed by the expected numbers.
proc near {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc case {name} {
    file join $::cases $name
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A table as the deck writes it, one frequency a window from the repeated
# first one on, a sine about half the supply whose phase runs on across
# windows. A frequency of 0 holds the clock still.
proc table {path frequencies window {vdd 0.7} {step 4e-12}} {
    set count [expr {int(round([llength $frequencies] * $window / $step))}]
    set phase 0.1
    set text " time v(clock)\n"
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set index [expr {min(int($time / $window), [llength $frequencies] - 1)}]
        append text [format "%.12e %.12e\n" $time [expr {$vdd / 2 * (1 + sin(2 * $::pi * $phase))}]]
        set phase [expr {$phase + [lindex $frequencies $index] * $step}]
    }
    spice::write $path $text
    return $path
}

# header
test drift-header {only the temperature changes} -body {
    set path [drift::header $scratch -40]
    set text [read_text $path]
    list [file tail $path] [regexp -all -line {^\.temp} $text] [regexp -line {^\.temp -40$} $text] \
        [string equal [string map {{.temp -40} {.temp 25}} $text] [read_text [case header.spice]]]
} -result {header_-40.spice 1 1 1}

test drift-header-none {a header without .temp is an error} -body {
    set path [file join $scratch no_temp.spice]
    spice::write $path "* corner\n.param vdd=0.7\n"
    set ::env(SIGNOFF_HEADER) $path
    drift::header $scratch 125
} -cleanup {
    set ::env(SIGNOFF_HEADER) [case header.spice]
} -returnCodes error -result {the corner header has 0 .temp lines, not one}

test drift-header-two {a header with two .temp lines is an error} -body {
    set path [file join $scratch two_temps.spice]
    spice::write $path "* corner\n.temp 25\n.param vdd=0.7\n.temp 27\n"
    set ::env(SIGNOFF_HEADER) $path
    drift::header $scratch 125
} -cleanup {
    set ::env(SIGNOFF_HEADER) [case header.spice]
} -returnCodes error -result {the corner header has 2 .temp lines, not one}

# stimulus
test drift-steps {one level a window with 20 ps edges} -body {
    stimulus::steps {0 0.7 0.7 0} 4e-9 $drift::edge
} -result {pwl(0 0 4e-09 0 4.02e-09 0.7 1.2e-08 0.7 1.202e-08 0)}

test drift-sources {band bits and dac controls for each window} -body {
    set text [drift::sources {{6 512} {6 0} {6 1023}} 0.7 4e-9]
    list [regexp {\nvband1 band1 0 0.7\n} $text] [regexp {\nvband2 band2 0 0.7\n} $text] [regexp -line {^vband0 band0 0 0.0$} $text] \
        [regexp {\nvunary_n15 unary_n15 0 pwl\(0 0 4e-09 0 4.02e-09 0.7 8e-09 0.7 8.02e-09 0\)\n} $text] \
        [regexp {\nvunary_n16 unary_n16 0 pwl\(0 0.7 8e-09 0.7 8.02e-09 0\)\n} $text] \
        [regexp {\nvbinary_n4 binary_n4 0 pwl\(0 0.7 8e-09 0.7 8.02e-09 0\)\n} $text]
} -result {1 1 1 1 1 1}

test drift-sources-code {unary units in order of k and binary bits, both active low} -body {
    set text [drift::sources {{0 69}} 0.7 4e-9]
    lmap name {unary_n0 unary_n1 unary_n2 unary_n30 binary_n0 binary_n1 binary_n2 binary_n3 binary_n4} {
        regexp -line "^v$name $name 0 (\\S+)\$" $text -> level
        set level
    }
} -result {0 0 0.7 0.7 0 0.7 0 0.7 0.7}

test drift-deck {the first window runs twice at a 3 ps limit, with the given header} -body {
    set deck [drift::deck hot.spice 67 {{6 512} {6 0}} 4e-9 t.txt]
    list [regexp {^\* ring held at a trim\n\.include hot.spice\n} $deck] \
        [regexp {\nvunary_n15 unary_n15 0 pwl\(0 0 8e-09 0 8.02e-09 0.7\)\n} $deck] \
        [regexp {\n\.options method=trap rshunt=1e9 abstol=1e-10\n} $deck] \
        [regexp {\n\.tran 1p 1.2e-08 0 3p\n} $deck] [regexp {\nwrdata t.txt v\(clock\)\n} $deck] \
        [regexp {\nvtrim6 trim6 0 \{vdd\}\nvtrim5 trim5 0 0\n} $deck]
} -result {1 1 1 1 1 1}

# frequencies
test drift-frequencies {each window gives its own frequency, the repeated first one is skipped} -body {
    set path [table [file join $scratch windows.txt] {3.7e9 3.7e9 3.4e9 4.1e9} 4e-9]
    drift::frequencies $path 3 0.7 4e-9
} -match near -result {1e-5 3.7e9 3.4e9 4.1e9}

test drift-frequencies-real {a band search table of the tt run, checked by hand} -body {
    drift::frequencies [case band5.txt] 1 0.7 3e-9
} -match near -result {1e-6 3.8215187e9}

test drift-frequencies-stopped {a window without a clock gives an empty entry} -body {
    set path [table [file join $scratch stopped.txt] {3.7e9 3.7e9 0 4.1e9} 4e-9]
    set result [drift::frequencies $path 3 0.7 4e-9]
    list [llength $result] [lindex $result 1] [expr {abs([lindex $result 2] / 4.1e9 - 1) < 1e-5}]
} -result {3 {} 1}

test drift-frequencies-level {edges are taken at half the supply} -body {
    set path [table [file join $scratch level.txt] {2e9 2e9} 4e-9 0.665]
    drift::frequencies $path 1 0.665 4e-9
} -match near -result {1e-5 2e9}

test drift-frequencies-short {a table that ends before the last window gives an empty entry} -body {
    set path [table [file join $scratch short.txt] {3.7e9 3.7e9} 4e-9]
    set result [drift::frequencies $path 2 0.7 4e-9]
    list [llength $result] [expr {abs([lindex $result 0] / 3.7e9 - 1) < 1e-5}] [lindex $result 1]
} -result {2 1 {}}

test drift-frequencies-missing {a missing table is an error} -body {
    drift::frequencies [file join $scratch no_such_table.txt] 1 0.7 4e-9
} -returnCodes error -match glob -result {*does not exist}

test drift-frequencies-garbled {a garbled table is an error} -body {
    drift::frequencies [case garbled.txt] 1 0.7 4e-9
} -returnCodes error -match glob -result {*not a number*}

test drift-frequencies-no-clock {a table without the clock is an error} -body {
    set path [file join $scratch no_clock.txt]
    spice::write $path " time v(out)\n0 0\n1e-9 0.7\n"
    drift::frequencies $path 1 0.7 4e-9
} -returnCodes error -match glob -result {*v(clock)*}

test drift-require {a missing frequency is an error} -body {
    list [drift::require 3.7e9 "band 5"] [catch {drift::require {} "band 5"} message] $message
} -result {3.7e9 1 {too few clock edges for a frequency at band 5}}

# code for a frequency
test drift-code-for {linear between codes 0, mid and top} -body {
    list [drift::code_for 3.55e9 3.4e9 3.7e9 4.1e9] [drift::code_for 3.9e9 3.4e9 3.7e9 4.1e9] \
        [drift::code_for 3.4e9 3.4e9 3.7e9 4.1e9] [drift::code_for 3.7e9 3.4e9 3.7e9 4.1e9] \
        [drift::code_for 4.1e9 3.4e9 3.7e9 4.1e9]
} -match near -result {1e-9 256 767.5 0 512 1023}

test drift-code-for-extended {past either end along the end segment} -body {
    list [drift::code_for 3.25e9 3.4e9 3.7e9 4.1e9] [drift::code_for 4.3e9 3.4e9 3.7e9 4.1e9]
} -match near -result {1e-9 -256 1278.5}

test drift-code-for-falling {a frequency that does not rise with code is an error} -body {
    list [catch {drift::code_for 3.7e9 4.1e9 3.7e9 3.4e9}] [catch {drift::code_for 3.7e9 3.4e9 3.4e9 4.1e9}]
} -result {1 1}

test drift-code-for-garbled {a garbled frequency is an error} -body {
    drift::code_for 3.75e9 3.4e9 {} 4.1e9
} -returnCodes error -match glob -result {*not a finite number}

# half range and drift
test drift-half-range {the smaller change from mid code to either end} -body {
    list [drift::half_range 3.4e9 3.7e9 4.1e9] [drift::half_range 3.5e9 3.7e9 4.4e9] [drift::half_range 3.0e9 4.0e9 4.2e9]
} -match near -result {1e-6 8.108108 5.405405 5.0}

test drift-half-range-falling {a frequency that does not rise with code is an error} -body {
    drift::half_range 4.1e9 3.7e9 3.4e9
} -returnCodes error -match glob -result {frequency does not rise with code*}

test drift-half-range-garbled {a garbled frequency is an error} -body {
    drift::half_range 3.4e9 3.7e9 x
} -returnCodes error -match glob -result {*not a finite number}

test drift-drift {change at mid code from the calibration, with its sign} -body {
    list [drift::drift 4.94e9 3.75e9] [drift::drift 3.0e9 3.75e9] [drift::drift 3.75e9 3.75e9]
} -match near -result {1e-6 31.733333 -20.0 0.0}

test drift-drift-bad {a garbled held frequency or a calibration that is not positive is an error} -body {
    list [catch {drift::drift {} 3.75e9}] [catch {drift::drift 3.7e9 0}] [catch {drift::drift 3.7e9 -3.75e9}]
} -result {1 1 1}

# retry at 2 ps, with spice::run stood in for as the runner fails
rename spice::run spice::real_run
proc spice::run {dir deck {timeout 1800}} {
    lappend ::runs $deck
    if {$deck in $::passes} {
        table [file join $dir ring.txt] {3.7e9 3.7e9 3.4e9} 4e-9
        return "log of $deck"
    }
    set cause [expr {[string match *Timestep* $::failure] ? "step" : "failed"}]
    return -code error -errorcode [list SPICE [list $cause] [list [dict create dir $dir deck $deck line $::failure cpu 0]]] $::failure
}

test drift-run-deck-retry {a deck that stops on a small time step runs again at 2 ps} -body {
    set ::runs {}
    set ::passes 2p_ring.cir
    set ::failure "ngspice reported a failure: doAnalyses: TRAN:  Timestep too small"
    set folder [file join $scratch retry]
    file mkdir $folder
    set result [drift::run_deck $folder hot.spice 67 {{6 512} {6 0}} 4e-9]
    list $::runs [regexp {\n\.tran 1p 1.2e-08 0 2p\n} [read_text [file join $folder 2p_ring.cir]]] \
        [expr {abs([lindex $result 0] / 3.7e9 - 1) < 1e-5}] [expr {abs([lindex $result 1] / 3.4e9 - 1) < 1e-5}]
} -result {{ring.cir 2p_ring.cir} 1 1 1}

test drift-run-deck-first {a deck that runs is not run again} -body {
    set ::runs {}
    set ::passes ring.cir
    set folder [file join $scratch first]
    file mkdir $folder
    drift::run_deck $folder hot.spice 67 {{6 512} {6 0}} 4e-9
    set ::runs
} -result {ring.cir}

test drift-run-deck-other {any other failure is not run again} -body {
    set ::runs {}
    set ::passes 2p_ring.cir
    set ::failure "ngspice reported a failure: Error: unknown subckt"
    set folder [file join $scratch other]
    file mkdir $folder
    list [catch {drift::run_deck $folder hot.spice 67 {{6 512}} 4e-9} message] $message $::runs
} -result {1 {ngspice reported a failure: Error: unknown subckt} ring.cir}

test drift-measure-pair {the hot and cold decks each give their own frequencies} -body {
    set ::runs {}
    set ::passes {ring.cir}
    set result [drift::measure_pair [file join $scratch pair] {hot cold} {hot.spice cold.spice} 67 {{6 512} {6 0}}]
    list [llength $result] [lsort $::runs] [expr {abs([lindex $result 1 1] / 3.4e9 - 1) < 1e-5}]
} -result {2 {ring.cir ring.cir} 1}

rename spice::run {}
rename spice::real_run spice::run

cleanupTests
