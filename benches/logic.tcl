set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]

namespace eval logic {
    variable root $::root
    variable period 4e-9
    variable failures 0
    variable cases 0

    # N changes of the operation run, one every slot after the cold start
    variable first_change 19e-6
    variable slot 2.4e-6
    variable changes {8 9 8 15}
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

# the value of a recorded bus or signal at a time, "" before its first change
proc logic::value_at {pairs time} {
    set value ""
    foreach {at level} $pairs {
        if {$at > $time} {
            break
        }
        set value $level
    }
    return $value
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
# costs a time step every ring edge.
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
    dict set parameters edge_steps 4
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
        set p [value_at $program [expr {$from - 1e-12}]]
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

# Runs one deck and returns its record with the CPU seconds.
proc logic::simulate {dir name ring_clock events stop} {
    set parameters [parameters $dir $ring_clock]
    set folder [model::prepare $dir $name $parameters $events $stop]
    set log [spice::run $folder model.cir 1800]
    set signals [model::read_vcd [file join $folder events.vcd]]
    set cpu [model::cpu_seconds $log]
    log [format "%s: %.1f us of model in %.1f CPU seconds" $name [expr {$stop * 1e6}] $cpu]
    puts [format "%s_cpu_s = %.1f" $name $cpu]
    dict create signals $signals cpu $cpu folder $folder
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
    set p [value_at $program $until]
    check $case "N" {$p eq [expr {$divide - 8}]} "p $p"
    check $case "no failed calibration" {[value_at [dict get $signals cal_fail] $until] eq "0"} \
        "cal_fail [value_at [dict get $signals cal_fail] $until]"
    set trim [value_at [model::bus_value $signals [model::bus trim 6]] $until]
    check $case "trim converged" {$trim ne "" && $trim > 60 && $trim < 75} "trim $trim"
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
    set p [value_at $program $until]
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
    set gate [value_at [dict get $signals gate] [expr {$flag + 50e-12}]]
    check $case "PFD gated" {$gate eq "0"} "gate $gate 50 ps after the flag"
    set sel [value_at [dict get $signals sel] [expr {$flag + 50e-12}]]
    check $case "tile to the PLL" {$sel eq "1"} "sel $sel 50 ps after the flag"
    set codes [model::bus_value $signals [model::bus dac_code 9]]
    set held [value_at $codes [expr {$flag + 50e-12}]]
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

# Cold start at N = 15, four changes of N, refused writes and the reference
# stopped in lock, on one run.
proc logic::operation {dir} {
    variable first_change
    variable slot
    variable changes
    variable period
    set events [list [list write 0.2e-6 1 9]]
    set time $first_change
    foreach divide $changes {
        lappend events [list write $time 0 $divide]
        set time [expr {$time + $slot}]
    }
    set bad $time
    lappend events [list write $bad 0 3] [list write [expr {$bad + 0.1e-6}] 2 0] \
        [list write [expr {$bad + 0.2e-6}] 0 16] [list write [expr {$bad + 0.3e-6}] 2 0]
    set stop_time [expr {$bad + 0.7e-6}]
    lappend events [list stop $stop_time]
    set stop [expr {$stop_time + 2.3e-6}]
    set run [simulate $dir operation 1 $events $stop]
    set signals [dict get $run signals]
    set start [model::kumex_setup {}]

    case cold_start_15 {
        check_cold_start cold_start_15 $signals 15 $first_change
    }
    set from 15
    set time $first_change
    foreach divide $changes {
        set request [model::request_time [dict get $start reference_start] $time]
        set until [expr {$time + $slot - $period}]
        case change_${from}_$divide {
            check_change change_${from}_$divide $signals $request $from $divide $until
        }
        set from $divide
        set time [expr {$time + $slot}]
    }

    # The status is read while a write to it, which it ignores, holds its
    # address on the port.
    case bad_write {
        set rdata [model::bus_value $signals [model::bus reg_rdata 5]]
        set reference_start [dict get $start reference_start]
        foreach {write_time read_time data} [list $bad [expr {$bad + 0.1e-6}] 3 \
                [expr {$bad + 0.2e-6}] [expr {$bad + 0.3e-6}] 16] {
            set edge [model::request_time $reference_start $write_time]
            set read_edge [model::request_time $reference_start $read_time]
            set n_read [value_at $rdata [expr {$edge + 0.5 * $period}]]
            set status [value_at $rdata [expr {$read_edge + 0.5 * $period}]]
            check bad_write "N kept after a write of $data" {$n_read == 15} "reads $n_read"
            check bad_write "bad_write after a write of $data" {$status ne "" && ($status & 0x20) != 0} "status $status"
            check bad_write "lock kept after a write of $data" {$status ne "" && ($status & 0x11) == 0x11} "status $status"
        }
        set p [value_at [model::bus_value $signals [model::bus p 2]] $stop_time]
        check bad_write "N unchanged" {$p == 7} "p $p"
        check bad_write "lock before the reference stops" {[value_at [dict get $signals lock] $stop_time] eq "1"} \
            "lock [value_at [dict get $signals lock] $stop_time]"
    }

    case loss_in_lock {
        check_loss loss_in_lock $signals $stop_time $stop
    }
}

# Cold start at N = 8, then the reference stopped during a change to 15,
# after N, band and code are loaded and before lock.
proc logic::loss_in_change {dir} {
    variable first_change
    variable period
    set request_time $first_change
    set stop_time [expr {$request_time + 0.25e-6}]
    set stop [expr {$stop_time + 2.3e-6}]
    set events [list [list write 0.2e-6 1 9] [list write 0.3e-6 0 8] [list write $request_time 0 15] \
        [list stop $stop_time]]
    set run [simulate $dir loss_in_change 1 $events $stop]
    set signals [dict get $run signals]
    case cold_start_8 {
        check_cold_start cold_start_8 $signals 8 $request_time
    }
    case loss_in_change {
        set missed 0
        set program [model::bus_value $signals [model::bus p 2]]
        set p [value_at $program $stop_time]
        set lock [value_at [dict get $signals lock] $stop_time]
        check loss_in_change "N loaded and not locked at the stop" {$p == 7 && $lock eq "0"} "p $p, lock $lock"
        set band [value_at [model::bus_value $signals [model::bus band 4]] $stop_time]
        check_loss loss_in_change $signals $stop_time $stop
        set p_end [value_at $program $stop]
        set band_end [value_at [model::bus_value $signals [model::bus band 4]] $stop]
        check loss_in_change "N and band kept" {$p_end == 7 && $band_end == $band} "p $p_end, band $band_end"
    }
}

# The bbpd held early, so the trim runs to its end.
proc logic::failed_calibration {dir} {
    set stop 4e-6
    set run [simulate $dir failed_calibration 0 [list [list write 0.2e-6 1 9] [list stuck 1]] $stop]
    set signals [dict get $run signals]
    case failed_calibration {
        set missed 0
        set fail [first_after [model::edges [dict get $signals cal_fail] rise] 0]
        check failed_calibration "cal_fail" {$fail ne ""} \
            "at [expr {$fail eq "" ? "never" : [format %.3f [expr {$fail * 1e6}]]}] us"
        set trim [value_at [model::bus_value $signals [model::bus trim 6]] $stop]
        check failed_calibration "trim at its end" {$trim == 127} "trim $trim"
        foreach {name level} {sel 0 lock 0 gate 0 ack_ref 1 ack_pll 0} {
            set value [value_at [dict get $signals $name] $stop]
            check failed_calibration "$name $level at the end" {$value eq $level} "$name $value"
        }
        set rises [model::edges [dict get $signals ack_pll] rise]
        check failed_calibration "never on the PLL" {[llength $rises] == 0} "[llength $rises] rises of ack_pll"
    }
}

# The ring's current drifts up in lock until the code nears the bottom of
# the DAC: the tile goes to the reference, calibration and band search run
# again and the tile returns to the PLL.
proc logic::backstop {dir} {
    variable first_change
    set drift_start $first_change
    set stop [expr {$drift_start + 34e-6}]
    set events [list [list write 0.2e-6 1 9] [list write 0.3e-6 0 12] [list drift $drift_start 6e3]]
    set run [simulate $dir backstop 0 $events $stop]
    set signals [dict get $run signals]
    case backstop {
        set missed 0
        set first_lock [check_cold_start backstop $signals 12 $drift_start]
        set left [first_after [model::edges [dict get $signals ack_ref] rise] $drift_start]
        check backstop "tile to the reference" {$left ne ""} \
            "ack_ref at [expr {$left eq "" ? "never" : [format %.3f [expr {$left * 1e6}]]}] us"
        if {$left eq ""} {
            set left $stop
        }
        set codes [model::bus_value $signals [model::bus dac_code 9]]
        set code [value_at $codes [expr {$left - 0.1e-6}]]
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
        set code [value_at $codes [expr {$back + 0.1e-6}]]
        check backstop "code inside the window" {$code ne "" && $code > 128 && $code < 895} \
            "code $code 0.1 us after the return"
        set lock [value_at [dict get $signals lock] [expr {$back + 0.1e-6}]]
        check backstop "lock after the return" {$lock eq "1"} "lock $lock"
        set p [value_at [model::bus_value $signals [model::bus p 2]] $stop]
        check backstop "N" {$p == 4} "p $p"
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

proc logic::main {} {
    variable root
    variable failures
    variable cases
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $dir
    reset_test $dir
    foreach path [list $model::kumex_vvp [file join $root $model::oscillator_osdi]] {
        if {![file exists $path]} {
            error "$path is missing; run make build first"
        }
    }
    set runs {
        operation {cold_start_15 change_15_8 change_8_9 change_9_8 change_8_15 bad_write loss_in_lock}
        loss_in_change {cold_start_8 loss_in_change}
        failed_calibration {failed_calibration}
        backstop {backstop}
    }
    set only [expr {[info exists ::env(LOGIC_RUNS)] ? $::env(LOGIC_RUNS) : [dict keys $runs]}]
    dict for {run names} $runs {
        if {$run ni $only} {
            continue
        }
        if {[catch {$run $dir} message]} {
            # every case of a run that could not run counts as failed
            foreach name $names {
                puts "$name: could not run: $message"
                incr failures
                incr cases
            }
        }
    }
    puts "failures = $failures"
    puts "cases = $cases"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        puts "failures = 1"
        exit 1
    }
}
