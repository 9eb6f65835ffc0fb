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

cleanupTests
