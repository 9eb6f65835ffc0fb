set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts oscillator_fit.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts stimulus.tcl]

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
    variable settle_error 100e-12
    variable judged_cycles 16
    variable settle_offset 32

    # The case from the lock code settles well within its 50 cycles. The case
    # 32 codes off runs until the logic's lock detector declares lock, as the
    # chip does after a relock: its integral path slews at a saturated flash
    # for up to 55 cycles at ff, and the detector then needs 64 cycles with
    # the flash within 2 steps. Its bound of 150 cycles is the relock budget
    # of 0.6 us, and a case that reaches it without lock fails.
    variable settle_cycles {lock_transient 50 offset_transient 150}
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
    variable transistor_step 50e-12
    variable ring_settle 3e-9

    # The lock code search on transistors stops when the free-running fb
    # period is within lock_drift of the reference period, or after
    # lock_searches runs beyond the first. The largest time step alone moves
    # that period by about 1 ps (4001.00, 4000.62 and 4000.10 ps at 5, 3
    # and 2 ps at tt, N = 15, one code), so a tighter bound chases the
    # solver, and each extra run can stop and send the whole group to the
    # next shape.
    variable lock_drift 1.5e-12
    variable lock_searches 2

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
        set level [dict get $controls $name]
        lappend lines "aheld_$name ${name}_held [expr {$level ? "logic_high" : "logic_low"}]"
        lappend lines "alogic_$name \[${name}_d handover_d\] ${name}_logic logic_and"
        lappend lines "apreset_$name \[${name}_held ~handover_d\] ${name}_preset logic_and"
        lappend lines "aselect_$name \[${name}_logic ${name}_preset\] ${name}_out logic_or"
        lappend held ${name}_out
    }
    lappend lines "alogic_drive \[[join $held]\]\n+ \[[join $outputs]\] logic_drive"
    lappend lines ".model logic_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"
    lappend lines ".model logic_or d_or rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_and d_and rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_high d_pullup"
    lappend lines ".model logic_low d_pulldown"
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
# code run is the first free-running run of the lock code search: it gives
# the ring's own frequency at the fitted code, f_center is scaled to it, and
# the lock code moves by the remaining error over the DAC gain. The run and
# its shape are kept, so that it serves as the free-running run of the
# paired group when the search ends with it.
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
    set fitted [model_frequency $fit $code]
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
    lappend lines "+ [oscillator_fit::parameters $fit] first_edge=[format %.6g $first_edge] start=0.6n"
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
    dict create phase_error $phase_error slips $slips code $final_code state $state cycles [llength $ref_edges] lock_cycle $lock_cycle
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
    dict set outcome shape $shape
    log [format "settling run %s: preset code %d, %s, cpu %.1f s" $name $preset [shape_text $shape] [dict get $outcome cpu]]
    return $outcome
}

# transistor run

proc loop::transistor_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] \
        lead [bus trim 6] fast [bus band 4] [bus p 2] sel rst_n ref_lost ack clock_out ref fb vdd 0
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
    lappend lines "vsel sel 0 {vdd}"
    lappend lines "vswitch_reset rst_n 0 pwl(0 0 [offgrid 200e-12] 0 [offgrid 220e-12] {vdd})"
    lappend lines "vref_lost ref_lost 0 0"
    lappend lines "xloop\n[wrap [concat [transistor_ports] loop]]"
    lappend lines "* the first spine buffer's input"
    lappend lines "cclock_out clock_out 0 '1f*cscale'"
    lappend lines [logic $state $gain $load_end]
    lappend lines ".ic v(xloop.ring_out)=0"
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

# Reference spur of a clock from its rising edges over a whole number of
# reference periods: a parabola, which takes up the loop's remaining drift,
# and a sinusoid at the reference frequency fitted together to the edge times, and the sideband of that
# phase modulation against the carrier, 20 log10(pi f_clock dt) for a peak
# deviation dt.
proc loop::reference_spur {edges reference_period} {
    measure::check_list "clock edges" $edges 16
    measure::check_increasing "clock edges" $edges
    set count [llength $edges]
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    set periods [expr {int(floor($span / $reference_period + 1e-9))}]
    if {$periods < 2} {
        error "the edges span [format %.3g [expr {$span / $reference_period}]] reference periods, the spur needs 2"
    }
    set end [expr {[lindex $edges 0] + $periods * $reference_period}]
    set kept [lmap edge $edges {expr {$edge < $end - 1e-15 ? $edge : [break]}}]
    set count [llength $kept]
    set pi [expr {acos(-1)}]
    set rows {}
    set k 0
    foreach edge $kept {
        set angle [expr {2 * $pi * ($edge - [lindex $kept 0]) / $reference_period}]
        lappend rows [list 1.0 $k [expr {$k * $k}] [expr {cos($angle)}] [expr {sin($angle)}]]
        incr k
    }
    lassign [fit::least_squares $rows $kept] start clock_period drift cosine sine
    set peak [expr {hypot($cosine, $sine)}]
    if {$peak == 0} {
        error "the edges carry no deviation at the reference frequency"
    }
    expr {20 * log10($pi * $peak / $clock_period)}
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

# The lock code search on transistors. Its first run is the lock code run,
# where that ran at this shape. While the fb period differs from the
# reference period by more than lock_drift, the next run goes to the lock
# code of the match, then up to lock_searches times to a code found from
# the last two codes on transistors. The last run of the search is the
# free-running run that the paired runs follow.
proc loop::lock_search {corner dir trim fit shape} {
    variable period
    variable divide
    variable lock_drift
    variable lock_searches
    set gain [dict get $fit gain]
    set band [dict get $fit band]
    set target_frequency [expr {$divide / $period}]
    set codes [list [dict get $fit code]]
    set frequencies [list [dict get $fit code_frequency]]
    set code [dict get $fit lock]
    set searches 0
    set free ""
    if {[dict get $fit code_shape] eq $shape
        && ![catch {settled_run [dict get $fit code_run]} settled]} {
        set drift [expr {[dict get $settled mean_period] - $period}]
        log [format "transistor run: lock code run at code %d, fb period %.2f ps, %+.2f ps a cycle from the reference" \
            [dict get $fit code] [expr {[dict get $settled mean_period] * 1e12}] [expr {$drift * 1e12}]]
        if {abs($drift) <= $lock_drift} {
            set free $settled
        }
    }
    while {$free eq ""} {
        set state [code_state $code]
        set name [expr {$searches ? "free_running_$searches" : "free_running"}]
        set run [settled_run [free_run $corner $dir $name $trim $band $state $gain $shape]]
        set drift [expr {[dict get $run mean_period] - $period}]
        log [format "transistor run: free-running at code %.3f, fb period %.2f ps, %+.2f ps a cycle from the reference" \
            [expr {[lindex $state 0] / 64.0}] [expr {[dict get $run mean_period] * 1e12}] [expr {$drift * 1e12}]]
        if {abs($drift) <= $lock_drift || $searches >= $lock_searches} {
            set free $run
            break
        }
        lappend codes [expr {[lindex $state 0] / 64.0}]
        lappend frequencies [expr {$divide / [dict get $run mean_period]}]
        set code [next_lock_code [lrange $codes end-1 end] [lrange $frequencies end-1 end] $target_frequency [dict get $fit dac_gain]]
        incr searches
    }
    set state [dict get $free state]
    set free_period [dict get $free mean_period]
    set fitted [model_frequency $fit [expr {[lindex $state 0] / 64.0}]]
    dict set free drift [expr {$free_period - $period}]
    dict set free searches $searches
    dict set free fit_error [expr {$fitted * $free_period / $divide - 1}]
    log [format "transistor run: free-running fb edges at %.2f and %.2f ns (%.4f GHz at the ring against %.4f GHz fitted), buffer delay %.1f ps, from %s" \
        [expr {[lindex [dict get $free edges] 0] * 1e9}] [expr {[lindex [dict get $free edges] 1] * 1e9}] \
        [expr {$divide / $free_period * 1e-9}] [expr {$fitted * 1e-9}] [expr {[dict get $free buffer_delay] * 1e12}] [dict get $free name]]
    return $free
}

# The ten-cycle runs with and without the step, side by side at the shape
# of the free-running run that they follow
proc loop::transistor_pair {corner dir trim fit free shape} {
    variable period
    variable divide
    variable transistor_cycles
    variable transistor_step
    set vdd [dict get $corner vdd]
    set gain [dict get $fit gain]
    set band [dict get $fit band]
    set state [dict get $free state]
    set buffer_delay [dict get $free buffer_delay]
    set target [lindex [dict get $free edges] 0]
    set next [lindex [dict get $free edges] 1]

    # the reference edge lands the step ahead of that fb edge, or on it
    set gate_on [expr {$target - $period / 2}]
    set runs {}
    foreach name {transistor transistor_without_step} step [list $transistor_step 0] {
        set first_ref [expr {$target - $step}]
        set reference_start [expr {$first_ref - $buffer_delay - 10e-12}]
        set stop [expr {$first_ref + ($transistor_cycles - 0.5) * $period}]
        set folder [spice::folder $dir $name]
        spice::write [file join $folder transistor.cir] [transistor_deck $corner $trim $band $state $gain \
            $reference_start $gate_on [expr {$first_ref + $period + 1e-9}] $stop $shape]
        lappend runs [list loop::run $folder transistor.cir]
    }
    log "transistor runs: $transistor_cycles cycles with a [format %.0f [expr {$transistor_step * 1e12}]] ps step and without it"
    spice::parallel $runs

    # every edge of both runs
    set results {}
    foreach name {transistor transistor_without_step} {
        set table [read_table [file join $dir $name transistor.dat]]
        set ref_edges [lrange [edges $table v(ref) $vdd] 0 [expr {$transistor_cycles - 1}]]
        set fb_edges [edges $table v(fb) $vdd]
        if {[llength $ref_edges] < $transistor_cycles} {
            error "the run $name gives [llength $ref_edges] reference edges, not $transistor_cycles"
        }
        set from [expr {[lindex $ref_edges 0] - $period / 2}]
        set to [expr {[lindex $ref_edges end] + $period / 2}]
        set errors [measure::phase_errors $ref_edges $fb_edges]
        set slips [larger_slips [measure::cycle_slips $ref_edges $fb_edges $from $to] \
            [ring_slips $errors [expr {$period / $divide}]]]
        dict set results $name [dict create table $table ref_edges $ref_edges fb_edges $fb_edges errors $errors slips $slips]
        log [format "%s run: errors %s ps, %d slips" [string map {_ " "} $name] \
            [join [lmap error $errors {format %.1f [expr {$error * 1e12}]}]] $slips]
    }
    set stepped [dict get $results transistor]
    set level [dict get $results transistor_without_step]
    set level_error [measure::worst [lmap error [dict get $level errors] {expr {abs($error)}}] max]
    set slips [larger_slips [dict get $stepped slips] [dict get $level slips]]

    # first correction against the free-running edge
    set correction [first_correction [dict get $stepped fb_edges] $next $period]
    set ratio [correction_ratio $correction $transistor_step [dict get $fit beta_up]]
    set sign [correction_sign $ratio]

    set table [dict get $stepped table]
    set ref_edges [dict get $stepped ref_edges]
    set power [measure::average_power [dict get $table time] [dict get $table i(vdd)] $vdd \
        [lindex $ref_edges 0] [lindex $ref_edges end]]
    set acknowledged [lindex [edges $table v(ack) $vdd] 0]
    log [format "transistor run: clock switch ack %.2f V at the first reference edge and %.2f V at the last, rising at %s ns" \
        [value_at $table v(ack) [lindex $ref_edges 0]] [value_at $table v(ack) [lindex $ref_edges end]] \
        [expr {$acknowledged eq "" ? "none" : [format %.2f [expr {$acknowledged * 1e9}]]}]]
    log [format "transistor run: first correction %.2f ps against a %.0f ps step, %.3f of beta %.4f times the step, %.3f mW" \
        [expr {$correction * 1e12}] [expr {$transistor_step * 1e12}] $ratio [dict get $fit beta_up] [expr {$power * 1e3}]]

    # The response to the step is the run less the run without it, which
    # removes the small frequency offset of the settled code on transistors.
    set response [lmap error [dict get $stepped errors] flat [dict get $level errors] {expr {$error - $flat}}]
    log [format "transistor run: response to the step %s ps" [join [lmap error $response {format %.1f [expr {$error * 1e12}]}]]]

    # reference spur at the clock switch output over the run without the step
    set table [dict get $level table]
    set level_refs [dict get $level ref_edges]
    set clock_edges [lmap edge [edges $table v(clock_out) $vdd] {
        expr {$edge >= [lindex $level_refs 0] ? $edge : [continue]}
    }]
    set spur [reference_spur $clock_edges $period]
    log [format "transistor run without the step: reference spur %.1f dBc from %d clock edges" $spur [llength $clock_edges]]

    dict create slips $slips sign $sign ratio $ratio power $power devices [dict get $free devices] \
        correction $correction response $response spur $spur level_error $level_error
}

# model run

proc loop::model_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] lead ref fb vdd 0
}

# The behavioural loop from the same preset, gated and loaded as the
# transistor run, with its oscillator scaled to the free-running frequency
# that the transistor run found.
proc loop::model_deck {fit state first_edge stop shape} {
    variable root
    variable period
    variable divide
    variable settle_start
    set lines {}
    lappend lines "* model run"
    lappend lines ".include [dict get [spice::corner] header]"
    foreach file {oscillator pfd tdc loop_model} {
        lappend lines ".include [file join $root model $file.sp]"
    }
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $settle_start $shape]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid [expr {$settle_start - 0.4e-9}]] 0 [offgrid [expr {$settle_start - 0.38e-9}]] {vdd})"
    lappend lines "xloop\n[wrap [concat [model_ports] loop_model]]"
    set words {}
    foreach key {band i_lock i_code steer_up steer_dn} {
        lappend words "$key=[format %.8g [dict get $fit $key]]"
    }
    lappend words "code_lock=[dict get $fit code]" "divide=$divide"
    lappend lines "+ [join $words]"
    lappend lines "+ [oscillator_fit::parameters $fit] first_edge=[format %.6g $first_edge] start=0.6n"
    lappend lines [logic $state [dict get $fit gain] [expr {$settle_start + $period + 1e-9}]]
    lappend lines ".options method=trap"
    lappend lines [tran $stop $shape 1n]
    lappend lines [control_lines {model.dat "v(ref) v(fb)"}]
    return "[join $lines \n]\n"
}

proc loop::step_error {model_response transistor_response step} {
    if {[llength $model_response] != [llength $transistor_response]} {
        error "the model run gives [llength $model_response] cycles against [llength $transistor_response] on transistors"
    }
    set differences [lmap model_error $model_response transistor_error $transistor_response {
        expr {abs($model_error - $transistor_error)}
    }]
    expr {[measure::worst $differences max] / $step}
}

# the model's frequency at a code from its tail and DAC current
proc loop::model_frequency {fit code} {
    oscillator_fit::frequency $fit [dict get $fit band] \
        [expr {[dict get $fit i_lock] + [dict get $fit i_code] * ($code - [dict get $fit code])}]
}

# The model's response to the step over ten cycles, the phase error less
# that of the same run without the step, from the state of the free-running
# run with the oscillator scaled to its period. It needs nothing of the
# transistor runs, so it runs beside them.
proc loop::model_response {corner dir fit free shape} {
    variable divide
    variable period
    variable settle_start
    variable transistor_cycles
    variable transistor_step
    variable osdi
    set vdd [dict get $corner vdd]
    set state [dict get $free state]
    set scale [expr {$divide / ([model_frequency $fit [expr {[lindex $state 0] / 64.0}]] * [dict get $free mean_period])}]
    set model $fit
    dict set model f_center [expr {[dict get $fit f_center] * $scale}]
    set stop [expr {$settle_start + ($transistor_cycles - 0.5) * $period}]

    set folder [spice::folder $dir model_probe [list $osdi]]
    spice::write [file join $folder model.cir] [model_deck $model $state [expr {$settle_start + 1e-9}] \
        [expr {$settle_start + 0.5e-9}] $shape]
    run $folder model.cir
    set ref_edge [lindex [edges [read_table [file join $folder model.dat]] v(ref) $vdd] 0]
    if {$ref_edge eq ""} {
        error "the model probe gives no reference edge"
    }

    set runs {}
    foreach name {model model_without_step} step [list $transistor_step 0] {
        set folder [spice::folder $dir $name [list $osdi]]
        spice::write [file join $folder model.cir] [model_deck $model $state [expr {$ref_edge + $step - 10e-12}] $stop $shape]
        lappend runs [list loop::run $folder model.cir]
    }
    spice::parallel $runs
    set errors {}
    foreach name {model model_without_step} {
        set table [read_table [file join $dir $name model.dat]]
        set ref_edges [lrange [edges $table v(ref) $vdd] 0 [expr {$transistor_cycles - 1}]]
        lappend errors [measure::phase_errors $ref_edges [edges $table v(fb) $vdd]]
    }
    set response [lmap error [lindex $errors 0] flat [lindex $errors 1] {expr {$error - $flat}}]
    log [format "model run: response to the step %s ps, oscillator scaled by %.5f" \
        [join [lmap error $response {format %.1f [expr {$error * 1e12}]}]] $scale]
    return $response
}

# The paired group at one shape: the rest of the lock code search, then the
# transistor runs and the model runs side by side. Returns the search's
# free-running run, the transistor results and the model's response.
proc loop::paired {corner dir trim fit shape} {
    set free [lock_search $corner $dir $trim $fit $shape]
    lassign [spice::parallel [list \
        [list loop::transistor_pair $corner $dir $trim $fit $free $shape] \
        [list loop::model_response $corner $dir $fit $free $shape]]] transistors response
    list $free $transistors $response
}

# The paired group on the ladder of shapes, so that every run of the group
# shares one time step and one reference shape. Returns the group's result
# and its shape.
proc loop::pair_group {corner dir trim fit} {
    variable transistor_step
    lassign [spice::ladder "transistor and model runs" shape [shapes] {
        paired $corner $dir $trim $fit $shape
    }] result shape
    lassign $result free transistors response
    set step_error [step_error $response [dict get $transistors response] $transistor_step]
    log [format "model run: largest difference from the transistor response %.2f ps of a %.0f ps step" \
        [expr {$step_error * $transistor_step * 1e12}] [expr {$transistor_step * 1e12}]]
    list $free $transistors $step_error $shape
}

# the slip count larger in magnitude, the first on a tie
proc loop::larger_slips {first second} {
    expr {abs($second) > abs($first) ? $second : $first}
}

proc loop::main {} {
    variable divide
    variable vvp
    variable settle_vvp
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

    # The calibration and the first coarse sweep need nothing of each other.
    # Every later deck starts as soon as its inputs exist.
    set started [clock milliseconds]
    lassign [spice::parallel [list \
        [list trim::calibrate [file join $dir trim]] \
        [list loop::coarse_sweep $corner [file join $dir fit coarse] [lindex [coarse_sets] 0]]]] calibration coarse
    set trim [dict get $calibration code]
    log [format "trim code %d, cpu %.1f s" $trim [loop::spent $dir trim/*]]
    set fit [match_transistors $corner $dir $trim [fit_oscillator $corner [file join $dir fit] $trim $coarse]]
    set fitted [clock milliseconds]

    # The settling cases and the paired group share no state. On a machine
    # that other benches keep busy the bench gets about one run at a time,
    # and the first task takes each place that frees. The paired group is a
    # chain, the free-running run and then the pair, so it goes first, and
    # the settling cases, which can run side by side, are left for the
    # cores that free up at the end. Of those the case 32 codes off, which
    # runs longest, goes first.
    set lock [expr {int(round([dict get $fit lock]))}]
    set offset [expr {$lock + $settle_offset}]
    lassign [spice::parallel [list \
        [list loop::pair_group $corner $dir $trim $fit] \
        [list loop::settle_case $corner $dir $trim $fit offset_transient $offset] \
        [list loop::settle_case $corner $dir $trim $fit lock_transient $lock]]] group offset_case lock_case
    lassign $group free transistors step_error shape
    set cases [list $lock_case $offset_case]
    set devices [deck_devices $corner [read_text [file join $dir lock_transient settle.cir]]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set after_fit [expr {([clock milliseconds] - $fitted) / 1000.0}]

    foreach case $cases {
        log [format "settling run: phase error and slips, %d devices, %s" $devices [shape_text [dict get $case shape]]]
    }
    log [format "transistor and model runs: slips, correction, power, spur and step error, %d devices, %s" [dict get $transistors devices] [shape_text $shape]]
    foreach case $cases {
        spice::figure phase_error_ps [expr {[dict get $case phase_error] * 1e12}]
    }
    foreach case $cases {
        spice::figure cycle_slips [dict get $case slips]
    }
    spice::figure cycle_slips [dict get $transistors slips]
    spice::figure correction_ratio [dict get $transistors ratio]
    spice::figure correction_sign [dict get $transistors sign]
    spice::figure power_mw [expr {[dict get $transistors power] * 1e3}]
    spice::figure ref_spur_dbc [dict get $transistors spur]
    spice::figure step_error_pct [expr {$step_error * 100}]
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
    spice::figure dac_gain_khz [expr {[dict get $fit dac_gain] * 1e-3}]
    spice::figure integral_gain [dict get $fit gain]
    spice::figure oscillator_fit_error_pct [expr {[dict get $fit fit_error] * 100}]
    spice::figure settled_frequency_error_pct [expr {[dict get $free fit_error] * 100}]
    spice::figure transistor_lock_code [expr {[lindex [dict get $free state] 0] / 64.0}]
    spice::figure free_running_drift_ps [expr {[dict get $free drift] * 1e12}]
    spice::figure lock_code_searches [dict get $free searches]
    spice::figure step_free_error_ps [expr {[dict get $transistors level_error] * 1e12}]
    spice::figure trim_cpu_s [spent $dir trim/*]
    spice::figure fit_cpu_s [spent $dir fit/* lock_code]
    foreach case $cases {
        spice::figure settle_cpu_s [dict get $case cpu]
    }
    spice::figure settle_all_cpu_s [spent $dir lock_transient offset_transient probe_*]
    spice::figure transistor_cpu_s [spent $dir free_running* transistor*]
    spice::figure model_cpu_s [spent $dir model*]
    spice::figure pair_all_cpu_s [spent $dir free_running* transistor* model*]
    spice::figure runs_cpu_s [spent $dir *]
    spice::figure after_fit_wall_s $after_fit
    spice::cost_figures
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
