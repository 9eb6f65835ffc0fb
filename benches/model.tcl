set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts stimulus.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts noise.tcl]
source [file join $root scripts noise_run.tcl]

namespace eval bench {
    variable root $::root
    variable period 4e-9

    # Phase modulation of the response: the reference periods of one
    # modulation period and the modulation periods of the lock-in window,
    # 2.0 to 15.6 MHz with the peak near 3 MHz, at least 32 cycles of
    # settling before each window and 30 from the first edge to the first
    # modulation. The error that the TDC sees is set to two flash steps,
    # about two steps beyond the dead zone, and the loop has a latency of
    # three cycles from measurement to the DAC.
    variable response_points {124 1 100 1 84 1 40 1 30 2 20 2 16 3}
    variable response_settle 32
    variable response_start 30
    variable response_error_steps 2
    variable latency 3

    # Scenarios: a cold start of 33 us, one N change every 1 us and 2 us of
    # hold after a reference loss. Relock takes about 0.3 us. The slot is
    # shorter than the specification's 2 us, so a request without lock
    # within its slot stops the bench.
    variable cold_stop 33e-6
    variable slot 1e-6
    variable loss_window 2e-6

    # The cold start's trim and table are read 1 us before its reference
    # stops. The relock runs write them back from 0.3 us, inside BIAS, and
    # make their first change at 3.2 us, about 0.7 us after the warm
    # start's lock.
    variable table_read 32e-6
    variable restore_write 0.3e-6
    variable restore_first 3.2e-6
}

proc bench::log {text} {
    puts stderr "model: $text"
}


# bandwidth and peaking

# The loop of the model at N for the discrete-time figures: beta at the
# lock point, rho from the integral gain, and the latency.
proc bench::discrete_loop {setup} {
    variable latency
    set gains [model::loop_gains $setup [dict get $setup trim] [dict get $setup band] [dict get $setup lock_code]]
    dict create beta [dict get $gains beta] gamma [dict get $gains gamma] latency $latency \
        rho [expr {4 * [dict get $setup gain] * [dict get $gains frequency_step]}]
}

# The phase response at every N: a run with the reference modulated at each
# frequency in turn and the same run unmodulated, both with the same
# piecewise linear source, whose corners fix the time steps. Returns the
# jobs and for each N its setup and segments.
proc bench::response_jobs {dir parameters} {
    variable period
    variable response_points
    variable response_settle
    variable response_start
    variable response_error_steps
    # Twenty steps over the 20 ps fb edge read it to 1 ps, as the reference
    # edge. Against 100 steps the figures at tt moved by at most 0.07 MHz and
    # 0.03 dB at N = 8 and 12, for half the CPU.
    dict set parameters edge_steps 20
    set jobs {}
    set plans {}
    foreach divide {8 9 10 11 12 13 14 15} {
        set setup [model::datapath_setup $parameters [dict get $parameters trim] $divide]
        set loop [discrete_loop $setup]
        set start [dict get $setup reference_start]
        set first [expr {int(round(([dict get $setup first_reference] - $start) / $period)) + $response_start}]
        set segments [model::modulation_plan $response_points $first $response_settle [dict get $loop beta] \
            [dict get $loop rho] [dict get $loop latency] [expr {$response_error_steps * [dict get $setup step]}] $period]
        set last [lindex $segments end]
        set stop [expr {$start + ([dict get $last first] + [dict get $last cycles] + 1) * $period}]
        set events [model::modulation_events $segments $start $period]
        set base [lmap event $events {lreplace $event 3 3 0}]
        foreach {name list} [list modulated $events base $base] {
            set folder [model::prepare $dir n${divide}_$name $setup $list $stop datapath]
            lappend jobs [list $folder model.cir]
        }
        lappend plans [dict create setup $setup loop $loop segments $segments]
    }
    list $jobs $plans
}

# reference and fb edges of a response run, with its reference checked
# against the schedule
proc bench::read_response_run {folder} {
    set wave [model::read_wave [file join $folder wave.dat]]
    file delete [file join $folder wave.unique.dat]
    set signals [model::read_vcd [file join $folder events.vcd]]
    set deviations [model::check_reference $folder $signals $wave]
    set level [expr {0.5 * [dict get [spice::corner] vdd]}]
    set times [dict get $wave time]
    dict create refs [measure::crossings $times [dict get $wave v(ref)] $level rise] \
        fbs [measure::crossings $times [dict get $wave v(fb)] $level rise] signals $signals deviations $deviations
}

proc bench::read_response {dir plans} {
    variable period
    set results {}
    foreach plan $plans {
        set setup [dict get $plan setup]
        set loop [dict get $plan loop]
        set divide [dict get $setup divide]
        set start [dict get $setup reference_start]
        set modulated [read_response_run [file join $dir n${divide}_modulated]]
        set base [read_response_run [file join $dir n${divide}_base]]
        set points [model::modulation_response [dict get $plan segments] $modulated $base $start $period]
        set codes [model::flash_codes [dict get $modulated signals] [dict get $modulated refs] $period]
        set frequencies {}
        set gains {}
        set discrete_gains {}
        log [format "N = %d, band %d, code %d, beta %.4f, rho %.5f, gamma %.3f, reference edges within %.3f ps of their schedule, %.3f ps in the logic's record" \
            $divide [dict get $setup band] [dict get $setup preset] [dict get $loop beta] [dict get $loop rho] [dict get $loop gamma] \
            [expr {1e12 * max(abs([dict get $modulated deviations wave]), abs([dict get $base deviations wave]))}] \
            [expr {1e12 * max(abs([dict get $modulated deviations record]), abs([dict get $base deviations record]))}]]
        foreach point $points segment [dict get $plan segments] {
            set frequency [dict get $point frequency]
            set gain [expr {20 * log10([model::complex_magnitude [dict get $point transfer]])}]
            set discrete [dict get [model::discrete_transfer [dict get $loop beta] [dict get $loop rho] \
                [dict get $loop latency] $frequency $period] closed]
            set window [lrange $codes [dict get $point from] [dict get $point to]]
            set zeros [llength [lsearch -all -exact $window 0]]
            set share [expr {double($zeros) / [llength $window]}]
            log [format "N = %d at %.3f MHz: reference %.1f ps, output %.1f ps against %.2f ps unmodulated, gain %+.2f dB at %+.1f deg, discrete time %+.2f dB at %+.1f deg, error %.1f ps (largest %.1f ps), code 0 in %.0f%% of %d cycles" \
                $divide [expr {$frequency * 1e-6}] [expr {1e12 * [dict get $point reference]}] \
                [expr {1e12 * [dict get $point modulated]}] [expr {1e12 * [dict get $point base]}] \
                $gain [model::complex_phase [dict get $point transfer]] \
                [expr {20 * log10([model::complex_magnitude $discrete])}] [model::complex_phase $discrete] \
                [expr {1e12 * [dict get $point error]}] [expr {1e12 * [dict get $point largest]}] \
                [expr {100 * $share}] [llength $window]]
            lappend frequencies $frequency
            lappend gains $gain
            lappend discrete_gains [expr {20 * log10([model::complex_magnitude $discrete])}]
            dict lappend results error_ps [expr {1e12 * [dict get $point error]}]
            dict lappend results zero_share $share
            dict lappend results base_ps [expr {1e12 * [dict get $point base]}]
        }
        set exact [model::discrete_figures [dict get $loop beta] [dict get $loop rho] [dict get $loop latency] $period]
        dict lappend results bandwidth [model::crossing_3db $frequencies $gains]
        dict lappend results peaking [tcl::mathfunc::max 0.0 {*}$gains]
        dict lappend results discrete_bandwidth [dict get $exact bandwidth]
        dict lappend results discrete_peaking [dict get $exact peaking]
        dict lappend results discrete_points_bandwidth [model::crossing_3db $frequencies $discrete_gains]
        log [format "N = %d: bandwidth %.2f MHz, peaking %.2f dB; discrete time %.2f MHz (%.2f MHz from the same points), %.2f dB" \
            $divide [expr {1e-6 * [lindex [dict get $results bandwidth] end]}] [lindex [dict get $results peaking] end] \
            [expr {1e-6 * [dict get $exact bandwidth]}] [expr {1e-6 * [lindex [dict get $results discrete_points_bandwidth] end]}] \
            [dict get $exact peaking]]
    }
    return $results
}

# The phase response at every N and its figures, each beside the figure of
# the loop in discrete time from the same beta, rho and latency.
proc bench::response {dir parameters} {
    lassign [response_jobs $dir $parameters] jobs plans
    spice::pool $jobs
    set response [read_response $dir $plans]
    foreach value [dict get $response bandwidth] discrete [dict get $response discrete_bandwidth] {
        spice::figure bandwidth_mhz [expr {$value * 1e-6}]
        spice::figure discrete_bandwidth_mhz [expr {$discrete * 1e-6}]
    }
    foreach value [dict get $response peaking] discrete [dict get $response discrete_peaking] {
        spice::figure peaking_db $value
        spice::figure discrete_peaking_db $discrete
    }
    foreach value [dict get $response error_ps] {
        spice::figure modulation_error_ps $value
    }
    foreach value [dict get $response zero_share] {
        spice::figure modulation_zero_share $value
    }
    spice::figure response_cpu_s [spice::spent [file join $dir *]] %.1f
}

# scenarios on the whole logic

# The whole model from reset, with the ring clock on from the start and a
# coarse step at the fb edge, which places an edge to 5 ps. The solver
# restarts from a tenth of the gap between an edge's two corners, so the
# reference takes 10 ps edges, and the TDC's outputs and the logic's codes,
# which are read a reference edge later, 200 ps edges. The gate, fast, sel
# and ref_lost outputs act at once and keep 10 ps.
proc bench::kumex_parameters {parameters} {
    set parameters [model::kumex_setup $parameters]
    dict set parameters vvp $model::kumex_vvp
    dict set parameters edge_steps 4
    dict set parameters reference_edge 10e-12
    dict set parameters drive_edge 200e-12
    dict set parameters tdc_edge 200e-12
    dict set parameters ring_clock_on 1
    dict set parameters wave 0
    return $parameters
}

proc bench::gain_event {parameters} {
    list write 0.2e-6 1 [dict get $parameters gain]
}

# Cold start at N = 15: reset, the gain written, then the sequencer alone,
# the trim and table read in lock through the register port, and the
# reference stopped in lock at the end of the run's cold start time.
proc bench::cold_events {parameters} {
    variable cold_stop
    variable table_read
    concat [list [gain_event $parameters]] [model::table_reads $table_read] [list [list stop $cold_stop]]
}

proc bench::cold_start {dir parameters} {
    variable cold_stop
    variable loss_window
    set stop [expr {$cold_stop + $loss_window + 0.5e-6}]
    set folder [model::prepare $dir cold_start [kumex_parameters $parameters] [cold_events $parameters] $stop]
    list $folder model.cir
}

proc bench::read_cold_start {folder parameters} {
    variable cold_stop
    variable table_read
    set signals [model::read_run $folder]
    set lock [model::relock_times [dict get $signals lock] {0} $cold_stop]
    if {$lock eq "{}"} {
        error "the cold start gives no lasting lock before the reference stops"
    }
    if {[lindex $lock 0] >= $table_read} {
        error [format "the cold start locks at %.3f us, after the table is read" [expr {[lindex $lock 0] * 1e6}]]
    }
    set tile [model::edges [dict get $signals ack_pll] rise]
    set cal_fail [model::level_at [dict get $signals cal_fail] $cold_stop]
    if {$cal_fail ne "0"} {
        error "the cold start ends with cal_fail at $cal_fail"
    }
    set start [dict get [kumex_parameters $parameters] reference_start]
    set table [model::read_table $signals $start [cold_events $parameters]]
    dict create lock [lindex $lock 0] tile [lindex $tile 0] signals $signals table $table
}

# A time inside the band search of one N during the cold start: 100 ns into
# the second band trial after the program shows that N, so that the fb
# periods before the loss belong to the same trial (a trial lasts 41
# reference periods).
proc bench::search_time {signals divide before} {
    set program [model::bus_value $signals [model::bus p 2]]
    set bands [model::bus_value $signals [model::bus band 4]]
    set from ""
    foreach {time value} $program {
        if {$time < $before && $value == $divide - 8} {
            set from $time
        }
    }
    if {$from eq ""} {
        error "the cold start never searches a band at N = $divide"
    }
    set changes [lmap {time value} $bands {expr {$time > $from && $time < $before ? $time : [continue]}}]
    if {[llength $changes] < 2} {
        error "the band search at N = $divide makes fewer than two trials"
    }
    expr {[lindex $changes 1] + 100e-9}
}

# The three runs of changes of N, each from N = 15 after its warm start,
# with the loss that ends each: its name, the N written one a slot, and the
# loss in lock at the last N or during a further change to the N given.
proc bench::relock_plan {} {
    set order [model::change_order]
    list relock_a [lrange $order 1 19] lock 8 \
        relock_b [lrange $order 19 37] change 15 \
        relock_c [lrange $order 37 end] change 8
}

# The runs placed from the cold start. A loss flag holds until reset, so
# each run ends in one loss. Three runs make every change of N in the
# order of model::change_order, each after its own warm start from the
# trim and table that the cold start read, and then stop the reference in
# lock at N = 8, or 0.3 us after the request of a change to 15 or to 8.
# The first change of the second and third runs, from 15 to 8, comes
# twice. Two more runs stop the reference inside the band search of N = 8
# and of N = 15, so they need the cold start itself.
proc bench::scenario_jobs {dir parameters cold} {
    variable slot
    variable loss_window
    variable restore_write
    variable restore_first
    set lock [dict get $cold lock]
    set first $restore_first
    set gain [gain_event $parameters]
    set restore [concat [list $gain] [model::restore_events [dict get $cold table] $restore_write]]
    set run [kumex_parameters $parameters]
    set start [dict get $run reference_start]
    set jobs {}
    set cases {}
    foreach {name divides ending divide} [relock_plan] {
        set changes [model::change_events $first $slot $divides]
        set events [concat $restore $changes]
        set requests [lmap event $changes {model::request_time $start [lindex $event 1]}]
        set next [expr {$first + [llength $divides] * $slot}]
        if {$ending eq "lock"} {
            if {[lindex $divides end] != $divide} {
                error "the changes of $name end at N = [lindex $divides end], not $divide"
            }
            set end $next
            set stop_time $next
        } else {
            if {[lindex $divides end] == $divide} {
                error "the changes of $name end at N = $divide already"
            }
            lappend events [list write $next 0 $divide]
            set end [model::request_time $start $next]
            set stop_time [expr {$end + 0.3e-6}]
        }
        lappend events [list stop $stop_time]
        set stop [expr {$stop_time + $loss_window + 0.5e-6}]
        lappend jobs [list [model::prepare $dir $name $run $events $stop] model.cir]
        lappend cases [list $name $requests $end loss_$ending$divide $stop_time $stop]
    }
    set signals [dict get $cold signals]
    foreach divide {8 15} {
        set stop_time [search_time $signals $divide $lock]
        set stop [expr {$stop_time + $loss_window + 0.5e-6}]
        set name loss_search$divide
        lappend jobs [list [model::prepare $dir $name $run [list $gain [list stop $stop_time]] $stop] model.cir]
        lappend cases [list $name {} {} $name $stop_time $stop]
    }
    list $jobs $cases
}

# Time to the lasting lock after each request. A request without one before
# the next, or before the end of the changes, stops the bench, because its
# slot is shorter than the specification's 2 us and cannot tell whether the
# loop would have locked in time.
proc bench::read_relock {name signals requests end} {
    set times [model::relock_times [dict get $signals lock] $requests $end]
    set missed {}
    foreach time $times request $requests {
        if {$time eq ""} {
            lappend missed [format "%.3f us" [expr {$request * 1e6}]]
        }
    }
    if {[llength $missed] > 0} {
        error "$name: no lasting lock within the slot after the requests at [join $missed {, }]"
    }
    return $times
}

# Time from reset to the lasting lock of a warm start, which must come
# before the first request.
proc bench::read_restore {name signals first} {
    set lock [lindex [model::relock_times [dict get $signals lock] {0} $first] 0]
    if {$lock eq ""} {
        error [format "%s: the warm start gives no lasting lock before the first request at %.3f us" \
            $name [expr {$first * 1e6}]]
    }
    return $lock
}

# Flag periods and drift of one loss run. A flag that never comes prints
# the periods from the first missing edge to the end of the run, which
# fails the row, and no drift.
proc bench::read_loss {name signals stop_time end} {
    variable period
    variable loss_window
    # The deck cuts the reference after the edge at the stop time, and the
    # bridge can place that edge some picoseconds after it, so the first
    # missing edge is the one after the last edge in the record.
    set refs [model::edges [dict get $signals ref] rise]
    set flags [model::edges [dict get $signals ref_lost] rise]
    set after [lmap time $flags {expr {$time > [lindex $refs end] ? $time : [continue]}}]
    if {[llength $after] == 0} {
        log [format "%s: no loss flag by the end of the run" $name]
        return [list [expr {($end - [lindex $refs end] - $period) / $period}] ""]
    }
    set periods [model::flag_periods $refs [dict get $signals ref_lost] $period]
    set program [model::bus_value $signals [model::bus p 2]]
    set quiet [expr {[lindex $refs end] + 0.5 * $period}]
    set drift [model::drift_pct [model::edges [dict get $signals fb] rise] $program [lindex $after 0] $loss_window $quiet]
    list $periods $drift
}

proc bench::print_loss {name stop_time result} {
    lassign $result periods drift
    log [format "%s: reference stopped at %.3f us, flag after %.2f periods, drift %s%%" $name \
        [expr {$stop_time * 1e6}] $periods [expr {$drift eq "" ? "not measured" : [format %.3f $drift]}]]
    spice::figure refloss_flag_periods $periods
    if {$drift ne ""} {
        spice::figure refloss_drift_pct $drift
    }
}

proc bench::main {} {
    variable root
    set corner [spice::corner]
    set dir [dict get $corner dir]
    foreach path [list {*}[dict values $spice::inputs] [file join $root $model::oscillator_osdi]] {
        if {![file exists $path]} {
            error "$path is missing; run make build first"
        }
    }
    set jobs [spice::jobs [spice::cores]]
    log "corner [dict get $corner name], $jobs runs at once"
    set parameters [model_fit::run_settings [model_fit::fit $corner [file join $dir fit]]]
    dict set parameters gain [model_fit::integral_gain $parameters]
    spice::write [file join $dir parameters.txt] "$parameters\n"
    model_fit::print_fit $parameters

    # A study outside CI can leave out the runs on the whole logic, which
    # take most of the bench's time.
    set scope {scenarios jitter}
    if {[info exists ::env(KUMEX_MODEL_SCOPE)]} {
        set scope $::env(KUMEX_MODEL_SCOPE)
        log "scope: the phase response and $scope only"
    }

    # The groups go side by side, each run starting as soon as its inputs
    # exist. The scenarios come first, because the cold start and the runs
    # placed from it are the longest chain, and the short response runs
    # fill the places that the chains leave.
    set tasks {}
    if {"scenarios" in $scope} {
        lappend tasks [list bench::scenarios [file join $dir scenarios] $parameters]
    }
    if {"jitter" in $scope} {
        lappend tasks [list bench::jitter $corner [file join $dir jitter] $parameters]
    }
    lappend tasks [list bench::response [file join $dir response] $parameters]
    set status [catch {spice::parallel $tasks} message options]
    spice::figure runs_cpu_s [spice::spent [file join $dir *]] %.1f
    spice::cost_figures
    if {$status} {
        return -options $options $message
    }
}

# The jitter at N = 15, where the budget's totals at N = 8 and 15 differ by
# about 1%. The estimate gives the budget by source, sampled at two
# densities, and the noise its budget input holds. The noise run takes that
# noise through the model's loop, the real TDC and the RTL's integral path,
# and its fb edges give the row's figure.
proc bench::jitter {corner dir parameters} {
    set divide 15
    set loop [jitter_loop $parameters $divide]
    set figures [noise::estimate $corner $dir $loop]
    log [format "jitter budget at N = %d: %.3f ps with the dense sampling, %.3f ps with every other sample; an estimate from simulated sensitivities and device noise with a linear integral path" \
        $divide [dict get $figures jitter_ps] [dict get $figures coarse_jitter_ps]]
    set lines {}
    dict for {name value} $figures {
        if {[string match *_ps $name] && $name ni {jitter_ps coarse_jitter_ps}} {
            lappend lines [format "%s %.3g" [string range $name 0 end-3] $value]
        }
    }
    log "jitter budget by source, ps: [join $lines {, }]; an estimate from simulated sensitivities and device noise"
    log [format "free-running ring at 1 MHz: %.1f dBc/Hz, figure of merit %.1f dBc/Hz, an estimate from simulated sensitivities and device noise" \
        [dict get $figures oscillator_phase_noise_dbc] [dict get $figures oscillator_fom_dbc]]
    spice::figure budget_jitter_ps [dict get $figures jitter_ps]
    spice::figure budget_jitter_coarse_ps [dict get $figures coarse_jitter_ps]
    spice::figure oscillator_fom_dbc [dict get $figures oscillator_fom_dbc] %.1f
    set value [noise_run::run [file join $dir run] $parameters [dict get $corner vdd] \
        [file join $dir budget.json] [dict get $figures carry_step_lsb] $divide]
    log [format "jitter at N = %d from the noise run: %.3f ps, an estimate from simulated sensitivities and device noise through the model's loop with seeded noise" \
        $divide $value]
    spice::figure jitter_ps $value
    spice::figure jitter_cpu_s [spice::spent [file join $dir *]] %.1f
}

# The cold start's figures and its loss in lock at N = 15, then the relock
# and reference-loss runs placed from it. The ring clock runs in every run
# from reset, so a loss flag raised with the reference running fails each.
proc bench::scenarios {scenarios parameters} {
    variable cold_stop
    variable loss_window
    file mkdir $scenarios
    set cold_folder [lindex [cold_start $scenarios $parameters] 0]
    spice::run $cold_folder model.cir
    set cold [read_cold_start $cold_folder $parameters]
    log [format "cold start: lock at %.3f us, tile on the PLL at %s us" [expr {[dict get $cold lock] * 1e6}] \
        [expr {[dict get $cold tile] eq "" ? "never" : [format %.3f [expr {[dict get $cold tile] * 1e6}]]}]]
    spice::figure coldstart_us [expr {[dict get $cold lock] * 1e6}]
    spice::figure coldstart_cpu_s [spice::spent $cold_folder] %.1f
    set failures {}
    set end [expr {$cold_stop + $loss_window + 0.5e-6}]
    if {[catch {print_loss loss_lock15 $cold_stop [read_loss loss_lock15 [dict get $cold signals] $cold_stop $end]} message]} {
        lappend failures "cold_start: $message"
    }

    lassign [scenario_jobs $scenarios $parameters $cold] jobs cases
    spice::pool $jobs
    set relock_cpu 0.0
    set loss_cpu 0.0
    foreach job $jobs case $cases {
        lassign $case name requests end loss stop_time stop
        set folder [lindex $job 0]
        if {[llength $requests] > 0} {
            set relock_cpu [expr {$relock_cpu + [spice::spent $folder]}]
        } else {
            set loss_cpu [expr {$loss_cpu + [spice::spent $folder]}]
        }
        if {[catch {
            set signals [model::read_run $folder]
            if {[llength $requests] > 0} {
                set restored [read_restore $name $signals [lindex $requests 0]]
                log [format "%s: warm start locks at %.3f us" $name [expr {$restored * 1e6}]]
                spice::figure restore_us [expr {$restored * 1e6}]
                foreach time [read_relock $name $signals $requests $end] {
                    spice::figure relock_us [expr {$time * 1e6}]
                }
            }
            print_loss $loss $stop_time [read_loss $loss $signals $stop_time $stop]
        } message]} {
            lappend failures "$name: $message"
        }
    }
    spice::figure relock_cpu_s $relock_cpu %.1f
    spice::figure refloss_cpu_s $loss_cpu %.1f
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# The loop that the jitter estimate shapes its sources with, as the model
# has it at N: beta and gamma at the lock point, rho from the gain, and the
# integral path's three cycles from measurement to the DAC. The model's trim,
# band and lock code spare the estimate its own calibration and band search,
# and its current at the lock code gives the ring's power.
proc bench::jitter_loop {parameters divide} {
    variable period
    set trim [dict get $parameters trim]
    lassign [model::lock_point $parameters $trim $divide] band code
    set gains [model::loop_gains $parameters $trim $band $code]
    dict create beta [dict get $gains beta] gamma [dict get $gains gamma] \
        rho [expr {4 * [dict get $parameters gain] * [dict get $gains frequency_step]}] \
        latency 3 divide $divide fref [expr {1 / $period}] dac_gain [dict get $gains dac_gain] trim $trim \
        band $band code [expr {int(round($code))}] ring_current [model::current $parameters $trim $code]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
