set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts oscillator_fit.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts stimulus.tcl]
source [file join $root scripts model_fit.tcl]

namespace eval loop {
    variable root $::root
    variable period 4e-9
    variable divide 15
    variable edge 20e-12
    variable source_ohms 200
    variable vvp [spice::input [file join $::root build rtl loop_cosim.vvp]]
    variable settle_vvp [spice::input [file join $::root build rtl settle_cosim.vvp]]
    variable osdi build/model/oscillator.osdi
    variable step_osdi build/spice/step_limit.osdi

    # settling run
    variable settle_start 1e-9
    variable settle_phase_start 0.6e-9
    variable settle_error 100e-12
    variable judged_cycles 16
    variable settle_offset 32

    # The case from the lock code settles well within 50 cycles and runs 60,
    # the fewest over which the model is compared with it. The case
    # 32 codes off runs until the logic's lock detector declares lock, as the
    # chip does after a relock: its integral path slews at a saturated flash
    # for up to 55 cycles at ff, and the detector then needs 64 cycles with
    # the flash within 2 steps. Its bound of 150 cycles is the relock budget
    # of 0.6 us, and a case that reaches it without lock fails.
    variable settle_cycles {lock_transient 60 offset_transient 150}
    variable until_lock {offset_transient}

    # The settling decks hold the time step to the shape's step from 150 ps
    # before each reference edge to 300 ps after it, which covers the fb edge,
    # the PFD pulse, the TDC's sample and clear and the DAC's switching, and
    # to 50 ps in between, where only the oscillator's phase and the slow
    # bias nodes move. The oscillator bounds its own step at its edges.
    variable pace_before 150e-12
    variable pace_after 300e-12
    variable pace_coarse 50e-12

    # results of loop::shared by key, and the keys whose script runs
    variable kept {}
    variable pending {}

    # transistor run
    variable transistor_cycles 10

    # The spine of the top level in a ten-cycle deck nearly doubled its CPU
    # (40.8 to 75.1 s for the lock code run at tt, with 298 rejected time
    # points against 1296), so the ten-cycle decks load the switch output
    # with the input of the spine's first buffer, 2.7 fF (design review
    # M6), and the spine runs alone from the switch output of the run
    # without a step.
    variable spine_input 2.7e-15
    variable transistor_step 50e-12
    variable ring_settle 3e-9

    # The lock code search runs with the PFD working at zero error and
    # ends when the drift is within lock_drift a cycle, or fails after
    # lock_searches codes. The largest time step alone moves the fb period
    # by about 1 ps (4001.00, 4000.62 and 4000.10 ps at 5, 3 and 2 ps at
    # tt, N = 15, one code), so a tighter bound chases the solver. The
    # zero-error run that gives the first code runs zero_error_cycles.
    variable lock_drift 1.5e-12
    variable lock_searches 4
    variable zero_error_cycles 4

    # The calibration on the loop level: reset and the start pulse of the
    # logic, and the start above the leaf cells' trim with the decisions
    # that follow it
    variable calibration_reset 1.1e-9
    variable calibration_start 2.1e-9
    variable calibration_offset 2
    variable calibration_decisions 6

    # the model bench's model against the settling runs, over at least
    # model_cycles reference cycles of each case
    variable model_cycles 60

    # the logic's d_cosim ports, each most significant bit first
    variable logic_inputs {
        preset15 preset14 preset13 preset12 preset11 preset10 preset9 preset8
        preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0
        preset_residue5 preset_residue4 preset_residue3 preset_residue2 preset_residue1 preset_residue0
        gain5 gain4 gain3 gain2 gain1 gain0 load lead region4 region3 region2 region1 region0
        code7 code6 code5 code4 code3 code2 code1 code0 rst_n clock
    }
}

proc loop::log {text} {
    puts stderr "loop: $text"
}

# N from the corner parameter divide (signoff sim ... --at divide=8). CI
# sets none and runs at N = 15.
proc loop::chosen_divide {} {
    if {![info exists ::env(SIGNOFF_DIVIDE)] || $::env(SIGNOFF_DIVIDE) eq ""} {
        return 15
    }
    set value $::env(SIGNOFF_DIVIDE)
    if {![string is double -strict $value] || $value != floor($value) || $value < 8 || $value > 15} {
        error "the corner parameter divide is \"$value\", not a whole N from 8 to 15"
    }
    expr {int($value)}
}

# Runs stopped with a time step too small on reference corners that fell on
# the logic's 1 ps time grid, and ran when the corners moved off it, so every
# source corner sits half a picosecond off the grid.
proc loop::offgrid {time} {
    format %.12g [expr {(floor($time / 1e-12) + 0.5) * 1e-12}]
}

proc loop::bus {name high {low 0}} {
    set names {}
    for {set k $high} {$k >= $low} {incr k -1} {
        lappend names $name$k
    }
    return $names
}

proc loop::wrap {words {width 8}} {
    set lines {}
    for {set i 0} {$i < [llength $words]} {incr i $width} {
        lappend lines "+ [join [lrange $words $i [expr {$i + $width - 1}]]]"
    }
    return [join $lines \n]
}

proc loop::sources {prefix width value} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k $prefix$k 0 {[expr {($value >> $k) & 1}]*vdd}"
    }
    return [join $lines \n]
}

# The same reference with raised-cosine edges of the same length, which give
# the solver no breakpoint at the corners
proc loop::smooth_reference {start edge high period} {
    set phase "(time - $start - $period * floor((time - $start) / $period))"
    set rise "(0.5 - 0.5 * cos(3.14159265358979 * $phase / $edge))"
    set fall "(0.5 + 0.5 * cos(3.14159265358979 * ($phase - $edge - $high) / $edge))"
    set level "($phase < $edge ? $rise : ($phase < $edge + $high ? 1 : ($phase < 2 * $edge + $high ? $fall : 0)))"
    return "bref ref_source 0 v = vdd * (time < $start ? 0 : $level)"
}

# Reference through the source resistance, first rising edge at start. The
# shape is a largest time step and 1 for raised-cosine edges of the same
# length in place of the pulse's corners.
proc loop::reference {start shape} {
    variable period
    variable edge
    variable source_ohms
    set high [expr {$period / 2 - $edge}]
    if {[lindex $shape 1]} {
        set source [smooth_reference [offgrid $start] [format %g $edge] [format %g $high] [format %g $period]]
    } else {
        set source "vref ref_source 0 pulse(0 {vdd} [offgrid $start] [format %g $edge] [format %g $edge] [format %g $high] [format %g $period])"
    }
    return [join [list $source \
        "rref ref_source ref_in {$source_ohms*rscale}" \
        "cref_in ref_in 0 'cwire'"] \n]
}

proc loop::tran {stop shape {largest ""}} {
    set step [format %g [lindex $shape 0]]
    if {$largest eq ""} {
        return ".tran $step [format %g $stop]"
    }
    return ".tran $step [format %g $stop] 0 $largest"
}

# names of the logic's outputs, as loop_cosim lists them
proc loop::logic_outputs {} {
    concat [bus residue 5] [bus dac_code 9] [bus accumulator 15] [bus binary_n 4] [bus unary_n 30] ext_on
}

# The DAC code that the logic drives while it loads a state: the integer
# part and the sigma-delta's carry of fraction and residue.
proc loop::loaded_code {state} {
    lassign $state accumulator residue
    set code [expr {$accumulator >> 6}]
    if {($accumulator & 63) + $residue >= 64 && $code < 1023} {
        incr code
    }
    return $code
}

# The logic resets with every dac unit off and needs two clocks to pass a
# loaded code, so a burst of five clock pulses loads the state (whole
# accumulator and sigma-delta residue) before the reference starts. The
# burst enters the logic's own clock after the reference buffer, and no
# analog block sees it. The dac controls hold the loaded code from the
# operating point until handover, when the logic drives the same code: a
# dac that switches on after the operating point kicks vtail, whose filter
# then holds the ring slow for the whole run. Load stays high until
# load_end so that the first measurements, which start from no edge, are
# not accumulated.
proc loop::logic {state gain load_end {handover 0.8e-9} {until_lock 0}} {
    variable logic_inputs
    variable vvp
    variable settle_vvp
    lassign $state accumulator residue
    foreach {name value top} [list accumulator $accumulator 65535 residue $residue 63 gain $gain 63] {
        if {![string is entier -strict $value] || $value < 0 || $value > $top} {
            error "the logic's $name $value is not an integer from 0 to $top"
        }
    }
    set lines {}
    lappend lines "* logic"
    lappend lines "vrst_n rst_n_a 0 pwl(0 0 [offgrid 50e-12] 0 [offgrid 60e-12] {vdd})"
    set points {0 0}
    foreach start {100e-12 200e-12 300e-12 400e-12 500e-12} {
        lappend points [offgrid $start] 0 [offgrid [expr {$start + 5e-12}]] "{vdd}" \
            [offgrid [expr {$start + 45e-12}]] "{vdd}" [offgrid [expr {$start + 50e-12}]] 0
    }
    lappend lines "vinit init_a 0 pwl([join $points])"
    lappend lines "vload load_a 0 pwl(0 {vdd} [offgrid $load_end] {vdd} [offgrid [expr {$load_end + 20e-12}]] 0)"
    set analog [concat {rst_n_a init_a load_a ref lead} [bus region 4] [bus code 7]]
    set digital [lmap name $analog {string cat [string map {_a ""} $name] _d}]
    lappend lines "alogic_sense \[[join $analog]\]\n+ \[[join $digital]\] logic_sense"
    lappend lines "aclock \[ref_d init_d\] clock_d logic_or"
    foreach {name width value} [list preset 16 $accumulator preset_residue 6 $residue gain 6 $gain] {
        for {set k 0} {$k < $width} {incr k} {
            set level [expr {($value >> $k) & 1 ? "logic_high" : "logic_low"}]
            lappend lines "a$name$k ${name}${k}_d $level"
        }
    }
    set inputs [lmap name $logic_inputs {string cat $name _d}]
    set outputs [logic_outputs]
    set driven [lmap name $outputs {string cat $name _d}]
    if {$until_lock} {
        lappend driven lock_d
    }
    lappend lines "alogic \[[join $inputs]\]\n+ \[[join $driven]\] logic_model"

    # dac controls held at the loaded code until the logic has loaded it
    lappend lines "vhandover handover_a 0 pwl(0 0 [offgrid $handover] 0 [offgrid [expr {$handover + 5e-12}]] {vdd})"
    lappend lines "ahandover \[handover_a\] \[handover_d\] logic_sense"
    set held {}
    set controls [stimulus::controls [loaded_code $state]]
    foreach name $outputs {
        if {![dict exists $controls $name]} {
            lappend held ${name}_d
            continue
        }
        lappend lines {*}[held $name [dict get $controls $name] handover_d logic]
        lappend held ${name}_out
    }
    lappend lines "alogic_drive \[[join $held]\]\n+ \[[join $outputs]\] logic_drive"
    lappend lines {*}[gate_models logic]
    if {$until_lock} {
        # lock, and lock half a period later, which ends the run once the
        # fb edge of the cycle that declared lock has come
        lappend lines "alock_late lock_d lock_late_d lock_delay"
        lappend lines "alock_drive \[lock_d lock_late_d\] \[lock_out lock_stop\] logic_drive"
        lappend lines ".model lock_delay d_buffer rise_delay=2e-9 fall_delay=1e-12"
        lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$settle_vvp\"\] delay=10p"
    } else {
        lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p"
    }
    return [join $lines \n]
}

# A logic output that holds a level until the select node rises and then
# follows the logic, as name_out, through the gate models named by prefix
proc loop::held {name level select prefix} {
    list "aheld_$name ${name}_held [expr {$level ? "${prefix}_high" : "${prefix}_low"}]" \
        "alogic_$name \[${name}_d $select\] ${name}_logic ${prefix}_and" \
        "apreset_$name \[${name}_held ~$select\] ${name}_preset ${prefix}_and" \
        "aselect_$name \[${name}_logic ${name}_preset\] ${name}_out ${prefix}_or"
}

# the bridges and gates between the analog nets and a co-simulated logic,
# named by prefix
proc loop::gate_models {prefix} {
    list ".model ${prefix}_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12" \
        ".model ${prefix}_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p" \
        ".model ${prefix}_or d_or rise_delay=1e-12 fall_delay=1e-12" \
        ".model ${prefix}_and d_and rise_delay=1e-12 fall_delay=1e-12" \
        ".model ${prefix}_high d_pullup" \
        ".model ${prefix}_low d_pulldown"
}

# a bus of the logic's outputs as a number, for the record
proc loop::bus_value {name width} {
    set terms {}
    for {set k 0} {$k < $width} {incr k} {
        lappend terms "[expr {1 << $k}]*v($name$k)"
    }
    return "([join $terms { + }])/vdd"
}

proc loop::control_lines {table {vectors {}} {before {}} {after {}} {command run}} {
    set lines {}
    lappend lines ".control"
    foreach line $before {
        lappend lines $line
    }
    lappend lines $command
    foreach line $after {
        lappend lines $line
    }
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    foreach {name expression} $vectors {
        lappend lines "let $name = $expression"
    }
    foreach {file vectors} $table {
        lappend lines "wrdata $file $vectors"
    }
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# The kit's BSIM-CMG devices sometimes stop a run with a time step too small,
# at a largest step of 5 ps right after the operating point at the fast cold
# corner, and at a pulse reference's corner at every step down to 2 ps. The
# shapes are tried in this order: the pulse at 5, 3 and 2 ps, then smooth
# reference edges at 3 and 2 ps.
proc loop::shapes {} {
    return {{5e-12 0} {3e-12 0} {2e-12 0} {3e-12 1} {2e-12 1}}
}

proc loop::shape_text {shape} {
    format "largest step %g ps, %s reference" [expr {[lindex $shape 0] * 1e12}] \
        [expr {[lindex $shape 1] ? "smooth" : "pulse"}]
}

# Runs a deck in its folder through the runner and returns its log. A repeat
# at the next shape writes over the log, so the log of each failed attempt
# is kept beside it.
proc loop::run {folder deck {pauses ""}} {
    set path [file join $folder [file rootname $deck].log]
    if {[file exists $path] && [llength [spice::failures [read_text $path]]]} {
        set attempt [llength [glob -nocomplain -directory $folder -- failed_*.log]]
        file rename -force $path [file join $folder failed_$attempt.log]
    }
    spice::run $folder $deck 3000 $pauses
}

# Waits inside a task of spice::parallel, or sleeps outside one
proc loop::pause {} {
    if {[info coroutine] ne ""} {
        yield
    } else {
        after 100
    }
}

# CPU seconds of the finished runs whose folders match any of the patterns,
# each a glob below the corner's folder
proc loop::spent {dir args} {
    set total 0.0
    foreach pattern $args {
        set total [expr {$total + [spice::spent [file join $dir $pattern]]}]
    }
    return $total
}

proc loop::read_table {path} {
    measure::read_event_table $path
}

proc loop::edges {table name vdd} {
    measure::crossings [dict get $table time] [dict get $table $name] [expr {0.5 * $vdd}] rise
}

proc loop::window {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    if {$first < 0} {set first 0}
    list [lrange $times $first $last] [lrange $values $first $last]
}

proc loop::value_at {table name time} {
    set times [dict get $table time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "no $name before [format %g $time] s"
    }
    lindex [dict get $table $name] $index
}

# devices a deck asks for, through every level of subcircuit
proc loop::device_count {paths top} {
    set bodies [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set name ""
        foreach line [split [string map {"\n+" " "} $text] \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set name [string tolower $name]
                dict set bodies $name {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set name ""
            } elseif {$name ne ""} {
                dict lappend bodies $name $line
            }
        }
    }
    return [count_lines $bodies [split [string map {"\n+" " "} $top] \n]]
}

proc loop::count_lines {bodies lines} {
    set count 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^n\S*\s.*\s[np]mos_} $line]} {
            incr count
        } elseif {[regexp -nocase {^x} $line]} {
            set words [lmap word $line {expr {[string first = $word] < 0 ? $word : [continue]}}]
            set cell [string tolower [lindex $words end]]
            if {[dict exists $bodies $cell]} {
                incr count [count_lines $bodies [dict get $bodies $cell]]
            }
        }
    }
    return $count
}

proc loop::deck_devices {corner deck} {
    variable root
    device_count [list [dict get $corner netlist] [file join $root spice loop.sp]] $deck
}

# oscillator fit

proc loop::tail_subcircuit {corner} {
    oscillator_fit::tail [dict get $corner netlist]
}

# Tail, integral DAC and steering on transistors at a DAC code and steering
# state, with the fitted oscillator at the rail, at the operating point. The
# rail current passes through a probe source.
proc loop::operating_deck {corner trim fit band code steer} {
    variable root
    variable divide
    set up [expr {$steer eq "up"}]
    set dn [expr {$steer eq "dn"}]
    set lines {}
    lappend lines "* operating point, band $band, code $code, steering $steer"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root model oscillator.sp]"
    lappend lines [tail_subcircuit $corner]
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [sources trim 7 $trim]
    lappend lines "vfast fast 0 0"
    dict for {name high} [stimulus::controls $code] {
        lappend lines "v$name $name 0 [stimulus::level $high]"
    }
    lappend lines "vup up 0 {$up*vdd}"
    lappend lines "vupb upb 0 {[expr {1 - $up}]*vdd}"
    lappend lines "vdn dn 0 {$dn*vdd}"
    lappend lines "vdnb dnb 0 {[expr {1 - $dn}]*vdd}"
    lappend lines "vband band 0 $band"
    lappend lines "vdivide divide 0 $divide"
    lappend lines "xbias ibias vdd 0 bias"
    lappend lines "xtdc_dac [join [bus trim 6]] ibias bias_tdc vtail fast vdd 0 tdc_dac"
    lappend lines "xsteering up upb dn dnb ring_top steered vdd 0 steering"
    lappend lines "vprobe steered rail 0"
    lappend lines "xtail vtail ring_top vdd 0 ring_tail"
    lappend lines "xintegral_dac\n[wrap [concat [stimulus::pins] vtail ring_top vdd 0 integral_dac]]"
    lappend lines "xoscillator rail band divide fb ring_clock vdd 0 oscillator_behavioural"
    lappend lines "+ [oscillator_fit::parameters $fit] start=1"
    foreach node {ibias bias_tdc vtail ring_top rail} {
        lappend lines "c$node $node 0 'cwire'"
    }
    lappend lines ".options rshunt=1e9"
    lappend lines ".control"
    lappend lines "op"
    lappend lines "let rail_current = i(vprobe)"
    lappend lines "let rail_voltage = v(rail)"
    lappend lines "print rail_current rail_voltage"
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# rail current and voltage of each {band code steer} case, side by side
proc loop::operating_points {corner dir trim fit cases} {
    set runs {}
    foreach case $cases {
        lassign $case band code steer
        set folder [spice::folder $dir [format op_band%02d_code%04d_%s $band $code $steer] [list $loop::osdi]]
        spice::write [file join $folder operating.cir] [operating_deck $corner $trim $fit $band $code $steer]
        lappend runs [list $folder operating.cir 3000]
    }
    set points {}
    foreach case $cases log [spice::pool $runs] {
        set current [spice::measure $log rail_current]
        set voltage [spice::measure $log rail_voltage]
        if {$current <= 0} {
            error "case $case draws [format %.3g $current] A into the rail"
        }
        lappend points [list $current $voltage]
    }
    return $points
}

# The logic's integral gain for the damping of the design, rho = beta^2 / 4.8
# (zeta = 1.1) with the measured beta. One flash step of error, Tref / 256,
# adds gain / 64 DAC codes, which move the divided edge by Tref times that
# share of the frequency in every later cycle, so rho = 4 gain dac_gain / f.
proc loop::integral_gain {beta dac_gain frequency} {
    foreach {name value} [list beta $beta "DAC gain" $dac_gain frequency $frequency] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name \"$value\" is not a positive number"
        }
    }
    set gain [expr {int(round($beta * $beta / 4.8 * $frequency / (4 * $dac_gain)))}]
    if {$gain < 1 || $gain > 63} {
        error "the integral gain $gain leaves the logic's range of 1 to 63"
    }
    return $gain
}

# Bands of the coarse sweeps, fastest first. The second set is swept only
# when the first finds its nearest band beyond its slowest, as at low N.
proc loop::coarse_sets {} {
    return {{0 4 8 12 16} {16 20 24 28 31}}
}

# The band from a given band up to 31 whose fitted frequency at a current
# lies nearest the target, the faster on a tie.
proc loop::nearest_band {fit current target {from 0}} {
    foreach {name value} [list current $current target $target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name \"$value\" is not a positive number"
        }
    }
    set band ""
    set nearest ""
    for {set trial $from} {$trial < 32} {incr trial} {
        set distance [expr {abs([oscillator_fit::frequency $fit $trial $current] - $target)}]
        if {$nearest eq "" || $distance < $nearest} {
            set band $trial
            set nearest $distance
        }
    }
    if {$band eq ""} {
        error "no band from $from to 31"
    }
    return $band
}

# Each point of the oscillator sweeps is read over 4.5 ring periods at the
# target after its settling time, 1.2 ns at N = 15.
proc loop::fit_window {divide} {
    variable period
    format %.6g [expr {$oscillator_fit::settle + 4.5 * $period / $divide}]
}

# A coarse sweep over a set of bands at 2, 3 and 4 mA. It needs no trim, so
# the first runs beside the calibration.
proc loop::coarse_sweep {corner dir bands} {
    variable divide
    set oscillator_fit::divide $divide
    set oscillator_fit::window [fit_window $divide]
    lindex [spice::ladder "coarse sweep" shape [shapes] {
        oscillator_fit::sweep $corner $dir $bands {2e-3 3e-3 4e-3} [lindex $shape 0]
    }] 0
}

# The ring is fitted from two current sweeps: a coarse one over bands 0 to
# 16 (and 16 to 31 when the target lies below band 16) that picks the band,
# and a fine one over that band and its neighbours at currents around the
# tail's own. The tail, DAC and steering currents are their operating points
# with the fitted ring at the rail, and the lock code, the steering and the
# DAC gain follow from the fitted ring. The first coarse sweep may be given
# already run.
proc loop::fit_oscillator {corner dir trim {first ""}} {
    variable period
    variable divide
    set target [expr {$divide / $period}]
    set ring_target [expr {$target}]
    set oscillator_fit::divide $divide
    set oscillator_fit::window [fit_window $divide]

    # coarse sweep and the band nearest the target at mid code, the tail and
    # DAC current taken at the second band of the set
    set sets [coarse_sets]
    foreach bands $sets name {coarse coarse_slow} {
        if {$name eq "coarse" && $first ne ""} {
            set coarse $first
        } else {
            set coarse [coarse_sweep $corner [file join $dir $name] $bands]
        }
        lassign [lindex [operating_points $corner $dir $trim $coarse [list [list [lindex $bands 1] 512 none]]] 0] middle_current
        set band [nearest_band $coarse $middle_current $ring_target [lindex $bands 0]]
        log [format "fit: coarse sweep over bands %s, %.3f mA at mid code, band %d nearest %.4f GHz, worst fit error %.2f%%" \
            [join $bands ,] [expr {$middle_current * 1e3}] $band [expr {$target * 1e-9}] [expr {[dict get $coarse frequency_error] * 100}]]
        if {$band <= [lindex $bands end]} {
            break
        }
    }

    # fine sweep around the band and the tail current
    set bands [lmap trial [list [expr {$band - 1}] $band [expr {$band + 1}]] {
        expr {$trial >= 0 && $trial <= 31 ? $trial : [continue]}
    }]
    set currents [lmap share {0.75 0.9 1.05 1.2 1.35} {format %.4g [expr {$share * $middle_current}]}]
    lassign [spice::ladder "fine sweep" shape [shapes] {
        oscillator_fit::sweep $corner [file join $dir fine] $bands $currents [lindex $shape 0]
    }] fit

    # lock code from the tail and DAC currents at three codes
    set codes {256 512 768}
    set points [operating_points $corner $dir $trim $fit [lmap code $codes {list $band $code none}]]
    set frequencies [lmap point $points {oscillator_fit::frequency $fit $band [lindex $point 0]}]
    set coarse_codes [fit::polynomial $codes $frequencies 2]
    set lock [fit::solve $coarse_codes $ring_target 0 1023]
    set code [expr {int(round($lock))}]
    if {$code < 32 || $code > 991} {
        error "the lock code $code at band $band leaves no room for the 32-code offset case"
    }

    # steering and DAC gain at the lock code
    set cases [list [list $band $code none] [list $band $code up] [list $band $code dn] \
        [list $band [expr {$code - 32}] none] [list $band [expr {$code + 32}] none]]
    lassign [operating_points $corner $dir $trim $fit $cases] locked up dn below above
    set f_lock [oscillator_fit::frequency $fit $band [lindex $locked 0]]
    set f_up [oscillator_fit::frequency $fit $band [lindex $up 0]]
    set f_dn [oscillator_fit::frequency $fit $band [lindex $dn 0]]
    set f_below [oscillator_fit::frequency $fit $band [lindex $below 0]]
    set f_above [oscillator_fit::frequency $fit $band [lindex $above 0]]
    set lock [expr {$code + ($ring_target - $f_lock) / (($f_above - $f_below) / 64.0)}]
    dict set fit band $band
    dict set fit lock $lock
    dict set fit code $code
    dict set fit i_lock [lindex $locked 0]
    dict set fit i_code [expr {([lindex $above 0] - [lindex $below 0]) / 64.0}]
    dict set fit steer_up [expr {[lindex $up 0] / [lindex $locked 0] - 1}]
    dict set fit steer_dn [expr {1 - [lindex $dn 0] / [lindex $locked 0]}]
    dict set fit beta_up [expr {$f_up / $f_lock - 1}]
    dict set fit beta_dn [expr {1 - $f_dn / $f_lock}]
    dict set fit dac_gain [expr {($f_above - $f_below) / 64.0}]
    dict set fit gain [integral_gain [dict get $fit beta_up] [dict get $fit dac_gain] $ring_target]
    set spent [spice::spent [file join $dir *]]
    log [format "fit: integral gain %d for a DAC gain of %.1f kHz a code" [dict get $fit gain] [expr {[dict get $fit dac_gain] * 1e-3}]]
    log [format "fit: band %d, lock code %.1f, %.3f mA at code %d, %.1f kHz and %.3f uA a code, steering %+.2f%% %+.2f%% of the current, beta up %.4f down %.4f, divider delay %.1f ps, worst fit error %.2f%% in f and %.2f%% in I, cpu %.1f s" \
        $band $lock [expr {[lindex $locked 0] * 1e3}] $code [expr {[dict get $fit dac_gain] * 1e-3}] \
        [expr {[dict get $fit i_code] * 1e6}] [expr {[dict get $fit steer_up] * 100}] [expr {-[dict get $fit steer_dn] * 100}] \
        [dict get $fit beta_up] [dict get $fit beta_dn] [expr {[dict get $fit delay] * 1e12}] \
        [expr {[dict get $fit frequency_error] * 100}] [expr {[dict get $fit current_error] * 100}] $spent]
    return $fit
}

# The fitted ring is held to the transistor ring at the lock code. The lock
# code run, free-running with the PFD gated, gives the ring's own frequency
# at the fitted code, f_center is scaled to it, and the lock code moves by
# the remaining error over the DAC gain. The run and its shape are kept, so
# that it places the fb edges of the lock code search at that shape.
proc loop::match_transistors {corner dir trim fit} {
    variable period
    variable divide
    variable ring_settle
    set code [dict get $fit code]
    lassign [spice::ladder "lock code run" shape [shapes] {
        set run [free_run $corner $dir lock_code $trim [dict get $fit band] [code_state $code] [dict get $fit gain] $shape]
        set fb_edges [dict get $run fb_edges]
        set index [expr {[lsearch -sorted -real -bisect $fb_edges $ring_settle] + 1}]
        if {$index + 1 >= [llength $fb_edges]} {
            error "the lock code run gives no two fb edges after [format %g $ring_settle] s"
        }
        list $run [expr {$divide / ([lindex $fb_edges $index+1] - [lindex $fb_edges $index])}]
    }] result shape
    lassign $result run measured
    set fitted [fitted_frequency $fit $code]
    set matched $fit
    dict set matched f_center [expr {[dict get $fit f_center] * $measured / $fitted}]
    dict set matched lock [expr {$code + ($divide / $period - $measured) / [dict get $fit dac_gain]}]
    dict set matched fit_error [expr {$fitted / $measured - 1}]
    dict set matched code_frequency $measured
    dict set matched code_run $run
    dict set matched code_shape $shape
    log [format "lock code run: %.4f GHz on transistors at code %d against %.4f GHz fitted (%+.3f%%), lock code %.1f, %s, cpu %.1f s" \
        [expr {$measured * 1e-9}] $code [expr {$fitted * 1e-9}] [expr {([dict get $matched fit_error]) * 100}] \
        [dict get $matched lock] [shape_text $shape] [spice::spent [file join $dir lock_code]]]
    return $matched
}

# settling run

proc loop::settle_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] \
        lead [bus trim 6] fast rail ref fb vdd 0
}

# The current-controlled oscillator at the rail in place of the ring's
# inverters and cap banks, the ring buffer and the divider, every other
# block as transistors and the logic through d_cosim. The phase of the
# oscillator is held until start, after the preset is loaded. The pfd comes
# out of the operating point with both outputs set, so gate holds it clear
# until just before the first reference edge.
proc loop::settle_deck {corner trim fit preset first_edge stop shape {until_lock 0} {coarse ""}} {
    variable root
    variable settle_phase_start
    variable period
    variable divide
    variable settle_start
    variable pace_before
    variable pace_after
    variable pace_coarse
    if {$coarse eq ""} {
        set coarse $pace_coarse
    }
    set lines {}
    lappend lines "* settling run, preset code $preset"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root model oscillator.sp]"
    lappend lines ".include [file join $root spice loop.sp]"
    lappend lines [tail_subcircuit $corner]
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $settle_start $shape]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid [expr {$settle_start - 0.4e-9}]] 0 [offgrid [expr {$settle_start - 0.38e-9}]] {vdd})"
    lappend lines [sources trim 7 $trim]
    lappend lines "vfast fast 0 0"
    lappend lines "vband band 0 [dict get $fit band]"
    lappend lines "vdivide divide 0 $divide"
    lappend lines "xloop\n[wrap [concat [settle_ports] loop_settling]]"
    lappend lines "xoscillator rail band divide fb ring_clock vdd 0 oscillator_behavioural"
    lappend lines "+ [oscillator_fit::parameters $fit] first_edge=[format %.6g $first_edge] start=[format %g $settle_phase_start]"
    lappend lines [logic [list [expr {$preset << 6}] 0] [dict get $fit gain] [expr {$settle_start + $period + 1e-9}] 0.8e-9 $until_lock]
    lappend lines "* time step held fine around each reference edge"
    lappend lines "nstep_limit pace step_bound"
    lappend lines "rpace pace 0 1"
    lappend lines [format ".model step_bound step_limit start=%s period=%g before=%g after=%g fine=%g coarse=%g" \
        [offgrid $settle_start] $period $pace_before $pace_after [lindex $shape 0] $coarse]
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    set command run
    if {$until_lock} {
        # A transient started from the control section reports its pause as
        # the runner expects, so this one is not a card.
        set command [string range [tran $stop $shape [format %g $coarse]] 1 end]
    } else {
        lappend lines [tran $stop $shape [format %g $coarse]]
    }
    set flash "([join [lmap name [bus code 7] {string cat v( $name )}] { + }])/vdd"
    set before {}
    set after {}
    if {$until_lock} {
        set half [expr {0.5 * [dict get $corner vdd]}]
        lappend before "stop when v(lock_stop) > $half"
        lappend after "let lock_level = v(lock_stop)\[length(time) - 1\]"
        lappend after "echo lock_level = \$&lock_level"
        lappend after "meas tran lock_time when v(lock_out)=$half rise=1"
    }
    lappend lines [control_lines {settle.dat "v(ref) v(fb) code accumulator residue flash"} \
        [list code [bus_value dac_code 10] accumulator [bus_value accumulator 16] residue [bus_value residue 6] flash $flash] \
        $before $after $command]
    return "[join $lines \n]\n"
}

# largest |error| over the last cycles of a run
proc loop::judged_error {errors cycles} {
    set judged [lrange $errors end-[expr {$cycles - 1}] end]
    measure::worst [lmap error $judged {expr {abs($error)}}] max
}

# phase error, slips and final code of one settling case from its table.
# A case run until lock must have ended on the lock detector, within half a
# period of the reference edge that declared it.
proc loop::settle_result {dir name table vdd cycles {log ""}} {
    variable period
    variable judged_cycles
    variable until_lock
    set ref_edges [edges $table v(ref) $vdd]
    set fb_edges [edges $table v(fb) $vdd]
    set lock_cycle ""
    if {$name in $until_lock} {
        if {[spice::measure $log lock_level] < 0.5 * $vdd} {
            error "the settling run $name reached its bound of $cycles cycles without the logic's lock detector declaring lock"
        }
        set lock_cycle [lock_cycle $ref_edges [spice::measure $log lock_time] $period]
        if {$lock_cycle <= $judged_cycles} {
            error "the settling run $name gives $lock_cycle reference edges up to lock"
        }
    } elseif {[llength $ref_edges] < $cycles - 1} {
        error "the settling run $name gives [llength $ref_edges] reference edges"
    }
    set errors [measure::phase_errors $ref_edges $fb_edges]
    set phase_error [judged_error $errors $judged_cycles]
    set slips [measure::cycle_slips $ref_edges $fb_edges \
        [expr {[lindex $ref_edges 0] - $period / 2}] [expr {[lindex $ref_edges end] + $period / 2}]]

    # phase error and dac code for each reference cycle
    set rows [list "# time_ns phase_error_ps dac_code accumulator_lsb"]
    foreach edge $ref_edges error $errors {
        lappend rows [format "%.4f %.3f %.2f %.4f" [expr {$edge * 1e9}] [expr {$error * 1e12}] \
            [value_at $table code $edge] [expr {[value_at $table accumulator $edge] / 64.0}]]
    }
    set handle [open [file join $dir $name.dat] w]
    puts $handle [join $rows \n]
    close $handle

    set state [final_state $table [lindex $ref_edges end]]
    set final_code [loaded_code $state]
    set flash [value_at $table flash [lindex $ref_edges end]]
    log [format "settling run %s: flash count %.1f of 8 before the last reference edge, at %.2f ps" \
        $name $flash [expr {[lindex $errors end-1] * 1e12}]]
    if {$lock_cycle ne ""} {
        log "settling run $name: lock declared at reference edge $lock_cycle, which ends the run"
    }
    log [format "settling run %s: first error %.1f ps, largest |error| over the last %d of %d cycles %.2f ps, %d slips, final accumulator %d (code %.3f) and residue %d" \
        $name [expr {[lindex $errors 0] * 1e12}] $judged_cycles [llength $ref_edges] [expr {$phase_error * 1e12}] $slips \
        [lindex $state 0] [expr {[lindex $state 0] / 64.0}] [lindex $state 1]]
    dict create phase_error $phase_error slips $slips code $final_code state $state cycles [llength $ref_edges] \
        lock_cycle $lock_cycle errors $errors
}

# The reference edge, counted from 1, at which lock was declared: the last
# edge of the run, with lock less than half a period after it.
proc loop::lock_cycle {ref_edges lock_time period} {
    measure::check_list "reference edges" $ref_edges
    measure::check_increasing "reference edges" $ref_edges
    measure::check_number "lock time" $lock_time
    set last [lindex $ref_edges end]
    if {$lock_time < $last || $lock_time - $last > $period / 2} {
        error [format "lock declared at %.3f ns, not within half a period after the last reference edge at %.3f ns" \
            [expr {$lock_time * 1e9}] [expr {$last * 1e9}]]
    }
    llength $ref_edges
}

# Whole accumulator and residue 1 ns after a reference edge, when the logic
# has registered them. The recorded levels must be whole numbers. A run that
# ends sooner gives its last row.
proc loop::final_state {table edge} {
    set state {}
    foreach {name top} {accumulator 65535 residue 63} {
        set value [value_at $table $name [expr {$edge + 1e-9}]]
        set whole [expr {round($value)}]
        if {abs($value - $whole) > 0.01 || $whole < 0 || $whole > $top} {
            error [format "the recorded %s is %.4f, not a whole number from 0 to %d" $name $value $top]
        }
        lappend state [expr {int($whole)}]
    }
    return $state
}

# A settling case runs alone at its own shape, since neither case is
# subtracted from the other. The settling shapes start at 3 ps, at which
# every corner has run, because a stop late in a long case costs more than
# the smaller step.
proc loop::settle_shapes {} {
    return {{3e-12 0} {2e-12 0} {3e-12 1} {2e-12 1}}
}

# Evaluates a script once for each key, and gives its result or its failure
# to every later call with that key. A call while another task runs the
# script of its key waits for it.
proc loop::shared {key script} {
    variable kept
    variable pending
    while {[dict exists $pending $key]} {
        pause
    }
    if {![dict exists $kept $key]} {
        dict set pending $key 1
        catch {uplevel 1 $script} result options
        dict set kept $key [list $result $options]
        dict unset pending $key
    }
    lassign [dict get $kept $key] result options
    return -options $options $result
}

# The buffered reference edge at a shape, from a short probe run, shared by
# both cases.
proc loop::probe_edge {corner dir trim fit shape} {
    variable settle_start
    variable osdi
    variable step_osdi
    shared [list probe $shape] {
        set vdd [dict get $corner vdd]
        set lock [expr {int(round([dict get $fit lock]))}]
        set folder [spice::folder $dir [format probe_%gps%s [expr {[lindex $shape 0] * 1e12}] \
            [expr {[lindex $shape 1] ? "_smooth" : ""}]] [list $osdi $step_osdi]]
        # The probe's fb edge comes a nanosecond late, so the extension runs
        # past the windows, and its short run takes the fine step throughout.
        spice::write [file join $folder settle.cir] [settle_deck $corner $trim $fit $lock \
            [expr {$settle_start + 1e-9}] [expr {$settle_start + 0.5e-9}] $shape 0 [lindex $shape 0]]
        run $folder settle.cir
        set ref_edge [lindex [edges [read_table [file join $folder settle.dat]] v(ref) $vdd] 0]
        if {$ref_edge eq ""} {
            error "the probe run gives no reference edge"
        }
        set ref_edge
    }
}

# Writes the deck of one settling case at a shape and returns {folder deck
# pauses}.
proc loop::settle_run {corner dir trim fit name preset shape} {
    variable period
    variable settle_start
    variable settle_cycles
    variable settle_error
    variable until_lock
    variable osdi
    variable step_osdi
    # the model's edge crosses mid supply half its 20 ps edge after first_edge
    set first_edge [expr {[probe_edge $corner $dir $trim $fit $shape] + $settle_error - 10e-12}]
    set stop [expr {$settle_start + [dict get $settle_cycles $name] * $period}]
    set folder [spice::folder $dir $name [list $osdi $step_osdi]]
    set lock [expr {$name in $until_lock}]
    spice::write [file join $folder settle.cir] [settle_deck $corner $trim $fit $preset $first_edge $stop $shape $lock]
    list $folder settle.cir [expr {$lock ? "paused" : ""}]
}

# Runs a settling case on its own ladder of shapes, repeating it alone at the
# next shape when its probe or its run stops with a time step too small,
# and returns its outcome.
proc loop::settle_case {corner dir trim fit name preset} {
    lassign [spice::ladder "settling run $name" shape [settle_shapes] {
        run {*}[settle_run $corner $dir $trim $fit $name $preset $shape]
    }] log shape
    settle_finish $corner $dir $name $preset [list $log $shape]
}

# phase error, slips and state of a settling case from its run
proc loop::settle_finish {corner dir name preset result} {
    variable settle_cycles
    lassign $result log shape
    set table [read_table [file join $dir $name settle.dat]]
    set outcome [settle_result $dir $name $table [dict get $corner vdd] [dict get $settle_cycles $name] $log]
    dict set outcome cpu [spice::spent [file join $dir $name]]
    dict set outcome preset $preset
    dict set outcome folder [file join $dir $name]
    dict set outcome shape $shape
    log [format "settling run %s: preset code %d, %s, cpu %.1f s" $name $preset [shape_text $shape] [dict get $outcome cpu]]
    return $outcome
}

# transistor run

proc loop::transistor_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] \
        lead [bus trim 6] fast [bus band 4] [bus p 2] sel rst_n ref_lost ack ack_ref early ring_clock \
        clock_out ref fb vdd 0
}

# The level loop with the clock switch's selection, its reset after 200 ps
# and no lost reference, the switch output loaded with its wire and the
# spine's first buffer, and the start state of the ring and of the
# detector's divider
proc loop::level {sel} {
    variable spine_input
    list "vsel sel 0 $sel" \
        "vswitch_reset rst_n 0 pwl(0 0 [offgrid 200e-12] 0 [offgrid 220e-12] {vdd})" \
        "vref_lost ref_lost 0 0" \
        "xloop\n[wrap [concat [transistor_ports] loop]]" \
        "* the wire and the input of the spine's first buffer" \
        "cclock_out clock_out 0 'cwire*cscale'" \
        "cspine_input clock_out 0 '[format %g $spine_input]*cscale'" \
        ".ic v(xloop.ring_out)=0 v(xloop.xbbpd.toggle)=0 v(xloop.xbbpd.phase)={vdd}"
}

# Every block as transistors. The ring starts at the operating point with its
# output held low, the logic loads the settled code, and the pfd is gated
# until gate_on. With gate_on past the stop time the deck is the free-running
# first run that places the fb edge.
proc loop::transistor_deck {corner trim band state gain reference_start gate_on load_end stop shape} {
    variable root
    variable divide
    set lines {}
    lappend lines "* transistor run"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root spice loop.sp]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $reference_start $shape]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid $gate_on] 0 [offgrid [expr {$gate_on + 20e-12}]] {vdd})"
    lappend lines [sources trim 7 $trim]
    lappend lines "vfast fast 0 0"
    lappend lines [sources band 5 $band]
    lappend lines [sources p 3 [expr {$divide - 8}]]
    lappend lines {*}[level "{vdd}"]
    lappend lines [logic $state $gain $load_end]
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines [tran $stop $shape]
    lappend lines [control_lines {transistor.dat "v(ref) v(fb) v(ack) v(clock_out) i(vdd)"}]
    return "[join $lines \n]\n"
}

# the first fb edge later than half a period before the free-running edge,
# less that edge
proc loop::first_correction {fb_edges free_edge period} {
    set index [lsearch -sorted -real -bisect $fb_edges [expr {$free_edge - $period / 2}]]
    set corrected [lindex $fb_edges $index+1]
    if {$corrected eq ""} {
        error "no fb edge after [format %g [expr {$free_edge - $period / 2}]] s"
    }
    expr {$corrected - $free_edge}
}

# The first correction as a share of beta times the step, a positive share
# opposing the step. A positive step is a reference edge ahead of the fb
# edge, which UP answers by pulling the next fb edge in.
proc loop::correction_ratio {correction step beta} {
    foreach {name value} [list correction $correction step $step beta $beta] {
        if {![string is double -strict $value]} {
            error "the $name \"$value\" is not a number"
        }
    }
    if {$step == 0 || $beta <= 0} {
        error "no correction ratio for a step of $step s and a beta of $beta"
    }
    expr {-$correction / ($beta * $step)}
}

# 1 when the correction opposes the step by more than a tenth of beta times
# the step, so that a correction lost in the solver's noise does not count
proc loop::correction_sign {ratio} {
    if {![string is double -strict $ratio]} {
        error "the correction ratio \"$ratio\" is not a number"
    }
    expr {$ratio > 0.1 ? 1 : 0}
}

# Ring cycles gained or lost at any edge: the phase error at each edge in
# ring periods, rounded, and the largest in magnitude (the first on a tie).
# A divider that counts 14 or 16 gives one at the first edge.
proc loop::ring_slips {errors ring_period} {
    measure::check_list "phase errors" $errors
    set worst 0
    foreach error $errors {
        if {![string is double -strict $error]} {
            error "the phase error \"$error\" is not a number"
        }
        set cycles [expr {int(round($error / $ring_period))}]
        if {abs($cycles) > abs($worst)} {
            set worst $cycles
        }
    }
    return $worst
}

# Sideband of a clock's phase modulation at a frequency, from its rising
# edges over a whole number of reference periods: a parabola, which takes up
# the loop's remaining drift, and a sinusoid at the frequency fitted together
# to the edge times, and the sideband against the carrier, 20 log10(pi
# f_clock dt) for a peak deviation dt.
proc loop::sideband {edges reference_period frequency} {
    measure::check_list "clock edges" $edges 16
    measure::check_increasing "clock edges" $edges
    measure::check_number frequency $frequency
    set periods [spur_periods $edges $reference_period]
    set end [expr {[lindex $edges 0] + $periods * $reference_period}]
    set kept [lmap edge $edges {expr {$edge < $end - 1e-15 ? $edge : [break]}}]
    set pi [expr {acos(-1)}]
    set rows {}
    set k 0
    foreach edge $kept {
        set angle [expr {2 * $pi * $frequency * ($edge - [lindex $kept 0])}]
        lappend rows [list 1.0 $k [expr {$k * $k}] [expr {cos($angle)}] [expr {sin($angle)}]]
        incr k
    }
    lassign [fit::least_squares $rows $kept] start clock_period drift cosine sine
    set peak [expr {hypot($cosine, $sine)}]
    if {$peak == 0} {
        error "the edges carry no deviation at [format %.4g $frequency] Hz"
    }
    expr {20 * log10($pi * $peak / $clock_period)}
}

# whole reference periods that the edges span, at least 2
proc loop::spur_periods {edges reference_period} {
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    set periods [expr {int(floor($span / $reference_period + 1e-9))}]
    if {$periods < 2} {
        error "the edges span [format %.3g [expr {$span / $reference_period}]] reference periods, the spur needs 2"
    }
    return $periods
}

proc loop::reference_spur {edges reference_period} {
    sideband $edges $reference_period [expr {1.0 / $reference_period}]
}

# The method's floor beside the reference spur: the same fit on the same
# edges at the frequencies one and two cycles of the window either side of
# the reference, the highest of the four. A sinusoid at these frequencies
# is orthogonal to the reference's over the window.
proc loop::spur_floor {edges reference_period} {
    measure::check_list "clock edges" $edges 16
    set periods [spur_periods $edges $reference_period]
    set levels {}
    foreach offset {-2 -1 1 2} {
        lappend levels [sideband $edges $reference_period \
            [expr {($periods + $offset) / double($periods * $reference_period)}]]
    }
    measure::worst $levels max
}

# the fitted ring's frequency at a code from its tail and DAC current
proc loop::fitted_frequency {fit code} {
    oscillator_fit::frequency $fit [dict get $fit band] \
        [expr {[dict get $fit i_lock] + [dict get $fit i_code] * ($code - [dict get $fit code])}]
}

# The state that loads a code with its fraction, residue zero
proc loop::code_state {code} {
    if {![string is double -strict $code] || $code < 0 || $code > 1023} {
        error "the code \"$code\" is not a number from 0 to 1023"
    }
    list [expr {int(round($code * 64))}] 0
}

# The next code towards the transistor ring's lock code, from the last two
# codes and their ring frequencies. Closer than 4 codes the two frequencies
# differ by little more than the error of one measured period, so the DAC
# gain of the fit serves, as it does where the measured slope is not
# positive.
proc loop::next_lock_code {codes frequencies target dac_gain} {
    foreach {name value} [list target $target "DAC gain" $dac_gain] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name \"$value\" is not a positive number"
        }
    }
    if {[llength $codes] != 2 || [llength $frequencies] != 2} {
        error "the lock code search needs two codes and two frequencies"
    }
    foreach value [concat $codes $frequencies] {
        if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
            error "the lock code search got \"$value\", not a number"
        }
    }
    lassign $codes before last
    lassign $frequencies f_before f_last
    set gain $dac_gain
    if {abs($last - $before) >= 4} {
        set slope [expr {($f_last - $f_before) / ($last - $before)}]
        if {$slope > 0} {
            set gain $slope
        }
    }
    set code [expr {$last + ($target - $f_last) / $gain}]
    if {$code < 0 || $code > 1023} {
        error [format "the transistor ring's lock code %.1f leaves the DAC" $code]
    }
    return $code
}

# Index of the first fb edge after a time that follows the edge before it
# by at least three quarters of a period and has an edge after it. The
# divider's first cycle after the ring starts can be short, and its edge
# would then fall in the window in which the ten cycles are judged.
proc loop::settled_edge {edges after period} {
    measure::check_list "fb edges" $edges
    measure::check_increasing "fb edges" $edges
    for {set index 1} {$index + 1 < [llength $edges]} {incr index} {
        set edge [lindex $edges $index]
        if {$edge > $after && $edge - [lindex $edges $index-1] >= 0.75 * $period} {
            return $index
        }
    }
    error "the fb edges give no whole fb cycle after [format %g $after] s with an edge after it"
}

# One free-running run of every block on transistors with the PFD gated,
# from a state: its fb and reference edges, the reference buffer delay and
# the deck's devices.
proc loop::free_run {corner dir name trim band state gain shape} {
    variable period
    variable ring_settle
    set vdd [dict get $corner vdd]
    set reference_start 1e-9
    set stop [expr {$ring_settle + 2 * $period + 0.5e-9}]
    set folder [spice::folder $dir $name]
    set deck [transistor_deck $corner $trim $band $state $gain $reference_start $stop $stop $stop $shape]
    spice::write [file join $folder transistor.cir] $deck
    set devices [deck_devices $corner $deck]
    log "transistor run: free-running run $name at code [format %.3f [expr {[lindex $state 0] / 64.0}]], $devices devices, [format %.1f [expr {$stop * 1e9}]] ns, [shape_text $shape]"
    run $folder transistor.cir
    set table [read_table [file join $folder transistor.dat]]
    set fb_edges [edges $table v(fb) $vdd]
    set ref_edges [edges $table v(ref) $vdd]
    if {[llength $ref_edges] == 0} {
        error "the free-running run $name gives no reference edge"
    }
    set buffer_delay [expr {[lindex $ref_edges 0] - [offgrid $reference_start] - 10e-12}]
    dict create name $name state $state fb_edges $fb_edges buffer_delay $buffer_delay devices $devices
}

# A free-running run with its fb edges from the first whole fb cycle after
# the ring has settled, and their mean period
proc loop::settled_run {free} {
    variable period
    variable ring_settle
    set free_edges [dict get $free fb_edges]
    set settled [lrange $free_edges [settled_edge $free_edges $ring_settle $period] end]
    dict set free edges $settled
    dict set free mean_period [expr {([lindex $settled end] - [lindex $settled 0]) / ([llength $settled] - 1)}]
}

# The drift a cycle of a run with the PFD working at zero error, from its
# phase errors: the change of each cycle less the proportional correction
# of the error before it, e(k+1) - (1 - beta) e(k), averaged over the
# cycles from the given edge on. A positive drift is an fb period longer
# than the reference period.
proc loop::zero_error_drift {errors beta from} {
    measure::check_list "phase errors" $errors [expr {$from + 2}]
    measure::check_number beta $beta
    if {$beta <= 0 || $beta >= 1} {
        error "beta is $beta, not between 0 and 1"
    }
    set sum 0.0
    set count 0
    for {set k $from} {$k + 1 < [llength $errors]} {incr k} {
        set sum [expr {$sum + [lindex $errors $k+1] - (1 - $beta) * [lindex $errors $k]}]
        incr count
    }
    expr {$sum / $count}
}

# The ring frequency with the PFD working at zero error, from the drift a
# cycle
proc loop::drift_frequency {drift} {
    variable period
    variable divide
    expr {$divide / ($period + $drift)}
}

# The placed fb edges at another loaded code than the free-running run's.
# The ring's phase starts at time zero, and until the first reference edge
# the logic holds the DAC at the loaded code, where the ring runs at the
# free-running frequency moved by the fit's DAC gain.
proc loop::placed_edges {placement code dac_gain} {
    set frequency [dict get $placement frequency]
    set moved [expr {$frequency + ($code - [dict get $placement code]) * $dac_gain}]
    if {$moved <= 0} {
        error "the DAC gain moves the ring to [format %.4g $moved] Hz at code $code"
    }
    lmap edge [lrange [dict get $placement edges] 0 1] {expr {$edge * $frequency / $moved}}
}

# The free-running run that places the fb edges at the fitted code: the lock
# code run where it ran at this shape, or else a run at the same code
proc loop::placement {corner dir trim fit shape} {
    variable divide
    set code [dict get $fit code]
    if {[dict get $fit code_shape] ne $shape || [catch {settled_run [dict get $fit code_run]} settled]} {
        set settled [settled_run [free_run $corner $dir free_running $trim [dict get $fit band] [code_state $code] \
            [dict get $fit gain] $shape]]
    }
    dict set settled code $code
    dict set settled frequency [expr {$divide / [dict get $settled mean_period]}]
    return $settled
}

# Writes a run of every block on transistors from a state, in which the
# first reference edge reaches the PFD the step ahead of the placed fb edge
# (behind it for a negative step) and the PFD is gated until half a period
# before that edge. With load held the logic loads its state throughout, so
# that the DAC holds the loaded code. Returns {folder deck first_ref}.
proc loop::placed_run {corner dir name trim fit state placed buffer_delay step cycles shape {held 0}} {
    variable period
    set target [lindex $placed 0]
    set first_ref [expr {$target - $step}]
    set reference_start [expr {$first_ref - $buffer_delay - 10e-12}]
    set stop [expr {$first_ref + ($cycles - 0.5) * $period}]
    set load_end [expr {$held ? $stop : $first_ref + $period + 1e-9}]
    set folder [spice::folder $dir $name]
    spice::write [file join $folder transistor.cir] [transistor_deck $corner $trim [dict get $fit band] $state \
        [dict get $fit gain] $reference_start [expr {$target - $period / 2}] $load_end $stop $shape]
    list $folder transistor.cir $first_ref
}

# reference and fb edges of a placed run over its cycles, their phase
# errors and slips
proc loop::placed_result {dir name vdd cycles} {
    variable period
    variable divide
    set table [read_table [file join $dir $name transistor.dat]]
    set ref_edges [lrange [edges $table v(ref) $vdd] 0 [expr {$cycles - 1}]]
    set fb_edges [edges $table v(fb) $vdd]
    if {[llength $ref_edges] < $cycles} {
        error "the run $name gives [llength $ref_edges] reference edges, not $cycles"
    }
    set from [expr {[lindex $ref_edges 0] - $period / 2}]
    set to [expr {[lindex $ref_edges end] + $period / 2}]
    set errors [measure::phase_errors $ref_edges $fb_edges]
    set slips [larger_slips [measure::cycle_slips $ref_edges $fb_edges $from $to] \
        [ring_slips $errors [expr {$period / $divide}]]]
    log [format "%s run: errors %s ps, %d slips" [string map {_ " "} $name] \
        [join [lmap error $errors {format %.1f [expr {$error * 1e12}]}]] $slips]
    dict create table $table ref_edges $ref_edges fb_edges $fb_edges errors $errors slips $slips
}

# A short run at zero error from the placement's own code, with the logic's
# state loaded throughout, so that the DAC holds the code and the integral
# path rests. Its first cycle, in which the PFD starts, is left out of the
# drift.
proc loop::zero_error_run {corner dir trim fit placement shape} {
    variable zero_error_cycles
    set vdd [dict get $corner vdd]
    set code [dict get $placement code]
    lassign [placed_run $corner $dir zero_error $trim $fit [code_state $code] [dict get $placement edges] \
        [dict get $placement buffer_delay] 0 $zero_error_cycles $shape 1] folder deck
    log "lock code search: zero-error run at code $code, $zero_error_cycles cycles, [shape_text $shape]"
    run $folder $deck
    set result [placed_result $dir zero_error $vdd $zero_error_cycles]
    zero_error_drift [dict get $result errors] [zero_error_beta $fit] 1
}

# beta near zero error, where UP and DN pulse alike
proc loop::zero_error_beta {fit} {
    expr {0.5 * ([dict get $fit beta_up] + [dict get $fit beta_dn])}
}

# The ten-cycle runs at a code: the reference the step ahead of the placed
# fb edge, the step behind it, and on it, side by side at one shape. The
# step-free run is the lock code search's run at that code, and its drift
# is taken from the third cycle on, once the logic has loaded its state and
# the sigma-delta dithers.
proc loop::transistor_trio {corner dir trim fit placement code shape suffix} {
    variable transistor_cycles
    variable transistor_step
    set vdd [dict get $corner vdd]
    set state [code_state $code]
    set placed [placed_edges $placement [loaded_code $state] [dict get $fit dac_gain]]
    set runs {}
    set names {}
    set firsts {}
    foreach kind {up dn without_step} step [list $transistor_step [expr {-$transistor_step}] 0] {
        set name transistor_$kind$suffix
        lassign [placed_run $corner $dir $name $trim $fit $state $placed [dict get $placement buffer_delay] \
            $step $transistor_cycles $shape] folder deck first_ref
        lappend runs [list loop::run $folder $deck]
        lappend names $name
        dict set firsts $kind $first_ref
    }
    log [format "transistor runs: %d cycles at code %.3f with the reference %.0f ps ahead of the fb edge placed at %.2f ns, behind it and on it, %s" \
        $transistor_cycles $code [expr {$transistor_step * 1e12}] [expr {[lindex $placed 0] * 1e9}] [shape_text $shape]]
    spice::parallel $runs
    set results [dict create code $code state $state placed $placed suffix $suffix]
    foreach kind {up dn without_step} name $names {
        dict set results $kind [placed_result $dir $name $vdd $transistor_cycles]
    }
    set errors [dict get $results without_step errors]
    dict set results drift [zero_error_drift $errors [zero_error_beta $fit] 2]
    return $results
}

# The lock code search at zero error, bounded by a count. The zero-error run
# at the fitted code gives the first code, and at each code the ten-cycle
# runs follow, whose step-free run measures the drift there. While that
# drift exceeds lock_drift, the next code comes from the last two codes and
# their frequencies at zero error. A search that ends above lock_drift
# fails the bench.
proc loop::lock_search {corner dir trim fit shape} {
    variable period
    variable divide
    variable lock_drift
    variable lock_searches
    set target [expr {$divide / $period}]
    set dac_gain [dict get $fit dac_gain]
    set placement [placement $corner $dir $trim $fit $shape]
    set drift [zero_error_run $corner $dir $trim $fit $placement $shape]
    set first_drift $drift
    set codes [list [dict get $placement code]]
    set frequencies [list [drift_frequency $drift]]
    log [format "lock code search: step 0 at code %d, %+.2f ps a cycle at zero error" [lindex $codes 0] [expr {$drift * 1e12}]]
    set code [next_lock_code [lrepeat 2 [lindex $codes 0]] [lrepeat 2 [lindex $frequencies 0]] $target $dac_gain]
    for {set step 1} {1} {incr step} {
        set trio [transistor_trio $corner $dir $trim $fit $placement $code $shape [expr {$step > 1 ? "_$step" : ""}]]
        set drift [dict get $trio drift]
        log [format "lock code search: step %d at code %.3f, %+.2f ps a cycle at zero error" $step $code [expr {$drift * 1e12}]]
        if {abs($drift) <= $lock_drift} {
            dict set trio tile_edges [tile_edges $corner $dir $trio $shape]
            break
        }
        if {$step >= $lock_searches} {
            error [format "the lock code search ends at code %.3f with %+.2f ps a cycle at zero error, beyond %.1f ps, after %d steps" \
                $code [expr {$drift * 1e12}] [expr {$lock_drift * 1e12}] $step]
        }
        lappend codes $code
        lappend frequencies [drift_frequency $drift]
        set code [next_lock_code [lrange $codes end-1 end] [lrange $frequencies end-1 end] $target $dac_gain]
    }
    dict set trio searches $step
    dict set trio placement $placement
    dict set trio first_drift $first_drift
    return $trio
}

# The figures of the ten-cycle runs. Each first correction is the fb edge
# after the stepped reference edge less the same edge of the step-free run.
proc loop::trio_figures {fit trio} {
    variable period
    variable transistor_step
    set level [dict get $trio without_step]
    set base_next [expr {[lindex [dict get $level ref_edges] 1] + [lindex [dict get $level errors] 1]}]
    set figures [dict create]
    foreach kind {up dn} step [list $transistor_step [expr {-$transistor_step}]] beta [list [dict get $fit beta_up] [dict get $fit beta_dn]] {
        set run [dict get $trio $kind]
        set correction [first_correction [dict get $run fb_edges] $base_next $period]
        set ratio [correction_ratio $correction $step $beta]
        dict set figures $kind [dict create correction $correction ratio $ratio sign [correction_sign $ratio]]
        set response [lmap error [dict get $run errors] flat [dict get $level errors] {expr {$error - $flat}}]
        log [format "transistor run %s: first correction %.2f ps against a %+.0f ps step, %.3f of beta %.4f times the step, response %s ps" \
            $kind [expr {$correction * 1e12}] [expr {$step * 1e12}] $ratio $beta \
            [join [lmap error $response {format %.1f [expr {$error * 1e12}]}]]]
    }
    set slips 0
    foreach kind {up dn without_step} {
        set slips [larger_slips $slips [dict get $trio $kind slips]]
    }
    dict set figures slips $slips
    dict set figures level_error [measure::worst [lmap error [dict get $level errors] {expr {abs($error)}}] max]
    return $figures
}

# The spine as the top level has it, on its own supply, driven by the
# switch output of a run from a table of its samples
proc loop::spine_deck {corner table stop shape} {
    variable root
    set points {}
    foreach time [dict get $table time] value [dict get $table v(clock_out)] {
        lappend points [format %.12g $time] [format %.6g $value]
    }
    set lines {}
    lappend lines "* spine from the switch output of the run without a step"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root spice spine.sp]"
    lappend lines "vspine vdd_spine 0 {vdd}"
    lappend lines "vclock_out clock_out 0 pwl("
    lappend lines [wrap $points 8]
    lappend lines "+ )"
    lappend lines "cclock_out clock_out 0 'cwire*cscale'"
    lappend lines "xspine clock_out tile vdd_spine 0 spine"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines [tran $stop $shape]
    lappend lines [control_lines {tile.dat "v(clock_out) v(tile)"}]
    return "[join $lines \n]\n"
}

# The spine after the run without a step of the ten-cycle runs, at their
# shape, and the rising edges at the tile from the run's first reference
# edge on
proc loop::tile_edges {corner dir trio shape} {
    set run [dict get $trio without_step]
    set table [dict get $run table]
    set folder [spice::folder $dir spine[dict get $trio suffix]]
    spice::write [file join $folder spine.cir] [spine_deck $corner $table [lindex [dict get $table time] end] $shape]
    run $folder spine.cir
    set tile [read_table [file join $folder tile.dat]]
    set first [lindex [dict get $run ref_edges] 0]
    lmap edge [edges $tile v(tile) [dict get $corner vdd]] {expr {$edge >= $first ? $edge : [continue]}}
}

# Power over the ten cycles of the run with the UP step, and the spur and
# its floor at the tile over the step-free run
proc loop::trio_signals {corner trio} {
    variable period
    set vdd [dict get $corner vdd]
    set run [dict get $trio up]
    set table [dict get $run table]
    set ref_edges [dict get $run ref_edges]
    set power [measure::average_power [dict get $table time] [dict get $table i(vdd)] $vdd \
        [lindex $ref_edges 0] [lindex $ref_edges end]]
    set acknowledged [lindex [edges $table v(ack) $vdd] 0]
    log [format "transistor run: clock switch ack %.2f V at the first reference edge and %.2f V at the last, rising at %s ns, %.3f mW" \
        [value_at $table v(ack) [lindex $ref_edges 0]] [value_at $table v(ack) [lindex $ref_edges end]] \
        [expr {$acknowledged eq "" ? "none" : [format %.2f [expr {$acknowledged * 1e9}]]}] [expr {$power * 1e3}]]
    set tile_edges [dict get $trio tile_edges]
    set spur [reference_spur $tile_edges $period]
    set floor [spur_floor $tile_edges $period]
    log [format "transistor run without the step: reference spur %.1f dBc at the tile, the method's floor beside it %.1f dBc, from %d edges" \
        $spur $floor [llength $tile_edges]]
    dict create power $power spur $spur floor $floor
}

# calibration on the loop level

# The logic's calibration on the level loop itself: trim_calibration,
# co-simulated, takes each decision of the bbpd inside loop from its early
# port and drives its trim ports. The rest of the loop is held as the
# sequencer holds it while it calibrates: the PFD gated, band 16, the DAC
# at mid code, N = 15, the extension on, the vtail bypass closed and the
# tile on the reference.
proc loop::calibration_deck {corner vvp start_code stop shape} {
    variable root
    variable period
    variable calibration_reset
    variable calibration_start
    set lines {}
    lappend lines "* calibration on the loop level"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root spice loop.sp]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference 100e-12 $shape]

    # the loop as the sequencer holds it
    lappend lines "vgate gate 0 0"
    lappend lines "vext_on ext_on 0 {vdd}"
    dict for {name level} [stimulus::controls 512] {
        lappend lines "v$name $name 0 [stimulus::level $level]"
    }
    lappend lines [sources band 5 16]
    lappend lines [sources p 3 7]
    lappend lines {*}[level 0]

    # The trim pins hold the start code until reset releases the logic, so
    # that the operating point has the bias at that code. The vtail bypass
    # stays closed, as the sequencer holds it from the bias settling on.
    lappend lines "vfast fast 0 {vdd}"
    lappend lines "vreset reset_n_a 0 pwl(0 0 [offgrid $calibration_reset] 0 [offgrid [expr {$calibration_reset + 20e-12}]] {vdd})"
    set start_end [expr {$calibration_start + $period}]
    lappend lines "vstart start_a 0 pwl(0 0 [offgrid $calibration_start] 0 [offgrid [expr {$calibration_start + 20e-12}]] {vdd}\
        [offgrid $start_end] {vdd} [offgrid [expr {$start_end + 20e-12}]] 0)"
    lappend lines "acalibration_sense \[early start_a reset_n_a ref\] \[early_d start_d reset_n_d clock_d\] calibration_sense"
    set outputs [concat fail done busy [bus trim 6]]
    set digital [lmap net $outputs {string cat $net _d}]
    lappend lines "acalibration \[early_d start_d reset_n_d clock_d\]\n+ \[[join [linsert $digital 3 fast_d]]\] calibration_logic"
    for {set k 0} {$k < 7} {incr k} {
        lappend lines {*}[held trim$k [expr {($start_code >> $k) & 1}] reset_n_d calibration]
    }
    set driven [lmap net $outputs {expr {[string match trim* $net] ? "${net}_out" : "${net}_d"}}]
    lappend lines "acalibration_drive \[[join $driven]\]\n+ \[[join $outputs]\] calibration_drive"
    foreach net {fail done busy} {
        lappend lines "c$net $net 0 'cwire*cscale'"
    }
    lappend lines ".model calibration_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p"
    lappend lines {*}[gate_models calibration]

    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines [tran $stop $shape]
    set traced [concat v(ref) v(early) v(xloop.bias_tdc) v(xloop.even) v(xloop.odd) v(xloop.xbbpd.a_done) v(xloop.xbbpd.b_done) \
        [lmap net [bus trim 6] {format v(%s) $net}]]
    lappend lines [control_lines [list calibration.dat [join $traced]]]
    return "[join $lines \n]\n"
}

# The trim code that the logic drives, at every time point where each bit
# lies within a quarter of the supply of a rail, and the points at which it
# changes: a list of times and codes, the first at the first readable point
proc loop::trim_codes {table vdd} {
    set times [dict get $table time]
    set bits {}
    for {set k 0} {$k < 7} {incr k} {
        if {![dict exists $table v(trim$k)]} {
            error "the calibration table has no v(trim$k)"
        }
        lappend bits [dict get $table v(trim$k)]
    }
    set changes {}
    set last ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        set code 0
        set readable 1
        for {set k 0} {$k < 7} {incr k} {
            set level [lindex $bits $k $index]
            if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
                set readable 0
                break
            }
            if {$level >= 0.75 * $vdd} {
                incr code [expr {1 << $k}]
            }
        }
        if {$readable && $code != $last} {
            lappend changes [lindex $times $index] $code
            set last $code
        }
    }
    if {[llength $changes] == 0} {
        error "the trim code is readable at no point of the calibration table"
    }
    return $changes
}

# The time of the first decision that reverses the one before it, from the
# trim code's changes. Every decision moves the code by one, so a change of
# another size is an error.
proc loop::first_reversal {changes} {
    set direction 0
    foreach {time code} [lrange $changes 2 end] {previous_time previous} [lrange $changes 0 end-2] {
        set move [expr {$code - $previous}]
        if {abs($move) != 1} {
            error "the trim code moved from $previous to $code at [format %.4g $time] s, not by one decision"
        }
        if {$direction != 0 && $move != $direction} {
            return $time
        }
        set direction $move
    }
    error "the trim code never reversed: [join [lmap {time code} $changes {set code}] { }]"
}

# The 32 C replica against the reference period, in percent, for every
# measurement of the detector whose even edge comes after the given time
# and whose code held from the reference edge before that edge until both
# units had ended. The replica starts on even and the unloaded unit on
# odd, a period later, so a replica of one period ends with it. The logic
# steps the code a few picoseconds after a reference edge, so a
# measurement that starts on the next edge is the first at the new code.
proc loop::replica_errors {table changes after vdd} {
    variable period
    set level [expr {0.5 * $vdd}]
    set times [dict get $table time]
    set even [measure::crossings $times [dict get $table v(xloop.even)] $level rise]
    set odd [measure::crossings $times [dict get $table v(xloop.odd)] $level rise]
    set replica [measure::crossings $times [dict get $table v(xloop.xbbpd.a_done)] $level rise]
    set unloaded [measure::crossings $times [dict get $table v(xloop.xbbpd.b_done)] $level rise]
    set moves [lmap {time code} [lrange $changes 2 end] {set time}]
    set errors {}
    foreach start $even {
        if {$start <= $after} {
            continue
        }
        set odd_start [lindex $odd [lsearch -sorted -real -bisect $odd $start]+1]
        set replica_end [lindex $replica [lsearch -sorted -real -bisect $replica $start]+1]
        if {$odd_start eq "" || $replica_end eq ""} {
            break
        }
        set unloaded_end [lindex $unloaded [lsearch -sorted -real -bisect $unloaded $odd_start]+1]
        if {$unloaded_end eq ""} {
            break
        }
        set end [expr {max($replica_end, $unloaded_end)}]
        set held 1
        foreach move $moves {
            if {$move > $start - $period / 2 && $move < $end} {
                set held 0
            }
        }
        if {$held} {
            set delay [expr {($replica_end - $start) - ($unloaded_end - $odd_start)}]
            lappend errors [expr {100.0 * abs($delay - $period) / $period}]
        }
    }
    if {[llength $errors] == 0} {
        error "no whole detector measurement at a held code after [format %.4g $after] s"
    }
    return $errors
}

# The calibration on the loop level from a few codes above the leaf cells'
# trim, on the ladder of shapes. A whole calibration from code 64 takes up
# to 70 decisions of 16 ns, over an hour of CPU on this deck, so the
# logic starts calibration_offset codes above that trim and runs
# calibration_decisions decisions, enough for the code to reach the trim
# and turn.
proc loop::calibration_case {corner dir trim} {
    variable period
    variable calibration_start
    variable calibration_offset
    variable calibration_decisions
    set vdd [dict get $corner vdd]
    set start_code [expr {min($trim + $calibration_offset, 126)}]
    set stop [expr {$calibration_start + ($trim::decision_cycles * $calibration_decisions + 3) * $period}]
    lassign [spice::ladder "calibration on the loop level" shape [shapes] {
        set folder [spice::folder $dir calibration]
        set vvp [trim::compile $folder $start_code]
        spice::write [file join $folder calibration.cir] [calibration_deck $corner $vvp $start_code $stop $shape]
        run $folder calibration.cir
    }] log shape
    set table [read_table [file join $dir calibration calibration.dat]]
    set changes [trim_codes $table $vdd]
    set codes [lmap {time code} $changes {set code}]
    if {[lindex $codes 0] != $start_code} {
        error "the calibration on the loop level starts at code [lindex $codes 0], not $start_code"
    }
    set errors [replica_errors $table $changes [first_reversal $changes] $vdd]
    log [format "calibration on the loop level: codes %s from %d against the trim %d, replica error %s %%, %s, cpu %.1f s" \
        [join $codes { }] $start_code $trim [join [lmap error $errors {format %.3f $error}] { }] [shape_text $shape] \
        [spice::spent [file join $dir calibration]]]
    dict create codes $codes errors $errors shape $shape start $start_code
}

# model runs

# The model bench's fit at the corner, with the run settings of its
# response runs. The oscillator library keeps its divider and window in
# its namespace, and a sweep reads them again after its runs, so no sweep
# of this bench may run beside the fit's. The fit takes the library's own
# N = 15.
proc loop::model_parameters {corner dir} {
    set oscillator_fit::divide 15
    model_fit::run_settings [model_fit::fit $corner $dir]
}

# The DAC code at which the model's ring runs at N times the reference in
# one band at a trim, to a thousandth of a code
proc loop::model_lock_code {parameters trim band divide} {
    variable period
    set target [expr {$divide / $period}]
    set low [expr {[model::frequency $parameters $band $trim 0] - $target}]
    set high [expr {[model::frequency $parameters $band $trim 1023] - $target}]
    if {$low * $high > 0} {
        error [format "the model's band %d at trim %d does not reach %.4g GHz within the DAC range" $band $trim [expr {$target * 1e-9}]]
    }
    set from 0.0
    set to 1023.0
    while {$to - $from > 1e-3} {
        set middle [expr {0.5 * ($from + $to)}]
        if {([model::frequency $parameters $band $trim $middle] - $target) * $low > 0} {
            set from $middle
        } else {
            set to $middle
        }
    }
    expr {0.5 * ($from + $to)}
}

# A datapath run of the model at the bench's trim, band, N and integral
# gain, from a preset code, with its first fb edge the given error after
# the first judged reference edge and the logic loading its state over two
# reference edges, as in the settling and ten-cycle runs. The oscillator's
# phase runs from the given time before its first edge, or from the model
# library's start. Returns the folder and the first judged reference edge.
proc loop::model_run {dir name parameters trim band gain preset error cycles {lead ""}} {
    variable period
    variable divide
    set setup [model::datapath_setup $parameters $trim $divide]
    set first [dict get $setup first_reference]
    dict set setup band $band
    dict set setup gain $gain
    dict set setup preset $preset
    dict set setup lock_code $preset
    # the model's edge crosses mid supply half its 20 ps edge after first_edge
    dict set setup first_edge [expr {$first + $error - 10e-12}]
    if {$lead ne ""} {
        dict set setup start [expr {[dict get $setup first_edge] - $lead}]
    }
    dict set setup load_end [expr {$first + $period + 1e-9}]
    set stop [expr {$first + ($cycles - 0.5) * $period}]
    list [model::prepare $dir $name $setup {} $stop datapath] $first
}

# phase errors of a model run over its cycles from the first judged edge
proc loop::model_result {folder first vdd cycles} {
    variable period
    set wave [model::read_wave [file join $folder wave.dat]]
    set times [dict get $wave time]
    set level [expr {0.5 * $vdd}]
    set ref_edges [lmap edge [measure::crossings $times [dict get $wave v(ref)] $level rise] {
        expr {$edge > $first - $period / 2 ? $edge : [continue]}
    }]
    set ref_edges [lrange $ref_edges 0 [expr {$cycles - 1}]]
    if {[llength $ref_edges] < $cycles} {
        error "the model run $folder gives [llength $ref_edges] reference edges, not $cycles"
    }
    set fb_edges [measure::crossings $times [dict get $wave v(fb)] $level rise]
    dict create ref_edges $ref_edges fb_edges $fb_edges errors [measure::phase_errors $ref_edges $fb_edges]
}

# The largest difference between the model's phase errors and the settling
# run's, cycle by cycle, as a share of the step, over the settling run's
# cycles, which must be at least the given count
proc loop::model_difference {settle_errors model_errors step minimum} {
    measure::check_list "settling errors" $settle_errors $minimum
    measure::check_list "model errors" $model_errors [llength $settle_errors]
    measure::check_number step $step
    if {$step == 0} {
        error "a share of a step needs a step"
    }
    set differences [lmap settle $settle_errors model [lrange $model_errors 0 [llength $settle_errors]-1] {
        expr {abs($model - $settle)}
    }]
    expr {[measure::worst $differences max] / abs($step)}
}

# the model's first correction against the transistors', in percent of the
# transistors'
proc loop::correction_error {model transistor} {
    measure::check_number "model correction" $model
    measure::check_number "transistor correction" $transistor
    if {$transistor == 0} {
        error "no share of a transistor correction of zero"
    }
    expr {100.0 * abs($model - $transistor) / abs($transistor)}
}

# the state of the model's comparison runs, shared by the tasks that need it
proc loop::model_state {parameters fit trim} {
    variable divide
    set band [dict get $fit band]
    set lock [model_lock_code $parameters $trim $band $divide]
    set current [model::current $parameters $trim $lock]
    set frequency [oscillator_fit::frequency $parameters $band $current]
    set beta_up [expr {[oscillator_fit::frequency $parameters $band [expr {$current * (1 + [dict get $parameters steer_up])}]] / $frequency - 1}]
    set beta_dn [expr {1 - [oscillator_fit::frequency $parameters $band [expr {$current * (1 - [dict get $parameters steer_dn])}]] / $frequency}]
    set dac_gain [expr {[model::frequency $parameters $band $trim [expr {$lock + 0.5}]] - [model::frequency $parameters $band $trim [expr {$lock - 0.5}]]}]
    log [format "model: lock code %.2f at band %d and trim %d, beta up %.4f down %.4f, DAC gain %.1f kHz a code" \
        $lock $band $trim $beta_up $beta_dn [expr {$dac_gain * 1e-3}]]
    dict create lock $lock trim $trim band $band gain [dict get $fit gain] beta_up $beta_up beta_dn $beta_dn dac_gain $dac_gain
}

# The model from the same start as a settling case: the same offset from
# its own lock code in the same band at the same trim and gain, the
# settling run's first phase error, and the oscillator's phase running for
# the same time before the first fb edge, over the settling run's cycles.
# Off its lock code the oscillator gains phase from its start on, 16 ps
# in 3.5 ns at 32 codes off at tt.
proc loop::model_settle {corner dir parameters fit state name outcome} {
    variable settle_error
    variable model_cycles
    variable settle_phase_start
    if {![regexp {first_edge=(\S+)} [read_text [file join [dict get $outcome folder] settle.cir]] -> first_edge]} {
        error "the settling deck of $name gives no first_edge"
    }
    set offset [expr {[dict get $outcome preset] - [dict get $fit lock]}]
    set preset [expr {int(round([dict get $state lock] + $offset))}]
    set settle_errors [dict get $outcome errors]
    set cycles [llength $settle_errors]
    lassign [model_run $dir model_$name $parameters [dict get $state trim] [dict get $state band] \
        [dict get $state gain] $preset [lindex $settle_errors 0] $cycles [expr {$first_edge - $settle_phase_start}]] folder first
    spice::run $folder model.cir
    set model [model_result $folder $first [dict get $corner vdd] $cycles]
    set share [model_difference $settle_errors [dict get $model errors] $settle_error $model_cycles]
    log [format "model run %s: preset code %d against the model's lock code %.2f, largest difference from the settling run %.2f ps of the %.0f ps step over %d cycles, cpu %.1f s" \
        $name $preset [dict get $state lock] [expr {$share * $settle_error * 1e12}] [expr {$settle_error * 1e12}] $cycles \
        [spice::spent $folder]]
    return $share
}

# The model's first corrections to the ten-cycle runs' steps, from its own
# lock code. The model's runs move the first fb edge by the step where the
# ten-cycle runs move the reference, so each correction is the fb edge after
# the stepped one less the same edge of the run without the step and less
# the step.
proc loop::model_corrections {corner dir parameters state} {
    variable period
    variable transistor_step
    set preset [expr {int(round([dict get $state lock]))}]
    set runs {}
    set folders {}
    foreach kind {without_step up dn} step [list 0 $transistor_step [expr {-$transistor_step}]] {
        lassign [model_run $dir model_$kind $parameters [dict get $state trim] [dict get $state band] \
            [dict get $state gain] $preset $step 4] folder first
        lappend runs [list $folder model.cir]
        dict set folders $kind [list $folder $first]
    }
    spice::pool $runs
    set results [dict create]
    foreach kind {without_step up dn} {
        lassign [dict get $folders $kind] folder first
        dict set results $kind [model_result $folder $first [dict get $corner vdd] 4]
    }
    set base [dict get $results without_step]
    set base_next [expr {[lindex [dict get $base ref_edges] 1] + [lindex [dict get $base errors] 1]}]
    set corrections [dict create]
    foreach kind {up dn} step [list $transistor_step [expr {-$transistor_step}]] {
        dict set corrections $kind [first_correction [dict get $results $kind fb_edges] [expr {$base_next + $step}] $period]
    }
    log [format "model runs: first correction %.2f ps to the UP step and %.2f ps to the DN step, preset code %d" \
        [expr {[dict get $corrections up] * 1e12}] [expr {[dict get $corrections dn] * 1e12}] $preset]
    return $corrections
}

# The ten-cycle group on the ladder of shapes, so that every run of the
# group shares one time step and one reference shape. Returns the search's
# result and its shape.
proc loop::pair_group {corner dir trim fit} {
    spice::ladder "lock code search and ten-cycle runs" shape [shapes] {
        lock_search $corner $dir $trim $fit $shape
    }
}

# the slip count larger in magnitude, the first on a tie
proc loop::larger_slips {first second} {
    expr {abs($second) > abs($first) ? $second : $first}
}

proc loop::main {} {
    variable divide
    variable osdi
    variable step_osdi
    variable root
    variable settle_offset
    set corner [spice::corner]
    set dir [dict get $corner dir]
    foreach path [list {*}[dict values $spice::inputs] [file join $root $osdi] [file join $root $step_osdi]] {
        if {![file exists $path]} {
            error "$path is missing; run make build first"
        }
    }
    set divide [chosen_divide]
    log "corner [dict get $corner name], N = $divide"

    set jobs [spice::jobs [spice::cores]]
    log "up to $jobs runs at once"

    # The calibration needs nothing of the model bench's fit and the first
    # coarse sweep, which follow each other beside it. Every later deck
    # starts as soon as its inputs exist.
    set started [clock milliseconds]
    lassign [spice::parallel [list \
        [list trim::calibrate [file join $dir trim]] \
        [list loop::first_fits $corner $dir]]] calibration fits
    lassign $fits parameters coarse
    set trim [dict get $calibration code]
    log [format "trim code %d, cpu %.1f s" $trim [loop::spent $dir trim/*]]
    log [format "model fit: trim %d, steering %+.2f%% %+.2f%%, cpu %.1f s" [dict get $parameters trim] \
        [expr {[dict get $parameters steer_up] * 100}] [expr {-[dict get $parameters steer_dn] * 100}] \
        [loop::spent $dir model_fit/*]]
    set fit [match_transistors $corner $dir $trim [fit_oscillator $corner [file join $dir fit] $trim $coarse]]
    set fitted [clock milliseconds]
    set model_state [model_state $parameters $fit $trim]

    # The settling cases, the ten-cycle group and the model's corrections
    # share no state. On a machine that other benches keep busy the bench
    # gets about one run at a time, and the first task takes each place that
    # frees. The ten-cycle group is a chain, the search and then the runs
    # side by side, so it goes first, and the settling cases, which can run
    # side by side, are left for the cores that free up at the end. Of those
    # the case 32 codes off, which runs longest, goes first. Each settling
    # case is followed by the model from the same start.
    set lock [expr {int(round([dict get $fit lock]))}]
    set offset [expr {$lock + $settle_offset}]
    set model_dir [file join $dir model]
    lassign [spice::parallel [list \
        [list loop::pair_group $corner $dir $trim $fit] \
        [list loop::settle_compared $corner $dir $trim $fit $parameters $model_state offset_transient $offset] \
        [list loop::settle_compared $corner $dir $trim $fit $parameters $model_state lock_transient $lock] \
        [list loop::model_corrections $corner $model_dir $parameters $model_state] \
        [list loop::calibration_case $corner $dir $trim]]] \
        group offset_case lock_case model_corrections calibration
    lassign $group trio shape
    set transistors [trio_figures $fit $trio]
    set signals [trio_signals $corner $trio]
    set cases [list $lock_case $offset_case]
    set devices [deck_devices $corner [read_text [file join $dir lock_transient settle.cir]]]
    set trio_devices [deck_devices $corner [read_text [file join $dir transistor_up transistor.cir]]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set after_fit [expr {([clock milliseconds] - $fitted) / 1000.0}]

    foreach case $cases {
        log [format "settling run: phase error and slips, %d devices, %s" $devices [shape_text [dict get $case shape]]]
    }
    log [format "ten-cycle runs: slips, corrections, power and spur, %d devices, %s" $trio_devices [shape_text $shape]]
    foreach case $cases {
        spice::figure phase_error_ps [expr {[dict get $case phase_error] * 1e12}]
    }
    foreach case $cases {
        spice::figure cycle_slips [dict get $case slips]
    }
    spice::figure cycle_slips [dict get $transistors slips]
    foreach kind {up dn} {
        spice::figure correction_ratio [dict get $transistors $kind ratio]
    }
    foreach kind {up dn} {
        spice::figure correction_sign [dict get $transistors $kind sign]
    }
    foreach kind {up dn} {
        spice::figure first_correction_ps [expr {[dict get $transistors $kind correction] * 1e12}]
    }
    spice::figure power_mw [expr {[dict get $signals power] * 1e3}]
    spice::figure ref_spur_dbc [dict get $signals spur]
    spice::figure ref_spur_floor_dbc [dict get $signals floor]
    foreach case $cases {
        spice::figure step_error_pct [expr {[dict get $case model_share] * 100}]
    }
    foreach kind {up dn} {
        spice::figure model_correction_error_pct \
            [correction_error [dict get $model_corrections $kind] [dict get $transistors $kind correction]]
    }
    foreach kind {up dn} {
        spice::figure model_correction_ps [expr {[dict get $model_corrections $kind] * 1e12}]
    }
    spice::figure step_free_error_ps [expr {[dict get $transistors level_error] * 1e12}]
    foreach error [dict get $calibration errors] {
        spice::figure calibration_c32_error_pct $error
    }
    spice::figure calibration_start_code [dict get $calibration start]
    spice::figure calibration_end_code [lindex [dict get $calibration codes] end]
    spice::figure calibration_step_ps [expr {[lindex [dict get $calibration shape] 0] * 1e12}]
    spice::figure calibration_smooth_reference [lindex [dict get $calibration shape] 1]
    foreach case $cases {
        spice::figure settle_cycles [dict get $case cycles]
    }
    spice::figure lock_declared_cycle [dict get [lindex $cases 1] lock_cycle]
    foreach case $cases {
        spice::figure settle_step_ps [expr {[lindex [dict get $case shape] 0] * 1e12}]
        spice::figure settle_smooth_reference [lindex [dict get $case shape] 1]
    }
    spice::figure pair_step_ps [expr {[lindex $shape 0] * 1e12}]
    spice::figure pair_smooth_reference [lindex $shape 1]
    spice::figure divide $divide
    spice::figure band [dict get $fit band]
    spice::figure beta [dict get $fit beta_up]
    spice::figure beta_dn [dict get $fit beta_dn]
    spice::figure dac_gain_khz [expr {[dict get $fit dac_gain] * 1e-3}]
    spice::figure integral_gain [dict get $fit gain]
    spice::figure oscillator_fit_error_pct [expr {[dict get $fit fit_error] * 100}]
    spice::figure transistor_lock_code [dict get $trio code]
    spice::figure zero_error_first_drift_ps [expr {[dict get $trio first_drift] * 1e12}]
    spice::figure zero_error_drift_ps [expr {[dict get $trio drift] * 1e12}]
    spice::figure lock_code_searches [dict get $trio searches]
    spice::figure model_trim [dict get $parameters trim]
    spice::figure model_lock_code [dict get $model_state lock]
    spice::figure model_beta [dict get $model_state beta_up]
    spice::figure model_beta_dn [dict get $model_state beta_dn]
    spice::figure model_dac_gain_khz [expr {[dict get $model_state dac_gain] * 1e-3}]
    spice::figure trim_cpu_s [spent $dir trim/*]
    spice::figure fit_cpu_s [spent $dir fit/* lock_code]
    spice::figure model_fit_cpu_s [spent $dir model_fit/*]
    foreach case $cases {
        spice::figure settle_cpu_s [dict get $case cpu]
    }
    spice::figure settle_all_cpu_s [spent $dir lock_transient offset_transient probe_*]
    spice::figure transistor_cpu_s [spent $dir free_running zero_error transistor_*]
    spice::figure calibration_cpu_s [spent $dir calibration]
    spice::figure spine_cpu_s [spent $dir spine*]
    spice::figure model_cpu_s [spent $dir model/*]
    spice::figure runs_cpu_s [spent $dir *]
    spice::figure after_fit_wall_s $after_fit
    spice::cost_figures
}

# the model bench's fit and then the first coarse sweep
proc loop::first_fits {corner dir} {
    set parameters [model_parameters $corner [file join $dir model_fit]]
    list $parameters [coarse_sweep $corner [file join $dir fit coarse] [lindex [coarse_sets] 0]]
}

# A settling case and then the model from the same start
proc loop::settle_compared {corner dir trim fit parameters model_state name preset} {
    set outcome [settle_case $corner $dir $trim $fit $name $preset]
    dict set outcome model_share [model_settle $corner [file join $dir model] $parameters $fit $model_state $name $outcome]
    return $outcome
}

proc loop::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
