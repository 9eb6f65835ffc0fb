source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] fit.tcl]

# The divider's N and each point's window are set by the bench that sweeps.
namespace eval oscillator_fit {
    variable divide 15
    variable settle 0.3e-9
    variable window 1.5e-9
    variable edge 20e-12
    variable lead 0.6e-9
    variable bands {0 5 10 15 20 25 31}
    variable currents {1.0e-3 1.5e-3 2.0e-3 2.5e-3 3.0e-3 3.5e-3 4.0e-3 4.5e-3}
}

# Every (band, current) pair, band by band with the current rising, split
# into two sweeps of about equal length that can run side by side.
proc oscillator_fit::points {{bands ""} {currents ""}} {
    if {$bands eq ""} {set bands $oscillator_fit::bands}
    if {$currents eq ""} {set currents $oscillator_fit::currents}
    set points {}
    foreach band $bands {
        foreach current $currents {
            lappend points [list $band $current]
        }
    }
    set half [expr {([llength $bands] + 1) / 2 * [llength $currents]}]
    list [lrange $points 0 [expr {$half - 1}]] [lrange $points $half end]
}

proc oscillator_fit::pwl {values window edge lead} {
    set points [list 0 [lindex $values 0]]
    set previous [lindex $values 0]
    set start $lead
    foreach value [lrange $values 1 end] {
        set start [expr {$start + $window}]
        if {$value ne $previous} {
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $value
            set previous $value
        }
    }
    return "pwl([join $points])"
}

# The ring with its cap banks, the ring buffer and the divider at N = divide,
# fed at the rail from a current that steps through the points after a lead
# time in which the ring starts. The ring's
# own tail is held off with its gate and drain at the supply, so the rail
# current is exactly the source's. The band bits step with the current.
proc oscillator_fit::deck {corner points {largest_step 5e-12}} {
    variable divide
    variable window
    variable edge
    variable lead
    set lines {}
    lappend lines "* oscillator sweep, [llength $points] points of [format %g $window] s"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines "vdd vdd 0 {vdd}"
    set currents [lmap point $points {lindex $point 1}]
    lappend lines "irail vdd rail [pwl $currents $window $edge $lead]"
    for {set bit 0} {$bit < 5} {incr bit} {
        set levels [lmap point $points {expr {([lindex $point 0] >> $bit) & 1 ? "{vdd}" : 0}}]
        lappend lines "vband$bit band$bit 0 [pwl $levels $window $edge $lead]"
    }
    set program [expr {$divide - 8}]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vp$bit p$bit 0 {[expr {($program >> $bit) & 1}]*vdd}"
    }
    lappend lines "xring vdd vdd rail band4 band3 band2 band1 band0 ring_out vdd 0 ring"
    lappend lines "xring_buffer ring_out clock vdd 0 ring_buffer"
    lappend lines "xdivider clock p2 p1 p0 fb vdd 0 divider"
    foreach node {rail ring_out clock fb} {
        lappend lines "c$node $node 0 'cwire*cscale'"
    }
    lappend lines "* the pfd and tdc inputs on fb, the clock switch input on clock"
    lappend lines "cfb_load fb 0 '1f*cscale'"
    lappend lines "cclock_load clock 0 '0.5f*cscale'"
    lappend lines ".ic v(ring_out)=0"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran [format %g $largest_step] [format %g [expr {$lead + [llength $points] * $window}]]"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata sweep.dat v(clock) v(rail) v(fb)"
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# mean of a sampled wave from one time to another, by the trapezoid rule
proc oscillator_fit::mean {times values from to} {
    set area 0.0
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set at_end [expr {$previous_value + $slope * ($end - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_start + $at_end) * ($end - $start)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$to <= $from || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "no wave from [format %g $from] to [format %g $to] s to average"
    }
    expr {$area / ($to - $from)}
}

# Ring frequency and mean rail voltage of each point, each over the whole
# clock cycles that fit in the point's window after the settling time, and
# the delay from each clock edge to the fb edge it makes.
proc oscillator_fit::read_sweep {table points vdd} {
    variable window
    variable settle
    variable lead
    foreach name {time v(clock) v(rail) v(fb)} {
        if {![dict exists $table $name]} {
            error "the sweep table has no $name"
        }
    }
    set times [dict get $table time]
    set level [expr {0.5 * $vdd}]
    set clock_edges [measure::crossings $times [dict get $table v(clock)] $level rise]
    set fb_edges [measure::crossings $times [dict get $table v(fb)] $level rise]
    set samples {}
    set delays {}
    set start $lead
    foreach point $points {
        lassign $point band current
        set from [expr {$start + $settle}]
        set to [expr {$start + $window}]
        set edges [lmap time $clock_edges {expr {$time >= $from && $time < $to ? $time : [continue]}}]
        if {[llength $edges] < 2} {
            error [format "band %d at %.3g A gives %d clock edges from %.4g to %.4g s, under 2" \
                $band $current [llength $edges] $from $to]
        }
        set cycles [expr {[llength $edges] - 1}]
        set frequency [expr {$cycles / ([lindex $edges end] - [lindex $edges 0])}]
        set rail [mean $times [dict get $table v(rail)] [lindex $edges 0] [lindex $edges end]]
        lappend samples [list $band $current $frequency $rail]
        foreach fb_edge $fb_edges {
            if {$fb_edge <= [lindex $edges 0] || $fb_edge >= $to} continue
            set index [lsearch -sorted -real -bisect $clock_edges $fb_edge]
            lappend delays [expr {$fb_edge - [lindex $clock_edges $index]}]
        }
        set start $to
    }
    if {[llength $delays] == 0} {
        error "the sweep gives no fb edge after a settled clock edge"
    }
    dict create samples $samples delays $delays
}

# rail current of the fitted ring at a band and rail voltage, as the module
# computes it
proc oscillator_fit::rail_current {fit band voltage} {
    dict with fit {
        set x [expr {$band - $band_center}]
        set w [expr {$voltage - $v_center}]
        set clamped [expr {min(max($w, $w_low), $w_high)}]
        set log_current [expr {$i_band * $x + $i_band2 * $x * $x + $r_voltage * $clamped
            + $r_voltage2 * $clamped * $clamped + ($r_voltage + 2 * $r_voltage2 * $clamped) * ($w - $clamped)}]
        return [expr {$i_rail * exp($log_current)}]
    }
}

# ring frequency of the fitted ring at a band and rail current
proc oscillator_fit::frequency {fit band current} {
    dict with fit {
        set x [expr {$band - $band_center}]
        set u [expr {log($current / $i_center)}]
        set clamped [expr {min(max($u, $u_low), $u_high)}]
        set gain [expr {$gamma + $gamma_band * $x + $gamma_band2 * $x * $x}]
        set log_frequency [expr {$f_band * $x + $f_band2 * $x * $x + $f_band3 * $x * $x * $x
            + $gain * $clamped + $gamma_current * $clamped * $clamped
            + ($gain + 2 * $gamma_current * $clamped) * ($u - $clamped)}]
        return [expr {$f_center * exp($log_frequency)}]
    }
}

# Fits both equations of the module to samples of {band current frequency
# rail_voltage} by least squares on the logarithms. The band terms go up to
# the order that the distinct bands can fix (three for the frequency, two
# for the gain and the current). Returns the module's parameters and the
# worst relative error of each equation over the samples.
proc oscillator_fit::fit {samples} {
    if {[llength $samples] == 0} {
        error "no oscillator samples to fit"
    }
    foreach sample $samples {
        if {[llength $sample] != 4} {
            error "oscillator sample \"$sample\" is not {band current frequency rail_voltage}"
        }
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "oscillator sample \"$sample\" holds something other than numbers"
            }
        }
        lassign $sample band current frequency voltage
        if {$current <= 0 || $frequency <= 0 || $voltage <= 0} {
            error "oscillator sample \"$sample\" is not positive"
        }
    }
    set bands [lsort -real -unique [lmap sample $samples {lindex $sample 0}]]
    set order [expr {[llength $bands] - 1}]
    set band_order [expr {min(3, $order)}]
    set gain_order [expr {min(2, $order)}]
    set current_order [expr {min(2, $order)}]

    set band_center [lindex $bands [expr {[llength $bands] / 2}]]
    set log_sum 0.0
    set voltage_sum 0.0
    foreach sample $samples {
        set log_sum [expr {$log_sum + log([lindex $sample 1])}]
        set voltage_sum [expr {$voltage_sum + [lindex $sample 3]}]
    }
    set i_center [expr {exp($log_sum / [llength $samples])}]
    set v_center [expr {$voltage_sum / [llength $samples]}]

    # ln f against band and ln I
    set rows {}
    set ys {}
    set us {}
    set ws {}
    foreach sample $samples {
        lassign $sample band current frequency voltage
        set x [expr {$band - $band_center}]
        set u [expr {log($current / $i_center)}]
        lappend us $u
        lappend ws [expr {$voltage - $v_center}]
        set row [list 1.0]
        for {set k 1} {$k <= $band_order} {incr k} {
            lappend row [expr {pow($x, $k)}]
        }
        for {set k 0} {$k <= $gain_order} {incr k} {
            lappend row [expr {pow($x, $k) * $u}]
        }
        lappend row [expr {$u * $u}]
        lappend rows $row
        lappend ys [expr {log($frequency)}]
    }
    set coefficients [fit::least_squares $rows $ys]
    set band_terms [list 0.0 0.0 0.0]
    set gain_terms [list 0.0 0.0 0.0]
    set f_center [expr {exp([lindex $coefficients 0])}]
    for {set k 1} {$k <= $band_order} {incr k} {
        lset band_terms [expr {$k - 1}] [lindex $coefficients $k]
    }
    for {set k 0} {$k <= $gain_order} {incr k} {
        lset gain_terms $k [lindex $coefficients [expr {$band_order + 1 + $k}]]
    }
    set gamma_current [lindex $coefficients end]

    # ln I against band and rail voltage
    set rows {}
    set ys {}
    foreach sample $samples w $ws {
        lassign $sample band current
        set x [expr {$band - $band_center}]
        set row [list 1.0]
        for {set k 1} {$k <= $current_order} {incr k} {
            lappend row [expr {pow($x, $k)}]
        }
        lappend row $w [expr {$w * $w}]
        lappend rows $row
        lappend ys [expr {log($current / $i_center)}]
    }
    set current_coefficients [fit::least_squares $rows $ys]
    set current_terms [list 0.0 0.0]
    for {set k 1} {$k <= $current_order} {incr k} {
        lset current_terms [expr {$k - 1}] [lindex $current_coefficients $k]
    }
    lassign [lrange $current_coefficients end-1 end] r_voltage r_voltage2
    set w_low [tcl::mathfunc::min {*}$ws]
    set w_high [tcl::mathfunc::max {*}$ws]
    if {$r_voltage + 2 * $r_voltage2 * $w_low <= 0 || $r_voltage + 2 * $r_voltage2 * $w_high <= 0} {
        error "the fitted rail current falls with rising voltage inside the samples"
    }

    set fit [dict create \
        i_rail [expr {$i_center * exp([lindex $current_coefficients 0])}] v_center $v_center \
        i_band [lindex $current_terms 0] i_band2 [lindex $current_terms 1] \
        r_voltage $r_voltage r_voltage2 $r_voltage2 w_low $w_low w_high $w_high \
        f_center $f_center i_center $i_center band_center $band_center \
        f_band [lindex $band_terms 0] f_band2 [lindex $band_terms 1] f_band3 [lindex $band_terms 2] \
        gamma [lindex $gain_terms 0] gamma_band [lindex $gain_terms 1] gamma_band2 [lindex $gain_terms 2] \
        gamma_current $gamma_current \
        u_low [tcl::mathfunc::min {*}$us] u_high [tcl::mathfunc::max {*}$us]]

    # worst relative error of each equation over the samples
    set frequency_error 0.0
    set current_error 0.0
    foreach sample $samples {
        lassign $sample band current frequency voltage
        set error [expr {[frequency $fit $band $current] / $frequency - 1}]
        if {abs($error) > abs($frequency_error)} {set frequency_error $error}
        set error [expr {[rail_current $fit $band $voltage] / $current - 1}]
        if {abs($error) > abs($current_error)} {set current_error $error}
    }
    dict set fit frequency_error $frequency_error
    dict set fit current_error $current_error
    return $fit
}

# the fit as parameters of oscillator_behavioural
proc oscillator_fit::parameters {fit} {
    set words {}
    foreach key {i_rail v_center i_band i_band2 r_voltage r_voltage2 w_low w_high
        f_center i_center band_center f_band f_band2 f_band3 gamma gamma_band gamma_band2
        gamma_current u_low u_high delay} {
        if {![dict exists $fit $key]} {
            error "the oscillator fit has no $key"
        }
        lappend words "$key=[format %.8g [dict get $fit $key]]"
    }
    return [join $words]
}

# Runs the two halves of a sweep side by side at the corner with a largest
# time step, reads them and fits the module. The divider delay is the mean over every fb edge of the
# sweep. Returns the fit with the samples, the delay and the CPU seconds of
# every run in the sweep's folders, those of a failed rung included.
proc oscillator_fit::sweep {corner dir {bands ""} {currents ""} {largest_step 5e-12}} {
    set vdd [dict get $corner vdd]
    set halves [points $bands $currents]
    set runs {}
    set decks {}
    foreach name {first second} half $halves {
        if {[llength $half] == 0} continue
        set folder [spice::folder $dir sweep_$name]
        spice::write [file join $folder sweep.cir] [deck $corner $half $largest_step]
        lappend runs [list $folder $half]
        lappend decks [list $folder sweep.cir 1200]
    }
    spice::pool $decks
    set samples {}
    set delays {}
    set cpu 0.0
    foreach run $runs {
        lassign $run folder half
        set cpu [expr {$cpu + [spice::spent $folder]}]
        set result [read_sweep [measure::read_table [file join $folder sweep.dat]] $half $vdd]
        lappend samples {*}[dict get $result samples]
        lappend delays {*}[dict get $result delays]
    }
    set fit [fit $samples]
    dict set fit delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict set fit samples $samples
    dict set fit cpu $cpu
    return $fit
}

# The ring's tail devices (gate on vtail) as a subcircuit of their own, read
# from the ring cell, so that the tail stays transistors when the oscillator
# model takes the ring's place at the rail.
proc oscillator_fit::tail {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set inside 0
    set ports {}
    set devices {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\.subckt\s+ring\s+(.*)$} $line -> ports]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp -nocase {^n\S*\s+(\S+)\s+(\S+)\s} $line -> drain gate] && $gate eq "vtail"} {
            if {$drain ne "ring_top"} {
                error "the ring's tail device drains into $drain, not ring_top: $line"
            }
            lappend devices $line
        }
    }
    if {!$inside} {
        error "$netlist holds no ring subcircuit"
    }
    foreach port {vtail ring_top vdd vss} {
        if {$port ni $ports} {
            error "the ring subcircuit has no port $port"
        }
    }
    if {[llength $devices] == 0} {
        error "the ring subcircuit has no device with its gate on vtail"
    }
    return [join [concat [list ".subckt ring_tail vtail ring_top vdd vss"] $devices [list ".ends"]] \n]
}
