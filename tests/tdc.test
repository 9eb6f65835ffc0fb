package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches tdc.tcl]
set cases [file join $root tests cases tdc]
set scratch [makeDirectory tdc]

foreach {key value} [list CORNER tt_0p70v_25c HEADER /dev/null NETLIST /dev/null DIR $scratch VDD 0.7 TEMP 25 SIGMA_VT 0.03] {
    set ::env(SIGNOFF_$key) $value
}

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

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# A log with one level for each code bit, bit 7 first as the deck measures
# them. Each character of bits is one level: 1 high, 0 low, or a digit
# fraction such as 4 for 0.4 of the supply.
proc levels {bits {vdd 0.7}} {
    set log ""
    foreach bit [split $bits ""] i {7 6 5 4 3 2 1 0} {
        set level [expr {$bit eq "1" ? $vdd : ($bit eq "0" ? 1e-3 : 0.1 * $bit * $vdd)}]
        append log [format "level_code%d         =  %.6e\n" $i $level]
    }
    return $log
}

# A log of the delays the errors read, with tap 8 seven flash steps of the
# given size after tap 1.
proc delays {replica unloaded tap1 step} {
    set tap8 [expr {$tap1 + 7 * $step}]
    format "replica_delay       =  %.9e targ=  4.2e-09 trig=  1.3e-10\nunloaded_delay      =  %.9e targ=  4.1e-09 trig=  4.0e-09\ntap1                =  %.9e\ntap8                =  %.9e\n" \
        $replica $unloaded $tap1 $tap8
}

# decode
test decode-zero {four of eight bits set is code zero} {
    tdc::decode [levels 00001111] 0.7
} 0

test decode-ends {no bit set is -4, every bit set is +4} {
    list [tdc::decode [levels 00000000] 0.7] [tdc::decode [levels 11111111] 0.7]
} {-4 4}

test decode-sign {more bits set is fb later than ref, a positive code} {
    list [tdc::decode [levels 00111111] 0.7] [tdc::decode [levels 00000011] 0.7]
} {2 -2}

test decode-bubble {a bubble counts the bits that are set, as the logic does} {
    tdc::decode [levels 00010111] 0.7
} 0

test decode-supply {a bit at 0.42 V is high at a 0.7 V supply and low at 0.9 V} -body {
    list [tdc::decode [levels 00006111] 0.7] [tdc::decode [levels 00006111] 0.9]
} -result {0 -1} -errorOutput "tdc: code bit 3 at 0.42 V, a tie\ntdc: code bit 3 at 0.42 V, a tie\n"

test decode-tie {a bit between the rails is read against half the supply, in both directions} -body {
    list [tdc::decode [levels 00061111] 0.7] [tdc::decode [levels 00001411] 0.7]
} -result {1 -1} -errorOutput "tdc: code bit 4 at 0.42 V, a tie\ntdc: code bit 2 at 0.28 V, a tie\n"

test decode-log {the levels of a run with ngspice, zero phase error at ss} {
    tdc::decode [case zero_ss.log] 0.665
} 0

test decode-missing {a missing bit is an error} -body {
    tdc::decode [regsub {level_code5[^\n]*\n} [levels 00001111] ""] 0.7
} -returnCodes error -match glob -result {*level_code5 is missing*}

test decode-failed {a failed measure of a bit is an error} -body {
    tdc::decode [regsub {(level_code2\s*=\s*)\S+} [levels 00001111] {\1failed}] 0.7
} -returnCodes error -match glob -result {*level_code2 is missing*}

# errors
test errors-exact {32 c units of 4 ns and eight flash steps of one unit are no error} -body {
    tdc::errors [delays 4.1e-9 0.1e-9 200e-12 15.625e-12]
} -match within -result {1e-9 0 0}

test errors-c32-sign {32 c units 1% long or 1% short are both a 1% error} -body {
    list [lindex [tdc::errors [delays 4.14e-9 0.1e-9 200e-12 15.625e-12]] 0] \
        [lindex [tdc::errors [delays 4.06e-9 0.1e-9 200e-12 15.625e-12]] 0]
} -match within -result {1e-6 1.0 1.0}

test errors-c32-unloaded {the unloaded delay is taken off the replica} -body {
    lindex [tdc::errors [delays 4.3e-9 0.3e-9 200e-12 15.625e-12]] 0
} -match within -result {1e-9 0}

test errors-flash-sign {a flash line 0.4 step long or short is 0.4 step off} -body {
    set long [expr {(125e-12 + 0.4 * 15.625e-12) / 8}]
    set short [expr {(125e-12 - 0.4 * 15.625e-12) / 8}]
    list [lindex [tdc::errors [delays 4.1e-9 0.1e-9 200e-12 $long]] 1] \
        [lindex [tdc::errors [delays 4.1e-9 0.1e-9 200e-12 $short]] 1]
} -match within -result {1e-6 0.4 0.4}

test errors-flash-unit {the flash line is held against the measured unit, not against 125 ps} -body {
    lindex [tdc::errors [delays 4.5e-9 0.1e-9 200e-12 [expr {4.4e-9 / 256}]]] 1
} -match within -result {1e-6 0}

test errors-flash-swapped {taps read in the wrong order are far off} -body {
    expr {[lindex [tdc::errors [delays 4.1e-9 0.1e-9 200e-12 -15.625e-12]] 1] > 15}
} -result 1

test errors-log {the delays of a run with ngspice, zero phase error at ss} -body {
    tdc::errors [case zero_ss.log]
} -match within -result {1e-5 0.1991045 0.3190092}

test errors-missing {a missing tap is an error} -body {
    tdc::errors [regsub {tap8[^\n]*\n} [delays 4.1e-9 0.1e-9 200e-12 15.625e-12] ""]
} -returnCodes error -match glob -result {*tap8 is missing*}

test errors-garbled {a garbled delay is an error} -body {
    tdc::errors [regsub {(replica_delay\s*=\s*)\S+} [delays 4.1e-9 0.1e-9 200e-12 15.625e-12] {\1garbled}]
} -returnCodes error -match glob -result {*replica_delay is missing*}

# result
test result-read {a seed's result line gives its code and errors} -body {
    tdc::result 3 "result 74 0.6206 1e-05\n"
} -result {74 0.6206 1e-05}

test result-other-lines {other lines around the result are ignored} -body {
    tdc::result 3 "note\nresult 60 0.305 0.51\n\n"
} -result {60 0.305 0.51}

test result-missing {output without a result is an error} -body {
    tdc::result 3 "trim: code 64 early 1\n"
} -returnCodes error -match glob -result {seed 3 gave no result*}

test result-short {a result without its flash error is an error} -body {
    tdc::result 3 "result 74 0.62\n"
} -returnCodes error -match glob -result {seed 3 gave no result*}

test result-nan {a result that is not a number is an error} -body {
    tdc::result 3 "result 74 nan 0.5\n"
} -returnCodes error -match glob -result {seed 3 gave no result*}

# worst
test worst-order {the worst of each error is found in either order of the seeds} -body {
    list {*}[tdc::worst {0.1 0.2} {{70 0.5 0.05} {72 0.3 0.6}}] \
        {*}[tdc::worst {0.1 0.2} {{72 0.3 0.6} {70 0.5 0.05}}]
} -result {0.5 0.6 0.5 0.6}

test worst-nominal {the nominal run counts when it is the worst} -body {
    tdc::worst {0.9 0.8} {{70 0.5 0.05} {72 0.3 0.6}}
} -result {0.9 0.8}

test worst-none {without seeds the nominal errors are the worst} -body {
    tdc::worst {0.9 0.8} {}
} -result {0.9 0.8}

test worst-garbled {an error that is not a number is an error} -body {
    tdc::worst {0.1 0.2} {{70 0.5 0.05} {72 {} 0.6}}
} -returnCodes error -match glob -result {*not a finite number*}

# deck
test deck-phase {fb starts later than ref by the phase error, in both directions} -body {
    set plus [tdc::deck /dev/null 74 6.25e-12]
    set minus [tdc::deck /dev/null 74 -6.25e-12]
    list [regexp {vsource source 0 pulse\(0 \{vdd\} 100p } $plus] \
        [regexp {vfeedback feedback_source 0 pulse\(0 \{vdd\} 1\.0625\d*e-10 20p 20p } $plus] \
        [regexp {vfeedback feedback_source 0 pulse\(0 \{vdd\} 9\.375\d*e-11 20p 20p } $minus]
} -result {1 1 1}

test deck-lead-limit {fb leading ref by more than 90 ps is refused} -body {
    tdc::deck /dev/null 74 -100e-12
} -returnCodes error -match glob -result {*90 ps*}

test deck-pins {the tdc pins follow the cell's port order, code 7 and region 4 first} -body {
    regexp {\nxtdc ref fb ext_on code7 code6 code5 code4 code3 code2 code1 code0 region4 region3 region2 region1 region0 lead bias_tdc vdd 0 tdc\n} \
        [tdc::deck /dev/null 74 0]
} -result 1

test deck-measures {each measure the decode and the errors read is in the deck} -body {
    set deck [tdc::deck /dev/null 74 0]
    set missing {}
    foreach name {replica_delay unloaded_delay tap1 tap8 level_code0 level_code7} {
        if {![regexp "\\n\\.meas tran $name " $deck]} {
            lappend missing $name
        }
    }
    list $missing [regexp {level_code3 find v\(code3\) at=1\.2e-0?9\n} $deck]
} -result {{} 1}

test deck-cells {a mismatch copy replaces the tdc and the calibration cells} -body {
    set deck [tdc::deck /dev/null 74 0 {tdc tdc_xtdc bbpd bbpd_xbbpd}]
    list [regexp {lead bias_tdc vdd 0 tdc_xtdc\n} $deck] [regexp {early vdd 0 bbpd_xbbpd\n} $deck]
} -result {1 1}

# number
test number-suffix {lengths and counts as written on a device line} -body {
    list [spice::number 160n] [spice::number 4] [spice::number 2e-8] [spice::number 1.5P]
} -match within -result {1e-20 1.6e-7 4 2e-8 1.5e-12}

test number-garbled {a unit, a word after a scale or an expression is an error} -body {
    list [catch {spice::number 40nm}] [catch {spice::number 2mega}] [catch {spice::number 'w*2'}] [catch {spice::number {}}]
} -result {1 1 1 1}

# gauss
test gauss-moments {the deviates have zero mean and unit deviation} -body {
    expr {srand(7)}
    set sum 0.0
    set squares 0.0
    set count 20000
    for {set n 0} {$n < $count} {incr n} {
        set value [tdc::gauss]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    list $mean [expr {sqrt($squares / $count - $mean * $mean)}]
} -match within -result {0.03 0 1}

# mismatch
set netlist {* two levels
.subckt leaf a b vss
N1 a b vss vss nmos_rvt l=20n nfin=1 m=1
C1 a vss 'cwire'
.ends
.subckt top in out vss
N1 in out vss vss nmos_rvt l=40n
+ nfin=4 m=2
* a comment
x1 in mid vss leaf
x2 mid out vss leaf
.ends
}

test mismatch-names {each instance of a subcircuit gets its own copy} -body {
    lassign [tdc::mismatch $netlist 1 0.03 {xa top xb top}] copy names
    list $names [regexp -all -line {^\.subckt \S+} $copy] \
        [regexp -line {^x1 in mid vss top_xa_x1$} $copy] [regexp -line {^x2 mid out vss top_xb_x2$} $copy]
} -result {{xa top_xa xb top_xb} 6 1 1}

test mismatch-scaling {each device draws its own offset of sigma over the root of fins, multiplier and length} -body {
    lassign [tdc::mismatch $netlist 5 0.03 {xa top}] copy names
    set offsets [lmap {whole value} [regexp -all -inline -line {delvtrand=(\S+)$} $copy] {set value}]
    expr {srand(5)}
    set draws [list [tdc::gauss] [tdc::gauss] [tdc::gauss]]

    # leaves are written before their parent
    list [expr {[lindex $offsets 0] / [lindex $draws 1]}] [expr {[lindex $offsets 1] / [lindex $draws 2]}] \
        [expr {[lindex $offsets 2] / [lindex $draws 0]}]
} -match within -result {1e-6 0.03 0.03 0.0075}

test mismatch-seed {the same seed gives the same copy, another seed another} -body {
    set first [lindex [tdc::mismatch $netlist 1 0.03 {xa top}] 0]
    set again [lindex [tdc::mismatch $netlist 1 0.03 {xa top}] 0]
    set other [lindex [tdc::mismatch $netlist 2 0.03 {xa top}] 0]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test mismatch-keeps {lines other than devices and instances are kept, comments are not} -body {
    set copy [lindex [tdc::mismatch $netlist 1 0.03 {xa top}] 0]
    list [regexp -line {^C1 a vss 'cwire'$} $copy] [regexp {comment} $copy]
} -result {1 0}

test mismatch-first-definition {a subcircuit defined twice is copied from its first definition, as ngspice keeps it} -body {
    set twice "$netlist.subckt leaf a b vss\nN1 a b vss vss nmos_rvt l=20n nfin=8 m=1\n.ends\n"
    set copy [lindex [tdc::mismatch $twice 1 0.03 {xa top}] 0]
    list [regexp {nfin=1 } $copy] [regexp {nfin=8 } $copy]
} -result {1 0}

test mismatch-missing {an instance of a subcircuit not in the netlist is an error} -body {
    tdc::mismatch $netlist 1 0.03 {xa top xb nothing}
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test mismatch-garbled {a device with a size that cannot be read is an error} -body {
    tdc::mismatch [string map {nfin=4 nfin=four} $netlist] 1 0.03 {xa top}
} -returnCodes error -match glob -result {*cannot read the number four*}

# seed, with the trim search and the runs replaced
test seed-cells {a seed trims and runs on its own copy of every cell} -body {
    set path [file join $scratch cells.spice]
    set text ""
    foreach cell {bias tdc_dac bbpd delay_unit tdc} {
        append text ".subckt $cell a vss\nN1 a a vss vss nmos_rvt l=20n nfin=2 m=1\n.ends\n"
    }
    spice::write $path $text
    set ::env(SIGNOFF_NETLIST) $path
    rename trim::search trim::real_search
    rename tdc::run tdc::real_run
    proc trim::search {dir netlist cells} {
        set ::searched [list [file tail $netlist] $cells]
        return 77
    }
    proc tdc::run {dir name netlist code error cells} {
        set ::ran [list $name $code $error [dict get $cells tdc]]
        delays 4.14e-9 0.1e-9 200e-12 15.625e-12
    }
    set status [catch {tdc::seed 4} result]
    rename trim::search {}
    rename trim::real_search trim::search
    rename tdc::run {}
    rename tdc::real_run tdc::run
    set ::env(SIGNOFF_NETLIST) /dev/null
    if {$status} {
        error $result
    }
    lassign $result code c32 flash
    list $::searched $::ran [file exists [file join $scratch seed4 netlist.spice]] $code \
        [expr {abs($c32 - 1.0) < 1e-6}] [expr {abs($flash - 8 * (1 - 125 / 126.25)) < 1e-6}]
} -result {{netlist.spice {bias bias_xbias tdc_dac tdc_dac_xdac bbpd bbpd_xbbpd replica delay_unit_xreplica unloaded delay_unit_xunloaded tdc tdc_xtdc}} {zero 77 0 tdc_xtdc} 1 77 1 1}

cleanupTests
