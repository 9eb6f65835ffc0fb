package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases ring]
set scratch [makeDirectory ring]
set pi [expr {acos(-1)}]

foreach {key value} {CORNER tt_0p70v_25c HEADER header.spice NETLIST cells.spice DIR /tmp VDD 0.7 TEMP 25} {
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

# A table as the bench's transient deck writes it, one entry a window from
# the repeated first one on. Each entry gives the clock frequency, the ring
# current and the two supply powers. The clock is a sine about half the
# supply whose phase runs on across windows, and the ring current carries a
# ripple at the clock that whole periods cancel.
proc table {path entries {vdd 0.7} {step 5e-12}} {
    set window $ring::window
    set count [expr {int(round([llength $entries] * $window / $step))}]
    set phase 0.1
    set text " time v(clock) i(vground) i(vring) i(vbuffer)\n"
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set index [expr {min(int($time / $window), [llength $entries] - 1)}]
        set entry [lindex $entries $index]
        set angle [expr {2 * $::pi * $phase}]
        set clock [expr {$vdd / 2 * (1 + sin($angle))}]
        set current [expr {[dict get $entry current] * (1 + 0.5 * sin($angle))}]
        set ring [expr {-[dict get $entry ring_power] / $vdd}]
        set buffer [expr {-[dict get $entry buffer_power] / $vdd}]
        append text [format "%.12e %.12e %.12e %.12e %.12e\n" $time $clock $current $ring $buffer]
        set phase [expr {$phase + [dict get $entry frequency] * $step}]
    }
    spice::write $path $text
    return $path
}

proc entry {frequency {current 2e-3} {ring_power 2.1e-3} {buffer_power 1e-5}} {
    dict create frequency $frequency current $current ring_power $ring_power buffer_power $buffer_power
}

proc field {results name} {
    lmap result $results {dict get $result $name}
}

# A stand-in ring for a steering deck. The current rises with the dac code,
# the frequency goes as the current to the power 0.8, and up and dn move it
# by +10 % and -8 %.
proc steer_table {path band code} {
    set entries {}
    set windows [ring::steer_windows $band $code]
    foreach window [linsert $windows 0 [lindex $windows 0]] {
        set current [expr {2e-3 * (1 + [dict get $window code] / 2048.0)}]
        set frequency [expr {3e9 * pow($current / 2e-3, 0.8) * (1 + 0.1 * [dict get $window up] - 0.08 * [dict get $window dn])}]
        lappend entries [entry $frequency $current]
    }
    table $path $entries
}

# edges
test ring-edges-window {only rising edges inside the window count} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 1000} {incr n} {
        lappend times [expr {$n * 1e-12}]
        lappend values [expr {0.35 * (1 + sin(2 * $pi * ($n * 1e-12 - 0.05e-9) / 0.2e-9))}]
    }
    ring::edges $times $values 0.7 0.3e-9 0.9e-9
} -match near -result {1e-6 0.45e-9 0.65e-9 0.85e-9}

test ring-edges-level {edges are taken at half the supply} -body {
    ring::edges {0 1 2 3 4 5} {0 0.3 0.5 0 0.3 0.5} 0.8 0 5
} -match near -result {1e-9 1.5 4.5}

test ring-edges-too-few {a window with one edge is an error} -body {
    ring::edges {0 1 2 3 4 5} {0 0.7 0 0.7 0 0.7} 0.7 0 2
} -returnCodes error -match glob -result {1 clock edges in*too few*}

test ring-edges-garbled {a garbled wave is an error} -body {
    ring::edges {0 1 2} {0 x 0.7} 0.7 0 2
} -returnCodes error -match glob -result {*not a finite number*}

# windows
test ring-windows-frequency {each window gives its own frequency, the repeated first one is skipped} -body {
    set path [table [file join $scratch frequency.txt] [list [entry 1e9] [entry 2e9] [entry 3e9] [entry 4.5e9]]]
    field [ring::windows $path 3 0.7] frequency
} -match near -result {1e-5 2e9 3e9 4.5e9}

test ring-windows-current {the ring current is positive and whole periods cancel its ripple} -body {
    set path [table [file join $scratch current.txt] [list [entry 3e9 9e-3] [entry 3.1e9 2e-3] [entry 3.3e9 2.5e-3]]]
    field [ring::windows $path 2 0.7] current
} -match near -result {1e-4 2e-3 2.5e-3}

test ring-windows-power {ring and buffer power from their supply currents} -body {
    set path [table [file join $scratch power.txt] [list [entry 3e9 2e-3 1e-3 1e-3] [entry 3e9 2e-3 2.178e-3 8e-6]] 0.665]
    set result [lindex [ring::windows $path 1 0.665] 0]
    list [dict get $result ring_power] [dict get $result buffer_power]
} -match near -result {1e-9 2.178e-3 8e-6}

test ring-windows-short {a table that ends before the last window is an error} -body {
    set path [table [file join $scratch short.txt] [list [entry 3e9] [entry 3e9]]]
    ring::windows $path 2 0.7
} -returnCodes error -match glob -result {*too few for a frequency}

test ring-windows-missing {a missing table is an error} -body {
    ring::windows [file join $scratch no_such_table.txt] 1 0.7
} -returnCodes error -match glob -result {*does not exist}

test ring-windows-garbled {a garbled table is an error} -body {
    ring::windows [case garbled.txt] 1 0.7
} -returnCodes error -match glob -result {*not a number*}

test ring-windows-no-clock {a table without the clock is an error} -body {
    ring::windows [case no_clock.txt] 1 0.7
} -returnCodes error -match glob -result {*v(clock)*}

# span
set descending {{4.0e9 3.5e9 3.0e9} {5.0e9 4.2e9 3.6e9}}

test ring-span-descending {lowest and highest over bands that slow down with code} -body {
    ring::span {*}$descending
} -match near -result {1e-12 3e9 5e9}

test ring-span-ascending {the same bands in the other order} -body {
    ring::span {3.0e9 3.5e9 4.0e9} {3.6e9 4.2e9 5.0e9}
} -match near -result {1e-12 3e9 5e9}

test ring-span-inner {an inner band at either end counts} -body {
    concat [ring::span {4.0e9 2.9e9 3.0e9} {5.0e9 5.1e9 3.6e9}] [ring::span {3.0e9 2.9e9 4.0e9} {3.6e9 5.1e9 5.0e9}]
} -match near -result {1e-12 2.9e9 5.1e9 2.9e9 5.1e9}

test ring-span-unequal {band lists of unequal length are an error} -body {
    ring::span {4.0e9 3.5e9} {5.0e9}
} -returnCodes error -match glob -result {2 bands at the low code, 1 at the high code}

test ring-span-empty {no band is an error} -body {
    ring::span {} {}
} -returnCodes error -match glob -result {*is empty}

test ring-span-garbled {a garbled frequency is an error} -body {
    ring::span {4.0e9 nan} {5.0e9 4.2e9}
} -returnCodes error -match glob -result {*not a finite number*}

test ring-span-negative {a negative frequency is an error} -body {
    ring::span {4.0e9 -3.5e9} {5.0e9 4.2e9}
} -returnCodes error -match glob -result {*not positive}

# overlap
test ring-overlap-descending {least overlap of bands that slow down with code} -body {
    ring::overlap {*}$descending
} -match near -result {1e-9 0.1e9}

test ring-overlap-ascending {the same bands in the other order} -body {
    ring::overlap {3.0e9 3.5e9 4.0e9} {3.6e9 4.2e9 5.0e9}
} -match near -result {1e-9 0.1e9}

test ring-overlap-least-last {the least overlap last} -body {
    ring::overlap {4.0e9 3.5e9 3.0e9 2.6e9} {5.0e9 4.3e9 3.6e9 3.05e9}
} -match near -result {1e-9 0.05e9}

test ring-overlap-least-first {the least overlap first} -body {
    ring::overlap {4.0e9 3.5e9 3.0e9 2.6e9} {5.0e9 4.05e9 3.6e9 3.2e9}
} -match near -result {1e-9 0.05e9}

test ring-overlap-gap {bands that do not overlap give a negative figure} -body {
    list [ring::overlap {4.0e9 3.0e9} {5.0e9 3.8e9}] [ring::overlap {3.0e9 4.0e9} {3.8e9 5.0e9}]
} -match near -result {1e-9 -0.2e9 -0.2e9}

test ring-overlap-contained {a band inside its neighbour overlaps by its own width} -body {
    ring::overlap {4.0e9 4.2e9} {5.0e9 4.6e9}
} -match near -result {1e-9 0.4e9}

test ring-overlap-single {a single band is an error} -body {
    ring::overlap {4.0e9} {5.0e9}
} -returnCodes error -match glob -result {*1 values, 2 are needed}

test ring-overlap-garbled {a garbled frequency is an error} -body {
    ring::overlap {4.0e9 3.5e9} {5.0e9 4.2GHz}
} -returnCodes error -match glob -result {*not a finite number}

# choose
test ring-choose-code {the code on a line between the ends of the band} -body {
    ring::choose {4.0e9 3.0e9 2.0e9} {5.0e9 4.0e9 2.9e9} 3.75e9 1023
} -result {1 767}

test ring-choose-nearest {the covering band whose middle lies nearest, in both orders} -body {
    list [ring::choose {3.6e9 3.3e9} {4.5e9 3.9e9} 3.75e9 1023] \
        [ring::choose {3.3e9 3.6e9} {3.9e9 4.5e9} 3.75e9 1023] \
        [ring::choose {3.7e9 3.0e9} {4.1e9 4.0e9} 3.75e9 1023] \
        [ring::choose {3.0e9 3.7e9} {4.0e9 4.1e9} 3.75e9 1023]
} -result {{1 767} {0 767} {0 128} {1 128}}

test ring-choose-none {no band that covers the target is an error} -body {
    ring::choose {4.0e9 3.0e9} {5.0e9 3.7e9} 3.75e9 1023
} -returnCodes error -match glob -result {no band covers 3.75 GHz}

test ring-choose-garbled {a garbled target is an error} -body {
    ring::choose {4.0e9 3.0e9} {5.0e9 3.8e9} {} 1023
} -returnCodes error -match glob -result {*not a finite number}

# stepped code and steering windows
test ring-stepped {one step up, or down near the top of the dac} -body {
    lmap code {0 512 767 768 1023} {ring::stepped $code}
} -result {256 768 1023 512 767}

test ring-steer-windows {nominal, up, dn, then the stepped code} -body {
    lmap window [ring::steer_windows 6 1023] {
        list [dict get $window band] [dict get $window code] [dict get $window up] [dict get $window dn]
    }
} -result {{6 1023 0 0} {6 1023 1 0} {6 1023 0 1} {6 767 0 0}}

# gamma
test ring-gamma-known {the exponent of a power law, from either point first} -body {
    set f1 [expr {3e9 * pow(1.25, 0.8)}]
    list [ring::gamma 3e9 2e-3 $f1 2.5e-3] [ring::gamma $f1 2.5e-3 3e9 2e-3]
} -match near -result {1e-9 0.8 0.8}

test ring-gamma-pairing {a frequency paired with the other current changes sign} -body {
    ring::gamma 3e9 2.5e-3 [expr {3e9 * pow(1.25, 0.8)}] 2e-3
} -match near -result {1e-9 -0.8}

test ring-gamma-steep {gamma above one} -body {
    ring::gamma 2e9 1e-3 [expr {2e9 * pow(2, 1.6)}] 2e-3
} -match near -result {1e-9 1.6}

test ring-gamma-same-current {two equal currents are an error} -body {
    ring::gamma 3e9 2e-3 3.2e9 2e-3
} -returnCodes error -match glob -result {*needs two currents}

test ring-gamma-negative {a negative current is an error} -body {
    ring::gamma 3e9 -2e-3 3.2e9 -2.5e-3
} -returnCodes error -match glob -result {current0 is -2e-3, not positive}

test ring-gamma-garbled {a garbled frequency is an error} -body {
    ring::gamma 3e9 2e-3 {} 2.5e-3
} -returnCodes error -match glob -result {*not a finite number}

# steering gain and spread
test ring-steering-gain {half the swing from dn to up over the nominal} -body {
    list [ring::steering_gain 3e9 3.3e9 2.7e9] [ring::steering_gain 3e9 3.36e9 2.76e9] [ring::steering_gain 2e9 2.2e9 1.8e9]
} -match near -result {1e-9 10 10 10}

test ring-steering-gain-sign {up below dn gives a negative gain} -body {
    ring::steering_gain 3e9 2.7e9 3.3e9
} -match near -result {1e-9 -10}

test ring-steering-gain-garbled {a garbled or zero nominal is an error} -body {
    list [catch {ring::steering_gain x 3.3e9 2.7e9}] [catch {ring::steering_gain 0 3.3e9 2.7e9}]
} -result {1 1}

test ring-spread {max less min over the mean, in both orders} -body {
    list [ring::spread {17.40 17.34 17.28}] [ring::spread {17.28 17.34 17.40}] [ring::spread {10 20}]
} -match near -result {1e-6 0.6920415 0.6920415 66.666667}

test ring-spread-negative {gains of a reversed sign still give a positive spread} -body {
    ring::spread {-17.40 -17.34 -17.28}
} -match near -result {1e-6 0.6920415}

test ring-spread-zero-mean {gains that average to zero are an error} -body {
    ring::spread {-1 1}
} -returnCodes error -match glob -result {*average to zero}

test ring-spread-single {one gain is an error} -body {
    ring::spread {17.4}
} -returnCodes error -match glob -result {*1 values, 2 are needed}

# steer point
test ring-steer-point {gamma, gain and current of a steering deck's table} -body {
    set path [steer_table [file join $scratch steer_0.txt] 6 0]
    set point [ring::steer_point $path 0.7]
    list [dict get $point gamma] [dict get $point gain] [dict get $point current] \
        [dict get $point frequency] [dict get $point up] [dict get $point down]
} -match near -result {1e-4 0.8 9.0 2e-3 3e9 3.3e9 2.76e9}

test ring-steer-point-top {the stepped code below the nominal at the top of the dac} -body {
    set path [steer_table [file join $scratch steer_1023.txt] 6 1023]
    set point [ring::steer_point $path 0.7]
    list [dict get $point gamma] [dict get $point gain]
} -match near -result {1e-4 0.8 9.0}

# rejection
test ring-rejection-db {loss at 10 MHz against 1 kHz from the log} -body {
    set handle [open [case rejection.log]]
    set log [read $handle]
    close $handle
    ring::rejection_db $log
} -match near -result {1e-9 36.76}

test ring-rejection-missing {a log without the 10 MHz measure is an error} -body {
    set handle [open [case rejection_failed.log]]
    set log [read $handle]
    close $handle
    ring::rejection_db $log
} -returnCodes error -match glob -result {measure high is missing*}

test ring-rejection-deck {the deck measures what rejection_db reads} -body {
    set deck [ring::rejection 67]
    list [regexp {\nmeas ac low find vdb\(vtail\) at=1k\n} $deck] [regexp {\nmeas ac high find vdb\(vtail\) at=10meg\n} $deck] \
        [regexp {\niprobe 0 ibias dc 0 ac 1n\n} $deck]
} -result {1 1 1}

# stimulus
test ring-steps {one level a window with 20 ps edges} -body {
    stimulus::steps {0 0.7 0.7 0} $ring::window $ring::edge
} -result {pwl(0 0 2.5e-09 0 2.52e-09 0.7 7.5e-09 0.7 7.52e-09 0)}

test ring-sources-band {each band bit on its own pin} -body {
    set text [ring::sources [list [dict create band 5 code 0 up 0 dn 0]] 0.7]
    list [regexp -line {^vband0 band0 0 0.7$} $text] [regexp {\nvband1 band1 0 0.0\n} $text] \
        [regexp {\nvband2 band2 0 0.7\n} $text] [regexp {\nvband4 band4 0 0.0\n} $text]
} -result {1 1 1 1}

test ring-sources-code {unary units from the upper bits in order of k, binary from the lower, both active low} -body {
    set text [ring::sources [list [dict create band 0 code 69 up 0 dn 0]] 0.7]
    list [regexp {\nvunary_n0 unary_n0 0 0\n} $text] [regexp {\nvunary_n1 unary_n1 0 0\n} $text] \
        [regexp {\nvunary_n2 unary_n2 0 0.7\n} $text] [regexp {\nvunary_n30 unary_n30 0 0.7\n} $text] \
        [regexp {\nvbinary_n0 binary_n0 0 0\n} $text] [regexp {\nvbinary_n1 binary_n1 0 0.7\n} $text] \
        [regexp {\nvbinary_n2 binary_n2 0 0\n} $text] [regexp {\nvbinary_n4 binary_n4 0 0.7\n} $text]
} -result {1 1 1 1 1 1 1 1}

test ring-sources-ends {code 0 turns every unit off and the top code every unit on} -body {
    set off [ring::sources [list [dict create band 0 code 0 up 0 dn 0]] 0.7]
    set on [ring::sources [list [dict create band 0 code 1023 up 0 dn 0]] 0.7]
    list [regexp -all -line {^v(?:unary|binary)_n\d+ \S+ 0 0.7$} $off] [regexp -all -line {^v(?:unary|binary)_n\d+ \S+ 0 0$} $on]
} -result {36 36}

test ring-sources-steer {up and dn with their complements} -body {
    set text [ring::sources [list [dict create band 0 code 0 up 1 dn 0]] 0.7]
    list [regexp {\nvup up 0 0.7\n} $text] [regexp {\nvupb upb 0 0.0\n} $text] \
        [regexp {\nvdn dn 0 0.0\n} $text] [regexp {\nvdnb dnb 0 0.7\n} $text]
} -result {1 1 1 1}

test ring-transient-first {the first window runs twice and the run ends with the last} -body {
    set deck [ring::transient 67 [list [dict create band 3 code 0 up 0 dn 0] [dict create band 5 code 0 up 0 dn 0]] 0.7 t.txt]
    list [regexp {\nvband1 band1 0 pwl\(0 0.7 5e-09 0.7 5.02e-09 0.0\)\n} $deck] \
        [regexp {\nvband2 band2 0 pwl\(0 0.0 5e-09 0.0 5.02e-09 0.7\)\n} $deck] \
        [regexp {\n\.tran 1p 7.5e-09 0 3p\n} $deck] \
        [regexp {\nwrdata t.txt v\(clock\) i\(vground\) i\(vring\) i\(vbuffer\)\n} $deck]
} -result {1 1 1 1}

test ring-circuit-pins {buses most significant bit first, trim bits from the code} -body {
    set deck [ring::circuit 5 ""]
    list [regexp {\nxring vtail ring_top rail band4 band3 band2 band1 band0 out vdd_ring ring_ground ring\n} $deck] \
        [regexp {\nxtdc_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias} $deck] \
        [regexp {\nxdac unary_n30 unary_n29 [^\n]* unary_n1 unary_n0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 vtail ring_top vdd_ring 0 integral_dac\n} $deck] \
        [regexp {\nvtrim0 trim0 0 \{vdd\}\n} $deck] [regexp {\nvtrim1 trim1 0 0\n} $deck] [regexp {\nvtrim2 trim2 0 \{vdd\}\n} $deck]
} -result {1 1 1 1 1 1}

# Each instance of the bench must match its cell's port count, and a node
# named after a bus bit must sit on that bit.
test ring-circuit-ports {instances against the cells' .subckt lines} -body {
    set faults {}
    foreach line [split [ring::circuit 67 ""] \n] {
        if {![regexp {^x\S+\s} $line]} {
            continue
        }
        set nodes [lrange $line 1 end-1]
        set cell [lindex $line end]
        set handle [open [file join $root build netlist $cell.spice]]
        set text [read $handle]
        close $handle
        regsub -all {\n\+} $text " " text
        regexp -nocase "(?n)^\\.subckt $cell (\[^\\n\]*)" $text -> ports
        set ports [lmap port $ports {if {[string match *=* $port]} continue; set port}]
        if {[llength $nodes] != [llength $ports]} {
            lappend faults "$cell: [llength $nodes] nodes, [llength $ports] ports"
            continue
        }
        foreach node $nodes port $ports {
            if {[regexp {^(\w+)\[(\d+)\]$} $port -> bus bit] && [regexp {^[a-z_]+\d+$} $node] && $node ne "$bus$bit"} {
                lappend faults "$cell: $node on $port"
            }
        }
    }
    return $faults
} -result {}

# settling after a trim step
test ring-window-frequencies {consecutive windows each give their own frequency} -body {
    set path [table [file join $scratch settle.txt] [list [entry 3e9] [entry 3.3e9] [entry 3.6e9] [entry 3.45e9]]]
    ring::window_frequencies $path 0 2.5e-9 4 0.7
} -match near -result {1e-4 3e9 3.3e9 3.6e9 3.45e9}

test ring-window-frequencies-short {a window past the end of the table is an error} -body {
    set path [table [file join $scratch settle_short.txt] [list [entry 3e9] [entry 3.3e9]]]
    ring::window_frequencies $path 0 2.5e-9 3 0.7
} -returnCodes error -match glob -result {*too few for a frequency}

test ring-window-frequencies-missing {a missing table is an error} -body {
    ring::window_frequencies [file join $scratch no_such_settle.txt] 0 2.5e-9 1 0.7
} -returnCodes error -match glob -result {*does not exist}

test ring-window-frequencies-garbled {a garbled table is an error} -body {
    ring::window_frequencies [case garbled.txt] 0 2.5e-9 1 0.7
} -returnCodes error -match glob -result {*not a number*}

set ends {5e-9 10e-9 15e-9 20e-9}

test ring-settling-from-above {the end of the last window outside the tolerance} -body {
    ring::settling_time $ends {3.15e9 3.06e9 3.015e9 2.997e9} 3e9 0.01
} -match near -result {1e-9 10e-9}

test ring-settling-from-below {the same from below} -body {
    ring::settling_time $ends {2.85e9 2.94e9 2.985e9 3.003e9} 3e9 0.01
} -match near -result {1e-9 10e-9}

test ring-settling-overshoot {a window that leaves the tolerance again counts} -body {
    ring::settling_time $ends {3.15e9 3.015e9 2.955e9 3.006e9} 3e9 0.01
} -match near -result {1e-9 15e-9}

test ring-settling-at-once {a run inside the tolerance from its first window settles at 0} -body {
    ring::settling_time $ends {3.02e9 3.01e9 3.0e9 3.0e9} 3e9 0.01
} -result 0.0

test ring-settling-unsettled {a run that ends outside the tolerance gives no time} -body {
    ring::settling_time $ends {3.15e9 3.12e9 3.09e9 3.06e9} 3e9 0.01
} -result {}

test ring-settling-garbled {garbled, unequal or missing inputs are errors} -body {
    list [catch {ring::settling_time $ends {3e9 x 3e9 3e9} 3e9 0.01}] \
        [catch {ring::settling_time $ends {3e9 3e9 3e9} 3e9 0.01}] \
        [catch {ring::settling_time {} {} 3e9 0.01}] \
        [catch {ring::settling_time $ends {3e9 3e9 3e9 3e9} 0 0.01}]
} -result {1 1 1 1}

# a single pole of 1 us from 5 % above the final value
proc pole {sign} {
    set ends {}
    set frequencies {}
    for {set n 1} {$n <= 30} {incr n} {
        lappend ends [expr {$n * 5e-9}]
        lappend frequencies [expr {3e9 * (1 + $sign * 0.05 * exp(-$n * 5e-9 / 1e-6))}]
    }
    list $ends $frequencies
}

test ring-extrapolated-above {time and time constant of a single pole from above} -body {
    lassign [pole 1] pole_ends frequencies
    ring::extrapolated_settling $pole_ends $frequencies 3e9 0.01
} -match near -result {1e-4 1.6094e-6 1e-6}

test ring-extrapolated-below {the same pole from below} -body {
    lassign [pole -1] pole_ends frequencies
    ring::extrapolated_settling $pole_ends $frequencies 3e9 0.01
} -match near -result {1e-4 1.6094e-6 1e-6}

test ring-extrapolated-growing {an error that grows is an error} -body {
    lassign [pole 1] pole_ends frequencies
    ring::extrapolated_settling $pole_ends [lreverse $frequencies] 3e9 0.01
} -returnCodes error -result {the error does not shrink over the run}

test ring-extrapolated-sign {an error that changes sign is an error} -body {
    ring::extrapolated_settling $ends {3.1e9 3.05e9 3.01e9 2.99e9} 3e9 0.001
} -returnCodes error -match glob -result {*changes sign*}

test ring-extrapolated-garbled {garbled or too few inputs are errors} -body {
    list [catch {ring::extrapolated_settling $ends {3.1e9 x 3.01e9 3.005e9} 3e9 0.001}] \
        [catch {ring::extrapolated_settling {5e-9 10e-9} {3.1e9 3.05e9} 3e9 0.001}]
} -result {1 1}

test ring-settle-deck-bypass {the trim steps up by step_lsb to the trim and fast rises with it} -body {
    set deck [ring::settle_deck 80 5 400 0.7 1 s.txt]
    list [regexp {\nvtrim3 trim3 0 pwl\(0 0.7 2e-08 0.7 2.002e-08 0.0\)\n} $deck] \
        [regexp {\nvtrim4 trim4 0 pwl\(0 0.0 2e-08 0.0 2.002e-08 0.7\)\n} $deck] \
        [regexp {\nvfast fast 0 pwl\(0 0 2e-08 0 2.002e-08 0.7\)\n} $deck] \
        [regexp {\n\.tran 1p 1.2e-07 0 3p\n} $deck] [regexp {\nwrdata s.txt v\(clock\) v\(vtail\)\n} $deck] \
        [regexp {\nvband0 band0 0 0.7\n} $deck] [regexp {\nvband2 band2 0 0.7\n} $deck]
} -result {1 1 1 1 1 1 1}

test ring-settle-deck-filtered {without the bypass fast stays low} -body {
    set deck [ring::settle_deck 80 5 400 0.7 0 s.txt]
    list [regexp {\nvfast fast 0 0\n} $deck] [regexp -all {pwl} $deck]
} -result {1 2}

test ring-final-deck {the final deck holds the trim and shares the step limit} -body {
    set deck [ring::final_deck 80 5 400 0.7 f.txt]
    list [regexp {\nvtrim6 trim6 0 \{vdd\}\n} $deck] [regexp {\nvtrim4 trim4 0 \{vdd\}\n} $deck] \
        [regexp {\nvtrim3 trim3 0 0\n} $deck] [regexp {\nvfast fast 0 0\n} $deck] \
        [regexp {\n\.tran 1p 2e-08 0 3p\n} $deck]
} -result {1 1 1 1 1}

# the runs, with spice::stepped stood in for
test ring-run-shared {the settling decks go on one ladder as a group} -setup {
    rename spice::stepped spice::real_stepped
    proc spice::stepped {decks limits} {
        lappend ::ladders [list $decks $limits]
        lmap deck $decks {lindex $deck 1}
    }
    set ::ladders {}
} -body {
    list [ring::run_shared {f1 f2 f3} {a.cir b.cir c.cir}] $::ladders
} -cleanup {
    rename spice::stepped {}
    rename spice::real_stepped spice::stepped
} -result {{a.cir b.cir c.cir} {{{{f1 a.cir 1500} {f2 b.cir 1500} {f3 c.cir 1500}} {3p 2p}}}}

test ring-run-each {decks that are not compared go each on a ladder of its own} -setup {
    rename spice::stepped spice::real_stepped
    proc spice::stepped {decks limits} {
        lappend ::ladders [list $decks $limits]
        lmap deck $decks {string cat "log of " [lindex $deck 1]}
    }
    set ::ladders {}
} -body {
    list [ring::run_each {f1 f2} {a.cir b.cir}] $::ladders
} -cleanup {
    rename spice::stepped {}
    rename spice::real_stepped spice::stepped
} -result {{{log of a.cir} {log of b.cir}} {{{{f1 a.cir 1500}} {3p 2p}} {{{f2 b.cir 1500}} {3p 2p}}}}

# stack and dac gain

# A power table with the stack's nodes at fixed levels under a ripple at the
# clock that whole periods cancel.
proc stack_table {path levels {frequency 3.75e9} {vdd 0.7} {step 2e-12}} {
    set count [expr {int(round(2 * $ring::window / $step))}]
    set header " time v(clock) i(vground) i(vring) i(vbuffer)"
    foreach node $ring::stack_nodes {
        append header " v($node)"
    }
    set text "$header\n"
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set angle [expr {2 * $::pi * $frequency * $time + 0.2}]
        set line [format "%.12e %.12e %.12e %.12e %.12e" $time [expr {$vdd / 2 * (1 + sin($angle))}] 3e-3 -4e-3 -1e-5]
        foreach level $levels {
            append line [format " %.12e" [expr {$level + 0.01 * sin($angle)}]]
        }
        append text "$line\n"
    }
    spice::write $path $text
    return $path
}

test ring-stack {drops from vdd down, from the mean of each node} -body {
    set stack [ring::stack [stack_table [file join $scratch stack.txt] {0.52 0.535 0.43 0.34}] 0.7]
    lmap name {tail dac_switch steering_unit steering_switch rail} {dict get $stack $name}
} -match near -result {1e-4 0.18 0.015 0.09 0.09 0.34}

test ring-stack-order {unequal drops in the other order keep their names} -body {
    set stack [ring::stack [stack_table [file join $scratch stack_other.txt] {0.45 0.47 0.41 0.30}] 0.7]
    lmap name {tail dac_switch steering_unit steering_switch rail} {dict get $stack $name}
} -match near -result {1e-4 0.25 0.02 0.04 0.11 0.30}

test ring-stack-missing-node {a power table without a stack node is an error} -body {
    set path [table [file join $scratch no_stack.txt] [list [dict create frequency 3.75e9 current 3e-3 ring_power 2e-3 buffer_power 1e-5] [dict create frequency 3.75e9 current 3e-3 ring_power 2e-3 buffer_power 1e-5]]]
    ring::stack $path 0.7
} -returnCodes error -match glob -result {the power table has no v(ring_top)}

test ring-stack-deck {the power deck records the stack's nodes} -body {
    regexp {\nwrdata power.txt v\(clock\) i\(vground\) i\(vring\) i\(vbuffer\) v\(ring_top\) v\(xdac.unit0\) v\(xsteering.main\) v\(rail\)\n} \
        [ring::transient 67 [list [dict create band 5 code 600 up 0 dn 0]] 0.7 power.txt $ring::stack_nodes]
} -result 1

test ring-dac-gain {the slope at a code between two step middles, interpolated} -body {
    ring::dac_gain {0 512 1023} {3.0e9 3.5e9 4.0e9} {256 768 767} {3.256e9 3.7e9 3.8e9} 384
} -match near -result {1e-9 890625.0}

test ring-dac-gain-order {the same points in another order give the same gain} -body {
    ring::dac_gain {1023 0 512} {4.0e9 3.0e9 3.5e9} {767 256 768} {3.8e9 3.256e9 3.7e9} 384
} -match near -result {1e-9 890625.0}

test ring-dac-gain-ends {a code outside the step middles takes the nearest slope} -body {
    list [ring::dac_gain {0 512 1023} {3.0e9 3.5e9 4.0e9} {256 768 767} {3.256e9 3.7e9 3.8e9} 50] \
        [ring::dac_gain {0 512 1023} {3.0e9 3.5e9 4.0e9} {256 768 767} {3.256e9 3.7e9 3.8e9} 1000]
} -match near -result {1e-9 1.0e6 781250.0}

test ring-dac-gain-garbled {a garbled frequency or a zero step is an error} -body {
    list [catch {ring::dac_gain {0 512} {3e9 x} {256 768} {3.2e9 3.7e9} 300}] \
        [catch {ring::dac_gain {0 512} {3e9 3.5e9} {0 768} {3.2e9 3.7e9} 300}]
} -result {1 1}

cleanupTests
