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

# CPU seconds from the runner's records

proc with_records {records script} {
    set saved $spice::finished
    set spice::finished [lmap record $records {
        lassign $record dir cpu
        dict create dir $dir deck run.cir cpu $cpu failed 0
    }]
    set status [catch {uplevel 1 $script} result options]
    set spice::finished $saved
    return -options $options $result
}

test spent-patterns {runs below the corner's folder that match any pattern} -body {
    with_records {{/c/trim/calibration_50ps 2.0} {/c/trim/calibration_20ps 30.5}
        {/c/fit/coarse/sweep_first 4.0} {/c/lock_code 10.0} {/c/free_running 100.0}
        {/c/free_running_1 50.0} {/c/transistor 7.0} {/c/other/trim/x 1000.0}} {
        list [loop::spent /c trim/*] [loop::spent /c fit/* lock_code] [loop::spent /c free_running* transistor*] \
            [loop::spent /c *]
    }
} -result {32.5 14.0 157.0 1203.5}

test spent-none {no matching run is no CPU} -body {
    with_records {{/c/trim/calibration_50ps 2.0}} {loop::spent /c model*}
} -result 0.0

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

test correction_ratio-known {a correction of beta times the step against it is 1} -body {
    list [loop::correction_ratio -9e-12 50e-12 0.18] [loop::correction_ratio 9e-12 -50e-12 0.18]
} -match within -result {1e-9 1.0 1.0}

test correction_ratio-half {half the expected correction is 0.5, twice it 2} -body {
    list [loop::correction_ratio -4.5e-12 50e-12 0.18] [loop::correction_ratio -18e-12 50e-12 0.18]
} -match within -result {1e-9 0.5 2.0}

test correction_ratio-wrong-sign {a correction that follows the step is negative} -body {
    loop::correction_ratio 9e-12 50e-12 0.18
} -match within -result {1e-9 -1.0}

test correction_ratio-garbled {a garbled correction fails} -body {
    loop::correction_ratio "" 50e-12 0.18
} -returnCodes error -result {the correction "" is not a number}

test correction_ratio-no-beta {a beta of zero fails} -body {
    loop::correction_ratio -9e-12 50e-12 0
} -returnCodes error -match glob -result {no correction ratio*}

test correction_sign-opposes {1 when the correction opposes the step by over a tenth of beta times it} -body {
    list [loop::correction_sign 1.0] [loop::correction_sign 0.11]
} -result {1 1}

test correction_sign-follows {0 when the correction follows the step} -body {
    list [loop::correction_sign -1.0] [loop::correction_sign -0.11]
} -result {0 0}

test correction_sign-tiny {0 for a correction lost in the noise, such as -0.01 ps against 9 ps} -body {
    list [loop::correction_sign [loop::correction_ratio -0.01e-12 50e-12 0.18]] [loop::correction_sign 0.0]
} -result {0 0}

test correction_sign-garbled {a garbled ratio fails} -body {
    loop::correction_sign ""
} -returnCodes error -match glob -result *

# ring cycles slipped at any edge

test ring_slips-none {errors inside half a ring period give none} -body {
    loop::ring_slips {50e-12 -20e-12 130e-12 -130e-12} 266.7e-12
} -result 0

test ring_slips-divide-by-14 {a divider that counts 14 loses a ring period a cycle} -body {
    loop::ring_slips {-266.7e-12 -533.3e-12 -800e-12} 266.7e-12
} -result -3

test ring_slips-divide-by-16 {a divider that counts 16 gains one} -body {
    loop::ring_slips {2e-12 270e-12 540e-12} 266.7e-12
} -result 2

test ring_slips-order {the largest in magnitude is kept in either order} -body {
    list [loop::ring_slips {-300e-12 560e-12} 266.7e-12] [loop::ring_slips {560e-12 -300e-12} 266.7e-12]
} -result {2 2}

test ring_slips-tie {the first of two equal magnitudes is kept} -body {
    list [loop::ring_slips {-270e-12 270e-12} 266.7e-12] [loop::ring_slips {270e-12 -270e-12} 266.7e-12]
} -result {-1 1}

test ring_slips-empty {no errors fail} -body {
    loop::ring_slips {} 266.7e-12
} -returnCodes error -match glob -result *

test ring_slips-garbled {a garbled error fails} -body {
    loop::ring_slips {1e-12 x} 266.7e-12
} -returnCodes error -match glob -result *

# reference spur from clock edges

proc modulated_edges {peak cycles {phase 0}} {
    set clock_period [expr {4e-9 / 15}]
    set edges {}
    for {set k 0} {$k < 15 * $cycles} {incr k} {
        set time [expr {1e-9 + $k * $clock_period}]
        lappend edges [expr {$time + $peak * sin(2 * acos(-1) * ($time - 1e-9) / 4e-9 + $phase)}]
    }
    return $edges
}

test reference_spur-known {a peak deviation of 0.5 ps at 3.75 GHz is 20 log10(pi f dt)} -body {
    loop::reference_spur [modulated_edges 0.5e-12 10] 4e-9
} -match within -result [list 0.01 [expr {20 * log10(acos(-1) * 3.75e9 * 0.5e-12)}]]

test reference_spur-double {twice the deviation is 6 dB higher} -body {
    expr {[loop::reference_spur [modulated_edges 1e-12 10 0.7] 4e-9] - [loop::reference_spur [modulated_edges 0.5e-12 10 0.7] 4e-9]}
} -match within -result {0.01 6.0206}

test reference_spur-drift {a constant frequency offset is no spur} -body {
    set edges [lmap edge [modulated_edges 0.5e-12 10] {expr {$edge * 1.001}}]
    loop::reference_spur $edges 4e-9
} -match within -result [list 0.02 [expr {20 * log10(acos(-1) * 3.75e9 * 0.5e-12)}]]

test reference_spur-drifting {a frequency that drifts linearly is no spur} -body {
    set edges {}
    foreach edge [modulated_edges 0.5e-12 10] {
        lappend edges [expr {$edge + 2e-6 * ($edge - 1e-9) * ($edge - 1e-9) / 4e-9}]
    }
    loop::reference_spur $edges 4e-9
} -match within -result [list 0.05 [expr {20 * log10(acos(-1) * 3.75e9 * 0.5e-12)}]]

test reference_spur-short {edges over less than two reference periods fail} -body {
    loop::reference_spur [modulated_edges 0.5e-12 1.5] 4e-9
} -returnCodes error -match glob -result {*reference periods*}

test reference_spur-unsorted {edges out of order fail} -body {
    loop::reference_spur [lreverse [modulated_edges 0.5e-12 10]] 4e-9
} -returnCodes error -match glob -result *

# the spine from the switch output of a run

test spine_deck-source {the switch output drives the spine through its samples, on the spine's own supply} -body {
    set table [dict create time {0 1e-10 2e-10} v(clock_out) {0 0.35 0.7}]
    set lines [split [loop::spine_deck {header h.spice netlist n.spice} $table 2e-10 {5e-12 0}] \n]
    list [lsearch -inline -glob $lines "+ 0 0 *"] [lsearch -inline -glob $lines xspine*] [lsearch -inline -glob $lines vspine*] \
        [lsearch -inline -glob $lines .tran*]
} -result {{+ 0 0 1e-10 0.35 2e-10 0.7} {xspine clock_out tile vdd_spine 0 spine} {vspine vdd_spine 0 {vdd}} {.tran 5e-12 2e-10}}

test spine_deck-missing {a table without the switch output fails} -body {
    loop::spine_deck {header h.spice netlist n.spice} [dict create time {0 1e-10} v(fb) {0 0.7}] 1e-10 {5e-12 0}
} -returnCodes error -match glob -result *

# the method's floor beside the spur

# edges modulated at a frequency, over whole reference periods plus one edge
proc tone_edges {peak periods frequency} {
    set clock_period [expr {4e-9 / 15}]
    set edges {}
    for {set k 0} {$k <= 15 * $periods} {incr k} {
        set time [expr {1e-9 + $k * $clock_period}]
        lappend edges [expr {$time + $peak * sin(2 * acos(-1) * ($time - 1e-9) * $frequency)}]
    }
    return $edges
}

test sideband-known {a tone beside the reference reads as its own sideband} -body {
    loop::sideband [tone_edges 0.5e-12 9 [expr {10 / 9.0 * 250e6}]] 4e-9 [expr {10 / 9.0 * 250e6}]
} -match within -result [list 0.01 [expr {20 * log10(acos(-1) * 3.75e9 * 0.5e-12)}]]

test spur_floor-reference {a tone at the reference leaves the floor far below it} -body {
    set edges [tone_edges 0.5e-12 9 250e6]
    expr {[loop::reference_spur $edges 4e-9] - [loop::spur_floor $edges 4e-9] > 30}
} -result 1

test spur_floor-beside {the highest of the four neighbours is the floor, on either side} -body {
    set level [expr {20 * log10(acos(-1) * 3.75e9 * 0.5e-12)}]
    set results {}
    foreach cycles {7 8 10 11} {
        set edges [tone_edges 0.5e-12 9 [expr {$cycles / 9.0 * 250e6}]]
        lappend results [format %.2f [expr {[loop::spur_floor $edges 4e-9] - $level}]] \
            [expr {[loop::reference_spur $edges 4e-9] < $level - 30}]
    }
    return $results
} -result {0.00 1 0.00 1 0.00 1 0.00 1}

test spur_floor-short {edges over less than two reference periods fail} -body {
    loop::spur_floor [tone_edges 0.5e-12 1 250e6] 4e-9
} -returnCodes error -match glob -result {*reference periods*}

test spur_floor-garbled {a garbled edge fails} -body {
    loop::spur_floor [lreplace [tone_edges 0.5e-12 9 250e6] 3 3 x] 4e-9
} -returnCodes error -match glob -result {*not a finite number*}

test reference-pulse {the pulse reference starts off the grid} -body {
    lindex [split [loop::reference 1e-9 {5e-12 0}] \n] 0
} -result {vref ref_source 0 pulse(0 {vdd} 1.0005e-09 2e-11 2e-11 1.98e-09 4e-09)}

test reference-smooth {the smooth reference has raised-cosine edges from the same start} -body {
    set line [lindex [split [loop::reference 1e-9 {3e-12 1}] \n] 0]
    list [string match "bref ref_source 0 v = vdd * (time < 1.0005e-09 ? 0 :*" $line] [string match *cos* $line]
} -result {1 1}

test tran-step {the largest step of the shape sets the transient} -body {
    list [loop::tran 40e-9 {3e-12 1}] [loop::tran 40e-9 {5e-12 0} 1n]
} -result {{.tran 3e-12 4e-08} {.tran 5e-12 4e-08 0 1n}}

# the model against the settling runs

test model_difference-worst {largest difference as a share of the step} -body {
    loop::model_difference {100e-12 50e-12 10e-12} {100e-12 42e-12 12e-12} 100e-12 3
} -match within -result {1e-12 0.08}

test model_difference-order {the worst in either order and either argument} -body {
    list [loop::model_difference {4e-12 0 0} {0 1e-12 0} 100e-12 3] \
        [loop::model_difference {0 0 4e-12} {0 1e-12 0} 100e-12 3] \
        [loop::model_difference {0 1e-12 0} {4e-12 0 0} 100e-12 3]
} -match within -result {1e-12 0.04 0.04 0.04}

test model_difference-sign {errors of opposite sign differ by their sum} -body {
    loop::model_difference {-20e-12 0} {20e-12 0} 100e-12 2
} -match within -result {1e-12 0.4}

test model_difference-longer-model {a model run longer than the settling run is read over the settling run's cycles} -body {
    loop::model_difference {0 0} {0 0 90e-12} 100e-12 2
} -match within -result {1e-12 0}

test model_difference-short {a settling run shorter than the count fails} -body {
    loop::model_difference {0 0} {0 0 0} 100e-12 60
} -returnCodes error -result {settling errors has 2 values, 60 are needed}

test model_difference-short-model {a model run shorter than the settling run fails} -body {
    loop::model_difference {0 0 0} {0 0} 100e-12 3
} -returnCodes error -result {model errors has 2 values, 3 are needed}

test model_difference-garbled {a garbled error fails} -body {
    loop::model_difference {0 nan 0} {0 0 0} 100e-12 3
} -returnCodes error -match glob -result {*not a finite number*}

# the model's first correction against the transistors'

test correction_error-known {a model correction 1 ps off an 10 ps one is 10%} -body {
    list [loop::correction_error -11e-12 -10e-12] [loop::correction_error -9e-12 -10e-12] [loop::correction_error 9e-12 10e-12]
} -match within -result {1e-9 10 10 10}

test correction_error-sign {a model correction of the wrong sign is over 100%} -body {
    loop::correction_error 10e-12 -10e-12
} -match within -result {1e-9 200}

test correction_error-zero {no share of a transistor correction of zero} -body {
    loop::correction_error 1e-12 0
} -returnCodes error -match glob -result {*of zero*}

test correction_error-garbled {a garbled correction fails} -body {
    loop::correction_error {} -10e-12
} -returnCodes error -match glob -result {*not a finite number*}

# the model's lock code in one band

proc nominal_model {} {
    set parameters $model::nominal
    dict set parameters header none
    return $parameters
}

test model_lock_code-known {at the nominal set's band 5 and trim 67 the lock code is the model library's} -body {
    set parameters [nominal_model]
    lassign [model::lock_point $parameters 67 15] band code
    list $band [expr {abs([loop::model_lock_code $parameters 67 5 15] - $code) < 2e-3}]
} -result {5 1}

test model_lock_code-band {a band that does not reach the target fails} -body {
    loop::model_lock_code [nominal_model] 67 20 15
} -returnCodes error -match glob -result {*band 20 at trim 67 does not reach 3.75 GHz*}

# phase errors of a model run from its wave

test model_result-known {errors from the first judged reference edge} -body {
    set path [file join $scratch model_known]
    file mkdir $path
    file copy -force [file join $cases model_wave.dat] [file join $path wave.dat]
    dict get [loop::model_result $path 4.2e-9 0.7 2] errors
} -match within -result {1e-15 1e-10 5e-11}

test model_result-short {a wave with fewer judged reference edges than cycles fails} -body {
    set path [file join $scratch model_short]
    file mkdir $path
    file copy -force [file join $cases model_wave.dat] [file join $path wave.dat]
    loop::model_result $path 4.2e-9 0.7 3
} -returnCodes error -match glob -result {*gives 2 reference edges, not 3*}

test model_result-missing {a missing wave fails} -body {
    loop::model_result [file join $scratch model_absent] 4.2e-9 0.7 2
} -returnCodes error -match glob -result {*does not exist*}

test model_result-garbled {a garbled wave fails} -body {
    set path [file join $scratch model_garbled]
    file mkdir $path
    file copy -force [file join $cases garbled.dat] [file join $path wave.dat]
    loop::model_result $path 4.2e-9 0.7 2
} -returnCodes error -match glob -result *

# logic state and gain

test loaded_code-integer {a state without fraction or residue drives its integer part} -body {
    list [loop::loaded_code {23488 0}] [loop::loaded_code [list [expr {367 << 6}] 63]]
} -result {367 367}

test loaded_code-carry {fraction and residue that reach 64 carry one code} -body {
    list [loop::loaded_code {23763 8}] [loop::loaded_code {23763 44}] [loop::loaded_code {23763 45}]
} -result {371 371 372}

test loaded_code-top {the carry is dropped at code 1023} -body {
    loop::loaded_code {65535 63}
} -result 1023

test logic-order {the logic's inputs are the wrapper's, accumulator first and clock last} -body {
    set text [loop::logic {23763 38} 11 2e-9]
    regexp {alogic \[(preset15_d [^\]]*)\]} [string map {"\n+ " " "} $text] -> inputs
    list [lindex $inputs 0] [lindex $inputs 16] [lindex $inputs 22] [lindex $inputs 28] [lindex $inputs end] [llength $inputs]
} -result {preset15_d preset_residue5_d gain5_d load_d clock_d 45}

test logic-outputs {the logic's outputs run from residue to ext_on, 69 in all} -body {
    set outputs [loop::logic_outputs]
    list [lindex $outputs 0] [lindex $outputs 6] [lindex $outputs 16] [lindex $outputs 32] [lindex $outputs 37] [lindex $outputs end] [llength $outputs]
} -result {residue5 dac_code9 accumulator15 binary_n4 unary_n30 ext_on 69}

test logic-levels {the loaded state and gain set their bits} -body {
    set text [loop::logic {23763 38} 11 2e-9]
    set levels {}
    foreach name {preset0 preset1 preset2 preset_residue1 preset_residue2 gain0 gain2 gain3} {
        regexp "(?n)^a$name ${name}_d (\\S+)$" $text -> level
        lappend levels $level
    }
    set levels
} -result {logic_high logic_high logic_low logic_high logic_high logic_high logic_low logic_high}

test logic-held-code {the dac controls are held at the loaded code, carry included} -body {
    set text [loop::logic {23763 45} 11 2e-9]
    set carried [regexp {(?n)^aheld_binary_n0 binary_n0_held logic_high$} $text]
    set text [loop::logic {23763 44} 11 2e-9]
    list $carried [regexp {(?n)^aheld_binary_n0 binary_n0_held logic_low$} $text] \
        [regexp {(?n)^aheld_binary_n4 binary_n4_held logic_low$} $text] \
        [regexp {(?n)^aheld_unary_n10 unary_n10_held logic_low$} $text] \
        [regexp {(?n)^aheld_unary_n11 unary_n11_held logic_high$} $text]
} -result {1 1 1 1 1}

test logic-range {a gain outside 0 to 63 fails} -body {
    loop::logic {23763 9} 64 2e-9
} -returnCodes error -result {the logic's gain 64 is not an integer from 0 to 63}

test logic-garbled {a garbled accumulator fails} -body {
    loop::logic {x 9} 11 2e-9
} -returnCodes error -match glob -result {the logic's accumulator x*}

test final_state-known {the whole accumulator and residue 1 ns after the edge} -body {
    set table [dict create time {0 1e-9 2e-9 3e-9} accumulator {100 23763.0004 23770 23780} residue {0 8.002 9 10}]
    loop::final_state $table 0.5e-9
} -result {23763 8}

test final_state-between {a level between two whole numbers fails} -body {
    set table [dict create time {0 1e-9 2e-9} accumulator {100 23763.4 23770} residue {0 8 9}]
    loop::final_state $table 0.5e-9
} -returnCodes error -match glob -result {the recorded accumulator is 23763.4000*}

test final_state-missing {a table without the residue fails} -body {
    set table [dict create time {0 1e-9 2e-9} accumulator {100 23763 23770}]
    loop::final_state $table 0.5e-9
} -returnCodes error -match glob -result *

test integral_gain-known {beta 0.18 and 566 kHz a code at 3.75 GHz give 11} -body {
    loop::integral_gain 0.18 566e3 3.75e9
} -result 11

test integral_gain-slow {half the DAC gain doubles the integral gain} -body {
    list [loop::integral_gain 0.18 366e3 3.75e9] [loop::integral_gain 0.18 283e3 3.75e9]
} -result {17 22}

test integral_gain-beta {the gain follows beta squared} -body {
    loop::integral_gain 0.36 566e3 3.75e9
} -result 45

test integral_gain-range {a gain past 63 fails} -body {
    loop::integral_gain 0.5 300e3 3.75e9
} -returnCodes error -match glob -result {the integral gain * leaves the logic's range*}

test integral_gain-garbled {a garbled DAC gain fails} -body {
    loop::integral_gain 0.18 "" 3.75e9
} -returnCodes error -match glob -result {the DAC gain "" is not a positive number}

# lock at the end of a settling run

test lock_cycle-last {lock just after the last reference edge counts every edge} -body {
    loop::lock_cycle {1e-9 5e-9 9e-9} 9.02e-9 4e-9
} -result 3

test lock_cycle-late {lock more than half a period after the last edge fails} -body {
    loop::lock_cycle {1e-9 5e-9 9e-9} 11.5e-9 4e-9
} -returnCodes error -match glob -result {*not within half a period*}

test lock_cycle-early {lock before the last edge fails} -body {
    loop::lock_cycle {1e-9 5e-9 9e-9} 5.02e-9 4e-9
} -returnCodes error -match glob -result {*not within half a period*}

test lock_cycle-garbled {a garbled lock time fails} -body {
    loop::lock_cycle {1e-9 5e-9 9e-9} nan 4e-9
} -returnCodes error -match glob -result {*not a finite number*}

test lock_cycle-empty {no reference edges fail} -body {
    loop::lock_cycle {} 1e-9 4e-9
} -returnCodes error -match glob -result {*empty*}

# runs through the runner, with a stand-in ngspice, whose line for each
# finished run is left out of the test output

set spice::progress 0

proc stand_in {dir body} {
    file mkdir [file join $dir bin]
    spice::write [file join $dir bin ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $dir bin ngspice] -permissions 0755
}

proc with_stand_in {dir script} {
    set path $::env(PATH)
    set ::env(PATH) "[file join $dir bin]:$path"
    set status [catch {uplevel 1 $script} result options]
    set ::env(PATH) $path
    return -options $options $result
}

# The stand-in stops the first run of each folder with a time step too
# small and lets the next one end.
set stopper {if [ -e tried ]; then echo "run $(cat tried)"; exit 0; fi
echo 1 > tried
echo 'doAnalyses: TRAN:  Timestep too small; time = 2e-09'
echo 'run simulation(s) aborted'}

test run-failed-log-kept {the log of a failed attempt is kept beside the repeat} -body {
    set dir [file join $scratch run_kept]
    stand_in $dir $stopper
    set folder [file join $dir runs one]
    file mkdir $folder
    spice::write [file join $folder deck.cir] "* one\n"
    with_stand_in $dir {
        set first [catch {loop::run $folder deck.cir} message options]
        set log [loop::run $folder deck.cir]
    }
    list $first [lindex [dict get $options -errorcode] 1] [string trim $log] \
        [string match {*Timestep too small*} [loop::read_text [file join $folder failed_0.log]]]
} -result {1 step {run 1} 1}

test run-passed-log-replaced {the log of an attempt that ran is not kept as failed} -body {
    set dir [file join $scratch run_replaced]
    stand_in $dir {echo "ran $(pwd)"}
    set folder [file join $dir runs one]
    file mkdir $folder
    spice::write [file join $folder deck.cir] "* one\n"
    with_stand_in $dir {
        loop::run $folder deck.cir
        loop::run $folder deck.cir
    }
    glob -nocomplain -directory $folder -tails *.log
} -result deck.log

test run-cpu-recorded {each run's CPU seconds go into the runner's records} -body {
    set dir [file join $scratch run_cpu]
    stand_in $dir {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done}
    set folder [file join $dir runs one]
    file mkdir $folder
    spice::write [file join $folder deck.cir] "* one\n"
    with_stand_in $dir {loop::run $folder deck.cir}
    expr {[spice::spent $folder] > 0}
} -result 1

# a result shared by the tasks that need it

proc reset_shared {} {
    set loop::kept {}
    set loop::pending {}
}

proc shared_task {name} {
    loop::shared key {
        lappend ::shared_calls $name
        yield
        yield
        string cat edge_of_$name
    }
}

test shared-once {tasks side by side run the script once and share its result} -body {
    reset_shared
    set ::shared_calls {}
    set results [spice::parallel {{shared_task first} {shared_task second}} 2]
    list $::shared_calls $results
} -result {first {edge_of_first edge_of_first}}

test shared-failure {a failure is given to every task, with its error code} -body {
    reset_shared
    set ::shared_calls {}
    proc failing_task {name} {
        loop::shared key {
            lappend ::shared_calls $name
            yield
            return -code error -errorcode {SPICE step {{}}} "run/probe: stopped"
        }
    }
    catch {spice::parallel {{failing_task first} {failing_task second}} 2} message options
    list $::shared_calls [lindex [dict get $options -errorcode] 1] [llength [split $message \n]]
} -result {first {step step} 2}

test shared-keys {each key runs its own script} -body {
    reset_shared
    list [loop::shared a {expr {1}}] [loop::shared b {expr {2}}] [loop::shared a {expr {3}}]
} -result {1 2 1}

test shared-outside {a call outside any task runs the script in the caller} -body {
    reset_shared
    set value 5
    loop::shared k {incr value}
    list $value [loop::shared k {incr value}]
} -result {6 6}

# N from the corner parameter

proc with_divide {value script} {
    set saved [array get ::env SIGNOFF_DIVIDE]
    if {$value eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_DIVIDE)
    } else {
        set ::env(SIGNOFF_DIVIDE) $value
    }
    set status [catch {uplevel 1 $script} result]
    unset -nocomplain ::env(SIGNOFF_DIVIDE)
    array set ::env $saved
    return -code $status $result
}

test chosen_divide-unset {no corner parameter is N = 15} -body {
    with_divide unset {loop::chosen_divide}
} -result 15

test chosen_divide-eight {signoff writes the parameter as a real number} -body {
    list [with_divide 8.0 {loop::chosen_divide}] [with_divide 8 {loop::chosen_divide}] [with_divide 12 {loop::chosen_divide}]
} -result {8 8 12}

test chosen_divide-below {N = 7 fails} -body {
    with_divide 7 {loop::chosen_divide}
} -returnCodes error -match glob -result {*not a whole N from 8 to 15}

test chosen_divide-above {N = 16 fails} -body {
    with_divide 16 {loop::chosen_divide}
} -returnCodes error -match glob -result {*not a whole N from 8 to 15}

test chosen_divide-fraction {N = 8.5 fails} -body {
    with_divide 8.5 {loop::chosen_divide}
} -returnCodes error -match glob -result {*not a whole N from 8 to 15}

test chosen_divide-garbled {a garbled N fails} -body {
    with_divide eight {loop::chosen_divide}
} -returnCodes error -match glob -result {*not a whole N from 8 to 15}

# coarse band choice

proc band_fit {slope} {
    dict create f_center 3e9 i_center 3e-3 band_center 8 f_band $slope f_band2 0 f_band3 0 \
        gamma 0.8 gamma_band 0 gamma_band2 0 gamma_current 0 u_low -1 u_high 1
}

test nearest_band-fast {3.75 GHz lies between bands 3 and 4, nearer 4} -body {
    loop::nearest_band [band_fit -0.05] 3e-3 3.75e9
} -result 4

test nearest_band-slow {2 GHz lies nearest band 16} -body {
    loop::nearest_band [band_fit -0.05] 3e-3 2e9
} -result 16

test nearest_band-rising {with frequency rising with band the far end is taken} -body {
    list [loop::nearest_band [band_fit 0.05] 3e-3 2e9] [loop::nearest_band [band_fit 0.05] 3e-3 3.75e9]
} -result {0 12}

test nearest_band-from {the search starts at the given band} -body {
    list [loop::nearest_band [band_fit -0.05] 3e-3 1.5e9 16] [loop::nearest_band [band_fit -0.05] 3e-3 1.5e9 25]
} -result {22 25}

test nearest_band-current {the current enters through gamma} -body {
    loop::nearest_band [band_fit -0.05] [expr {3e-3 * exp(0.2 / 0.8)}] 3e9
} -result 12

test nearest_band-garbled {a garbled current fails} -body {
    loop::nearest_band [band_fit -0.05] abc 2e9
} -returnCodes error -match glob -result {*not a positive number}

test coarse_sets-first {the first set is the one CI has always swept} -body {
    lindex [loop::coarse_sets] 0
} -result {0 4 8 12 16}

test fit_window-divide {4.5 ring periods after the settling time} -body {
    list [loop::fit_window 15] [loop::fit_window 8]
} -result {1.5e-09 2.55e-09}

# lock code on transistors

test code_state-fraction {a code with its fraction, residue zero} -body {
    list [loop::code_state 382.7] [loop::code_state 598] [loop::code_state 0]
} -result {{24493 0} {38272 0} {0 0}}

test code_state-range {a code beyond the DAC fails} -body {
    loop::code_state 1023.5
} -returnCodes error -match glob -result {*not a number from 0 to 1023}

test code_state-garbled {a garbled code fails} -body {
    loop::code_state x
} -returnCodes error -match glob -result {*not a number from 0 to 1023}

test next_lock_code-secant {the slope of the two runs finds the code} -body {
    loop::next_lock_code {400 420} {3.740e9 3.752e9} 3.75e9 500e3
} -match within -result {1e-6 416.6666667}

test next_lock_code-order {the same code from the codes in either order} -body {
    loop::next_lock_code {420 400} {3.752e9 3.740e9} 3.75e9 500e3
} -match within -result {1e-6 416.6666667}

test next_lock_code-close {codes closer than 4 take the fitted DAC gain} -body {
    loop::next_lock_code {400 402} {3.740e9 3.752e9} 3.75e9 500e3
} -match within -result {1e-6 398}

test next_lock_code-falling {a slope that is not positive takes the fitted DAC gain} -body {
    loop::next_lock_code {400 420} {3.752e9 3.740e9} 3.75e9 500e3
} -match within -result {1e-6 440}

test next_lock_code-range {a code beyond the DAC fails} -body {
    loop::next_lock_code {1000 1010} {3.0e9 3.001e9} 3.75e9 500e3
} -returnCodes error -match glob -result {*leaves the DAC}

test next_lock_code-garbled {a garbled frequency fails} -body {
    loop::next_lock_code {400 420} {3.740e9 nan} 3.75e9 500e3
} -returnCodes error -match glob -result {*not a number}

test next_lock_code-short {one code alone fails} -body {
    loop::next_lock_code {400} {3.740e9} 3.75e9 500e3
} -returnCodes error -match glob -result {*two codes*}

# the lock code search at zero error

proc search_fit {shape {drift 0.5e-12}} {
    set fit [band_fit -0.05]
    dict set fit f_center 3.75e9
    dict set fit band 8
    dict set fit code 500
    dict set fit lock 500.4
    dict set fit code_frequency 3.7495e9
    dict set fit i_lock 3e-3
    dict set fit i_code 1e-6
    dict set fit dac_gain 5e5
    dict set fit gain 11
    dict set fit beta_up 0.2
    dict set fit beta_dn 0.22
    dict set fit code_shape $shape
    dict set fit code_run [free_edges lock_code {32000 0} $drift]
    return $fit
}

# a free-running run whose settled fb period is 4 ns plus the drift, after
# a short first cycle
proc free_edges {name state drift} {
    dict create name $name state $state buffer_delay 30e-12 devices 750 \
        fb_edges [list 1.1e-9 3.6e-9 7.6e-9 [expr {11.6e-9 + $drift}] [expr {15.6e-9 + 2 * $drift}]]
}

# Runs in place of ngspice: free-running runs, the zero-error run with its
# drift and the ten-cycle runs with the next drift each, and the runs made
proc with_search_runs {zero drifts script} {
    set ::search_zero $zero
    set ::search_drifts $drifts
    set ::search_calls {}
    foreach name {free_run zero_error_run transistor_trio tile_edges} {
        rename loop::$name saved_$name
    }
    proc loop::tile_edges {corner dir trio shape} {
        return {}
    }
    proc loop::free_run {corner dir name trim band state gain shape} {
        lappend ::search_calls [list $name [expr {[lindex $state 0] / 64.0}]]
        free_edges $name $state 0
    }
    proc loop::zero_error_run {corner dir trim fit placement shape} {
        lappend ::search_calls [list zero_error [dict get $placement code]]
        return $::search_zero
    }
    proc loop::transistor_trio {corner dir trim fit placement code shape suffix} {
        set ::search_drifts [lassign $::search_drifts drift]
        lappend ::search_calls [list transistor$suffix [format %.3f $code]]
        dict create code $code drift $drift
    }
    set status [catch {uplevel 1 $script} result options]
    foreach name {free_run zero_error_run transistor_trio tile_edges} {
        rename loop::$name {}
        rename saved_$name loop::$name
    }
    return -options $options $result
}

test lock_search-first {the zero-error drift at the fitted code gives the code of the ten-cycle runs} -body {
    with_search_runs 1.7e-12 {0.2e-12} {
        set trio [loop::lock_search {vdd 0.7} /c 67 [search_fit {5e-12 0}] {5e-12 0}]
    }
    list [format %.3f [dict get $trio code]] [dict get $trio searches] [format %.3g [dict get $trio first_drift]] $::search_calls
} -result {503.186 1 1.7e-12 {{zero_error 500} {transistor 503.186}}}

test lock_search-next {a drift beyond 1.5 ps sends the search to the code of the last two} -body {
    with_search_runs 1.7e-12 {2e-12 0.1e-12} {
        set trio [loop::lock_search {vdd 0.7} /c 67 [search_fit {5e-12 0}] {5e-12 0}]
    }
    list [format %.3f [dict get $trio code]] [dict get $trio searches] $::search_calls
} -result {506.934 2 {{zero_error 500} {transistor 503.186} {transistor_2 506.934}}}

test lock_search-bound {a search that ends beyond 1.5 ps fails after its count} -body {
    with_search_runs 1.7e-12 {2e-12 -1.6e-12 1.6e-12 -1.6e-12 0} {
        loop::lock_search {vdd 0.7} /c 67 [search_fit {5e-12 0}] {5e-12 0}
    }
} -returnCodes error -match glob -result {the lock code search ends at code * with -1.60 ps a cycle at zero error, beyond 1.5 ps, after 4 steps}

test lock_search-edge {a drift of exactly 1.5 ps ends the search} -body {
    with_search_runs 0 {-1.5e-12} {
        dict get [loop::lock_search {vdd 0.7} /c 67 [search_fit {5e-12 0}] {5e-12 0}] searches
    }
} -result 1

test placement-code-run {the lock code run places the edges at its own shape} -body {
    with_search_runs 0 {} {
        set placement [loop::placement {vdd 0.7} /c 67 [search_fit {5e-12 0}] {5e-12 0}]
    }
    list [dict get $placement name] [dict get $placement code] [lmap edge [dict get $placement edges] {format %.6g $edge}] \
        [format %.6g [dict get $placement frequency]] $::search_calls
} -result {lock_code 500 {7.6e-09 1.16005e-08 1.5601e-08} 3.74953e+09 {}}

test placement-other-shape {at another shape a free-running run at the fitted code places the edges} -body {
    with_search_runs 0 {} {
        dict get [loop::placement {vdd 0.7} /c 67 [search_fit {5e-12 0}] {3e-12 0}] name
    }
    set ::search_calls
} -result {{free_running 500.0}}

test placement-garbled {a lock code run without a whole fb cycle leaves the placement to a new run} -body {
    set fit [search_fit {5e-12 0}]
    dict set fit code_run fb_edges {1e-9 2e-9}
    with_search_runs 0 {} {
        dict get [loop::placement {vdd 0.7} /c 67 $fit {5e-12 0}] name
    }
} -result free_running

# drift at zero error

proc settling_errors {drift beta start count} {
    set errors {}
    set error $start
    for {set k 0} {$k < $count} {incr k} {
        lappend errors $error
        set error [expr {(1 - $beta) * $error + $drift}]
    }
    return $errors
}

test zero_error_drift-known {the drift of a proportional loop from any start} -body {
    list [loop::zero_error_drift [settling_errors 1.5e-12 0.2 0 10] 0.2 0] \
        [loop::zero_error_drift [settling_errors -0.8e-12 0.25 3e-12 6] 0.25 1]
} -match within -result {1e-18 1.5e-12 -0.8e-12}

test zero_error_drift-from {the cycles before the given edge are left out} -body {
    loop::zero_error_drift {5e-12 0 1e-12 2e-12} 0.5 1
} -match within -result {1e-18 1.25e-12}

test zero_error_drift-short {too few errors after the given edge fail} -body {
    loop::zero_error_drift {0 1e-12 2e-12} 0.2 2
} -returnCodes error -result {phase errors has 3 values, 4 are needed}

test zero_error_drift-beta {a beta outside 0 to 1 fails} -body {
    loop::zero_error_drift {0 1e-12 2e-12} 1.2 0
} -returnCodes error -match glob -result {beta is 1.2*}

test zero_error_drift-garbled {a garbled error fails} -body {
    loop::zero_error_drift {0 x 2e-12} 0.2 0
} -returnCodes error -match glob -result {*not a finite number*}

test drift_frequency-known {a period 1 ps long is 15/4.001 GHz} -body {
    loop::drift_frequency 1e-12
} -match within -result [list 1 [expr {15 / 4.001e-9}]]

# fb edges placed at another code

test placed_edges-same {at the free-running code the edges stay} -body {
    loop::placed_edges {code 500 frequency 3.75e9 edges {5e-9 9e-9 13e-9}} 500 5e5
} -match within -result {1e-18 5e-9 9e-9}

test placed_edges-faster {a faster code brings the edges in by its share of the frequency} -body {
    loop::placed_edges {code 500 frequency 3.75e9 edges {5e-9 9e-9}} 503 5e5
} -match within -result [list 1e-18 [expr {5e-9 * 3.75e9 / 3.7515e9}] [expr {9e-9 * 3.75e9 / 3.7515e9}]]

test placed_edges-stopped {a DAC gain that stops the ring fails} -body {
    loop::placed_edges {code 500 frequency 3.75e9 edges {5e-9 9e-9}} 0 1e7
} -returnCodes error -match glob -result {*moves the ring*}

# settled fb edge of the free-running run

test settled_edge-first {the first edge after the time that ends a whole cycle} -body {
    loop::settled_edge {1.95e-9 5.95e-9 9.95e-9} 3e-9 4e-9
} -result 1

test settled_edge-short {an edge after a short first cycle is passed over} -body {
    loop::settled_edge {1.104e-9 3.123e-9 7.125e-9 11.123e-9} 3e-9 4e-9
} -result 2

test settled_edge-last {the last edge has no edge after it and is not taken} -body {
    loop::settled_edge {1.104e-9 3.123e-9 7.125e-9} 3e-9 4e-9
} -returnCodes error -match glob -result {*no whole fb cycle*}

test settled_edge-none {no edge after the time fails} -body {
    loop::settled_edge {1e-9 2e-9} 3e-9 4e-9
} -returnCodes error -match glob -result {*no whole fb cycle*}

test settled_edge-empty {no edges fail} -body {
    loop::settled_edge {} 3e-9 4e-9
} -returnCodes error -match glob -result {*fb edges*}

test settled_edge-unsorted {edges out of order fail} -body {
    loop::settled_edge {5.95e-9 1.95e-9 9.95e-9} 3e-9 4e-9
} -returnCodes error -match glob -result {*do not increase*}

# calibration on the loop level

# A table of the trim bits in time order, each code a row and "x" for a bit
# half way between the rails, at 0.7 V
proc trim_table {times codes} {
    set table [dict create time $times]
    for {set k 0} {$k < 7} {incr k} {
        dict set table v(trim$k) [lmap code $codes {
            expr {$code eq "x" ? 0.35 : (($code >> $k) & 1) * 0.7}
        }]
    }
    return $table
}

test trim_codes-changes {the code at each change, after the first readable point} -body {
    loop::trim_codes [trim_table {0 1 2 3 4 5} {x 66 66 65 x 66}] 0.7
} -result {1 66 3 65 5 66}

test trim_codes-half-bit {a point with one bit between the rails is passed over} -body {
    set table [trim_table {0 1 2} {64 64 127}]
    dict set table v(trim3) {0 0.3 0.7}
    loop::trim_codes $table 0.7
} -result {0 64 2 127}

test trim_codes-never {a code readable at no point fails} -body {
    loop::trim_codes [trim_table {0 1} {x x}] 0.7
} -returnCodes error -match glob -result {*readable at no point*}

test trim_codes-missing {a table without a trim bit fails} -body {
    set table [trim_table {0 1} {64 65}]
    dict unset table v(trim6)
    loop::trim_codes $table 0.7
} -returnCodes error -match glob -result {*no v(trim6)*}

test first_reversal-down {from above, the first step up} -body {
    loop::first_reversal {0 66 16 65 32 64 48 65 64 64}
} -result 48

test first_reversal-up {from below, the first step down} -body {
    loop::first_reversal {0 62 16 63 32 64 48 63}
} -result 48

test first_reversal-none {a code that never turns fails} -body {
    loop::first_reversal {0 66 16 65 32 64}
} -returnCodes error -match glob -result {*never reversed: 66 65 64}

test first_reversal-jump {a move of two codes fails} -body {
    loop::first_reversal {0 66 16 64 32 65}
} -returnCodes error -match glob -result {*from 66 to 64*}

# Rising edges of 1 ns pulses, each a step between two points 2 ps apart,
# on one time column for every node
proc pulse_table {waves} {
    set times {}
    dict for {name rises} $waves {
        foreach rise $rises {
            foreach offset {-1e-12 1e-12 0.999e-9 1.001e-9} {
                lappend times [expr {$rise + $offset}]
            }
        }
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times]
    dict for {name rises} $waves {
        dict set table $name [lmap time $times {
            set high 0
            foreach rise $rises {
                if {$time > $rise && $time < $rise + 1e-9} {
                    set high 1
                }
            }
            expr {$high * 0.7}
        }]
    }
    return $table
}

# replica delays of 4.30, 4.28, 4.24 and 4.20 ns against an unloaded 0.2 ns,
# 2.5, 2.0, 1.0 and 0% off 4 ns
set detector [pulse_table {
    v(xloop.even) {2e-9 10e-9 18e-9 26e-9}
    v(xloop.odd) {6e-9 14e-9 22e-9 30e-9}
    v(xloop.xbbpd.a_done) {6.3e-9 14.28e-9 22.24e-9 30.2e-9}
    v(xloop.xbbpd.b_done) {6.2e-9 14.2e-9 22.2e-9 30.2e-9}
}]

test replica_errors-held {every measurement after the time at a held code} -body {
    loop::replica_errors $detector {0 66 9e-9 65} 0 0.7
} -match within -result {1e-6 2.5 1.0 0.0}

test replica_errors-edge-before {a code that moved on the reference edge before the even edge counts as held} -body {
    loop::replica_errors $detector {0 66 6e-9 65} 0 0.7
} -match within -result {1e-6 2.0 1.0 0.0}

test replica_errors-moved {a measurement whose code moved in it or a period before is left out} -body {
    loop::replica_errors $detector {0 66 9e-9 65 17e-9 66} 0 0.7
} -match within -result {1e-6 2.5 0.0}

test replica_errors-after {measurements that start before the time are left out} -body {
    loop::replica_errors $detector {0 66} 9e-9 0.7
} -match within -result {1e-6 2.0 1.0 0.0}

test replica_errors-none {no measurement at a held code fails} -body {
    loop::replica_errors $detector {0 66 29e-9 65} 20e-9 0.7
} -returnCodes error -match glob -result {no whole detector measurement*}

test replica_errors-missing {a table without the replica's end fails} -body {
    set table $detector
    dict unset table v(xloop.xbbpd.a_done)
    loop::replica_errors $table {0 66} 0 0.7
} -returnCodes error -match glob -result {*a_done*}

cleanupTests
