set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]

namespace eval logic {
    variable root $::root
    variable period 4e-9
    variable failures 0
    variable cases 0

    # Changes of N, one a slot from the end of the cold start. The cold
    # start locks at about 26.8 us, 9 us of it the sequencer's FILTER wait.
    variable first_change 28e-6
    variable slot 2.4e-6

    # Wait from the start of the drift to a change that must take the
    # neighbouring band. The cold start at the nominal set stores codes 615
    # for N = 8, 351 for 13 and 435 for 15 (trim 68). A change from 8 to 15
    # takes the band above from 11.8 to 18.1 us of drift up, and one from
    # 13 to 8 the band below from 10.9 to 15.4 us of drift down.
    variable neighbour_wait {low 14.5e-6 high 13e-6}

    # The trim and table that the cold start at N = 8 stores at the nominal
    # set, read through the register port by the restore case, which checks
    # them against this copy. The neighbour cases and the backstop start
    # from a warm start with it, and start the drift at warm_change, about
    # 1.5 us after the warm start's lock, as the cold start's cases do at
    # first_change about 1.1 us after theirs.
    variable nominal_table {
        trim 68
        band {8 20 9 17 10 14 11 12 12 10 13 8 14 7 15 5}
        code {8 615 9 521 10 348 11 400 12 402 13 353 14 563 15 435}
    }
    variable warm_change 4e-6
    variable restore_write 0.3e-6
}

proc logic::log {text} {
    puts stderr "logic: $text"
}

# One check of a case, printed whether it passes or not.
proc logic::check {case name condition detail} {
    variable failures
    upvar 1 missed missed
    if {[uplevel 1 [list expr $condition]]} {
        puts "$case: $name: pass ($detail)"
    } else {
        puts "$case: $name: FAIL ($detail)"
        incr failures
        set missed 1
    }
}

proc logic::first_after {times time {until 1e300}} {
    foreach at $times {
        if {$at > $time && $at <= $until} {
            return $at
        }
    }
    return ""
}

# mean fb period over the count periods that end at or before a time
proc logic::fb_period {signals time {count 32}} {
    set edges [lmap at [model::edges [dict get $signals fb] rise] {expr {$at <= $time ? $at : [continue]}}]
    if {[llength $edges] < $count + 1} {
        error [format "fewer than %d fb edges before %.3f us" [expr {$count + 1}] [expr {$time * 1e6}]]
    }
    expr {([lindex $edges end] - [lindex $edges end-$count]) / $count}
}

# The model at the nominal tt set with the whole logic. The ring clock is
# generated only in runs that need the reference-loss detector, because it
# costs time steps at every ring edge. Two steps over each 20 ps edge put
# the middle of an undisturbed edge on a time point, and any edge within
# 10 ps of it, which the logic's checks (a lock window of two flash steps,
# a held frequency within 1% of a period) allow.
proc logic::parameters {dir ring_clock} {
    set parameters [model::kumex_setup $model::nominal]
    set header [file join $dir header.spice]
    if {[info exists ::env(SIGNOFF_HEADER)] && [file isfile $::env(SIGNOFF_HEADER)]} {
        set header $::env(SIGNOFF_HEADER)
    } else {
        spice::write $header ".param vdd=0.7\n.temp 25\n"
    }
    dict set parameters header $header
    dict set parameters vvp $model::kumex_vvp
    dict set parameters osdi $model::oscillator_osdi
    dict set parameters edge_time 20e-12
    dict set parameters edge_steps 2
    dict set parameters max_step 1e-9
    dict set parameters ring_clock_on $ring_clock
    dict set parameters wave 0
    return $parameters
}

# Largest drift of the ring frequency, in percent, over the fb periods that
# start at or after the flag and end within the window, against the mean of
# the four periods that end at or before the last reference edge. The period
# that holds the flag is left out, because the PFD acts in it until the flag
# gates it. Each period's ring frequency is its N over its length.
proc logic::held_drift {fb_edges program last_reference flag window} {
    set before {}
    set after {}
    set lengths {}
    foreach from [lrange $fb_edges 0 end-1] to [lrange $fb_edges 1 end] {
        set p [model::value_at $program [expr {$from - 1e-12}]]
        if {![string is integer -strict $p]} {
            error [format "no divider program at %.4g s" $from]
        }
        set frequency [expr {(8 + $p) / ($to - $from)}]
        if {$to <= $last_reference} {
            lappend before $frequency
            lappend lengths [expr {$to - $from}]
        } elseif {$from >= $flag && $to <= $flag + $window} {
            lappend after $frequency
        }
    }
    if {[llength $before] < 4} {
        error "fewer than four fb periods before the last reference edge"
    }
    # the window must be covered, to within two periods
    set length [lindex $lengths end]
    if {[llength $after] < $window / $length - 2} {
        error [format "only %d fb periods of %.3f ns in the %.1f us after the flag" \
            [llength $after] [expr {$length * 1e9}] [expr {$window * 1e6}]]
    }
    set reference [expr {[tcl::mathop::+ {*}[lrange $before end-3 end]] / 4.0}]
    set worst 0.0
    foreach frequency $after {
        set drift [expr {100 * abs($frequency / $reference - 1)}]
        if {$drift > $worst} {
            set worst $drift
        }
    }
    return $worst
}

# Runs a case body; an error counts the case as failed.
proc logic::case {name body} {
    variable failures
    variable cases
    upvar 1 missed missed
    incr cases
    set missed 0
    if {[catch {uplevel 1 $body} message]} {
        puts "$name: could not run: $message"
        incr failures
        set missed 1
    }
    puts "$name: [expr {$missed ? "missed" : "passed"}]"
}

# The cold start ends with the tile on the PLL, locked at the requested N
# and with the loop at N times the reference.
proc logic::check_cold_start {case signals divide until} {
    variable period
    upvar 1 missed missed
    set lock [first_after [model::edges [dict get $signals lock] rise] 0 $until]
    check $case "lock" {$lock ne ""} "lock at [expr {$lock eq "" ? "never" : [format %.3f [expr {$lock * 1e6}]]}] us"
    set tile [first_after [model::edges [dict get $signals ack_pll] rise] 0 $until]
    check $case "tile on the PLL" {$tile ne "" && $lock ne "" && $tile > $lock} \
        "ack_pll at [expr {$tile eq "" ? "never" : [format %.3f [expr {$tile * 1e6}]]}] us"
    set program [model::bus_value $signals [model::bus p 2]]
    set p [model::value_at $program $until]
    check $case "N" {$p eq [expr {$divide - 8}]} "p $p"
    check $case "no failed calibration" {[model::value_at [dict get $signals cal_fail] $until] eq "0"} \
        "cal_fail [model::value_at [dict get $signals cal_fail] $until]"
    set trim [model::value_at [model::bus_value $signals [model::bus trim 6]] $until]
    check $case "trim converged" {$trim ne "" && $trim > 60 && $trim < 75} "trim $trim"
    set fb [fb_period $signals $until]
    check $case "fb period" {abs($fb / $period - 1) < 0.002} [format "%.4f ns" [expr {$fb * 1e9}]]
    return $lock
}

proc logic::microseconds {time} {
    if {$time eq ""} {
        return never
    }
    format "%.3f us" [expr {$time * 1e6}]
}

# A warm start from a table: the tile on the PLL after lock at the
# requested N, no calibration and no band search (the trim shows only its
# reset value and the restored one, the band only 16 and the table's band
# of that N, the divider only 15 and that N), and the loop at N times the
# reference.
proc logic::check_warm_start {case signals divide until table} {
    variable period
    upvar 1 missed missed
    set lock [lindex [model::relock_times [dict get $signals lock] {0} $until] 0]
    check $case "lock" {$lock ne ""} "lock at [microseconds $lock]"
    set tile [first_after [model::edges [dict get $signals ack_pll] rise] 0 $until]
    check $case "tile on the PLL" {$tile ne "" && $lock ne "" && $tile > $lock} "ack_pll at [microseconds $tile]"
    set program [model::bus_value $signals [model::bus p 2]]
    set p [model::value_at $program $until]
    check $case "N" {$p eq [expr {$divide - 8}]} "p $p"
    check $case "no failed calibration" {[model::value_at [dict get $signals cal_fail] $until] eq "0"} \
        "cal_fail [model::value_at [dict get $signals cal_fail] $until]"
    # the record shows every output at 0 until the logic's first evaluation
    set restored [dict get $table trim]
    set trims [lsort -integer -unique [lmap {at value} [model::bus_value $signals [model::bus trim 6]] {
        expr {$at > 0 && $at <= $until ? $value : [continue]}}]]
    check $case "restored trim, no calibration" \
        {$trims eq [lsort -integer -unique [list 64 $restored]] && [model::value_at [model::bus_value $signals [model::bus trim 6]] $until] == $restored} \
        "trims [join $trims {, }] against $restored restored"
    set stored [dict get $table band $divide]
    set bands [lsort -integer -unique [lmap {at value} [model::bus_value $signals [model::bus band 4]] {
        expr {$at > 0 && $at <= $until ? $value : [continue]}}]]
    check $case "table's band, no band search" {$bands eq [lsort -integer -unique [list 16 $stored]]} \
        "bands [join $bands {, }] against $stored stored for N = $divide"
    set programs [lsort -integer -unique [lmap {at value} $program {expr {$at > 0 && $at <= $until ? $value : [continue]}}]]
    check $case "no N but 15 and the requested" {$programs eq [lsort -integer -unique [list 7 [expr {$divide - 8}]]]} \
        "p [join $programs {, }]"
    set fb [fb_period $signals $until]
    check $case "fb period" {abs($fb / $period - 1) < 0.002} [format "%.4f ns" [expr {$fb * 1e9}]]
    return $lock
}

# A change of N requested at a time: the tile leaves the PLL, N is loaded,
# the loop relocks within 2 us and the tile returns to the PLL.
proc logic::check_change {case signals request from to until} {
    variable period
    upvar 1 missed missed
    set reference [first_after [model::edges [dict get $signals ack_ref] rise] $request $until]
    check $case "tile on the reference" {$reference ne ""} \
        "ack_ref at [expr {$reference eq "" ? "never" : [format %.3f [expr {$reference * 1e6}]]}] us"
    set program [model::bus_value $signals [model::bus p 2]]
    set p [model::value_at $program $until]
    check $case "N" {$p eq [expr {$to - 8}]} "p $p"
    set relock [lindex [model::relock_times [dict get $signals lock] [list $request] $until] 0]
    # lock needs 64 cycles after the load, so an earlier lock is a false one
    check $case "relock within 2 us" {$relock ne "" && $relock >= 64 * $period && $relock < 2e-6} \
        "[expr {$relock eq "" ? "no lock" : [format "%.3f us" [expr {$relock * 1e6}]]}]"
    set tile ""
    if {$reference ne ""} {
        set tile [first_after [model::edges [dict get $signals ack_pll] rise] $reference $until]
    }
    check $case "back on the PLL" {$tile ne ""} \
        "ack_pll at [expr {$tile eq "" ? "never" : [format %.3f [expr {$tile * 1e6}]]}] us"
    set fb [fb_period $signals $until]
    check $case "fb period" {abs($fb / $period - 1) < 0.002} [format "%.4f ns" [expr {$fb * 1e9}]]
}

# A stopped reference: the flag within two periods of the first missing
# edge, the PFD gated, the tile on the PLL and the DAC code held for 2 us.
proc logic::check_loss {case signals stop_time until} {
    variable period
    upvar 1 missed missed
    set refs [lmap at [model::edges [dict get $signals ref] rise] {expr {$at <= $stop_time ? $at : [continue]}}]
    set periods [model::flag_periods $refs [dict get $signals ref_lost] $period]
    check $case "flag within two periods" {$periods <= 2} [format "%.2f periods after the first missing edge" $periods]
    set flag [first_after [model::edges [dict get $signals ref_lost] rise] [lindex $refs end]]
    set gate [model::value_at [dict get $signals gate] [expr {$flag + 50e-12}]]
    check $case "PFD gated" {$gate eq "0"} "gate $gate 50 ps after the flag"
    set sel [model::value_at [dict get $signals sel] [expr {$flag + 50e-12}]]
    check $case "tile to the PLL" {$sel eq "1"} "sel $sel 50 ps after the flag"
    set codes [model::bus_value $signals [model::bus dac_code 9]]
    set held [model::value_at $codes [expr {$flag + 50e-12}]]
    set moved 0
    foreach {at value} $codes {
        if {$at > $flag + 50e-12 && $at <= $until && $value != $held} {
            incr moved
        }
    }
    check $case "DAC code held" {$held ne "" && $moved == 0} "code $held, $moved changes to [format %.2f [expr {$until * 1e6}]] us"
    set program [model::bus_value $signals [model::bus p 2]]
    set drift [held_drift [model::edges [dict get $signals fb] rise] $program [lindex $refs end] $flag 2e-6]
    check $case "frequency held within 1%" {$drift < 1} [format "%.3f%% over 2 us" $drift]
    return $held
}

# The changes of N of a run, one a slot from the first change, each judged
# until a period before the next.
proc logic::changes {signals from divides} {
    variable first_change
    variable slot
    variable period
    set start [model::kumex_setup {}]
    set time $first_change
    foreach divide $divides {
        set request [model::request_time [dict get $start reference_start] $time]
        set until [expr {$time + $slot - $period}]
        case change_${from}_$divide {
            check_change change_${from}_$divide $signals $request $from $divide $until
        }
        set from $divide
        set time [expr {$time + $slot}]
    }
}

# Cold start at N = 15, changes to 8 and back, refused writes and the
# reference stopped in lock, on one run.
proc logic::operation_plan {} {
    variable first_change
    variable slot
    set events [concat [list [list write 0.2e-6 1 9]] [model::change_events $first_change $slot {8 15}]]
    set bad [expr {$first_change + 2 * $slot}]
    lappend events [list write $bad 0 3] [list write [expr {$bad + 0.1e-6}] 2 0] \
        [list write [expr {$bad + 0.2e-6}] 0 16] [list write [expr {$bad + 0.3e-6}] 2 0]
    set stop_time [expr {$bad + 0.7e-6}]
    lappend events [list stop $stop_time]
    dict create ring_clock 1 events $events stop [expr {$stop_time + 2.3e-6}] \
        bad $bad stop_time $stop_time \
        cases {cold_start_15 change_15_8 change_8_15 bad_write loss_in_lock}
}

proc logic::operation {plan signals} {
    variable first_change
    variable period
    set bad [dict get $plan bad]
    set stop_time [dict get $plan stop_time]
    set start [model::kumex_setup {}]

    case cold_start_15 {
        check_cold_start cold_start_15 $signals 15 $first_change
    }
    changes $signals 15 {8 15}

    # The status is read while a write to it, which it ignores, holds its
    # address on the port.
    case bad_write {
        set rdata [model::bus_value $signals [model::bus reg_rdata 5]]
        set reference_start [dict get $start reference_start]
        foreach {write_time read_time data} [list $bad [expr {$bad + 0.1e-6}] 3 \
                [expr {$bad + 0.2e-6}] [expr {$bad + 0.3e-6}] 16] {
            set edge [model::request_time $reference_start $write_time]
            set read_edge [model::request_time $reference_start $read_time]
            set n_read [model::value_at $rdata [expr {$edge + 0.5 * $period}]]
            set status [model::value_at $rdata [expr {$read_edge + 0.5 * $period}]]
            check bad_write "N kept after a write of $data" {$n_read == 15} "reads $n_read"
            check bad_write "bad_write after a write of $data" {$status ne "" && ($status & 0x20) != 0} "status $status"
            check bad_write "lock kept after a write of $data" {$status ne "" && ($status & 0x11) == 0x11} "status $status"
        }
        set p [model::value_at [model::bus_value $signals [model::bus p 2]] $stop_time]
        check bad_write "N unchanged" {$p == 7} "p $p"
        check bad_write "lock before the reference stops" {[model::value_at [dict get $signals lock] $stop_time] eq "1"} \
            "lock [model::value_at [dict get $signals lock] $stop_time]"
    }

    case loss_in_lock {
        check_loss loss_in_lock $signals $stop_time [dict get $plan stop]
    }
}

# Cold start at N = 8, changes to 9 and back, then the reference stopped
# during a change to 15, after N, band and code are loaded and before lock.
proc logic::loss_in_change_plan {} {
    variable first_change
    variable slot
    set stop_time [expr {$first_change + 2 * $slot + 0.25e-6}]
    set events [concat [list [list write 0.2e-6 1 9] [list write 0.3e-6 0 8]] \
        [model::change_events $first_change $slot {9 8 15}] [list [list stop $stop_time]]]
    dict create ring_clock 1 events $events stop [expr {$stop_time + 2.3e-6}] stop_time $stop_time \
        cases {cold_start_8 change_8_9 change_9_8 loss_in_change}
}

proc logic::loss_in_change {plan signals} {
    variable first_change
    set stop_time [dict get $plan stop_time]
    set stop [dict get $plan stop]
    case cold_start_8 {
        check_cold_start cold_start_8 $signals 8 $first_change
    }
    changes $signals 8 {9 8}
    case loss_in_change {
        set program [model::bus_value $signals [model::bus p 2]]
        set p [model::value_at $program $stop_time]
        set lock [model::value_at [dict get $signals lock] $stop_time]
        check loss_in_change "N loaded and not locked at the stop" {$p == 7 && $lock eq "0"} "p $p, lock $lock"
        set band [model::value_at [model::bus_value $signals [model::bus band 4]] $stop_time]
        check_loss loss_in_change $signals $stop_time $stop
        set p_end [model::value_at $program $stop]
        set band_end [model::value_at [model::bus_value $signals [model::bus band 4]] $stop]
        check loss_in_change "N and band kept" {$p_end == 7 && $band_end == $band} "p $p_end, band $band_end"
    }
}

# The bbpd held early, so the trim runs to its end.
proc logic::failed_calibration_plan {} {
    dict create ring_clock 0 events [list [list write 0.2e-6 1 9] [list stuck 1]] stop 4e-6 \
        cases {failed_calibration}
}

proc logic::failed_calibration {plan signals} {
    set stop [dict get $plan stop]
    case failed_calibration {
        set fail [first_after [model::edges [dict get $signals cal_fail] rise] 0]
        check failed_calibration "cal_fail" {$fail ne ""} \
            "at [expr {$fail eq "" ? "never" : [format %.3f [expr {$fail * 1e6}]]}] us"
        set trim [model::value_at [model::bus_value $signals [model::bus trim 6]] $stop]
        check failed_calibration "trim at its end" {$trim == 127} "trim $trim"
        foreach {name level} {sel 0 lock 0 gate 0 ack_ref 1 ack_pll 0} {
            set value [model::value_at [dict get $signals $name] $stop]
            check failed_calibration "$name $level at the end" {$value eq $level} "$name $value"
        }
        set rises [model::edges [dict get $signals ack_pll] rise]
        check failed_calibration "never on the PLL" {[llength $rises] == 0} "[llength $rises] rises of ack_pll"
    }
}

# The band that the cold start stored for an N: the band at the ring when
# the cold start last left that N, for its short lock of the next N or for
# the load of the requested N. Outputs start low, so N = 8 is also left at
# the start of the record.
proc logic::stored_band {signals divide before} {
    set program [model::bus_value $signals [model::bus p 2]]
    set bands [model::bus_value $signals [model::bus band 4]]
    set inside 0
    set band ""
    foreach {at value} $program {
        if {$at >= $before} {
            break
        }
        if {$value == $divide - 8} {
            set inside 1
        } elseif {$inside} {
            set band [model::value_at $bands [expr {$at - 1e-12}]]
            set inside 0
        }
    }
    if {$band eq ""} {
        error "the cold start never left N = $divide before [format %.3f [expr {$before * 1e6}]] us"
    }
    return $band
}

# A change of N whose loaded code, the stored code shifted by the drift of
# the present N, lies beyond 64 LSB of an end of the DAC: the neighbouring
# band in the direction of mid code (one band up, slower, for a code near
# the bottom) is loaded from mid code, and the loop relocks there inside
# the window. The present N's code must stay inside the window up to the
# request, or the backstop would fire first. The change itself is judged
# as any other.
proc logic::check_neighbour {case signals quiet stored request from to direction until} {
    variable period
    upvar 1 missed missed
    set codes [model::bus_value $signals [model::bus dac_code 9]]
    set bands [model::bus_value $signals [model::bus band 4]]
    set before [model::value_at $codes $request]
    check $case "code of N = $from inside the window at the request" \
        {$before ne "" && $before >= 64 && $before <= 959} "code $before"
    set left [first_after [model::edges [dict get $signals ack_ref] rise] $quiet $request]
    check $case "no move to the reference before the request" {$left eq ""} \
        "ack_ref at [expr {$left eq "" ? "never" : [format %.3f [expr {$left * 1e6}]]}] us"

    set expected [expr {$stored + $direction}]
    set moved [first_after [lmap {at value} $bands {set at}] $request $until]
    set band [expr {$moved eq "" ? "" : [model::value_at $bands $moved]}]
    check $case "neighbouring band loaded" {$band ne "" && $band == $expected} \
        "band $band against $stored stored for N = $to"
    set mid ""
    if {$moved ne ""} {
        foreach {at value} $codes {
            if {$at >= $moved - $period && $at <= $moved + 4 * $period && $value == 512} {
                set mid $at
                break
            }
        }
    }
    check $case "mid code loaded with it" {$mid ne ""} \
        "[expr {$mid eq "" ? "no code 512" : [format "code 512 at %.3f us" [expr {$mid * 1e6}]]}] near the load"
    set final [model::value_at $bands $until]
    check $case "band kept after relock" {$final ne "" && $final == $expected} "band $final"
    set code [model::value_at $codes $until]
    check $case "code inside the window after relock" {$code ne "" && $code >= 64 && $code <= 959} "code $code"
    check_change $case $signals $request $from $to $until
}

# The register writes of a warm start at N from the nominal table, after
# the gain.
proc logic::warm_events {divide} {
    variable nominal_table
    variable restore_write
    concat [list [list write 0.2e-6 1 9] [list write 0.25e-6 0 $divide]] \
        [model::restore_events $nominal_table $restore_write]
}

# The ring's current drifts up by 0.6% a microsecond in lock from the end
# of a warm start at 8, which lowers the code. A change to 15, whose stored
# code the drift carries below 64, takes the band above. The drift goes on
# at 15 until the code nears the bottom of the DAC: the tile goes to the
# reference, calibration and band search run again and the tile returns to
# the PLL. N = 15 is searched last, so its code on the return has drifted
# least since its band was found.
proc logic::backstop_plan {} {
    variable warm_change
    variable neighbour_wait
    set request [expr {$warm_change + [dict get $neighbour_wait low]}]
    set events [concat [warm_events 8] [list [list drift $warm_change 6e3] [list write $request 0 15]]]
    # the backstop's calibration waits in FILTER too, 9 us
    dict create ring_clock 0 events $events stop [expr {$warm_change + 52e-6}] request $request \
        cases {neighbour_low backstop}
}

# the rising reference edge that samples a plan's request
proc logic::request_edge {plan} {
    set start [model::kumex_setup {}]
    model::request_time [dict get $start reference_start] [dict get $plan request]
}

proc logic::backstop {plan signals} {
    variable warm_change
    variable nominal_table
    variable slot
    variable period
    set request [request_edge $plan]
    set judged [expr {[dict get $plan request] + $slot - $period}]
    set stop [dict get $plan stop]
    case neighbour_low {
        check_warm_start neighbour_low $signals 8 $warm_change $nominal_table
        check_neighbour neighbour_low $signals $warm_change [dict get $nominal_table band 15] $request 8 15 1 $judged
    }
    case backstop {
        set left [first_after [model::edges [dict get $signals ack_ref] rise] $judged]
        check backstop "tile to the reference" {$left ne ""} \
            "ack_ref at [expr {$left eq "" ? "never" : [format %.3f [expr {$left * 1e6}]]}] us"
        if {$left eq ""} {
            set left $stop
        }
        set codes [model::bus_value $signals [model::bus dac_code 9]]
        set code [model::value_at $codes [expr {$left - 0.1e-6}]]
        check backstop "code near the bottom" {$code ne "" && $code < 100} "code $code before the move"
        set fast [first_after [model::edges [dict get $signals fast] rise] $left]
        check backstop "calibration again" {$fast ne ""} \
            "fast at [expr {$fast eq "" ? "never" : [format %.3f [expr {$fast * 1e6}]]}] us"
        set back [first_after [model::edges [dict get $signals ack_pll] rise] $left]
        check backstop "back on the PLL" {$back ne ""} \
            "ack_pll at [expr {$back eq "" ? "never" : [format %.3f [expr {$back * 1e6}]]}] us"
        # the drift goes on, so the code is judged as the tile returns
        if {$back eq ""} {
            set back $stop
        }
        set code [model::value_at $codes [expr {$back + 0.1e-6}]]
        check backstop "code inside the window" {$code ne "" && $code > 128 && $code < 895} \
            "code $code 0.1 us after the return"
        set lock [model::value_at [dict get $signals lock] [expr {$back + 0.1e-6}]]
        check backstop "lock after the return" {$lock eq "1"} "lock $lock"
        set p [model::value_at [model::bus_value $signals [model::bus p 2]] $stop]
        check backstop "N" {$p == 7} "p $p"
    }
}

# The ring's current drifts down by 0.6% a microsecond in lock from the
# end of a cold start at 13, which raises the code. A change to 8, whose
# stored code the drift carries above 959, takes the band below. A warm
# start at 13 stalled the model's time step in lock at 3.332 us.
proc logic::neighbour_high_plan {} {
    variable first_change
    variable slot
    variable neighbour_wait
    set request [expr {$first_change + [dict get $neighbour_wait high]}]
    set events [list [list write 0.2e-6 1 9] [list write 0.3e-6 0 13] [list drift $first_change -6e3] \
        [list write $request 0 8]]
    dict create ring_clock 0 events $events stop [expr {$request + $slot}] request $request \
        cases {neighbour_high}
}

proc logic::neighbour_high {plan signals} {
    variable first_change
    variable slot
    variable period
    set request [request_edge $plan]
    case neighbour_high {
        check_cold_start neighbour_high $signals 13 $first_change
        check_neighbour neighbour_high $signals $first_change [stored_band $signals 8 $first_change] $request 13 8 -1 \
            [expr {[dict get $plan request] + $slot - $period}]
    }
}

# A warm start in two runs. The first cold starts at N = 8 and reads the
# trim and the table through the register port in lock. The second, after
# its own reset, writes them back with the restore bit inside BIAS and asks
# for N = 11.
proc logic::restore_plan {} {
    variable first_change
    set events [concat [list [list write 0.2e-6 1 9] [list write 0.3e-6 0 8]] [model::table_reads $first_change]]
    dict create ring_clock 0 events $events stop [expr {$first_change + 0.4e-6}] \
        follow logic::restore_follow cases {restore}
}

# the second run's events and stop, from the first run's record
proc logic::restore_follow {plan signals} {
    variable restore_write
    set start [dict get [model::kumex_setup {}] reference_start]
    set table [model::read_table $signals $start [dict get $plan events]]
    set events [concat [list [list write 0.2e-6 1 9] [list write 0.25e-6 0 11]] \
        [model::restore_events $table $restore_write]]
    dict create events $events stop 4.5e-6
}

# The table read through the registers agrees with what the band and trim
# outputs showed and with the nominal copy. The warm start locks at 11
# from the table's band and code.
proc logic::restore {plan signals warm} {
    variable first_change
    variable nominal_table
    variable period
    set start [dict get [model::kumex_setup {}] reference_start]
    set warm_stop [dict get [restore_follow $plan $signals] stop]
    case restore {
        set table [model::read_table $signals $start [dict get $plan events]]
        set trim [model::value_at [model::bus_value $signals [model::bus trim 6]] $first_change]
        check restore "trim read" {[dict get $table trim] == $trim} "reads [dict get $table trim], trim $trim"
        set bands [model::bus_value $signals [model::bus band 4]]
        foreach divide {8 9 10 11 12 13 14 15} {
            set seen [expr {$divide == 8 ? [model::value_at $bands $first_change] : [stored_band $signals $divide $first_change]}]
            set read [dict get $table band $divide]
            check restore "band of N = $divide read" {$read == $seen} "reads $read, the ring had $seen"
        }
        set same 1
        foreach key {trim band code} {
            if {[dict get $table $key] ne [dict get $nominal_table $key]} {
                set same 0
            }
        }
        check restore "table as the nominal copy" {$same} "trim [dict get $table trim], band {[dict get $table band]}, code {[dict get $table code]}"

        set lock [check_warm_start restore $warm 11 $warm_stop $table]
        set codes [model::bus_value $warm [model::bus dac_code 9]]
        set band_at [lindex [lmap {at value} [model::bus_value $warm [model::bus band 4]] {
            expr {$value == [dict get $table band 11] ? $at : [continue]}}] 0]
        set loaded [expr {$band_at eq "" ? "" : [model::value_at $codes [expr {$band_at + 0.5 * $period}]]}]
        check restore "table's code loaded with the band" {$loaded ne "" && $loaded == [dict get $table code 11]} \
            "code $loaded against [dict get $table code 11] stored"
        check restore "lock within 3 us of reset" {$lock ne "" && $lock < 3e-6} "lock at [microseconds $lock]"
    }
}

# Reset test: the whole logic in Icarus with unknown inputs, then reset.
proc logic::reset_test {dir} {
    variable root
    set benches [file join $root tests rtl]
    set sources {}
    set handle [open [file join $root rtl files.txt]]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    foreach name $names {
        if {![string match *_cosim.sv $name]} {
            lappend sources [file join $root rtl $name]
        }
    }
    set vvp [file join $dir kumex_logic_reset.vvp]
    exec iverilog -g2012 -I $benches -o $vvp -s kumex_logic_reset_tb \
        [file join $benches kumex_logic_reset_tb.sv] {*}$sources 2>@1
    set status [catch {exec vvp -n $vvp 2>@1} output]
    if {![regexp {(?n)^unknown_outputs = ([0-9]+)$} $output -> unknown]} {
        error "the reset test printed no count of unknown outputs:\n$output"
    }
    if {$status && $unknown == 0} {
        error "the reset test failed with no unknown output counted:\n$output"
    }
    puts "unknown_outputs = $unknown"
}

# Writes every run's deck, then runs them side by side up to width at once,
# in the order given, so the longest should come first. A run that fails is
# recorded with its message once every run has ended.
proc logic::simulate {dir plans width} {
    set folders [dict create]
    dict for {name plan} $plans {
        set parameters [parameters $dir [dict get $plan ring_clock]]
        dict set folders $name [model::prepare $dir $name $parameters [dict get $plan events] [dict get $plan stop]]
    }
    set names [dict keys $plans]
    set results [spice::parallel [lmap name $names {
        list logic::run $name [dict get $folders $name] $dir [dict get $plans $name]}] $width]
    set table [dict create]
    foreach name $names result $results {
        dict set table $name $result
    }
    return $table
}

# The record and CPU seconds of one run, or its error. A plan with a
# follow has a second run, whose events and stop that proc makes from the
# first run's record, and its record is returned as warm.
proc logic::run {name folder dir plan} {
    if {[catch {
        set signals [run_deck $folder]
        set cpu [spice::spent $folder]
        set result [dict create signals $signals]
        if {[dict exists $plan follow]} {
            set next [[dict get $plan follow] $plan $signals]
            set parameters [parameters $dir [dict get $plan ring_clock]]
            set second [model::prepare $dir ${name}_warm $parameters [dict get $next events] [dict get $next stop]]
            dict set result warm [run_deck $second]
            set cpu [expr {$cpu + [spice::spent $second]}]
        }
    } message]} {
        log "$name: failed"
        return [dict create error $message]
    }
    log [format "%s: ended after %.1f CPU seconds" $name $cpu]
    dict set result cpu $cpu
    return $result
}

proc logic::run_deck {folder} {
    set log [spice::run $folder model.cir 1800]
    if {[regexp {mismatched XSPICE/co-simulator input counts} $log]} {
        error "the logic's ports do not match the deck"
    }
    model::read_run $folder
}

# Judges the cases of every run and prints the CPU seconds of each run and
# of all. Returns 1 when a run failed, whose cases then count as failed.
proc logic::judge {plans results} {
    variable failures
    variable cases
    set broken 0
    set total 0.0
    dict for {name plan} $plans {
        set result [dict get $results $name]
        if {[dict exists $result error]} {
            set broken 1
            foreach case [dict get $plan cases] {
                puts "$case: could not run: [dict get $result error]"
                puts "$case: missed"
                incr failures
                incr cases
            }
            continue
        }
        $name $plan [dict get $result signals] {*}[expr {[dict exists $result warm] ? [list [dict get $result warm]] : {}}]
        set cpu [dict get $result cpu]
        set total [expr {$total + $cpu}]
        puts "$name: [join [dict get $plan cases] {, }] in [format %.1f $cpu] CPU seconds"
        spice::figure ${name}_cpu_s $cpu %.1f
    }
    spice::figure cpu_s $total %.1f
    return $broken
}

proc logic::main {} {
    variable root
    variable failures
    variable cases
    set began [clock milliseconds]
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $dir
    reset_test $dir
    foreach path [list {*}[dict values $spice::inputs] [file join $root $model::oscillator_osdi]] {
        if {![file exists $path]} {
            error "$path is missing; run make build first"
        }
    }

    # The short run goes first, so that its place passes to the next run at
    # once, and the longest follow.
    set names {failed_calibration backstop neighbour_high operation loss_in_change restore}
    if {[info exists ::env(LOGIC_RUNS)]} {
        foreach name $::env(LOGIC_RUNS) {
            if {$name ni $names} {
                error "LOGIC_RUNS names $name, which is no run of this bench"
            }
        }
        set names [lmap name $names {expr {$name in $::env(LOGIC_RUNS) ? $name : [continue]}}]
    }
    set plans [dict create]
    foreach name $names {
        dict set plans $name [${name}_plan]
    }
    set results [simulate $dir $plans [spice::jobs [spice::cores]]]
    set broken [judge $plans $results]
    puts "failures = $failures"
    puts "cases = $cases"
    spice::figure wall_s [expr {([clock milliseconds] - $began) / 1000.0}] %.1f
    spice::cost_figures
    if {$broken} {
        error "a run of the bench failed"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
