package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tdc_nominal.tcl]
set cases [file join $root tests cases tdc_nominal]
set scratch [makeDirectory tdc_nominal]

# a signoff sim folder at one corner holding the named case as the bench's log
proc folder {name case} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spec tdc tt_0p70v_25c]
    file copy -force [file join $::cases $case] [file join $folder spec tdc tt_0p70v_25c command.log]
    return $folder
}

test outcome-figures {a study that printed every figure has no failure} -body {
    lassign [tdc_nominal::outcome [folder whole command.log]] figures failure
    list [dict get $figures flash_error_nominal_steps] [dict get $figures code_plus_0p4_nominal] \
        [dict get $figures replica_clear_error_pct] $failure
} -result {0.2514 0 0.01461 {}}

test outcome-failed {a study that stopped keeps what it printed, and names what is missing and the end of its log} -body {
    lassign [tdc_nominal::outcome [folder stopped failed.log]] figures failure
    list [dict get $figures trim_code_nominal] [string match {no flash_error_nominal_steps, zero_code_nominal, code_plus_0p4_nominal, code_minus_0p4_nominal, tdc_cpu_s; the log ends:*stopped at every rung*} $failure]
} -result {75 1}

test outcome-no-log {a folder without the bench's log is a failure} -body {
    file mkdir [file join $scratch empty]
    tdc_nominal::outcome [file join $scratch empty]
} -match glob -result {{} {*holds 0 tdc bench logs, not one}}

test outcome-empty-log {a log without any figure is a failure} -body {
    set folder [folder empty_log failed.log]
    spice::write [file join $folder spec tdc tt_0p70v_25c command.log] "tdc: the nominal devices gave no operating point\n"
    lassign [tdc_nominal::outcome $folder] figures failure
    list $figures [string match {no trim_code_nominal*gave no operating point} $failure]
} -result {{} 1}

test report-each-corner {each corner has its status, its failure and its figures} -body {
    set text [tdc_nominal::report [list tt_0p70v_25c {1 {flash_error_nominal_steps 0.2514} {}} \
        ss_0p665v_125c {1 {trim_code_nominal 36} {no tdc_cpu_s}}]]
    list [string match "*## tt_0p70v_25c*exit status 1, every figure printed*| flash_error_nominal_steps | 0.2514 |*" $text] \
        [string match "*## ss_0p665v_125c*failed: no tdc_cpu_s*| trim_code_nominal | 36 |*" $text]
} -result {1 1}

cleanupTests
