set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts stimulus.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts noise.tcl]
source [file join $root scripts noise_run.tcl]

namespace eval bench {
    variable root $::root
    variable period 4e-9
    variable source_ohms 200
    variable edge 20e-12

    # trims around the calibrated codes of every corner (67 to 74)
    variable trims {56 72 88}

    # flash taps 1 and 8 and the units of the extension
    variable flash_base 0.25
    variable flash_pitch 0.1224

    # phase steps of the response, inside and outside the flash's dead zone
    variable small_step 3e-12
    variable large_step 50e-12

    # Scenarios: a cold start of 24 us, one N change every 1 us and 2 us of
    # hold after a reference loss. Relock takes about 0.3 us. The slot is
    # shorter than the specification's 2 us, so a request without lock
    # within its slot stops the bench.
    variable cold_stop 24e-6
    variable slot 1e-6
    variable loss_window 2e-6

    # The cold start's trim and table are read 1 us before its reference
    # stops. The relock runs write them back from 0.3 us, inside BIAS, and
    # make their first change at 3.2 us, about 0.7 us after the warm
    # start's lock.
    variable table_read 23e-6
    variable restore_write 0.3e-6
    variable restore_first 3.2e-6
}

proc bench::log {text} {
    puts stderr "model: $text"
}

proc bench::sources {prefix width value} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k $prefix$k 0 {[expr {($value >> $k) & 1}]*vdd}"
    }
    return [join $lines \n]
}

# The ports of a subcircuit in the corner's netlist, so that a deck follows
# the cell as netlisted (tdc_dac gains fast with the bypass of its filter).
proc bench::ports {netlist cell} {
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $text -> line]} {
        error "the netlist has no subcircuit $cell"
    }
    lmap word $line {expr {[string first = $word] < 0 ? [string map {\[ "" \] ""} $word] : [continue]}}
}

# bias and tdc_dac at a trim, with fast as given when the cell has it
proc bench::bias_lines {corner trim fast} {
    set lines [list "xbias ibias vdd 0 bias"]
    set pins [ports [dict get $corner netlist] tdc_dac]
    set names [lmap pin $pins {expr {$pin eq "vss" ? 0 : $pin}}]
    lappend lines "xtdc_dac [join $names] tdc_dac"
    lappend lines [sources trim 7 $trim]
    if {"fast" in $pins} {
        lappend lines "vfast fast 0 $fast"
    }
    foreach node {ibias bias_tdc vtail} {
        lappend lines "c$node $node 0 'cwire'"
    }
    return $lines
}

# currents

# The tail devices as transistors with bias, tdc_dac, steering held idle and
# the integral DAC at code 0, and the fitted ring at the rail, held still,
# with the rail's current sensed.
proc bench::rail_deck {title corner oscillator band bias} {
    set lines [list "* $title"]
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines [oscillator_fit::tail [dict get $corner netlist]]
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines {*}$bias
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {
        lappend lines "v$name $name 0 {$level*vdd}"
    }
    dict for {name high} [stimulus::controls 0] {
        lappend lines "v$name $name 0 [stimulus::level $high]"
    }
    lappend lines "xsteering up upb dn dnb ring_top steered vdd 0 steering"
    lappend lines "vsense steered rail 0"
    lappend lines "xtail vtail ring_top vdd 0 ring_tail"
    lappend lines "xintegral_dac\n[model::wrap [concat [stimulus::pins] vtail ring_top vdd 0 integral_dac]]"
    lappend lines [ring_lines $oscillator $band]
    foreach node {ring_top rail} {
        lappend lines "c$node $node 0 'cwire'"
    }
    return $lines
}

# The current that steering passes to the ring's rail at the operating
# point, for each case of trim, DAC code and steering. The ring's tail
# devices stay transistors and the fitted ring sits at the rail, so the
# rail takes the voltage that the ring gives it at each current. One
# ngspice run steps through the cases with alter.
proc bench::current_deck {corner oscillator cases band} {
    set lines [rail_deck "ring current into the rail" $corner $oscillator $band \
        [bias_lines $corner [lindex $cases 0 0] 0]]
    lappend lines ".options rshunt=1e9"
    lappend lines ".control"
    set index 0
    foreach case $cases {
        lassign $case case_trim code steer
        for {set k 0} {$k < 7} {incr k} {
            lappend lines "alter vtrim$k dc = [expr {($case_trim >> $k) & 1 ? [dict get $corner vdd] : 0}]"
        }
        dict for {name high} [stimulus::controls $code] {
            lappend lines "alter v$name dc = [expr {$high ? [dict get $corner vdd] : 0}]"
        }
        foreach {name level} [list up [expr {$steer eq "up"}] upb [expr {$steer ne "up"}] \
            dn [expr {$steer eq "dn"}] dnb [expr {$steer ne "dn"}]] {
            lappend lines "alter v$name dc = [expr {$level * [dict get $corner vdd]}]"
        }
        lappend lines "op"
        lappend lines "let current$index = i(vsense)"
        lappend lines "let top$index = v(ring_top)"
        lappend lines "let rail$index = v(rail)"
        lappend lines "print current$index top$index rail$index"
        incr index
    }
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# the fitted ring at the rail, held still, at a band and N = 15
proc bench::ring_lines {oscillator band} {
    set words {}
    foreach key $model::oscillator_keys {
        lappend words "$key=[model::number [dict get $oscillator $key]]"
    }
    set lines [list "vband band 0 $band" "vdivide divide 0 15"]
    lappend lines "noscillator rail band divide fb ring_clock 0 ring_model"
    lappend lines ".model ring_model oscillator vdd={vdd} start=1\n[model::wrap $words 6]"
    return [join $lines \n]
}

# current in amps and ring_top and rail in volts for each case, from the
# printed lines
proc bench::read_currents {log count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [list [spice::measure $log current$index] [spice::measure $log top$index] \
            [spice::measure $log rail$index]]
    }
    return $values
}

# unit timing

# The replica of 32 C units, the unloaded unit, one C unit and the first
# and last flash taps, all started by one edge of the reference buffer,
# which is held high for 1.5 periods as bbpd holds even.
proc bench::timing_deck {corner trim} {
    variable period
    variable source_ohms
    variable edge
    variable flash_base
    variable flash_pitch
    set high [expr {1.5 * $period - $edge}]
    set lines [list "* unit delays at trim $trim"]
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines {*}[bias_lines $corner $trim 0]
    lappend lines "vsource source 0 pulse(0 {vdd} 1n [model::number $edge] [model::number $edge] [model::number $high] 10n)"
    lappend lines "rsource source ref_in {$source_ohms*rscale}"
    lappend lines "cref_in ref_in 0 'cwire'"
    lappend lines "xbuffer ref_in start vdd 0 ref_buffer"
    set units [list replica 32 unloaded 0 single 1 \
        first [expr {$flash_base + $flash_pitch}] last [expr {$flash_base + 8 * $flash_pitch}]]
    foreach {name k} $units {
        lappend lines "x$name start $name bias_tdc vdd 0 delay_unit k=[model::number $k]"
        lappend lines "c$name $name 0 'cwire'"
    }
    lappend lines "cstart start 0 'cwire'"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran 2p 8n"
    lappend lines ".meas tran start_time when v(start)={vdd/2} rise=1"
    foreach {name k} $units {
        lappend lines ".meas tran ${name}_time when v($name)={vdd/2} fall=1"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# delays from the start edge, in seconds, by unit name
proc bench::read_timing {log} {
    set start [spice::measure $log start_time]
    set delays [dict create]
    foreach name {replica unloaded single first last} {
        dict set delays $name [expr {[spice::measure $log ${name}_time] - $start}]
    }
    return $delays
}

# vtail filter

# The current into the rail after a trim step from the first to the second
# code at 10 ns, with the bypass open or closed when the cell has one, the
# tail devices as transistors and the fitted ring at the rail held still.
proc bench::filter_deck {corner oscillator from to fast stop} {
    set bias {}
    foreach line [bias_lines $corner $from [expr {$fast ? "{vdd}" : 0}]] {
        if {![string match vtrim* $line]} {
            lappend bias $line
        }
    }
    for {set k 0} {$k < 7} {incr k} {
        set a [expr {($from >> $k) & 1}]
        set b [expr {($to >> $k) & 1}]
        lappend bias "vtrim$k trim$k 0 pwl(0 {$a*vdd} 10n {$a*vdd} 10.02n {$b*vdd})"
    }
    set lines [rail_deck "vtail filter, trim $from to $to, fast $fast" $corner $oscillator \
        [dict get $oscillator band_center] $bias]
    lappend lines ".options method=trap rshunt=1e9"
    lappend lines ".tran [model::number [expr {$stop / 2000}]] [model::number $stop] 0 [model::number [expr {$stop / 2000}]]"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata filter.dat i(vsense)"
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Time from the step to 63.2% of the change, taking the last tenth of the
# run as the final value, which must have settled to within 2% of the change
# over that tenth.
proc bench::time_constant {times values step_time} {
    measure::check_list times $times 20
    set count [llength $times]
    set stop [lindex $times end]
    set initial [measure::sample $times $values $step_time]
    set tail {}
    foreach time $times value $values {
        if {$time >= 0.9 * $stop} {
            lappend tail $value
        }
    }
    set final [lindex $tail end]
    set change [expr {$final - $initial}]
    if {abs($change) < 1e-15} {
        error "the step moves nothing"
    }
    foreach value $tail {
        if {abs($value - $final) > 0.02 * abs($change)} {
            error "the response has not settled by the end of the run"
        }
    }
    set target [expr {$initial + 0.632 * $change}]
    set crossing [measure::crossings $times $values $target [expr {$change > 0 ? "rise" : "fall"}]]
    if {[llength $crossing] == 0} {
        error "the response never reaches 63.2% of the change"
    }
    expr {[lindex $crossing 0] - $step_time}
}

# oscillator

# The ring fitted by the oscillator library from two current sweeps: a
# coarse one over bands 0 to 24 at currents from 1.8 to 3.4 mA, and a fine
# one over the bands that reach every N near the middle current. The
# library's window is made long enough for two cycles of the slowest band
# at 2 GHz and below.
proc bench::fit_oscillator {corner dir} {
    variable period
    set oscillator_fit::window 2.4e-9
    set coarse [sweep $corner [file join $dir coarse] {0 8 16 24} {1.8e-3 2.6e-3 3.4e-3}]
    set middle 2.5e-3
    set bands {}
    foreach divide {8 15} {
        set target [expr {$divide / $period}]
        set nearest ""
        for {set band 0} {$band < 32} {incr band} {
            set distance [expr {abs([oscillator_fit::frequency $coarse $band $middle] - $target)}]
            if {$nearest eq "" || $distance < $nearest} {
                set chosen $band
                set nearest $distance
            }
        }
        lappend bands $chosen
    }
    lassign [lsort -integer $bands] low high
    set low [expr {max($low - 2, 0)}]
    set high [expr {min($high + 2, 31)}]
    set fine_bands [lsort -integer -unique [list $low [expr {($low * 3 + $high) / 4}] [expr {($low + $high) / 2}] \
        [expr {($low + $high * 3) / 4}] $high]]
    set fit [sweep $corner [file join $dir fine] $fine_bands {1.8e-3 2.2e-3 2.6e-3 3.0e-3 3.4e-3}]
    set cpu [expr {[spice::spent [file join $dir coarse *]] + [spice::spent [file join $dir fine *]]}]
    dict set fit cpu $cpu
    log [format "oscillator: bands %s, worst errors %.2f%% in frequency and %.2f%% in rail current, gamma %.3f, divider delay %.1f ps, cpu %.1f s" \
        $fine_bands [expr {100 * [dict get $fit frequency_error]}] [expr {100 * [dict get $fit current_error]}] \
        [dict get $fit gamma] [expr {1e12 * [dict get $fit delay]}] $cpu]
    return $fit
}

# The library's sweep at a largest step of 5 ps, then 3 and 2 ps when the
# kit's devices stop it with a time step too small (at ff, right after the
# operating point).
proc bench::sweep {corner dir bands currents} {
    lindex [spice::ladder "oscillator sweep" step {5e-12 3e-12 2e-12} {
        oscillator_fit::sweep $corner $dir $bands $currents $step
    }] 0
}

# least-squares line through points, as intercept and slope
proc bench::line {xs ys} {
    fit::polynomial $xs $ys 1
}

# The whole fit at the corner: the oscillator sweep beside the unit delays
# at three trims first, then the currents into the rail at the rail voltage
# of the fitted ring and the vtail filter's settling. Its CPU seconds are
# those of every run under dir.
proc bench::fit {corner dir} {
    variable trims
    variable period
    set vdd [dict get $corner vdd]

    set timing_jobs {}
    foreach trim $trims {
        set folder [spice::folder $dir [format timing%03d $trim]]
        spice::write [file join $folder timing.cir] [timing_deck $corner $trim]
        lappend timing_jobs [list $folder timing.cir]
    }
    lassign [spice::parallel [list [list bench::fit_oscillator $corner $dir] [list spice::pool $timing_jobs]]] \
        oscillator timing_logs

    # currents into the fitted ring at the band of N = 15, and the filter's
    # settling
    set calibrated [lindex $trims 1]
    set cases {}
    foreach trim $trims {
        lappend cases [list $trim 0 none]
    }
    foreach code {256 512 768 1023} {
        lappend cases [list $calibrated $code none]
    }
    lappend cases [list $calibrated 512 up] [list $calibrated 512 dn]
    set band [lindex [model::lock_point [dict merge $model::nominal $oscillator] $calibrated 15] 0]
    set folder [spice::folder $dir currents [list $model::oscillator_osdi]]
    spice::write [file join $folder currents.cir] [current_deck $corner $oscillator $cases $band]
    set filter_stop 6e-6
    set filter_folder [spice::folder $dir filter [list $model::oscillator_osdi]]
    spice::write [file join $filter_folder filter.cir] \
        [filter_deck $corner $oscillator [lindex $trims 0] [lindex $trims 2] 0 $filter_stop]
    set filter_jobs [list [list $filter_folder filter.cir]]
    set has_bypass [expr {"fast" in [ports [dict get $corner netlist] tdc_dac]}]
    if {$has_bypass} {
        set bypass_folder [spice::folder $dir bypass [list $model::oscillator_osdi]]
        spice::write [file join $bypass_folder filter.cir] \
            [filter_deck $corner $oscillator [lindex $trims 0] [lindex $trims 2] 1 0.5e-6]
        lappend filter_jobs [list $bypass_folder filter.cir]
    }
    set log [lindex [spice::pool [concat [list [list $folder currents.cir]] $filter_jobs]] 0]
    set timing [lmap timing_log $timing_logs {read_timing $timing_log}]
    set currents [read_currents $log [llength $cases]]
    foreach job $filter_jobs {
        set wave [model::read_wave [file join [lindex $job 0] filter.dat]]
        lappend constants [time_constant [dict get $wave time] [dict get $wave i(vsense)] 10e-9]
    }

    # unit current against trim, as the tail's current at code 0
    set tails [lmap case [lrange $currents 0 2] {expr {1e6 * [lindex $case 0]}}]
    lassign [line $trims $tails] unit_zero unit_slope

    # replica, flash step and C unit against the inverse of that current
    set inverse [lmap tail $tails {expr {1.0 / $tail}}]
    set replica [lmap delays $timing {expr {[dict get $delays replica] - [dict get $delays unloaded]}}]
    lassign [line $inverse $replica] replica_zero replica_charge
    set trim_model ""
    for {set trim 0} {$trim < 128} {incr trim} {
        set unit [expr {$unit_zero + $unit_slope * $trim}]
        if {$unit > 0 && $replica_zero + $replica_charge / $unit < $period} {
            set trim_model $trim
        }
    }
    if {$trim_model eq "" || $trim_model == 127} {
        error "the fitted replica reaches the reference period at no trim inside the range"
    }
    set unit_at [expr {1.0 / ($unit_zero + $unit_slope * $trim_model)}]
    set singles [lmap delays $timing {expr {[dict get $delays single] - [dict get $delays unloaded]}}]
    set steps [lmap delays $timing {expr {([dict get $delays last] - [dict get $delays first]) / 7.0}}]
    set unit_time [fit::evaluate [line $inverse $singles] $unit_at]
    set step_time [fit::evaluate [line $inverse $steps] $unit_at]

    # dac gain at the lock code of N = 15, from a parabola through the codes,
    # as a share of the tail's current a code
    set codes {0 256 512 768 1023}
    set dac_currents [concat [lindex $currents 1 0] [lmap case [lrange $currents 3 6] {lindex $case 0}]]
    set parabola [fit::polynomial $codes [lmap current $dac_currents {expr {1e6 * $current}}] 2]
    set parameters [dict merge $model::nominal $oscillator]
    set calibrated_unit [expr {$unit_zero + $unit_slope * $calibrated}]
    dict set parameters unit_zero $unit_zero
    dict set parameters unit_slope $unit_slope
    dict set parameters dac_ratio [expr {[lindex $parabola 1] / $calibrated_unit}]
    lassign [model::lock_point $parameters $calibrated 15] band code
    set slope [expr {[lindex $parabola 1] + 2 * [lindex $parabola 2] * $code}]
    dict set parameters dac_ratio [expr {$slope / $calibrated_unit}]
    set base [lindex $currents 4 0]
    dict set parameters steer_up [expr {[lindex $currents 7 0] / $base - 1}]
    dict set parameters steer_dn [expr {1 - [lindex $currents 8 0] / $base}]
    dict set parameters replica_zero $replica_zero
    dict set parameters replica_charge $replica_charge
    dict set parameters step $step_time
    dict set parameters unit $unit_time
    dict set parameters filter_seconds [lindex $constants 0]
    if {$has_bypass} {
        dict set parameters bypass_seconds [lindex $constants 1]
    }
    dict set parameters trim $trim_model
    dict set parameters header [dict get $corner header]
    dict set parameters rail_voltage [lindex $currents 4 2]
    dict set parameters has_bypass $has_bypass
    dict set parameters fit_cpu [spice::spent [file join $dir *]]
    return $parameters
}

proc bench::print_fit {parameters} {
    spice::figure trim [dict get $parameters trim] %d
    spice::figure unit_ua [expr {[dict get $parameters unit_zero] + [dict get $parameters unit_slope] * [dict get $parameters trim]}]
    spice::figure unit_slope_ua [dict get $parameters unit_slope]
    spice::figure dac_ratio_ppm [expr {1e6 * [dict get $parameters dac_ratio]}]
    spice::figure steer_up_pct [expr {100 * [dict get $parameters steer_up]}]
    spice::figure steer_dn_pct [expr {100 * [dict get $parameters steer_dn]}]
    spice::figure divider_delay_ps [expr {1e12 * [dict get $parameters delay]}]
    spice::figure flash_step_ps [expr {1e12 * [dict get $parameters step]}]
    spice::figure c_unit_ps [expr {1e12 * [dict get $parameters unit]}]
    spice::figure replica_charge [dict get $parameters replica_charge]
    spice::figure filter_us [expr {1e6 * [dict get $parameters filter_seconds]}]
    if {[dict get $parameters has_bypass]} {
        spice::figure bypass_ns [expr {1e9 * [dict get $parameters bypass_seconds]}]
    }
    spice::figure gamma [dict get $parameters gamma]
    spice::figure integral_gain [dict get $parameters gain] %d
    spice::figure rail_v [dict get $parameters rail_voltage]
    spice::figure fit_cpu_s [dict get $parameters fit_cpu] %.1f
}

# The logic's integral gain for the design point of the Kumex architecture,
# Loop: rho = beta^2 / 4.8 for a damping of 1.1. One flash step of error,
# Tref / 256, adds gain / 64 DAC codes, so rho = 4 gain times the relative
# frequency step of one code. Beta and that step are the model's own at the
# lock point of N = 15.
proc bench::integral_gain {parameters} {
    lassign [model::lock_point $parameters [dict get $parameters trim] 15] band code
    set gains [model::loop_gains $parameters [dict get $parameters trim] $band $code]
    set rho [expr {[dict get $gains beta] ** 2 / 4.8}]
    set gain [expr {int(round($rho / (4 * [dict get $gains frequency_step])))}]
    log [format "integral gain %d for rho %.5f at beta %.4f and %.3g of frequency a code" \
        $gain $rho [dict get $gains beta] [dict get $gains frequency_step]]
    if {$gain < 1 || $gain > 63} {
        error "the integral gain $gain lies outside the register's range of 1 to 63"
    }
    return $gain
}

# bandwidth and peaking

# The phase response at every N: for each, the run without a step and the
# runs with the small and the large step, all at one time step. Returns the
# jobs and the setups that read_response needs.
proc bench::response_jobs {dir parameters} {
    variable period
    variable small_step
    variable large_step
    set settle 30
    set cycles 160
    set jobs {}
    set setups {}
    foreach divide {8 9 10 11 12 13 14 15} {
        set setup [model::datapath_setup $parameters [dict get $parameters trim] $divide]
        set first [dict get $setup first_reference]
        set step_time [expr {$first + ($settle - 0.5) * $period}]
        set stop [expr {$first + $cycles * $period}]
        dict set setup step_time $step_time
        lappend setups $setup
        foreach {name events} [model::response_cases $small_step $large_step] {
            set events [lmap event $events {lreplace $event 1 1 $step_time}]
            set folder [model::prepare $dir n${divide}_$name $setup $events $stop datapath]
            lappend jobs [list $folder model.cir]
        }
    }
    list $jobs $setups
}

proc bench::read_response {dir setups} {
    variable period
    variable small_step
    variable large_step
    set results {}
    foreach setup $setups {
        set divide [dict get $setup divide]
        set edges [dict create]
        foreach name {base small large} {
            set wave [model::read_wave [file join $dir n${divide}_$name wave.dat]]
            set level [expr {0.5 * [dict get [spice::corner] vdd]}]
            dict set edges $name [list [measure::crossings [dict get $wave time] [dict get $wave v(ref)] $level rise] \
                [measure::crossings [dict get $wave time] [dict get $wave v(fb)] $level rise]]
        }
        lassign [dict get $edges base] base_refs base_fbs
        set first [expr {[lsearch -sorted -real -bisect $base_refs [dict get $setup step_time]] + 1}]
        set gains [model::loop_gains $setup [dict get $setup trim] [dict get $setup band] [dict get $setup lock_code]]
        foreach {name step} [list small $small_step large $large_step] {
            lassign [dict get $edges $name] refs fbs
            set response [model::step_response $refs $fbs $base_refs $base_fbs $first $step]
            set figures [model::loop_response $response $period]
            log [format "N = %d, band %d, code %d, beta %.3f, gamma %.3f, %s step of %.0f ps: bandwidth %.2f MHz, peaking %.2f dB, settled at %.3f of the step" \
                $divide [dict get $setup band] [dict get $setup preset] [dict get $gains beta] [dict get $gains gamma] \
                $name [expr {$step * 1e12}] [expr {[dict get $figures bandwidth] * 1e-6}] [dict get $figures peaking] \
                [dict get $figures final]]
            dict lappend results bandwidth [dict get $figures bandwidth]
            dict lappend results peaking [dict get $figures peaking]
        }
    }
    return $results
}

# The phase response at every N and its figures.
proc bench::response {dir parameters} {
    lassign [response_jobs $dir $parameters] jobs setups
    spice::pool $jobs
    set response [read_response $dir $setups]
    foreach value [dict get $response bandwidth] {
        spice::figure bandwidth_mhz [expr {$value * 1e-6}]
    }
    foreach value [dict get $response peaking] {
        spice::figure peaking_db $value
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
    set signals [model::read_vcd [file join $folder events.vcd]]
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
    set parameters [fit $corner [file join $dir fit]]
    dict set parameters edge_time 20e-12
    dict set parameters edge_steps 100
    dict set parameters ring_clock_on 0
    dict set parameters max_step 1e-9
    dict set parameters wave 1
    dict set parameters osdi $model::oscillator_osdi
    dict set parameters gain [integral_gain $parameters]
    spice::write [file join $dir parameters.txt] "$parameters\n"
    print_fit $parameters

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
            set signals [model::read_vcd [file join $folder events.vcd]]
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
