package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches dac.tcl]
set cases [file join $root tests cases dac]
set scratch [makeDirectory dac]
set pi [expr {acos(-1)}]

foreach {key value} [list CORNER tt_0p70v_25c HEADER header.spice NETLIST cells.spice DIR $scratch VDD 0.7 TEMP 25 SIGMA_VT 0.03] {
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
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Operating points of an ideal dac at one ring_top voltage: code 0 gives
# offset, each code adds lsb, and the ring tail carries tail. Changes is a
# dict of code -> current that replaces the ideal one.
proc ideal {voltage lsb {offset 0.0} {tail 2.8e-3} {changes {}}} {
    set run {}
    foreach code [dac::bench_codes] {
        set current [expr {$offset + $code * $lsb}]
        if {[dict exists $changes $code]} {
            set current [dict get $changes $code]
        }
        dict set run $code [list $current $tail]
    }
    dict create $voltage $run
}

# A table as the operating deck writes it. The clock is a sine about half
# the supply at one frequency a window, and ring_top carries a ripple at the
# clock that whole periods cancel.
proc operating_table {path frequencies levels {vdd 0.7} {step 2e-12}} {
    set stop [lindex $dac::windows end 2]
    set count [expr {int(round($stop / $step))}]
    set phase 0.1
    set text " time v(clock) v(ring_top)\n"
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set index [expr {$time < [lindex $dac::windows 1 1] ? 0 : 1}]
        set angle [expr {2 * $::pi * $phase}]
        set clock [expr {$vdd / 2 * (1 + sin($angle))}]
        set top [expr {[lindex $levels $index] + 0.02 * sin($angle)}]
        append text [format "%.12e %.12e %.12e\n" $time $clock $top]
        set phase [expr {$phase + [lindex $frequencies $index] * $step}]
    }
    spice::write $path $text
    return $path
}

# spice numbers
test dac-number {plain numbers and scale suffixes} -body {
    list [spice::number 40n] [spice::number 16] [spice::number 1.5e-8] [spice::number 2Meg] [spice::number 3k]
} -match near -result {1e-12 40e-9 16 1.5e-8 2e6 3e3}

test dac-number-garbled {a number with a unit or none at all is an error} -body {
    list [catch {spice::number 40nm}] [catch {spice::number {}}] [catch {spice::number l}]
} -result {1 1 1}

# controls
test dac-controls-mixed {unary units from the upper bits in order of k, binary from the lower, both active low} -body {
    set levels [stimulus::controls 69]
    lmap name {unary_n0 unary_n1 unary_n2 unary_n30 binary_n0 binary_n1 binary_n2 binary_n3 binary_n4} {
        dict get $levels $name
    }
} -result {0 0 1 1 0 1 0 1 1}

test dac-controls-ends {code 0 turns every control off and the top code every control on} -body {
    set off [stimulus::controls 0]
    set on [stimulus::controls 1023]
    list [dict size $off] [tcl::mathop::+ {*}[dict values $off]] [tcl::mathop::+ {*}[dict values $on]]
} -result {36 36 0}

test dac-controls-mid {the mid carry swaps the binary part for the sixteenth unit} -body {
    set below [stimulus::controls 511]
    set above [stimulus::controls 512]
    list [dict get $below unary_n15] [dict get $above unary_n15] [dict get $below unary_n14] \
        [lmap bit {0 1 2 3 4} {dict get $below binary_n$bit}] [lmap bit {0 1 2 3 4} {dict get $above binary_n$bit}]
} -result {1 0 0 {0 0 0 0 0} {1 1 1 1 1}}

test dac-pins {buses most significant bit first} -body {
    set pins [stimulus::pins]
    list [llength $pins] [lrange $pins 0 1] [lrange $pins 30 32] [lindex $pins end]
} -result {36 {unary_n30 unary_n29} {unary_n0 binary_n4 binary_n3} binary_n0}

# codes
test dac-codes {both ends, then the two sides of each carry} -body {
    set codes [dac::codes]
    list [llength $codes] [lrange $codes 0 5] [lrange $codes end-1 end] [lsearch $codes 512]
} -result {64 {0 1023 31 32 63 64} {991 992} 33}

test dac-bench-codes {the carries' codes, then the two sides of each mid transition} -body {
    set codes [dac::bench_codes]
    list [llength $codes] [lrange $codes 0 5] [lrange $codes 62 67] [lrange $codes end-1 end] [lsearch $codes 512]
} -result {128 {0 1023 31 32 63 64} {991 992 15 16 47 48} {1007 1008} 33}

test dac-carries {every unary carry, 32k - 1 to 32k} -body {
    set pairs [dac::carries]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 15] [lindex $pairs end]
} -result {31 {31 32} {511 512} {991 992}}

test dac-mids {every binary mid transition, 32k + 15 to 32k + 16, the top segment included} -body {
    set pairs [dac::mids]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 16] [lindex $pairs end]
} -result {32 {15 16} {527 528} {1007 1008}}

# log points
test dac-points-log {currents at every code from a real log} -body {
    set points [dac::points [case static.log]]
    list [dict keys $points] [dict size [dict get $points 0.519]] [dict get $points 0.519 512] [dict get $points 0.519 0]
} -result {0.519 128 {0.00034929 0.00285086} {-2.05899E-07 0.00285083}}

test dac-points-garbled {a point line without its currents is an error} -body {
    dac::points [case failed_op.log]
} -returnCodes error -match glob -result {garbled line in the log: point 0.515 800*}

test dac-points-twice {a code logged twice is an error} -body {
    dac::points "point 0.5 31 1e-6 2e-3\npoint 0.5 31 1.1e-6 2e-3\n"
} -returnCodes error -match glob -result {code 31 appears twice*}

test dac-points-none {a log without points gives none} -body {
    dac::points "Note: no points here\n"
} -result {}

# steps
test dac-steps-ideal {an ideal dac steps by one lsb at every carry} -body {
    set result [lindex [dac::steps [ideal 0.5 7e-7 2e-7] 0.5 test] 0]
    list [dict get $result worst] [dict get $result share]
} -match near -result [list 1e-9 1.0 [expr {7e-7 / (2e-7 + 512 * 7e-7 + 2.8e-3)}]]

test dac-steps-sign {a carry that lowers the current gives a negative step} -body {
    set lsb 7e-7
    set points [ideal 0.5 $lsb 0.0 2.8e-3 [dict create 512 [expr {509 * $lsb}]]]
    dict get [lindex [dac::steps $points 0.5 test] 0] worst
} -match near -result {1e-9 -2.0}

test dac-steps-edge {the step is taken from the code below the carry to the code above} -body {
    set lsb 7e-7
    set points [ideal 0.5 $lsb 0.0 2.8e-3 [dict create 767 [expr {770 * $lsb}]]]
    dict get [lindex [dac::steps $points 0.5 test] 0] worst
} -match near -result {1e-9 -2.0}

test dac-steps-mid {a mid transition is judged apart from the carries, with its sign} -body {
    set lsb 7e-7
    set changes [dict create 528 [expr {524.5 * $lsb}] 64 [expr {66 * $lsb}]]
    set result [lindex [dac::steps [ideal 0.5 $lsb 0.0 2.8e-3 $changes] 0.5 test {worst mid}] 0]
    list [dict get $result mid] [dict get $result worst]
} -match near -result {1e-9 -2.5 3.0}

test dac-steps-carries-only {without mid the mid codes are not needed and no mid is given} -body {
    set points [ideal 0.5 7e-7]
    foreach pair [dac::mids] {
        foreach code $pair {
            dict unset points 0.5 $code
        }
    }
    dict exists [lindex [dac::steps $points 0.5 test] 0] mid
} -result 0

test dac-steps-mid-missing {with mid a missing mid code is an error} -body {
    set points [ideal 0.5 7e-7]
    dict unset points 0.5 528
    dac::steps $points 0.5 test {worst mid}
} -returnCodes error -match glob -result {test: code 528 missing at ring_top 0.5 V}

test dac-steps-mid-edge {the mid step is taken from 32k + 15 to 32k + 16} -body {
    set lsb 7e-7
    set points [ideal 0.5 $lsb 0.0 2.8e-3 [dict create 47 [expr {50 * $lsb}]]]
    dict get [lindex [dac::steps $points 0.5 test {worst mid}] 0] mid
} -match near -result {1e-9 -2.0}

test dac-steps-largest {the largest step by magnitude, with its sign} -body {
    set lsb 7e-7
    set changes [dict create 64 [expr {65.5 * $lsb}] 512 [expr {508 * $lsb}]]
    dict get [lindex [dac::steps [ideal 0.5 $lsb 0.0 2.8e-3 $changes] 0.5 test] 0] worst
} -match near -result {1e-9 -3.0}

test dac-steps-span {one lsb is the span from code 0 to the top over 1023} -body {
    set changes [dict create 1023 [expr {1e-6 + 2046e-9}] 32 [expr {1e-6 + 36e-9}]]
    set result [lindex [dac::steps [ideal 0.5 1e-9 1e-6 1e-3 $changes] 0.5 test] 0]
    list [dict get $result worst] [dict get $result share]
} -match near -result [list 1e-9 2.5 [expr {2e-9 / (1e-6 + 512e-9 + 1e-3)}]]

test dac-steps-real {the nominal tt log, checked by a separate reading of its points} -body {
    set result [lindex [dac::steps [dac::points [case static.log]] 0.519 nominal {worst mid}] 0]
    list [dict get $result worst] [dict get $result mid] [dict get $result share]
} -match near -result {1e-6 -0.9679374 1.0512794 2.13717652e-4}

test dac-steps-voltages {one result for each voltage, in order} -body {
    set points [dict merge [ideal 0.50 7e-7] [ideal 0.52 7e-7 0.0 2.8e-3 [dict create 32 [expr {36 * 7e-7}]]]]
    lmap result [dac::steps $points {0.50 0.52} test] {dict get $result worst}
} -match near -result {1e-9 1.0 5.0}

test dac-steps-missing-code {a code missing from the log is an error} -body {
    set points [ideal 0.5 7e-7]
    dict unset points 0.5 512
    dac::steps $points 0.5 test
} -returnCodes error -match glob -result {test: code 512 missing at ring_top 0.5 V}

test dac-steps-missing-voltage {a voltage missing from the log is an error} -body {
    dac::steps [ideal 0.5 7e-7] 0.52 test
} -returnCodes error -match glob -result {test: no points at ring_top 0.52 V}

test dac-steps-falling {a current that falls from code 0 to the top is an error} -body {
    dac::steps [ideal 0.5 -7e-7 1e-3] 0.5 test
} -returnCodes error -match glob -result {*does not rise with code*}

# worst over seeds
test dac-worst-orders {the largest magnitude and its share, in either order} -body {
    set results [list [dict create worst 2.5 share 2e-4] [dict create worst -3.0 share 3e-4] [dict create worst 1.0 share 1e-4]]
    concat [dac::worst $results] [dac::worst [lreverse $results]]
} -match near -result {1e-12 3.0 3e-4 3.0 3e-4}

test dac-worst-mid {the worst of the mid transitions by its own key, in either order} -body {
    set results [list [dict create worst 9.0 mid 1.5 share 2e-4] [dict create worst 1.0 mid -2.5 share 3e-4]]
    concat [dac::worst $results mid] [dac::worst [lreverse $results] mid] [dac::worst $results]
} -match near -result {1e-12 2.5 3e-4 2.5 3e-4 9.0 2e-4}

test dac-worst-mid-missing {a result without the key is an error} -body {
    dac::worst [list [dict create worst 1.0 share 2e-4]] mid
} -returnCodes error -match glob -result {a step result without mid*}

test dac-worst-positive {a positive worst keeps its own share} -body {
    dac::worst [list [dict create worst -0.8 share 2e-4] [dict create worst 11.1 share 2.2e-4]]
} -match near -result {1e-12 11.1 2.2e-4}

test dac-worst-empty {no results is an error} -body {
    dac::worst {}
} -returnCodes error -match glob -result {no steps*}

test dac-worst-garbled {a garbled or incomplete result is an error} -body {
    list [catch {dac::worst [list [dict create worst nan share 2e-4]]}] [catch {dac::worst [list [dict create worst 1.0]]}]
} -result {1 1}

# step as time
test dac-step-time {gamma times the current step times the reference period} -body {
    list [dac::step_time 10.0 2e-4] [dac::step_time -5.0 2e-4]
} -match near -result {1e-12 6.4 -3.2}

test dac-step-time-share {a share that is not positive or not a number is an error} -body {
    list [catch {dac::step_time 10.0 0}] [catch {dac::step_time 10.0 {}}] [catch {dac::step_time x 2e-4}]
} -result {1 1 1}

# operating voltages
test dac-voltages {one mean voltage when both bands agree within 5 mV} -body {
    list [dac::voltages 0.5150 0.5170] [dac::voltages 0.500 0.520] [dac::voltages 0.520 0.500]
} -result {0.516 {0.500 0.520} {0.520 0.500}}

test dac-voltages-garbled {a garbled voltage is an error} -body {
    dac::voltages 0.5 {}
} -returnCodes error -match glob -result {*not a finite number}

# operating points from a table
test dac-operating-points {mean ring_top over whole periods of each window} -body {
    set path [operating_table [file join $scratch operating.txt] {4e9 2e9} {0.52 0.51}]
    dac::operating_points $path 0.7
} -match near -result {1e-4 0.52 0.51}

test dac-operating-points-window {each window is read in its own span} -body {
    set path [operating_table [file join $scratch swapped.txt] {2e9 4e9} {0.505 0.53}]
    dac::operating_points $path 0.7
} -match near -result {1e-4 0.505 0.53}

test dac-operating-points-stopped {a clock that stops is an error} -body {
    set path [operating_table [file join $scratch stopped.txt] {4e9 0} {0.52 0.51}]
    dac::operating_points $path 0.7
} -returnCodes error -match glob -result {*clock edges at band 31, too few}

test dac-operating-points-missing {a missing table is an error} -body {
    dac::operating_points [file join $scratch no_such_table.txt] 0.7
} -returnCodes error -match glob -result {*does not exist}

test dac-operating-points-no-top {a table without ring_top is an error} -body {
    set path [file join $scratch no_top.txt]
    spice::write $path " time v(clock)\n0 0\n1e-9 0.7\n2e-9 0\n"
    dac::operating_points $path 0.7
} -returnCodes error -match glob -result {*v(ring_top)*}

# A table of the operating deck's whole transient with vtail stepping half a
# nanosecond after each carry edge, a ripple at the clock on top.
proc kick_table {path steps {frequency 2e9} {vdd 0.7} {step 5e-12}} {
    set count [expr {int(round($dac::kick_stop / $step))}]
    lassign $dac::kick_times down up
    set text " time v(clock) v(ring_top) v(vtail)\n"
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set angle [expr {2 * $::pi * $frequency * $time + 0.3}]
        set tail [expr {0.26 + 2e-4 * sin($angle)}]
        if {$time > $down + 0.5e-9} {
            set tail [expr {$tail + [lindex $steps 0]}]
        }
        if {$time > $up + 0.5e-9} {
            set tail [expr {$tail + [lindex $steps 1]}]
        }
        append text [format "%.12e %.12e %.12e %.12e\n" $time [expr {$vdd / 2 * (1 + sin($angle))}] 0.51 $tail]
    }
    spice::write $path $text
    return $path
}

test dac-kicks {the step of mean vtail after the carry down, then after the carry up} -body {
    dac::kicks [kick_table [file join $scratch kick.txt] {-3e-4 1e-4}] 0.7
} -match near -result {2e-3 -3e-4 1e-4}

test dac-kicks-order {unequal kicks of the other signs come back in the same order} -body {
    dac::kicks [kick_table [file join $scratch kick_other.txt] {5e-5 -2e-4}] 0.7
} -match near -result {2e-3 5e-5 -2e-4}

test dac-kicks-stopped {a clock that stops before the carry is an error} -body {
    dac::kicks [kick_table [file join $scratch kick_stopped.txt] {1e-4 1e-4} 0] 0.7
} -returnCodes error -match glob -result {*clock edges in the vtail window*too few}

test dac-kicks-no-tail {a table without vtail is an error} -body {
    set path [operating_table [file join $scratch no_tail.txt] {4e9 2e9} {0.52 0.51}]
    dac::kicks $path 0.7
} -returnCodes error -match glob -result {*v(vtail)*}

# mismatch copy
set netlist [file join $scratch netlist.spice]
spice::write $netlist [join {
    {.subckt bias ibias vdd vss}
    {N1 ibias ibias vss vss nmos_rvt l=40n nfin=4 m=1}
    {.ends}
    {.subckt integral_dac a vtail ring_top vdd vss}
    {N1 unit0 vtail vdd vdd pmos_rvt l=20n nfin=1 m=1}
    {N2 ring_top a unit0 vdd pmos_lvt l=20n}
    {+ nfin=4 m=4}
    {N3 x vtail vdd vdd pmos_rvt l=80n nfin=1 m=1}
    {C1 x vss 1f}
    {.ends}
    {N9 top vtail vdd vdd pmos_rvt l=20n nfin=1 m=1}
} \n]

proc offsets {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(N\d+) .* delvtrand=(\S+)$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

test dac-mismatch-cells {only the dac's devices carry an offset} -body {
    set copy [file join $scratch copy.spice]
    set count [dac::mismatch $netlist $copy 1 0.03]
    list $count [dict keys [offsets $copy]]
} -result {3 {N1 N2 N3}}

test dac-mismatch-size {the offset falls with the root of fins times length} -body {
    set copy [file join $scratch size.spice]
    set other [file join $scratch size_other.spice]
    dac::mismatch $netlist $copy 3 0.03
    set first [offsets $copy]
    set handle [open $netlist]
    spice::write $other [string map {{l=20n nfin=1 m=1} {l=20n nfin=2 m=2}} [read $handle]]
    close $handle
    dac::mismatch $other $copy 3 0.03
    set second [offsets $copy]
    list [expr {[dict get $second N1] / [dict get $first N1]}] [expr {abs([dict get $first N1]) > 0}]
} -match near -result {1e-4 0.5 1}

test dac-mismatch-seeds {a seed repeats its offsets and another seed draws new ones} -body {
    set copy [file join $scratch seeds.spice]
    dac::mismatch $netlist $copy 5 0.03
    set first [offsets $copy]
    dac::mismatch $netlist $copy 5 0.03
    set again [offsets $copy]
    dac::mismatch $netlist $copy 6 0.03
    set other [offsets $copy]
    list [expr {$first eq $again}] [expr {[dict get $first N1] != [dict get $other N1]}]
} -result {1 1}

test dac-mismatch-spread {offsets over many seeds spread by sigma over the root of the fins} -body {
    set copy [file join $scratch spread.spice]
    set sum 0.0
    set squares 0.0
    set count 400
    for {set seed 1} {$seed <= $count} {incr seed} {
        dac::mismatch $netlist $copy $seed 0.03
        set value [dict get [offsets $copy] N3]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    list [expr {abs($mean) < 0.2 * 0.015}] [expr {sqrt($squares / $count - $mean * $mean)}]
} -match near -result {0.12 1 0.015}

test dac-mismatch-none {a netlist without a dac device is an error} -body {
    set other [file join $scratch no_dac.spice]
    spice::write $other ".subckt bias ibias vdd vss\nN1 ibias ibias vss vss nmos_rvt l=40n nfin=4 m=1\n.ends\n"
    dac::mismatch $other [file join $scratch none.spice] 1 0.03
} -returnCodes error -match glob -result {mismatch: no device of integral_dac in*}

test dac-mismatch-size-missing {a dac device without fins is an error} -body {
    set other [file join $scratch no_fins.spice]
    spice::write $other ".subckt integral_dac a vss\nN1 a a vss vss nmos_rvt l=40n m=1\n.ends\n"
    dac::mismatch $other [file join $scratch none.spice] 1 0.03
} -returnCodes error -match glob -result {mismatch: no nfin on the device line*}

# decks
test dac-operating-deck-step {the runner lowers the operating deck's 3 ps limit to 2 ps} -body {
    regexp {\n\.tran 1p 3e-08 0 2p\n} [spice::step_limit [dac::operating_deck 67 operating.txt] 2p]
} -result 1

test dac-operating-deck {the ring moves from band 0 to band 31, runs at a 3 ps limit and takes the mid carry down and up} -body {
    set deck [dac::operating_deck 67 operating.txt]
    list [regexp {\nvband0 band0 0 pwl\(0 0 6e-09 0 6.02e-09 \{vdd\}\)\n} $deck] \
        [regexp {\nvband4 band4 0 pwl\(0 0 6e-09 0 6.02e-09 \{vdd\}\)\n} $deck] \
        [regexp {\n\.options method=trap rshunt=1e9 abstol=1e-10\n} $deck] \
        [regexp {\n\.tran 1p 3e-08 0 3p\n} $deck] \
        [regexp {\nwrdata operating.txt v\(clock\) v\(ring_top\) v\(vtail\)\n} $deck] \
        [regexp {\nvunary_n15 unary_n15 0 pwl\(0 0 1.8e-08 0 1.802e-08 0.7 2.4e-08 0.7 2.402e-08 0\)\n} $deck] \
        [regexp {\nvbinary_n4 binary_n4 0 pwl\(0 0.7 1.8e-08 0.7 1.802e-08 0 2.4e-08 0 2.402e-08 0.7\)\n} $deck] \
        [regexp {\nvunary_n14 unary_n14 0 0\n} $deck] [regexp {\nvunary_n16 unary_n16 0 \{vdd\}\n} $deck]
} -result {1 1 1 1 1 1 1 1 1}

test dac-static-deck {every code at every voltage, in the order of codes} -body {
    set deck [dac::static_deck cells.spice 67 {0.51 0.52}]
    set echoes [regexp -all -inline {echo point (\S+) (\d+)} $deck]
    list [expr {[llength $echoes] / 3}] [lrange $echoes 1 2] [lrange $echoes end-1 end] \
        [regexp {\nalter vunary_n15 dc = 0\.0\n} $deck] [regexp {\nalter vtop dc = 0.52\nalter vtail_top dc = 0.52\n} $deck]
} -result {256 {0.51 0} {0.52 1008} 1 1}

# Each instance of a deck must match its cell's port count, and a node
# named after a bus bit must sit on that bit.
test dac-deck-ports {instances against the cells' .subckt lines} -body {
    set faults {}
    foreach line [split "[dac::operating_deck 67 t.txt][dac::static_deck cells.spice 67 0.5]" \n] {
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

# stand-in for the static runs: an operating point fails unless the deck's
# options hold the word in ::converges, and the failure carries ::cause
rename spice::run spice::real_run
proc spice::run {dir deck {timeout 1800} {pauses ""}} {
    set handle [open [file join $dir $deck]]
    set text [read $handle]
    close $handle
    regexp {\n\.options ([^\n]*)\n} $text -> options
    lappend ::runs $options
    if {$::converges ne "" && [string first $::converges $options] >= 0} {
        return "log with $options"
    }
    set detail [dict create dir $dir deck $deck line "Error: the operating point could not be simulated" cpu 0]
    return -code error -errorcode [list SPICE [list $::cause] [list $detail]] "ngspice failed on $dir/$deck"
}

test dac-static-run-next-options {a run that loses an operating point runs again with the next options, at the same reltol} -body {
    set ::runs {}
    set ::converges gmin=1e-15
    set ::cause operating_point
    set folder [file join $scratch static_next]
    file mkdir $folder
    set log [dac::static_run $folder cells.spice 67 0.51]
    list $log $::runs
} -result {{log with rshunt=1e9 reltol=1e-4 gmin=1e-15} {{rshunt=1e9 reltol=1e-4} {rshunt=1e9 reltol=1e-4 gmin=1e-15}}}

test dac-static-run-none {a run that no option set carries through is an error} -body {
    set ::runs {}
    set ::converges ""
    set ::cause operating_point
    set folder [file join $scratch static_none]
    file mkdir $folder
    list [catch {dac::static_run $folder cells.spice 67 0.51} message] [string match "*stopped at every rung*" $message] [llength $::runs]
} -result {1 1 3}

test dac-static-run-other {any other failure is not run again} -body {
    set ::runs {}
    set ::converges gmin=1e-15
    set ::cause failed
    set folder [file join $scratch static_other]
    file mkdir $folder
    list [catch {dac::static_run $folder cells.spice 67 0.51} message] $message [llength $::runs]
} -match glob -result {1 {ngspice failed on */static.cir} 1}

rename spice::run {}
rename spice::real_run spice::run

cleanupTests
