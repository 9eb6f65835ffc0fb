package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches tdc.tcl]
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

# A log with one level for each output of a case. Each character of bits is
# one level, the most significant bit first: 1 high, 0 low, or a digit
# fraction such as 4 for 0.4 of the supply.
proc levels {name prefix bits {vdd 0.7}} {
    set log ""
    set count [string length $bits]
    set i [expr {$count - 1}]
    foreach bit [split $bits ""] {
        set level [expr {$bit eq "1" ? $vdd : ($bit eq "0" ? 1e-3 : 0.1 * $bit * $vdd)}]
        set net [expr {$prefix eq "lead" ? "lead" : "$prefix$i"}]
        append log [format "%-20s=  %.6e\n" ${name}_$net $level]
        incr i -1
    }
    return $log
}

# A log of the delays that the flash error reads, with tap 8 seven flash
# steps of the given size after tap 1.
proc delays {replica unloaded tap1 step} {
    set tap8 [expr {$tap1 + 7 * $step}]
    format "replica_delay       =  %.9e targ=  1.2e-08 trig=  8.1e-09\nunloaded_delay      =  %.9e targ=  1.2e-08 trig=  1.2e-08\ntap1                =  %.9e\ntap8                =  %.9e\n" \
        $replica $unloaded $tap1 $tap8
}

# decode
test decode-zero {four of eight bits set is code zero} {
    tdc::decode [levels zero_code code 00001111] 0.7 zero_code
} 0

test decode-ends {no bit set is -4, every bit set is +4} {
    list [tdc::decode [levels x code 00000000] 0.7 x] [tdc::decode [levels x code 11111111] 0.7 x]
} {-4 4}

test decode-sign {more bits set is fb later than ref, a positive code} {
    list [tdc::decode [levels x code 00111111] 0.7 x] [tdc::decode [levels x code 00000011] 0.7 x]
} {2 -2}

test decode-bubble {a bubble counts the bits that are set, as the logic does} {
    tdc::decode [levels x code 00010111] 0.7 x
} 0

test decode-case {each case reads its own levels} {
    set log "[levels zero_code code 00001111][levels code_plus_0p4 code 00011111]"
    list [tdc::decode $log 0.7 zero_code] [tdc::decode $log 0.7 code_plus_0p4]
} {0 1}

test decode-tie {a bit between the rails is read against half the supply, in both directions} -body {
    list [tdc::decode [levels x code 00061111] 0.7 x] [tdc::decode [levels x code 00001411] 0.7 x]
} -result {1 -1} -errorOutput "tdc: x_code4 at 0.42 V, a tie\ntdc: x_code2 at 0.28 V, a tie\n"

test decode-missing {a missing bit is an error} -body {
    tdc::decode [regsub {x_code5[^\n]*\n} [levels x code 00001111] ""] 0.7 x
} -returnCodes error -match glob -result {*x_code5 is missing*}

test decode-failed {a failed measure of a bit is an error} -body {
    tdc::decode [regsub {(x_code2\s*=\s*)\S+} [levels x code 00001111] {\1failed}] 0.7 x
} -returnCodes error -match glob -result {*x_code2 is missing*}

# extension
test extension-read {region bits come back bit 0 first, with lead} {
    tdc::extension "[levels lag_1ns region 00111][levels lag_1ns lead 1]" 0.7 lag_1ns
} {{1 1 1 0 0} 1}

test extension-missing {a missing lead is an error} -body {
    tdc::extension [levels lag_1ns region 00111] 0.7 lag_1ns
} -returnCodes error -match glob -result {*lag_1ns_lead is missing*}

test expected-between {between thresholds every bit is known, for either sign} {
    list [tdc::expected 5] [tdc::expected -5] [tdc::expected 0.5] [tdc::expected 20]
} {{1 1 1 0 0} {1 1 1 0 0} {0 0 0 0 0} {1 1 1 1 1}}

test expected-ties {0.5, 1 and 2 ns at 125 ps a unit sit on the thresholds of 4, 8 and 16 units} {
    list [tdc::expected 4] [tdc::expected 8] [tdc::expected -16]
} {{1 1 x 0 0} {1 1 1 x 0} {1 1 1 1 x}}

test region-error-count {each wrong bit counts, a tie bit does not} {
    list [tdc::region_error {1 1 0 0 0} {1 1 x 0 0}] [tdc::region_error {1 1 1 0 0} {1 1 x 0 0}] \
        [tdc::region_error {0 1 0 1 0} {1 1 x 0 0}] [tdc::region_error {1 1 1 1 1} {0 0 0 0 0}]
} {0 0 2 5}

test region-error-short {a thermometer of the wrong length is an error} -body {
    tdc::region_error {1 1 1} {1 1 x 0 0}
} -returnCodes error -match glob -result {*region bits*}

# flash error
test flash-exact {eight flash steps of one unit are no error} -body {
    tdc::flash_error [delays 4.1e-9 0.1e-9 200e-12 15.625e-12]
} -match within -result {1e-9 0}

test flash-sign {a flash line 0.4 step long or short is 0.4 step off} -body {
    set long [expr {(125e-12 + 0.4 * 15.625e-12) / 8}]
    set short [expr {(125e-12 - 0.4 * 15.625e-12) / 8}]
    list [tdc::flash_error [delays 4.1e-9 0.1e-9 200e-12 $long]] \
        [tdc::flash_error [delays 4.1e-9 0.1e-9 200e-12 $short]]
} -match within -result {1e-6 0.4 0.4}

test flash-unit {the flash line is held against the measured unit less the unloaded one} -body {
    tdc::flash_error [delays 4.7e-9 0.3e-9 200e-12 [expr {4.4e-9 / 256}]]
} -match within -result {1e-6 0}

test flash-swapped {taps read in the wrong order are far off} -body {
    expr {[tdc::flash_error [delays 4.1e-9 0.1e-9 200e-12 -15.625e-12]] > 15}
} -result 1

test flash-missing {a missing tap is an error} -body {
    tdc::flash_error [regsub {tap8[^\n]*\n} [delays 4.1e-9 0.1e-9 200e-12 15.625e-12] ""]
} -returnCodes error -match glob -result {*tap8 is missing*}

test flash-garbled {a garbled delay is an error} -body {
    tdc::flash_error [regsub {(replica_delay\s*=\s*)\S+} [delays 4.1e-9 0.1e-9 200e-12 15.625e-12] {\1garbled}]
} -returnCodes error -match glob -result {*replica_delay is missing*}

# fb source
proc pulse_times {errors} {
    set line [tdc::feedback $errors]
    regexp {pwl\((.*)\)} $line -> points
    set times {}
    foreach {time value} $points {
        lappend times $time
    }
    return [lrange $times 1 end]
}

test feedback-times {each pulse starts its error after its reference edge and is one ring period wide} -body {
    pulse_times {0 1e-9 -0.5e-9}
} -match within -result {1e-13 1e-10 1.2e-10 3.6667e-10 3.8667e-10 5.1e-9 5.12e-9 5.3667e-9 5.3867e-9 7.6e-9 7.62e-9 7.8667e-9 7.8867e-9}

test feedback-overlap {pulses that run into each other are refused} -body {
    tdc::feedback {2e-9 -2e-9}
} -returnCodes error -match glob -result {*overlap*}

test deck-cases {each case is read on the reference edge after its own} -body {
    set deck [tdc::deck /dev/null 67 {{warm 0} {zero_code 0} {code_plus_0p4 0.4}} 0 5e-12]
    list [regexp {meas tran zero_code_code3 find v\(code3\) when v\(ref\)=\{vdd/2\} rise=3} $deck] \
        [regexp {meas tran code_plus_0p4_lead find v\(lead\) when v\(ref\)=\{vdd/2\} rise=4} $deck] \
        [regexp {warm_} $deck] [regexp {vext ext_on 0 0\n} $deck] [regexp {\.tran 2e-12 \S+ 0 5e-12} $deck]
} -result {1 1 0 1 1}

test deck-tolerance {the flash run keeps reltol 1e-4 and the extension run takes 2e-3} -body {
    list [regexp -line {^\.options .*reltol=1e-4 } [tdc::deck /dev/null 67 {{zero_code 0}} 0 5e-12]] \
        [regexp -line {^\.options .*reltol=2e-3 } [tdc::deck /dev/null 67 {{zero_code 0}} 1 5e-12]]
} -result {1 1}

test deck-saved {every node that a measure reads is saved} -body {
    set deck [tdc::deck /dev/null 67 {{warm 0} {zero_code 0} {code_plus_0p4 0.4}} 1 5e-12]
    regexp -line {^\.save (.*)$} $deck -> saved
    set missing {}
    foreach line [split $deck \n] {
        if {![string match .meas* $line]} continue
        foreach {-> net} [regexp -all -inline {v\(([^)]+)\)} $line] {
            if {"v($net)" ni $saved && "v($net)" ni $missing} {
                lappend missing v($net)
            }
        }
    }
    list [llength $saved] $missing [expr {"v(xtdc.x1.tap8)" in $saved}]
} -result {21 {} 1}

test deck-pins {the tdc pins follow the cell's port order, code 7 and region 4 first} -body {
    regexp {xtdc ref fb ext_on code7 code6 code5 code4 code3 code2 code1 code0 region4 region3 region2 region1 region0 lead bias_tdc vdd 0 tdc} \
        [tdc::deck /dev/null 67 {{zero_code 0}} 1 5e-12]
} -result 1

# seed results
proc seed_result {args} {
    dict merge {code 70 start_code 74 decisions 21 calibration_ns 340 c32_error_pct 0.5 flash_error_steps 0.2 zero_code 0 code_plus_0p4 0 code_minus_0p4 -1 calibration_cpu_s 90 flash_cpu_s 20} $args
}

proc calibration_result {args} {
    dict merge {code 74 start_code 64 decisions 26 c32_error_pct 0.3 replica_clear_error_pct 0.01 calibration_ns 418 cpu_s 120} $args
}

test result-read {a seed's result gives its figures} -body {
    dict get [tdc::check 3 [seed_result]] code_minus_0p4
} -result -1

test result-extension {the extension result carries its figures} -body {
    set result [tdc::check extension {extension_cpu_s 60 extension {ext_region_error_lag_1ns 0 ext_sign_error_lag_1ns 1}} extension]
    dict get [dict get $result extension] ext_sign_error_lag_1ns
} -result 1

test result-extension-empty {an extension result without figures is an error} -body {
    tdc::check extension {extension_cpu_s 60 extension {}} extension
} -returnCodes error -match glob -result {*no extension figures*}

test result-nominal-clear {a nominal calibration without the clear's error is an error, a seed's is not} -body {
    list [catch {tdc::check nominal [dict remove [calibration_result] replica_clear_error_pct] calibration} message] \
        [string match {*replica_clear_error_pct*} $message] [dict get [tdc::check 2 [seed_result code 67]] code] \
        [dict get [tdc::check nominal [calibration_result] calibration] decisions]
} -result {1 1 67 26}

test result-start {a seed's result without its start code or decisions is an error} -body {
    list [catch {tdc::check 3 [dict remove [seed_result] start_code]} message] [string match {*start_code*} $message] \
        [catch {tdc::check 3 [dict remove [seed_result] decisions]} message] [string match {*decisions*} $message]
} -result {1 1 1 1}

test result-nominal-flash {the nominal flash result needs its codes} -body {
    list [dict get [tdc::check nominal {flash_error_steps 0.3 zero_code 0 code_plus_0p4 1 code_minus_0p4 0 flash_cpu_s 40} flash] code_plus_0p4] \
        [catch {tdc::check nominal {flash_error_steps 0.3 zero_code 0 code_plus_0p4 1 flash_cpu_s 40} flash}]
} -result {1 1}

test result-kind {a result of an unknown kind is an error} -body {
    tdc::check nominal [seed_result] other
} -returnCodes error -match glob -result {*kind other*}

test result-missing {a result that is no dict is an error} -body {
    tdc::check 3 "trim: code 70"
} -returnCodes error -match glob -result {*gave no result*}

test result-short {a result without a figure is an error} -body {
    tdc::check 3 [dict remove [seed_result] flash_error_steps]
} -returnCodes error -match glob -result {*flash_error_steps*}

test result-nan {a figure that is not a number is an error} -body {
    tdc::check 3 [seed_result c32_error_pct nan]
} -returnCodes error -match glob -result {*c32_error_pct*}

# study
test study-default {without KUMEX_TDC_STUDY the bench runs the groups that rows read} -body {
    unset -nocomplain ::env(KUMEX_TDC_STUDY)
    set plain [tdc::study]
    set ::env(KUMEX_TDC_STUDY) ""
    list $plain [tdc::study]
} -cleanup {
    unset -nocomplain ::env(KUMEX_TDC_STUDY)
} -result {{} {}}

test study-nominal {KUMEX_TDC_STUDY=nominal runs the nominal flash study, any other value is an error} -body {
    set ::env(KUMEX_TDC_STUDY) nominal
    set nominal [tdc::study]
    set ::env(KUMEX_TDC_STUDY) nomnial
    list $nominal [catch {tdc::study} message] $message
} -cleanup {
    unset -nocomplain ::env(KUMEX_TDC_STUDY)
} -result {nominal 1 {KUMEX_TDC_STUDY is nomnial, not nominal}}

# The bench's order with its runs replaced: each stand-in notes its call
# and returns a result of its kind.
proc with_stand_ins {script} {
    set ::calls {}
    set ::printed [dict create]
    set names {nominal_calibration seed nominal_extension nominal_flash}
    foreach name $names {
        rename tdc::$name tdc::real_$name
    }
    rename spice::figure spice::real_figure
    proc spice::figure {name value {format %.4g}} {
        dict lappend ::printed $name [format $format $value]
    }
    proc tdc::nominal_calibration {} {
        lappend ::calls calibration
        ::calibration_result code 74
    }
    proc tdc::seed {seed start} {
        lappend ::calls "seed $seed from $start"
        ::seed_result code [expr {$start + $seed % 3 - 1}] start_code $start decisions [expr {17 + $seed}]
    }
    proc tdc::nominal_extension {code} {
        lappend ::calls "extension at $code"
        dict create extension {ext_region_error_lag_1ns 0 ext_sign_error_lag_1ns 0} extension_cpu_s 60
    }
    proc tdc::nominal_flash {code} {
        lappend ::calls "flash at $code"
        dict create flash_error_steps 0.3 zero_code 0 code_plus_0p4 1 code_minus_0p4 0 flash_cpu_s 40
    }
    set status [catch {uplevel 1 $script} result options]
    foreach name $names {
        rename tdc::$name {}
        rename tdc::real_$name tdc::$name
    }
    rename spice::figure {}
    rename spice::real_figure spice::figure
    return -options $options $result
}

test main-order {the nominal calibration runs first, and every seed starts from its code} -body {
    set ::env(KUMEX_JOBS) 3
    with_stand_ins {
        tdc::main
        list [lindex $::calls 0] [lsort [lrange $::calls 1 end]]
    }
} -cleanup {
    unset -nocomplain ::env(KUMEX_JOBS)
} -result {calibration {{extension at 74} {seed 1 from 74} {seed 2 from 74} {seed 3 from 74} {seed 4 from 74} {seed 5 from 74} {seed 6 from 74} {seed 7 from 74} {seed 8 from 74}}} -errorOutput * -match glob

test main-figures {each seed prints its start code and decisions with its figures, the pool is printed, and CI prints no nominal flash figure} -body {
    set ::env(KUMEX_JOBS) 3
    with_stand_ins {
        tdc::main
        list [dict get $::printed pool_jobs] [dict get $::printed trim_start_code] [dict get $::printed calibration_decisions] \
            [dict get $::printed trim_code] [llength [dict get $::printed c32_error_pct]] \
            [dict get $::printed trim_start_code_nominal] [dict get $::printed calibration_decisions_nominal] \
            [dict get $::printed calibration_cpu_s] [dict get $::printed flash_cpu_s] [dict get $::printed extension_cpu_s] \
            [dict get $::printed tdc_cpu_s] [dict exists $::printed flash_error_nominal_steps] \
            [dict exists $::printed zero_code_nominal] [dict get $::printed ext_sign_error_lag_1ns]
    }
} -cleanup {
    unset -nocomplain ::env(KUMEX_JOBS)
} -result {3 {74 74 74 74 74 74 74 74} {18 19 20 21 22 23 24 25} {74 75 73 74 75 73 74 75} 8 64 26 840 160 60 1060 0 0 0} -errorOutput * -match glob

test main-study {the nominal study runs the nominal calibration and flash run, and no seed} -body {
    set ::env(KUMEX_TDC_STUDY) nominal
    with_stand_ins {
        tdc::main
        list $::calls [dict get $::printed flash_error_nominal_steps] [dict get $::printed code_plus_0p4_nominal] \
            [dict get $::printed trim_code_nominal] [dict exists $::printed trim_code] [dict get $::printed tdc_cpu_s]
    }
} -cleanup {
    unset -nocomplain ::env(KUMEX_TDC_STUDY)
} -result {{calibration {flash at 74}} 0.3 1 74 0 160}

test main-seed-fails {a seed that fails fails the bench, after every other task has ended} -body {
    with_stand_ins {
        rename tdc::seed tdc::good_seed
        proc tdc::seed {seed start} {
            if {$seed == 5} {
                lappend ::calls "seed 5 failed"
                error "trim: calibration failed"
            }
            tdc::good_seed $seed $start
        }
        set status [catch {tdc::main} message]
        rename tdc::seed {}
        rename tdc::good_seed tdc::seed
        list $status $message [llength $::calls] [dict exists $::printed c32_error_pct]
    }
} -result {1 {trim: calibration failed} 10 0}

# seed, with the runs replaced
test seed-mismatch {a seed runs on a copy of the netlist in which every device draws its own offset, under its own seed, from the start code given} -body {
    set path [file join $scratch cells.spice]
    spice::write $path ".subckt delay_unit a vss\nN1 a a vss vss nmos_rvt l=20n nfin=2 m=1\n.ends\n"
    set header [file join $scratch header.spice]
    spice::write $header "* corner\n.option seed=1\n.param vdd=0.7\n"
    set ::env(SIGNOFF_NETLIST) $path
    set ::env(SIGNOFF_HEADER) $header
    rename tdc::measure tdc::real_measure
    proc tdc::measure {dir netlist start header} {
        set handle [open $netlist]
        set cells [read $handle]
        close $handle
        set handle [open $header]
        set text [read $handle]
        close $handle
        list $cells $text [expr {$::env(SIGNOFF_HEADER) ne $header}] $start
    }
    set status [catch {tdc::seed 4 74} result]
    rename tdc::measure {}
    rename tdc::real_measure tdc::measure
    set ::env(SIGNOFF_NETLIST) /dev/null
    set ::env(SIGNOFF_HEADER) /dev/null
    if {$status} {
        error $result
    }
    lassign $result cells header own start
    list [regexp {N1 a a vss vss nmos_rvt l=20n nfin=2 m=1 delvtrand=\{agauss\(0, sigma_vt / 1.41421, 1\)\}} $cells] \
        [string range $header 0 [string first "\n" $header]] [regexp {seed=1} $header] $own $start
} -result {1 {.options seed=4
} 0 1 74}

test seed-missing-size {a device without its number of fins is refused} -body {
    set path [file join $scratch cells.spice]
    spice::write $path ".subckt delay_unit a vss\nN1 a a vss vss nmos_rvt l=20n m=1\n.ends\n"
    set header [file join $scratch header.spice]
    spice::write $header "* corner\n.option seed=1\n"
    set ::env(SIGNOFF_NETLIST) $path
    set ::env(SIGNOFF_HEADER) $header
    set status [catch {tdc::seed 5 74} result]
    set ::env(SIGNOFF_NETLIST) /dev/null
    set ::env(SIGNOFF_HEADER) /dev/null
    list $status [string match {*no nfin*} $result]
} -result {1 1}

cleanupTests
