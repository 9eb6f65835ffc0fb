source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval model_fit {
    variable period 4e-9
    variable source_ohms 200
    variable edge 20e-12

    # trims around the calibrated codes of every corner (67 to 74)
    variable trims {56 72 88}

    # The steering cell's designed shares, 13 and 15 of the ring's 50 units.
    # The integral gain is set from these and not from the fitted shares,
    # because software that writes the gain cannot measure steering, and a
    # gain that followed a slip in the cell would hide it.
    variable designed_steering {steer_up 0.26 steer_dn 0.30}

    # flash taps 1 and 8 and the units of the extension
    variable flash_base 0.25
    variable flash_pitch 0.1224
}

proc model_fit::log {text} {
    puts stderr "fit: $text"
}

proc model_fit::sources {prefix width value} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k $prefix$k 0 {[expr {($value >> $k) & 1}]*vdd}"
    }
    return [join $lines \n]
}

# The ports of a subcircuit in the corner's netlist, so that a deck follows
# the cell as netlisted (tdc_dac gains fast with the bypass of its filter).
proc model_fit::ports {netlist cell} {
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $text -> line]} {
        error "the netlist has no subcircuit $cell"
    }
    lmap word $line {expr {[string first = $word] < 0 ? [string map {\[ "" \] ""} $word] : [continue]}}
}

# bias and tdc_dac at a trim, with fast as given when the cell has it
proc model_fit::bias_lines {corner trim fast} {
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
proc model_fit::rail_deck {title corner oscillator band bias} {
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
proc model_fit::current_deck {corner oscillator cases band} {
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
proc model_fit::ring_lines {oscillator band} {
    set words {}
    foreach key $model::oscillator_keys {
        lappend words "$key=[model::number [dict get $oscillator $key]]"
    }
    set lines [list "vband band 0 $band" "vdivide divide 0 15"]
    lappend lines "noscillator rail band divide fb ring_clock ring_phase ring_phase 0 ring_model"
    lappend lines ".model ring_model oscillator vdd={vdd} start=1\n[model::wrap $words 6]"
    return [join $lines \n]
}

# current in amps and ring_top and rail in volts for each case, from the
# printed lines
proc model_fit::read_currents {log count} {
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
proc model_fit::timing_deck {corner trim} {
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
proc model_fit::read_timing {log} {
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
proc model_fit::filter_deck {corner oscillator from to fast stop} {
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
proc model_fit::time_constant {times values step_time} {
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
proc model_fit::fit_oscillator {corner dir} {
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
proc model_fit::sweep {corner dir bands currents} {
    lindex [spice::ladder "oscillator sweep" step {5e-12 3e-12 2e-12} {
        oscillator_fit::sweep $corner $dir $bands $currents $step
    }] 0
}

# least-squares line through points, as intercept and slope
proc model_fit::line {xs ys} {
    fit::polynomial $xs $ys 1
}

# The replica's fit and the model's trim from the unit delays and the tail
# current at code 0 of the three trims: the highest trim at which the
# fitted replica is shorter than the reference period.
proc model_fit::model_trim {timing tails} {
    variable trims
    variable period
    lassign [line $trims $tails] unit_zero unit_slope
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
    dict create unit_zero $unit_zero unit_slope $unit_slope replica_zero $replica_zero \
        replica_charge $replica_charge trim $trim_model
}

# One deck of currents into the fitted ring, stepped with alter, in its
# own folder. Returns the values of each case.
proc model_fit::run_currents {corner dir name oscillator cases band} {
    set folder [spice::folder $dir $name [list $model::oscillator_osdi]]
    spice::write [file join $folder currents.cir] [current_deck $corner $oscillator $cases $band]
    read_currents [spice::run $folder currents.cir] [llength $cases]
}

# The currents at the corner's own trim (design review M4): the tail at
# code 0 of the three trims gives the model's trim, and one more deck the
# DAC codes and steering at that trim and at the band of N = 15 there.
proc model_fit::trim_currents {corner dir oscillator timing} {
    variable trims
    set band [lindex [model::lock_point [dict merge $model::nominal $oscillator] [lindex $trims 1] 15] 0]
    set tail_cases [lmap trim $trims {list $trim 0 none}]
    set tails [lmap case [run_currents $corner $dir currents $oscillator $tail_cases $band] {
        expr {1e6 * [lindex $case 0]}}]
    set fit [model_trim $timing $tails]
    set trim [dict get $fit trim]
    set line [dict merge $model::nominal $oscillator [dict filter $fit key unit_zero unit_slope]]
    set band [lindex [model::lock_point $line $trim 15] 0]
    set cases {}
    foreach code {0 256 512 768 1023} {
        lappend cases [list $trim $code none]
    }
    lappend cases [list $trim 512 up] [list $trim 512 dn]
    dict set fit tails $tails
    dict set fit band $band
    dict set fit currents [run_currents $corner $dir calibrated $oscillator $cases $band]
    return $fit
}

# The whole fit at the corner: the oscillator sweep beside the unit delays
# at three trims first, then the vtail filter's settling beside the
# currents into the rail at the rail voltage of the fitted ring, first at
# code 0 of the three trims and then at the model's trim. Its CPU seconds
# are those of every run under dir.
proc model_fit::fit {corner dir} {
    variable trims
    variable period
    set vdd [dict get $corner vdd]

    set timing_jobs {}
    foreach trim $trims {
        set folder [spice::folder $dir [format timing%03d $trim]]
        spice::write [file join $folder timing.cir] [timing_deck $corner $trim]
        lappend timing_jobs [list $folder timing.cir]
    }
    lassign [spice::parallel [list [list model_fit::fit_oscillator $corner $dir] [list spice::pool $timing_jobs]]] \
        oscillator timing_logs
    set timing [lmap timing_log $timing_logs {read_timing $timing_log}]

    # the filter's settling beside the currents
    set filter_stop 15e-6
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
    lassign [spice::parallel [list [list spice::pool $filter_jobs] \
        [list model_fit::trim_currents $corner $dir $oscillator $timing]]] -> calibrated
    foreach job $filter_jobs {
        set wave [model::read_wave [file join [lindex $job 0] filter.dat]]
        lappend constants [time_constant [dict get $wave time] [dict get $wave i(vsense)] 10e-9]
    }
    set trim_model [dict get $calibrated trim]
    set currents [dict get $calibrated currents]

    # flash step and C unit at the model's trim, against the inverse tail current
    set inverse [lmap tail [dict get $calibrated tails] {expr {1.0 / $tail}}]
    set unit_at [expr {1.0 / ([dict get $calibrated unit_zero] + [dict get $calibrated unit_slope] * $trim_model)}]
    set singles [lmap delays $timing {expr {[dict get $delays single] - [dict get $delays unloaded]}}]
    set steps [lmap delays $timing {expr {([dict get $delays last] - [dict get $delays first]) / 7.0}}]
    set unit_time [fit::evaluate [line $inverse $singles] $unit_at]
    set step_time [fit::evaluate [line $inverse $steps] $unit_at]

    # dac gain at the lock code of N = 15, from a parabola through the codes
    # at the model's trim, as a share of that trim's tail current a code
    set codes {0 256 512 768 1023}
    set dac_currents [lmap case [lrange $currents 0 4] {expr {1e6 * [lindex $case 0]}}]
    set parabola [fit::polynomial $codes $dac_currents 2]
    set parameters [dict merge $model::nominal $oscillator]
    set calibrated_unit [lindex $dac_currents 0]
    dict set parameters unit_zero [dict get $calibrated unit_zero]
    dict set parameters unit_slope [dict get $calibrated unit_slope]
    dict set parameters dac_ratio [expr {[lindex $parabola 1] / $calibrated_unit}]
    lassign [model::lock_point $parameters $trim_model 15] band code
    set slope [expr {[lindex $parabola 1] + 2 * [lindex $parabola 2] * $code}]
    dict set parameters dac_ratio [expr {$slope / $calibrated_unit}]
    set base [lindex $currents 2 0]
    dict set parameters steer_up [expr {[lindex $currents 5 0] / $base - 1}]
    dict set parameters steer_dn [expr {1 - [lindex $currents 6 0] / $base}]
    dict set parameters replica_zero [dict get $calibrated replica_zero]
    dict set parameters replica_charge [dict get $calibrated replica_charge]
    dict set parameters step $step_time
    dict set parameters unit $unit_time
    dict set parameters filter_seconds [lindex $constants 0]
    if {$has_bypass} {
        dict set parameters bypass_seconds [lindex $constants 1]
    }
    dict set parameters trim $trim_model
    dict set parameters fit_band [dict get $calibrated band]
    dict set parameters header [dict get $corner header]
    dict set parameters rail_voltage [lindex $currents 2 2]
    dict set parameters has_bypass $has_bypass
    dict set parameters fit_cpu [spice::spent [file join $dir *]]
    return $parameters
}

proc model_fit::print_fit {parameters} {
    spice::figure trim [dict get $parameters trim] %d
    if {[dict exists $parameters fit_band]} {
        spice::figure fit_band [dict get $parameters fit_band] %d
    }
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
# frequency step of one code. That step is the model's own at the lock point
# of N = 15, and beta the one that the designed steering shares give there.
proc model_fit::integral_gain {parameters} {
    variable designed_steering
    lassign [model::lock_point $parameters [dict get $parameters trim] 15] band code
    set gains [model::loop_gains $parameters [dict get $parameters trim] $band $code]
    set designed [model::loop_gains [dict merge $parameters $designed_steering] [dict get $parameters trim] $band $code]
    set rho [expr {[dict get $designed beta] ** 2 / 4.8}]
    set gain [expr {int(round($rho / (4 * [dict get $gains frequency_step])))}]
    log [format "integral gain %d for rho %.5f at the designed beta %.4f (fitted %.4f) and %.3g of frequency a code" \
        $gain $rho [dict get $designed beta] [dict get $gains beta] [dict get $gains frequency_step]]
    if {$gain < 1 || $gain > 63} {
        error "the integral gain $gain lies outside the register's range of 1 to 63"
    }
    return $gain
}

# the run settings of the datapath runs after a fit
proc model_fit::run_settings {parameters} {
    dict set parameters edge_time 20e-12
    dict set parameters edge_steps 100
    dict set parameters ring_clock_on 0
    dict set parameters max_step 1e-9
    dict set parameters wave 1
    dict set parameters osdi $model::oscillator_osdi
    return $parameters
}
