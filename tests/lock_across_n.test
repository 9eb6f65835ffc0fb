package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lock_across_n.tcl]
set cases [file join $root tests cases lock_across_n]
set scratch [makeDirectory lock_across_n]

proc case {name} {
    lock_across_n::read_file [file join $::cases $name]
}

test figures-repeated {every value of a name printed more than once, in order} -body {
    set figures [lock_across_n::figures [case command.log]]
    list [dict get $figures phase_error_ps] [dict get $figures cycle_slips] [dict get $figures correction_ratio]
} -result {{10.8 7.42} {0 0 -1} 0.911}

test figures-log-lines {log lines with an equals sign are no figure} -body {
    dict keys [lock_across_n::figures [case command.log]]
} -result {phase_error_ps cycle_slips correction_ratio}

test figures-none {a log with no figure fails} -body {
    lock_across_n::figures "loop: corner tt_0p70v_25c\nloop: ngspice failed"
} -returnCodes error -result {the bench printed no figure}

test rows-status {each row with signoff's status, missed and unmeasured too} -body {
    lock_across_n::rows [case sim.log]
} -result {{lock_typical met} {lock_count missed} {model_agreement {not measured}}}

test rows-none {a log with no row gives none} -body {
    lock_across_n::rows "Not a sign-off."
} -result {}

test command_log-missing {a folder with no bench log fails} -body {
    lock_across_n::command_log [file join $scratch empty]
} -returnCodes error -match glob -result {*holds 0 loop bench logs, not one}

test command_log-found {the one bench log under the folder} -body {
    set folder [file join $scratch one]
    file mkdir [file join $folder spec loop tt_0p70v_25c_divide_8.0]
    close [open [file join $folder spec loop tt_0p70v_25c_divide_8.0 command.log] w]
    file tail [file dirname [lock_across_n::command_log $folder]]
} -result tt_0p70v_25c_divide_8.0

test report-failure {a failed run is recorded with its cause} -body {
    set text [lock_across_n::report [list {8 ss_0p665v_125c} {1 {{lock_count missed}} {} {the bench printed no figure}}]]
    list [string match "*## N = 8, ss_0p665v_125c*" $text] [string match "*exit status 1, the bench printed no figure*" $text] \
        [string match "*| lock_count | missed |*" $text]
} -result {1 1 1}

test runs_at_once-given {with no file the given number holds} -body {
    lock_across_n::runs_at_once [file join $scratch none] 2
} -result 2

test runs_at_once-file {a number in the file takes the place of the given one} -body {
    set folder [file join $scratch at_once]
    file mkdir $folder
    set handle [open [file join $folder runs_at_once] w]
    puts $handle 3
    close $handle
    lock_across_n::runs_at_once $folder 2
} -result 3

test runs_at_once-garbled {a file that holds no positive whole number fails} -body {
    set folder [file join $scratch at_once_garbled]
    file mkdir $folder
    set handle [open [file join $folder runs_at_once] w]
    puts $handle 0
    close $handle
    lock_across_n::runs_at_once $folder 2
} -returnCodes error -match glob -result {*not a positive whole number}

test collect-from-folder {a run read again from its folder, with its status from its rows} -body {
    set out [file join $scratch collected]
    file mkdir [file join $out n8_ss_0p665v_125c spec loop ss_0p665v_125c_divide_8.0]
    file copy -force [file join $cases command.log] [file join $out n8_ss_0p665v_125c spec loop ss_0p665v_125c_divide_8.0 command.log]
    file copy -force [file join $cases sim.log] [file join $out n8_ss_0p665v_125c.log]
    lock_across_n::collect $out
    set text [lock_across_n::read_file [file join $out results.md]]
    list [string match "*## N = 8, ss_0p665v_125c*status from its rows and log 1*" $text] \
        [string match "*| cycle_slips | 0, 0, -1 |*" $text] [string match "*N = 15*" $text]
} -result {1 1 0}

test collect-met {a run whose rows are all met and whose log ends has status 0} -body {
    lassign [lock_across_n::collect_run [file join $scratch collected_met] 15 tt_0p70v_25c] status
    set status
} -setup {
    set out [file join $scratch collected_met]
    file mkdir [file join $out n15_tt_0p70v_25c spec loop tt_0p70v_25c]
    file copy -force [file join $cases command.log] [file join $out n15_tt_0p70v_25c spec loop tt_0p70v_25c command.log]
    set handle [open [file join $out n15_tt_0p70v_25c.log] w]
    puts $handle "row lock_count, met on the schematic: 0 cycles\nNot a sign-off. Configured netlists"
    close $handle
} -result 0

test collect-unfinished {a log that does not end gives status 1} -body {
    set out [file join $scratch collected_unfinished]
    file mkdir [file join $out n15_ff_0p735v_m40c spec loop ff_0p735v_m40c]
    file copy -force [file join $cases command.log] [file join $out n15_ff_0p735v_m40c spec loop ff_0p735v_m40c command.log]
    close [open [file join $out n15_ff_0p735v_m40c.log] w]
    lassign [lock_across_n::collect_run $out 15 ff_0p735v_m40c] status rows figures failure
    list $status $failure
} -result {1 {signoff printed no row}}

cleanupTests
