package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]

# A record of one signal: rises every period from first, count of them,
# high for half a period.
proc clock_record {first period count} {
    set changes [list 0.0 0]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$first + $k * $period}]
        lappend changes $rise 1 [expr {$rise + $period / 2}] 0
    }
    return $changes
}

# checks run inside a case, with the counts restored afterwards
proc counted {body} {
    set before [list $logic::failures $logic::cases]
    set output ""
    set missed 0
    catch {uplevel 1 $body} message
    set result [list $logic::failures $logic::cases]
    lassign $before logic::failures logic::cases
    return [list [expr {[lindex $result 0] - [lindex $before 0]}] [expr {[lindex $result 1] - [lindex $before 1]}]]
}

test logic-value-at {the last value at or before a time, through the model library's value_at} -body {
    set pairs {0.0 a 1e-9 b 2e-9 c}
    list [model::value_at $pairs 0.5e-9] [model::value_at $pairs 1e-9] [model::value_at $pairs 5e-9] \
        [model::value_at {1e-9 a} 0.5e-9]
} -result {a b c {}}

test logic-first-after {the first time after one, up to a limit} -body {
    list [logic::first_after {1 2 3} 1.5] [logic::first_after {1 2 3} 3] [logic::first_after {1 2 3} 2 2.5] \
        [logic::first_after {1 2 3} 0.5 1]
} -result {2 {} {} 1}

test logic-fb-period {mean period of the 32 periods before a time} -body {
    set signals [dict create fb [clock_record 1e-9 4e-9 40]]
    set short [logic::fb_period $signals 1e-6]
    set signals [dict create fb [clock_record 1e-9 4.1e-9 40]]
    set long [logic::fb_period $signals 1e-6]
    list [format %.4f [expr {$short * 1e9}]] [format %.4f [expr {$long * 1e9}]]
} -result {4.0000 4.1000}

test logic-fb-period-window {only edges at or before the time count} -body {
    set changes [clock_record 1e-9 4e-9 40]
    lappend changes 200e-9 1 201e-9 0
    set signals [dict create fb $changes]
    format %.4f [expr {[logic::fb_period $signals 160e-9] * 1e9}]
} -result 4.0000

test logic-fb-period-short {fewer than 33 edges is an error} -body {
    logic::fb_period [dict create fb [clock_record 1e-9 4e-9 20]] 1e-6
} -returnCodes error -match glob -result {fewer than 33 fb edges*}

test logic-fb-period-missing {a record without fb is an error} -body {
    logic::fb_period [dict create ref [clock_record 1e-9 4e-9 40]] 1e-6
} -returnCodes error -match glob -result {*fb*}

test logic-check-pass-fail {a check reads its caller's variables and counts a failure} -body {
    counted {
        logic::case sample {
            set value 3
            logic::check sample "three" {$value == 3} "value $value"
            logic::check sample "four" {$value == 4} "value $value"
        }
    }
} -result {1 1} -output {sample: three: pass (value 3)
sample: four: FAIL (value 3)
sample: missed
}

test logic-case-error {a case that cannot run counts as failed} -body {
    counted {
        logic::case broken {
            error "no record"
        }
    }
} -result {1 1} -output {broken: could not run: no record
broken: missed
}

test logic-case-pass {a case whose checks pass counts no failure} -body {
    counted {
        logic::case clean {
            logic::check clean "one" {1 == 1} "-"
        }
    }
} -result {0 1} -output {clean: one: pass (-)
clean: passed
}

# A stopped reference in a synthetic record: edges every 4 ns to 400 ns,
# the flag at a given time, gate and sel moved with it, the code held and
# fb at N = 15 throughout.
proc loss_record {flag {code_moves 0}} {
    set signals [dict create]
    dict set signals ref [clock_record 4e-9 4e-9 100]
    dict set signals ref_lost [list 0.0 0 $flag 1]
    dict set signals gate [list 0.0 1 [expr {$flag + 10e-12}] 0]
    dict set signals sel [list 0.0 0 [expr {$flag + 10e-12}] 1]
    dict set signals fb [clock_record 4e-9 4e-9 1200]
    foreach bit {2 1 0} {
        dict set signals p$bit [list 0.0 1]
    }
    set codes [list 0.0 416]
    if {$code_moves} {
        lappend codes [expr {$flag + 1e-6}] 300
    }
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach {at value} $codes {
            lappend changes $at [expr {($value >> $bit) & 1}]
        }
        dict set signals dac_code$bit $changes
    }
    return $signals
}

test logic-loss-pass {a flag 1.5 periods after the first missing edge passes} -body {
    counted {
        logic::case loss {
            logic::check_loss loss [loss_record 410e-9] 400e-9 2.8e-6
        }
    }
} -result {0 1} -match glob -output {*flag within two periods: pass (1.50 periods*loss: passed
}

test logic-loss-late {a flag 2.5 periods after the first missing edge fails} -body {
    counted {
        logic::case loss {
            logic::check_loss loss [loss_record 414e-9] 400e-9 2.8e-6
        }
    }
} -result {1 1} -match glob -output {*flag within two periods: FAIL (2.50 periods*}

test logic-loss-code {a DAC code that moves after the flag fails} -body {
    counted {
        logic::case loss {
            logic::check_loss loss [loss_record 410e-9 1] 400e-9 2.8e-6
        }
    }
} -result {1 1} -match glob -output {*DAC code held: FAIL (code 416, 1 changes*}

# fb at N = 15 every 4 ns, with one period of a given length at a given
# index
proc fb_edges {count {index -1} {length 4e-9}} {
    set edges {}
    set time 4e-9
    for {set k 0} {$k < $count} {incr k} {
        lappend edges $time
        set time [expr {$time + ($k == $index ? $length : 4e-9)}]
    }
    return $edges
}

test logic-held-drift-straddle {the period that holds the flag is left out} -body {
    # edge 99 at 400 ns is the last reference edge, the flag at 402 ns
    format %.3f [logic::held_drift [fb_edges 700 99 4.6e-9] {0.0 7} 400e-9 402e-9 2e-6]
} -result 0.000

test logic-held-drift-after {a period 5% long after the flag} -body {
    format %.3f [logic::held_drift [fb_edges 700 150 4.2e-9] {0.0 7} 400e-9 402e-9 2e-6]
} -result 4.762

test logic-held-drift-fast {a period 5% short after the flag} -body {
    format %.3f [logic::held_drift [fb_edges 700 300 3.8e-9] {0.0 7} 400e-9 402e-9 2e-6]
} -result 5.263

test logic-held-drift-short {a record that ends before the window is an error} -body {
    logic::held_drift [fb_edges 300] {0.0 7} 400e-9 402e-9 2e-6
} -returnCodes error -match glob -result {only * fb periods*}

test logic-held-drift-program {a period without a divider program is an error} -body {
    logic::held_drift [fb_edges 700] {} 400e-9 402e-9 2e-6
} -returnCodes error -match glob -result {no divider program*}

# the bits of a bus, most significant first, from time and value pairs
proc bus_record {signals name high pairs} {
    for {set bit $high} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach {at value} $pairs {
            lappend changes $at [expr {($value >> $bit) & 1}]
        }
        dict set signals $name$bit $changes
    }
    return $signals
}

# A cold start that searches N = 15 at band 5 and loads N = 13 at band 9,
# then a change to 15 requested at 10 us that loads band 6 from code 512
# and relocks 0.35 us later; the arguments move the loaded band, the code
# and an early move to the reference.
proc neighbour_record {{loaded 6} {code 512} {early ""}} {
    set signals [dict create]
    set signals [bus_record $signals p 2 {0.0 7 0.5e-6 5 10.1e-6 7}]
    set signals [bus_record $signals band 4 [list 0.0 5 0.502e-6 9 10.102e-6 $loaded]]
    set signals [bus_record $signals dac_code 9 [list 0.0 400 5e-6 230 10.1e-6 $code 10.2e-6 300]]
    set ack_ref [list 0.0 0 10.05e-6 1 10.5e-6 0]
    if {$early ne ""} {
        set ack_ref [list 0.0 0 $early 1 [expr {$early + 0.1e-6}] 0 10.05e-6 1 10.5e-6 0]
    }
    dict set signals ack_ref $ack_ref
    dict set signals ack_pll [list 0.0 0 0.2e-6 1 10.05e-6 0 10.5e-6 1]
    dict set signals lock [list 0.0 0 0.3e-6 1 10.05e-6 0 10.35e-6 1]
    dict set signals fb [clock_record 1e-9 4e-9 3000]
    return $signals
}

test logic-stored-band {the band at the ring when the cold start left an N} -body {
    set signals [neighbour_record]
    list [logic::stored_band $signals 15 1e-6] [logic::stored_band $signals 13 11e-6]
} -result {5 9}

test logic-stored-band-last {an N left twice gives the band of the last time} -body {
    set signals [bus_record [dict create] p 2 {0.0 0 0.01e-6 7 0.2e-6 0 0.4e-6 1}]
    set signals [bus_record $signals band 4 {0.0 0 0.005e-6 16 0.3e-6 20 0.41e-6 17}]
    logic::stored_band $signals 8 1e-6
} -result 20

test logic-stored-band-never {an N that the cold start never left is an error} -body {
    logic::stored_band [neighbour_record] 13 5e-6
} -returnCodes error -match glob -result {*never left N = 13*}

test logic-neighbour-pass {the band above the stored one, loaded from mid code} -body {
    counted {
        logic::case neighbour {
            logic::check_neighbour neighbour [neighbour_record] 1e-6 5 10e-6 13 15 1 12e-6
        }
    }
} -result {0 1} -match glob -output {*neighbouring band loaded: pass (band 6 against 5 stored*neighbour: passed
}

test logic-neighbour-direction {the band below, away from mid code, fails} -body {
    counted {
        logic::case neighbour {
            logic::check_neighbour neighbour [neighbour_record 4] 1e-6 5 10e-6 13 15 1 12e-6
        }
    }
} -result {2 1} -match glob -output {*neighbouring band loaded: FAIL (band 4 against 5*band kept after relock: FAIL (band 4)*}

test logic-neighbour-down {a code near the top takes the band below} -body {
    counted {
        logic::case neighbour {
            logic::check_neighbour neighbour [neighbour_record 4] 1e-6 5 10e-6 13 15 -1 12e-6
        }
    }
} -result {0 1} -match glob -output {*neighbour: passed
}

test logic-neighbour-code {a load that is not from mid code fails} -body {
    counted {
        logic::case neighbour {
            logic::check_neighbour neighbour [neighbour_record 6 391] 1e-6 5 10e-6 13 15 1 12e-6
        }
    }
} -result {1 1} -match glob -output {*mid code loaded with it: FAIL (no code 512 near the load)*}

test logic-neighbour-backstop {a move to the reference before the request fails} -body {
    counted {
        logic::case neighbour {
            logic::check_neighbour neighbour [neighbour_record 6 512 5e-6] 1e-6 5 10e-6 13 15 1 12e-6
        }
    }
} -result {1 1} -match glob -output {*no move to the reference before the request: FAIL (ack_ref at 5.0 us)*}

# A warm start at N = 11 from band 9 and trim 68, locked at 2.8 us and on
# the PLL at 2.9 us, with every output at 0 until 11 ps as ngspice records
# them; the arguments give the trims and bands on the way.
proc warm_record {{trims {0.0 0 11e-12 64 1.01e-6 68}} {bands {0.0 0 11e-12 16 2.5e-6 9}}} {
    set signals [dict create]
    set signals [bus_record $signals p 2 {0.0 0 11e-12 7 2.5e-6 3}]
    set signals [bus_record $signals band 4 $bands]
    set signals [bus_record $signals trim 6 $trims]
    dict set signals lock {0.0 0 2.8e-6 1}
    dict set signals ack_pll {0.0 0 2.9e-6 1}
    dict set signals cal_fail {0.0 0}
    dict set signals fb [clock_record 1e-9 4e-9 1000]
    return $signals
}

set warm_table [dict create trim 68 band {8 12 9 11 10 10 11 9 12 8 13 7 14 6 15 5} \
    code {8 600 9 550 10 500 11 450 12 400 13 350 14 300 15 250}]

test logic-warm-start-pass {lock at the requested N from the table's band and the restored trim} -body {
    counted {
        logic::case warm {
            logic::check_warm_start warm [warm_record] 11 3.5e-6 $::warm_table
        }
    }
} -result {0 1} -match glob -output {*lock: pass (lock at 2.800 us)*restored trim, no calibration: pass (trims 64, 68 against 68 restored)*warm: passed
}

test logic-warm-start-calibrated {a trim that steps, as in a calibration, fails} -body {
    counted {
        logic::case warm {
            logic::check_warm_start warm [warm_record {0.0 0 11e-12 64 1.01e-6 65 1.02e-6 66 1.03e-6 68}] 11 3.5e-6 $::warm_table
        }
    }
} -result {1 1} -match glob -output {*restored trim, no calibration: FAIL (trims 64, 65, 66, 68 against 68 restored)*}

test logic-warm-start-searched {a band search fails} -body {
    counted {
        logic::case warm {
            logic::check_warm_start warm [warm_record {0.0 0 11e-12 64 1.01e-6 68} {0.0 0 11e-12 16 2.1e-6 24 2.3e-6 8 2.5e-6 9}] 11 3.5e-6 $::warm_table
        }
    }
} -result {1 1} -match glob -output {*table's band, no band search: FAIL (bands 8, 9, 16, 24 against 9 stored for N = 11)*}

test logic-warm-start-wrong-n {lock at another N fails} -body {
    counted {
        logic::case warm {
            logic::check_warm_start warm [warm_record] 12 3.5e-6 $::warm_table
        }
    }
} -result {3 1} -match glob -output {*N: FAIL (p 3)*}

# A shell line that writes a record of the reference alone, with its edges
# on the schedule beside the deck.
proc schedule_record {} {
    set header {$timescale 1 fs $end\n$var wire 1 ! ref_d $end\n$enddefinitions $end\n#0\n0!\n}
    return "{ printf '$header'; awk '/^rise/ {printf \"%.0f 1\\n\", \$2 * 1e15} /^fall/ {printf \"%.0f 0\\n\", \$2 * 1e15}' reference.txt | sort -n | awk '{print \"#\" \$1; print \$2 \"!\"}'; } > events.vcd"
}

# A stand-in ngspice that fails in a folder named broken, writes no record
# in one named garbled or late_warm, and otherwise writes a log with an
# analysis time of 99 s, which is elapsed time and not the CPU time of the
# run, and a record of the reference on its schedule.
proc stand_in {dir} {
    file mkdir [file join $dir bin]
    set script "#!/bin/sh\ncase \"\$(basename \"\$(pwd)\")\" in\n"
    append script "  broken) echo 'Error: no such vector'; exit 1 ;;\n"
    append script "  garbled) echo 'Total analysis time (seconds) = 99' ;;\n"
    append script "  late_warm) echo 'Total analysis time (seconds) = 99' ;;\n"
    append script "  *) echo 'Total analysis time (seconds) = 99'\n"
    append script "     [schedule_record] ;;\nesac\n"
    spice::write [file join $dir bin ngspice] $script
    file attributes [file join $dir bin ngspice] -permissions 0755
}

proc with_stand_in {dir body} {
    set path $::env(PATH)
    set ::env(PATH) "[file join $dir bin]:$path"
    set status [catch {uplevel 1 $body} result options]
    set ::env(PATH) $path
    return -options $options $result
}

test logic-simulate-side-by-side {every run ends, a failed or garbled run is kept as an error, and the CPU seconds are the runner's} -body {
    set dir [file join [tcltest::temporaryDirectory] logic_parallel]
    file delete -force $dir
    stand_in $dir
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/none"}]
    set plan [dict create ring_clock 0 events {} stop 5e-9 cases {one}]
    set plans [dict create broken $plan garbled $plan good $plan]
    set results [with_stand_in $dir {logic::simulate $dir $plans 2}]
    set cpu [dict get $results good cpu]
    list [string match {*Error: no such vector*} [dict get $results broken error]] \
        [string match {*events.vcd does not exist*} [dict get $results garbled error]] \
        [expr {$cpu == [spice::spent [file join $dir good]] && $cpu < 99}] \
        [dict get $results good signals] [file delete -force $dir]
} -result {1 1 1 {ref {0.0 0 2.0005*e-*9 1 4.0005*e-*9 0}} {}} -match glob -errorOutput *

proc follow_stand_in {plan signals} {
    dict create events [list [list write 0.3e-6 0 [llength [dict get $signals ref]]]] stop 5e-9
}

test logic-run-follow {a plan with a follow runs a second deck made from the first record, and adds its CPU seconds} -body {
    set dir [file join [tcltest::temporaryDirectory] logic_follow]
    file delete -force $dir
    stand_in $dir
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/none"}]
    set plan [dict create ring_clock 0 events {} stop 5e-9 cases {one} follow follow_stand_in]
    set results [with_stand_in $dir {logic::simulate $dir [dict create good $plan] 1}]
    set cpu [dict get $results good cpu]
    set handle [open [file join $dir good_warm registers.txt]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    list [dict get $results good warm] \
        [expr {abs($cpu - [spice::spent [file join $dir good]] - [spice::spent [file join $dir good_warm]]) < 1e-9}] \
        [join [lrange [lindex $rows 2] 14 17] ""] [file delete -force $dir]
} -result {{ref {0.0 0 2.0005*e-*9 1 4.0005*e-*9 0}} 1 0s1s1s0s {}} -match glob -errorOutput *

test logic-run-follow-garbled {a second run that leaves no record fails the plan} -body {
    set dir [file join [tcltest::temporaryDirectory] logic_follow_garbled]
    file delete -force $dir
    stand_in $dir
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/none"}]
    set plan [dict create ring_clock 0 events {} stop 5e-9 cases {one} follow follow_stand_in]
    set results [with_stand_in $dir {logic::simulate $dir [dict create late $plan] 1}]
    list [string match {*late_warm/events.vcd does not exist*} [dict get $results late error]] [file delete -force $dir]
} -result {1 {}} -match glob -errorOutput *

test logic-judge-broken {the cases of a failed run count as failed and the bench as broken} -body {
    set plans [dict create failed_calibration [dict create cases {failed_calibration}] \
        operation [dict create cases {cold_start_15 bad_write}]]
    set results [dict create failed_calibration [dict create error "ngspice failed"] \
        operation [dict create error "time-out"]]
    set before [list $logic::failures $logic::cases]
    set broken [logic::judge $plans $results]
    set counts [list [expr {$logic::failures - [lindex $before 0]}] [expr {$logic::cases - [lindex $before 1]}]]
    lassign $before logic::failures logic::cases
    list $broken $counts
} -result {1 {3 3}} -match glob -output {failed_calibration: could not run: ngspice failed*bad_write: could not run: time-out
bad_write: missed
cpu_s = 0.0
}

cleanupTests
