package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts stimulus.tcl]

proc on_units {levels} {
    set count 0
    for {set bit 0} {$bit < 31} {incr bit} {
        if {[dict get $levels unary_n$bit] == 0} {
            incr count
        }
    }
    return $count
}

proc binary_levels {levels} {
    lmap bit {4 3 2 1 0} {dict get $levels binary_n$bit}
}

# controls
test controls-zero {code 0 holds every control high} -body {
    set levels [stimulus::controls 0]
    list [dict size $levels] [on_units $levels] [binary_levels $levels]
} -result {36 0 {1 1 1 1 1}}

test controls-31 {code 31 turns on every binary unit and no unary unit} -body {
    set levels [stimulus::controls 31]
    list [on_units $levels] [binary_levels $levels]
} -result {0 {0 0 0 0 0}}

test controls-32 {code 32 turns on unary unit 0 alone} -body {
    set levels [stimulus::controls 32]
    list [on_units $levels] [dict get $levels unary_n0] [dict get $levels unary_n1] [binary_levels $levels]
} -result {1 0 1 {1 1 1 1 1}}

test controls-511 {code 511 turns on unary units 0 to 14 and every binary unit} -body {
    set levels [stimulus::controls 511]
    list [on_units $levels] [dict get $levels unary_n14] [dict get $levels unary_n15] [binary_levels $levels]
} -result {15 0 1 {0 0 0 0 0}}

test controls-512 {code 512 turns on unary units 0 to 15 and no binary unit} -body {
    set levels [stimulus::controls 512]
    list [on_units $levels] [dict get $levels unary_n15] [dict get $levels unary_n16] [binary_levels $levels]
} -result {16 0 1 {1 1 1 1 1}}

test controls-1023 {the top code turns on every unit} -body {
    set levels [stimulus::controls 1023]
    list [on_units $levels] [binary_levels $levels]
} -result {31 {0 0 0 0 0}}

test controls-order {unary units in order of k, then binary bits from the lowest} -body {
    lrange [dict keys [stimulus::controls 0]] 29 end
} -result {unary_n29 unary_n30 binary_n0 binary_n1 binary_n2 binary_n3 binary_n4}

test controls-garbled {a code that is not an integer is an error} -body {
    list [catch {stimulus::controls x}] [catch {stimulus::controls 3.5}] [catch {stimulus::controls {}}]
} -result {1 1 1}

test controls-range {a code outside the dac is an error} -body {
    stimulus::controls 1024
} -returnCodes error -result {dac code 1024 is not an integer from 0 to 1023}

# pins
test pins-order {the .subckt order, each bus most significant bit first} -body {
    set pins [stimulus::pins]
    list [llength $pins] [lrange $pins 0 1] [lrange $pins 29 32] [lindex $pins end]
} -result {36 {unary_n30 unary_n29} {unary_n1 unary_n0 binary_n4 binary_n3} binary_n0}

test pins-controls {the pins name every control once} -body {
    expr {[lsort [stimulus::pins]] eq [lsort [dict keys [stimulus::controls 0]]]}
} -result 1

# level
test level-digital {a bit as a deck value} -body {
    list [stimulus::level 0] [stimulus::level 1]
} -result {0 {{vdd}}}

test level-garbled {a level that is not a bit is an error} -body {
    stimulus::level high
} -returnCodes error -match glob -result {*boolean*}

# steps
test steps-held {one level over every window gives no edge} -body {
    stimulus::steps {0.7 0.7 0.7} 4e-9 20e-12
} -result {pwl(0 0.7)}

test steps-changing {an edge at the start of each window whose level changes} -body {
    stimulus::steps {0 0.7 0.7 0 0.7} 2.5e-9 20e-12
} -result {pwl(0 0 2.5e-09 0 2.52e-09 0.7 7.5e-09 0.7 7.52e-09 0 1e-08 0 1.002e-08 0.7)}

test steps-edge {the edge length is the one given} -body {
    stimulus::steps {0 1} 1e-9 50e-12
} -result {pwl(0 0 1e-09 0 1.05e-09 1)}

test steps-garbled {a window that is not a number is an error} -body {
    stimulus::steps {0 0.7} x 20e-12
} -returnCodes error -match glob -result {*}

test steps-empty {no levels is an error} -body {
    stimulus::steps {} 4e-9 20e-12
} -returnCodes error -result {no levels for a piecewise-linear source}

# numbers
test number-scales {every scale suffix, in either case} -body {
    lmap {text value} {1f 1e-15 1p 1e-12 1n 1e-9 1u 1e-6 1m 1e-3 1k 1e3 2meg 2e6 2MEG 2e6 1.5g 1.5e9 1.5G 1.5e9} {
        expr {[spice::number $text] == $value}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test number-plain {a number without a suffix comes back as written} -body {
    list [spice::number 4] [spice::number -2.5e-9] [spice::number .5]
} -result {4 -2.5e-9 .5}

test number-garbled {a unit, a word after a scale or an expression is an error} -body {
    list [catch {spice::number 40nm}] [catch {spice::number 2mega}] [catch {spice::number 1.2.3}] \
        [catch {spice::number 'w*2'}] [catch {spice::number {}}]
} -result {1 1 1 1 1}

test stimulus-bias-trim {trim bits on their sources, most significant first} -body {
    set text [stimulus::bias 67]
    list [regexp {\nxtdc_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias bias_tdc vtail fast vdd 0 tdc_dac\n} $text] \
        [regexp {\nvtrim6 trim6 0 \{vdd\}\n} $text] [regexp {\nvtrim0 trim0 0 \{vdd\}\n} $text] \
        [regexp {\nvtrim1 trim1 0 \{vdd\}\n} $text] [regexp {\nvtrim2 trim2 0 0\n} $text] \
        [regexp {^xbias ibias vdd 0 bias\n} $text]
} -result {1 1 1 1 1 1}

test stimulus-bias-range {a trim outside 0 to 127 is an error} -body {
    stimulus::bias 128
} -returnCodes error -match glob -result {*from 0 to 127*}

test stimulus-bias-garbled {a trim that is not an integer is an error} -body {
    stimulus::bias 6.5
} -returnCodes error -match glob -result {*not an integer*}

test stimulus-bias-fast {the filter bypass is held low unless a source is given} -body {
    list [regexp {\nvfast fast 0 0\n} [stimulus::bias 67]] \
        [regexp {\nvfast fast 0 pwl\(0 0 1n 0 1.02n 0.7\)\n} [stimulus::bias 67 "pwl(0 0 1n 0 1.02n 0.7)"]]
} -result {1 1}

test stimulus-stepped-bias {only the bits that differ step, each from its old level to its new one} -body {
    set text [stimulus::stepped_bias 72 80 2e-08 2e-11 0.7 0]
    list [regexp {\nvtrim3 trim3 0 pwl\(0 0.7 2e-08 0.7 2.002e-08 0.0\)\n} $text] \
        [regexp {\nvtrim4 trim4 0 pwl\(0 0.0 2e-08 0.0 2.002e-08 0.7\)\n} $text] \
        [regexp {\nvtrim6 trim6 0 \{vdd\}\n} $text] [regexp {\nvtrim5 trim5 0 0\n} $text] \
        [regexp {\nvtrim0 trim0 0 0\n} $text] [regexp -all {pwl} $text] \
        [regexp {\nxtdc_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias bias_tdc vtail fast vdd 0 tdc_dac\n} $text]
} -result {1 1 1 1 1 2 1}

test stimulus-stepped-bias-down {a step to a lower code in the other order} -body {
    set text [stimulus::stepped_bias 80 72 2e-08 2e-11 0.7 0]
    list [regexp {\nvtrim3 trim3 0 pwl\(0 0.0 2e-08 0.0 2.002e-08 0.7\)\n} $text] \
        [regexp {\nvtrim4 trim4 0 pwl\(0 0.7 2e-08 0.7 2.002e-08 0.0\)\n} $text]
} -result {1 1}

test stimulus-stepped-bias-range {a code outside 0 to 127 on either side is an error} -body {
    list [catch {stimulus::stepped_bias -1 5 1e-9 2e-11 0.7 0}] [catch {stimulus::stepped_bias 5 128 1e-9 2e-11 0.7 0}] \
        [catch {stimulus::stepped_bias 5 x 1e-9 2e-11 0.7 0}]
} -result {1 1 1}

# jobs
test jobs-default {without KUMEX_JOBS the bench's own count holds} -body {
    unset -nocomplain ::env(KUMEX_JOBS)
    spice::jobs 2
} -result 2

test jobs-set {KUMEX_JOBS lowers the count} -body {
    set ::env(KUMEX_JOBS) 1
    spice::jobs 2
} -cleanup {
    unset -nocomplain ::env(KUMEX_JOBS)
} -result 1

test jobs-garbled {a count that is not a positive integer is an error} -body {
    set ::env(KUMEX_JOBS) two
    list [catch {spice::jobs 2}] [set ::env(KUMEX_JOBS) 0; catch {spice::jobs 2}]
} -cleanup {
    unset -nocomplain ::env(KUMEX_JOBS)
} -result {1 1}

cleanupTests
