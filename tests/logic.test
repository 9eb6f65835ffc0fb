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

test logic-value-at {the last value at or before a time} -body {
    set pairs {0.0 a 1e-9 b 2e-9 c}
    list [logic::value_at $pairs 0.5e-9] [logic::value_at $pairs 1e-9] [logic::value_at $pairs 5e-9] \
        [logic::value_at {1e-9 a} 0.5e-9]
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

cleanupTests
