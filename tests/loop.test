package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches loop.tcl]
set cases [file join $root tests cases loop]
set scratch [makeDirectory loop]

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

# read_table writes its deduplicated copy beside the input
proc scratch_table {name} {
    set path [file join $::scratch $name]
    file copy -force [file join $::cases $name] $path
    return $path
}

# table reader

test read_table-times {a repeated time is kept once} -body {
    dict get [loop::read_table [scratch_table table.dat]] time
} -match within -result {1e-15 0 1e-10 2e-10 3e-10 4e-10 5e-10 6e-10}

test read_table-last-row {a repeated time keeps its last row} -body {
    dict get [loop::read_table [scratch_table table.dat]] code
} -match within -result {1e-12 10 10 11 12 13 14 15}

test read_table-columns {every column is read} -body {
    dict keys [loop::read_table [scratch_table table.dat]]
} -result {time v(ref) v(fb) code}

test read_table-garbled {a garbled table fails} -body {
    loop::read_table [scratch_table garbled.dat]
} -returnCodes error -match glob -result *

test read_table-missing {a missing table fails} -body {
    loop::read_table [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*absent.dat*}

test read_table-empty {an empty table fails} -body {
    set path [makeFile "" empty.dat $scratch]
    loop::read_table $path
} -returnCodes error -match glob -result {*empty*}

# rising edges at mid supply

test edges-rise {a rising edge is found at half the supply} -body {
    loop::edges [loop::read_table [scratch_table table.dat]] v(ref) 0.7
} -match within -result {1e-15 1.58333333e-10}

test edges-supply {the level follows the supply} -body {
    loop::edges [loop::read_table [scratch_table table.dat]] v(ref) 1.4
} -match within -result {1e-15 3e-10}

test edges-falling {a falling edge is not counted} -body {
    loop::edges [loop::read_table [scratch_table table.dat]] v(fb) 0.7
} -match within -result {1e-15 4.5e-10}

test edges-missing {a missing vector fails} -body {
    loop::edges [loop::read_table [scratch_table table.dat]] v(clock) 0.7
} -returnCodes error -match glob -result *

# time window

test window-inside {the window starts at the sample before from} -body {
    loop::window {0 1 2 3 4 5 6} {10 11 12 13 14 15 16} 1.5 4
} -result {{1 2 3 4} {11 12 13 14}}

test window-before {a window from before the first sample starts at it} -body {
    loop::window {0 1 2 3} {10 11 12 13} -5 2.5
} -result {{0 1 2} {10 11 12}}

test window-after {a window after the last sample holds only it} -body {
    loop::window {0 1 2 3} {10 11 12 13} 7 9
} -result {3 13}

# value at a time

test value_at-sample {the value of the last sample at or before the time} -body {
    set table [loop::read_table [scratch_table table.dat]]
    list [loop::value_at $table code 2.5e-10] [loop::value_at $table code 1e-10] [loop::value_at $table code 3e-10] \
        [loop::value_at $table code 9e-10]
} -match within -result {1e-12 11 10 12 15}

test value_at-early {a time before the first sample fails} -body {
    loop::value_at [loop::read_table [scratch_table table.dat]] code -1e-10
} -returnCodes error -result {no code before -1e-10 s}

test value_at-missing {a missing vector fails} -body {
    loop::value_at [loop::read_table [scratch_table table.dat]] flash 2e-10
} -returnCodes error -match glob -result *

# cpu time from a log

test cpu_seconds-line {the analysis time, not the elapsed time} -body {
    loop::cpu_seconds [case with_time.log]
} -result 2.56353

test cpu_seconds-none {a log without the line fails} -body {
    loop::cpu_seconds [case without_time.log]
} -returnCodes error -result {the log gives no analysis time}

test cpu_seconds-empty {an empty log fails} -body {
    loop::cpu_seconds ""
} -returnCodes error -result {the log gives no analysis time}

# device count

test device_count-hierarchy {devices through every level, m counting once} -body {
    set paths [list [file join $cases cells.spice] [file join $cases pair.spice]]
    list [loop::device_count $paths "xpair in out vdd 0 pair"] \
        [loop::device_count $paths "xbuffer in out vdd 0 buffer\nxinverter in\n+ out vdd 0 inverter\nN9 out 0 0 0 pmos_slvt nfin=1"] \
        [loop::device_count $paths "xunknown in out vdd 0 unknown\nvdd vdd 0 0.7\nnote_only"]
} -result {7 8 0}

test device_count-missing {a missing netlist fails} -body {
    loop::device_count [list [file join $cases absent.spice]] "xpair in out vdd 0 pair"
} -returnCodes error -match glob -result {*absent.spice*}

test count_lines-bodies {lines counted against given bodies} -body {
    set bodies [dict create leaf {{N1 d g s b nmos_rvt} {N2 d g s b pmos_lvt}} twice {{x1 a leaf} {x2 b leaf l=1}}]
    list [loop::count_lines $bodies {{x1 a twice}}] [loop::count_lines $bodies {{  N1 d g s b nmos_rvt  } {R1 a b 1}}] \
        [loop::count_lines $bodies {}]
} -result {4 1 0}

# judged window and worst of the settling run

test judged_error-window {only the last cycles are judged} -body {
    loop::judged_error {-90e-12 50e-12 3e-12 -7e-12 5e-12} 3
} -match within -result {1e-18 7e-12}

test judged_error-order {the worst in either order} -body {
    list [loop::judged_error {1e-12 2e-12 9e-12} 2] [loop::judged_error {1e-12 9e-12 2e-12} 2] \
        [loop::judged_error {1e-12 -9e-12 2e-12} 2] [loop::judged_error {1e-12 2e-12 -9e-12} 2]
} -match within -result {1e-18 9e-12 9e-12 9e-12 9e-12}

test judged_error-one {one judged cycle is the last} -body {
    loop::judged_error {-8e-12 -4e-12} 1
} -match within -result {1e-18 4e-12}

test judged_error-short {a shorter run judges every cycle} -body {
    loop::judged_error {-8e-12 -4e-12} 16
} -match within -result {1e-18 8e-12}

test judged_error-empty {no errors fail} -body {
    loop::judged_error {} 16
} -returnCodes error -match glob -result *

# larger slip count

test larger_slips-order {the larger in magnitude in either order} -body {
    list [loop::larger_slips 0 2] [loop::larger_slips 2 0] [loop::larger_slips 1 3] [loop::larger_slips 3 1]
} -result {2 2 3 3}

test larger_slips-negative {negative counts compare by magnitude} -body {
    list [loop::larger_slips 1 -2] [loop::larger_slips -2 1] [loop::larger_slips -1 2] [loop::larger_slips 2 -1] \
        [loop::larger_slips -3 0] [loop::larger_slips 0 -3]
} -result {-2 -2 2 2 -3 -3}

test larger_slips-tie {a tie keeps the settling count} -body {
    list [loop::larger_slips 0 0] [loop::larger_slips 1 -1] [loop::larger_slips -1 1]
} -result {0 1 -1}

# first correction and its sign

test first_correction-late {an fb edge later than the free-running edge} -body {
    loop::first_correction {1e-9 5e-9 9.03e-9 13e-9} 9e-9 4e-9
} -match within -result {1e-18 30e-12}

test first_correction-early {an fb edge earlier than the free-running edge} -body {
    loop::first_correction {1e-9 5e-9 8.98e-9 13e-9} 9e-9 4e-9
} -match within -result {1e-18 -20e-12}

test first_correction-half {an fb edge more than half a period early is the previous cycle} -body {
    loop::first_correction {6.9e-9 9.04e-9} 9e-9 4e-9
} -match within -result {1e-18 40e-12}

test first_correction-missing {no fb edge after the free-running edge fails} -body {
    loop::first_correction {1e-9 5e-9} 9e-9 4e-9
} -returnCodes error -result {no fb edge after 7e-09 s}

test first_correction-empty {no fb edges fail} -body {
    loop::first_correction {} 9e-9 4e-9
} -returnCodes error -result {no fb edge after 7e-09 s}

test correction_sign-opposes {1 when the correction opposes the step} -body {
    list [loop::correction_sign -10e-12 50e-12] [loop::correction_sign 10e-12 -50e-12]
} -result {1 1}

test correction_sign-follows {0 when the correction follows the step} -body {
    list [loop::correction_sign 10e-12 50e-12] [loop::correction_sign -10e-12 -50e-12]
} -result {0 0}

test correction_sign-none {0 when there is no correction} -body {
    list [loop::correction_sign 0 50e-12] [loop::correction_sign 0.0 -50e-12]
} -result {0 0}

test correction_sign-garbled {a garbled correction fails} -body {
    loop::correction_sign "" 50e-12
} -returnCodes error -match glob -result *

# step error of the model run

test step_error-worst {largest difference as a share of the step} -body {
    loop::step_error {0 -10e-12 5e-12} {0 -12e-12 1e-12} 50e-12
} -match within -result {1e-12 0.08}

test step_error-order {the worst in either order and either argument} -body {
    list [loop::step_error {4e-12 0} {0 1e-12} 50e-12] [loop::step_error {0 4e-12} {1e-12 0} 50e-12] \
        [loop::step_error {0 1e-12} {4e-12 0} 50e-12]
} -match within -result {1e-12 0.08 0.08 0.08}

test step_error-sign {responses of opposite sign differ by their sum} -body {
    list [loop::step_error {-20e-12} {20e-12} 50e-12] [loop::step_error {20e-12} {-20e-12} 50e-12]
} -match within -result {1e-12 0.8 0.8}

test step_error-length {responses of different length fail} -body {
    loop::step_error {0 1e-12} {0 1e-12 2e-12} 50e-12
} -returnCodes error -result {the model run gives 2 cycles against 3 on transistors}

test step_error-empty {empty responses fail} -body {
    loop::step_error {} {} 50e-12
} -returnCodes error -match glob -result *

cleanupTests
