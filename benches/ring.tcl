source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

namespace eval ring {
    variable bands 32
    variable top_code 1023
    variable window 2.5e-9
    variable settle 0.8e-9
    variable edge 20e-12
    variable code_step 256
    variable target 3.75e9
    variable step_time 20e-9
    variable step_lsb 8
    variable settle_run 100e-9
    variable settle_window 5e-9
    variable settle_tolerance 0.01
}

# Rising edges of the buffered clock between the end of a window's settling
# and the end of the window.
proc ring::edges {times values vdd from to} {
    set found {}
    foreach time [measure::crossings $times $values [expr {$vdd / 2}] rise] {
        if {$time >= $from && $time <= $to} {
            lappend found $time
        }
    }
    if {[llength $found] < 2} {
        error "[llength $found] clock edges in \[$from, $to\], too few for a frequency"
    }
    return $found
}

# Ring, steering and dac share a supply of their own so that their power is
# kept apart, and the ring's ground is its own so that its current gives
# gamma. The divider at N = 15 is the buffer's load.
proc ring::circuit {trim sources {bias ""}} {
    set corner [spice::corner]
    set text "* ring bench\n.include [dict get $corner header]\n.include [dict get $corner netlist]\n"
    append text "vsupply vdd 0 {vdd}\nvring vdd_ring 0 {vdd}\nvbuffer vdd_buffer 0 {vdd}\nvground ring_ground 0 0\n"
    if {$bias eq ""} {
        set bias [stimulus::bias $trim]
    }
    append text $bias
    set bands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bands band$bit
    }
    append text "xring vtail ring_top rail [join $bands] out vdd_ring ring_ground ring\n"
    append text "xsteering up upb dn dnb ring_top rail vdd_ring 0 steering\n"
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd_ring 0 integral_dac\n"
    append text "xbuffer out clock vdd_buffer 0 ring_buffer\n"
    append text "xdivider clock p2 p1 p0 fb vdd 0 divider\n"
    append text "vp2 p2 0 {vdd}\nvp1 p1 0 {vdd}\nvp0 p0 0 {vdd}\n"
    append text "cfb fb 0 '1f*cscale'\n"
    append text $sources
    append text ".ic v(xring.stage1)=0\n"
    return $text
}

# Sources for a list of windows, each a dict of band, code, up and dn.
proc ring::sources {windows vdd} {
    variable window
    variable edge
    set text ""
    set signals {}
    foreach name {band code up dn} {
        set $name {}
        foreach entry $windows {
            lappend $name [dict get $entry $name]
        }
    }
    set controls [lmap value $code {stimulus::controls $value}]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set signals band$bit [lmap value $band {expr {(($value >> $bit) & 1) * $vdd}}]
        dict set signals binary_n$bit [lmap levels $controls {expr {[dict get $levels binary_n$bit] ? $vdd : 0}}]
    }
    for {set bit 0} {$bit < 31} {incr bit} {
        dict set signals unary_n$bit [lmap levels $controls {expr {[dict get $levels unary_n$bit] ? $vdd : 0}}]
    }
    dict set signals up [lmap value $up {expr {$value * $vdd}}]
    dict set signals upb [lmap value $up {expr {(1 - $value) * $vdd}}]
    dict set signals dn [lmap value $dn {expr {$value * $vdd}}]
    dict set signals dnb [lmap value $dn {expr {(1 - $value) * $vdd}}]
    dict for {name levels} $signals {
        if {[llength [lsort -unique -real $levels]] == 1} {
            append text "v$name $name 0 [lindex $levels 0]\n"
        } else {
            append text "v$name $name 0 [stimulus::steps $levels $window $edge]\n"
        }
    }
    return $text
}

# The first window is repeated ahead of the others and not measured, because
# the ring and its buffer need over a nanosecond to settle from the operating
# point.
proc ring::transient {trim windows vdd table {nodes {}}} {
    variable window
    set windows [linsert $windows 0 [lindex $windows 0]]
    set stop [expr {[llength $windows] * $window}]
    set text [circuit $trim [sources $windows $vdd]]
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n.tran 1p [format %.6g $stop] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata $table v(clock) i(vground) i(vring) i(vbuffer)[join [lmap node $nodes {format " v(%s)" $node}] {}]\n.endc\n.end\n"
    return $text
}

# Runs decks side by side, each on its own ladder of largest time steps, and
# returns their logs. At the fast cold corner the bias nodes stall the time
# step at a 4 ps limit, so the decks use 3 ps, and a deck that still stops on
# a time step too small is run again with a 2 ps limit.
proc ring::run_each {folders decks} {
    set tasks [lmap folder $folders deck $decks {list spice::stepped [list [list $folder $deck 1500]] {3p 2p}}]
    lmap logs [spice::parallel $tasks] {lindex $logs 0}
}

# Frequency, ring current and supply currents of each window, from a table.
proc ring::windows {path count vdd} {
    variable window
    variable settle
    set table [measure::read_table $path]
    set times [dict get $table time]
    set clock [dict get $table v(clock)]
    set results {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index * $window + $settle}]
        set to [expr {($index + 1) * $window}]
        set rises [edges $times $clock $vdd $from $to]
        set first [lindex $rises 0]
        set last [lindex $rises end]
        set frequency [expr {([llength $rises] - 1) / ($last - $first)}]
        set ring_current [measure::average_power $times [dict get $table i(vground)] -1.0 $first $last]
        set ring_power [measure::average_power $times [dict get $table i(vring)] $vdd $first $last]
        set buffer_power [measure::average_power $times [dict get $table i(vbuffer)] $vdd $first $last]
        lappend results [dict create frequency $frequency current $ring_current \
            ring_power $ring_power buffer_power $buffer_power]
    }
    return $results
}

# Loss of the vtail filter at 10 MHz against its loss at 1 kHz, from a small
# current at the bias side of tdc_dac to the tail gates.
proc ring::rejection {trim} {
    set text [circuit $trim [sources [list [dict create band 16 code 512 up 0 dn 0]] [dict get [spice::corner] vdd]]]
    append text "iprobe 0 ibias dc 0 ac 1n\n"
    append text ".options rshunt=1e9 abstol=1e-10\n.control\nop\nac dec 20 1k 100meg\n"
    append text "meas ac low find vdb(vtail) at=1k\nmeas ac high find vdb(vtail) at=10meg\n"
    append text "let corner_level = low - 3\nmeas ac corner when vdb(vtail)=corner_level fall=1\n.endc\n.end\n"
    return $text
}

# one frequency a band at each end of the dac
proc ring::check_bands {slow fast {minimum 1}} {
    measure::check_list "low-code frequencies" $slow $minimum
    measure::check_list "high-code frequencies" $fast $minimum
    if {[llength $slow] != [llength $fast]} {
        error "[llength $slow] bands at the low code, [llength $fast] at the high code"
    }
    foreach frequency [concat $slow $fast] {
        if {$frequency <= 0} {
            error "band frequency $frequency is not positive"
        }
    }
}

# lowest and highest frequency over every band at both ends of the dac
proc ring::span {slow fast} {
    check_bands $slow $fast
    set all [concat $slow $fast]
    list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

# Least overlap of two bands adjacent in code, negative where a gap lies
# between them. Either band of a pair may be the faster one.
proc ring::overlap {slow fast} {
    check_bands $slow $fast 2
    set least {}
    foreach low0 [lrange $slow 0 end-1] high0 [lrange $fast 0 end-1] \
            low1 [lrange $slow 1 end] high1 [lrange $fast 1 end] {
        set overlap [expr {min(max($low0, $high0), max($low1, $high1)) - max(min($low0, $high0), min($low1, $high1))}]
        if {$least eq {} || $overlap < $least} {
            set least $overlap
        }
    }
    return $least
}

# Voltages of the stack from vdd down to the ring's ground, in the order
# tail, dac switch, steering unit, steering switch and rail, averaged over
# whole periods of the last window of a power table. Unit 0 of the dac is on
# at every code from 32 up.
namespace eval ring {
    variable stack_nodes {ring_top xdac.unit0 xsteering.main rail}
}

proc ring::stack {path vdd} {
    variable window
    variable settle
    variable stack_nodes
    set table [measure::read_table $path]
    set times [dict get $table time]
    set rises [edges $times [dict get $table v(clock)] $vdd [expr {$window + $settle}] [expr {2 * $window}]]
    set means {}
    foreach node $stack_nodes {
        if {![dict exists $table v($node)]} {
            error "the power table has no v($node)"
        }
        lappend means [measure::average_power $times [dict get $table v($node)] -1.0 [lindex $rises 0] [lindex $rises end]]
    }
    lassign $means top unit main rail
    dict create tail [expr {$vdd - $top}] dac_switch [expr {$unit - $top}] \
        steering_unit [expr {$top - $main}] steering_switch [expr {$main - $rail}] rail $rail
}

# Frequency change for one LSB at a code, interpolated between the slopes of
# the code steps of the steering decks, each taken at the middle of its step.
proc ring::dac_gain {codes frequencies stepped_codes stepped_frequencies code} {
    set middles {}
    set slopes {}
    foreach c $codes f $frequencies s $stepped_codes g $stepped_frequencies {
        foreach name {c f s g} {
            measure::check_number $name [set $name]
        }
        if {$s == $c} {
            error "a code step of zero at code $c"
        }
        lappend middles [expr {($c + $s) / 2.0}]
        lappend slopes [expr {($g - $f) / double($s - $c)}]
    }
    if {[llength $middles] < 2} {
        error "a dac gain needs two code steps"
    }
    set order [lsort -real -indices $middles]
    set middles [lmap index $order {lindex $middles $index}]
    set slopes [lmap index $order {lindex $slopes $index}]
    if {$code <= [lindex $middles 0]} {
        return [lindex $slopes 0]
    }
    if {$code >= [lindex $middles end]} {
        return [lindex $slopes end]
    }
    for {set index 1} {$index < [llength $middles]} {incr index} {
        set right [lindex $middles $index]
        if {$code <= $right} {
            set left [lindex $middles $index-1]
            set share [expr {($code - $left) / ($right - $left)}]
            return [expr {[lindex $slopes $index-1] + $share * ([lindex $slopes $index] - [lindex $slopes $index-1])}]
        }
    }
}

# Among the bands that cover the target, the one whose geometric middle lies
# nearest to it, and the code that reaches it on a straight line between the
# two ends of the dac.
proc ring::choose {slow fast target top_code} {
    check_bands $slow $fast
    measure::check_number target $target
    set chosen -1
    set distance 1e30
    set band 0
    foreach low $slow high $fast {
        set middle [expr {sqrt($low * $high)}]
        if {$low <= $target && $high >= $target && abs(log($middle / $target)) < $distance} {
            set chosen $band
            set distance [expr {abs(log($middle / $target))}]
        }
        incr band
    }
    if {$chosen < 0} {
        error "no band covers [expr {$target / 1e9}] GHz"
    }
    set fraction [expr {($target - [lindex $slow $chosen]) / ([lindex $fast $chosen] - [lindex $slow $chosen])}]
    list $chosen [expr {int(round($fraction * $top_code))}]
}

# The dac code for gamma lies one step above, or below near the top.
proc ring::stepped {code} {
    variable code_step
    variable top_code
    expr {$code + $code_step > $top_code ? $code - $code_step : $code + $code_step}
}

# windows of a steering deck, in the order steer_point reads them
proc ring::steer_windows {band code} {
    list [dict create band $band code $code up 0 dn 0] \
        [dict create band $band code $code up 1 dn 0] \
        [dict create band $band code $code up 0 dn 1] \
        [dict create band $band code [stepped $code] up 0 dn 0]
}

# Exponent of frequency against ring current, from two operating points.
proc ring::gamma {frequency0 current0 frequency1 current1} {
    foreach name {frequency0 current0 frequency1 current1} {
        measure::check_number $name [set $name]
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }
    if {$current1 == $current0} {
        error "both points draw $current0 A, gamma needs two currents"
    }
    expr {log($frequency1 / $frequency0) / log($current1 / $current0)}
}

# Half the frequency change from dn to up, in percent of the nominal.
proc ring::steering_gain {nominal up down} {
    foreach name {nominal up down} {
        measure::check_number $name [set $name]
    }
    if {$nominal <= 0} {
        error "nominal frequency $nominal is not positive"
    }
    expr {50.0 * ($up - $down) / $nominal}
}

# Spread of the steering gains over the codes, in percent of their mean.
proc ring::spread {gains} {
    measure::check_list "steering gains" $gains 2
    set mean [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    if {$mean == 0} {
        error "the steering gains average to zero"
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]) / abs($mean)}
}

# Gamma and steering gain at one code, from the table of a deck built from
# steer_windows.
proc ring::steer_point {path vdd} {
    lassign [windows $path 4 $vdd] nominal up down stepped
    set f0 [dict get $nominal frequency]
    set i0 [dict get $nominal current]
    dict create frequency $f0 current $i0 \
        up [dict get $up frequency] down [dict get $down frequency] \
        stepped [dict get $stepped frequency] \
        gamma [gamma $f0 $i0 [dict get $stepped frequency] [dict get $stepped current]] \
        gain [steering_gain $f0 [dict get $up frequency] [dict get $down frequency]]
}

# The ring at one band and code with the trim stepped by step_lsb up to the
# calibrated code at step_time, as the calibration's last steps move it. With
# the bypass, fast rises with the trim step and stays high past the end of
# the run, because the logic holds it for 1 us after the trim stops.
proc ring::settle_deck {trim band code vdd bypass table} {
    variable step_time
    variable step_lsb
    variable settle_run
    variable edge
    set fast 0
    if {$bypass} {
        set fast "pwl(0 0 [format %.6g $step_time] 0 [format %.6g [expr {$step_time + $edge}]] $vdd)"
    }
    set bias [stimulus::stepped_bias [expr {$trim - $step_lsb}] $trim $step_time $edge $vdd $fast]
    set text [circuit $trim [sources [list [dict create band $band code $code up 0 dn 0]] $vdd] $bias]
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n"
    append text ".tran 1p [format %.6g [expr {$step_time + $settle_run}]] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata $table v(clock) v(vtail)\n.endc\n.end\n"
    return $text
}

# The same ring held at the calibrated trim from its operating point, whose
# frequency is the final value of both settling runs.
proc ring::final_deck {trim band code vdd table} {
    variable step_time
    set text [circuit $trim [sources [list [dict create band $band code $code up 0 dn 0]] $vdd]]
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n"
    append text ".tran 1p [format %.6g $step_time] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata $table v(clock) v(vtail)\n.endc\n.end\n"
    return $text
}

# Frequency in consecutive windows of a width from a start time.
proc ring::window_frequencies {path from width count vdd} {
    set table [measure::read_table $path]
    set times [dict get $table time]
    set clock [dict get $table v(clock)]
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$from + $index * $width}]
        set rises [edges $times $clock $vdd $start [expr {$start + $width}]]
        lappend results [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
    }
    return $results
}

# Time from the step to the end of the last window outside the tolerance
# around the final frequency; empty when the last window is still outside.
proc ring::settling_time {ends frequencies final tolerance} {
    measure::check_list "window ends" $ends 1
    measure::check_list "window frequencies" $frequencies 1
    measure::check_number "final frequency" $final
    if {[llength $ends] != [llength $frequencies]} {
        error "[llength $ends] window ends for [llength $frequencies] frequencies"
    }
    if {$final <= 0} {
        error "final frequency $final is not positive"
    }
    if {abs([lindex $frequencies end] / $final - 1) > $tolerance} {
        return {}
    }
    set settled 0.0
    foreach end $ends frequency $frequencies {
        if {abs($frequency / $final - 1) > $tolerance} {
            set settled $end
        }
    }
    return $settled
}

# Settling time of a run that ends outside the tolerance, extrapolated from
# a single pole fitted to the log of the error over the second half of the
# windows. Every fitted error must have one sign and shrink.
proc ring::extrapolated_settling {ends frequencies final tolerance} {
    measure::check_list "window ends" $ends 4
    measure::check_list "window frequencies" $frequencies 4
    measure::check_number "final frequency" $final
    if {[llength $ends] != [llength $frequencies]} {
        error "[llength $ends] window ends for [llength $frequencies] frequencies"
    }
    set half [expr {[llength $ends] / 2}]
    set xs {}
    set ys {}
    set sign {}
    foreach end [lrange $ends $half end] frequency [lrange $frequencies $half end] {
        set error [expr {$frequency / $final - 1}]
        if {$error == 0 || ($sign ne "" && ($error > 0) != $sign)} {
            error "the error changes sign or reaches zero, so no single pole fits"
        }
        set sign [expr {$error > 0}]
        lappend xs $end
        lappend ys [expr {log(abs($error))}]
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "the error does not shrink over the run"
    }
    set tau [expr {-1.0 / $slope}]
    set last [expr {$mean_y + $slope * ([lindex $xs end] - $mean_x)}]
    list [expr {[lindex $xs end] + $tau * ($last - log($tolerance))}] $tau
}

# The decks as one group, so that the runs compared share one step limit:
# when one needs 2 ps, all run again at 2 ps.
proc ring::run_shared {folders decks} {
    spice::stepped [lmap folder $folders deck $decks {list $folder $deck 1500}] {3p 2p}
}

# settling after the trim step, with and without the bypass
proc ring::settling {dir trim band code vdd} {
    variable step_time
    variable settle_run
    variable settle_window
    variable settle_tolerance
    set folders {}
    set decks {}
    foreach name {bypass filtered} bypass {1 0} {
        set folder [spice::folder $dir settle_$name]
        spice::write [file join $folder settle.cir] [settle_deck $trim $band $code $vdd $bypass settle.txt]
        lappend folders $folder
        lappend decks settle.cir
    }
    set folder [spice::folder $dir settle_final]
    spice::write [file join $folder settle.cir] [final_deck $trim $band $code $vdd settle.txt]
    lappend folders $folder
    lappend decks settle.cir
    run_shared $folders $decks

    set count [expr {int(round(($step_time - 5e-9) / $settle_window))}]
    set final_windows [window_frequencies [file join [lindex $folders 2] settle.txt] 5e-9 $settle_window $count $vdd]
    set final [lindex $final_windows end]
    set count [expr {int(round($settle_run / $settle_window))}]
    set ends {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend ends [expr {$index * $settle_window}]
    }
    set result [dict create final $final]
    foreach name {bypass filtered} folder [lrange $folders 0 1] {
        set path [file join $folder settle.txt]
        set before [lindex [window_frequencies $path 5e-9 $settle_window 3 $vdd] end]
        set after [window_frequencies $path $step_time $settle_window $count $vdd]
        puts stderr [format "ring: %s  %.4f GHz before the step, then %s GHz, final %.4f GHz" $name [expr {$before / 1e9}] \
            [join [lmap frequency $after {format %.4f [expr {$frequency / 1e9}]}]] [expr {$final / 1e9}]]
        set time [settling_time $ends $after $final $settle_tolerance]
        set extrapolated 0
        if {$time eq ""} {
            lassign [extrapolated_settling $ends $after $final $settle_tolerance] time tau
            set extrapolated 1
            dict set result ${name}_tau $tau
        }
        dict set result $name $time
        dict set result ${name}_extrapolated $extrapolated
        dict set result ${name}_step [expr {100.0 * ($final / $before - 1)}]
        dict set result ${name}_end_error [expr {100.0 * ([lindex $after end] / $final - 1)}]
    }
    return $result
}

# filter loss from the log of the rejection deck, in dB
proc ring::rejection_db {log} {
    expr {[spice::measure $log low] - [spice::measure $log high]}
}

# The calibrated trim, every band at both ends of the dac, and the band
# nearest the target at mid code with the code that gives it
proc ring::placement {dir vdd} {
    variable bands
    variable top_code
    variable target

    # trim by the bbpd
    set trim [dict get [trim::calibrate [file join $dir trim]] code]
    puts stderr "ring: trim code $trim"

    # every band at both ends of the dac
    set folders {}
    set decks {}
    foreach code [list 0 $top_code] {
        set windows {}
        for {set band 0} {$band < $bands} {incr band} {
            lappend windows [dict create band $band code $code up 0 dn 0]
        }
        set folder [spice::folder $dir bands_$code]
        spice::write [file join $folder bands.cir] [transient $trim $windows $vdd bands.txt]
        lappend folders $folder
        lappend decks bands.cir
    }
    run_each $folders $decks
    set low [windows [file join [lindex $folders 0] bands.txt] $bands $vdd]
    set high [windows [file join [lindex $folders 1] bands.txt] $bands $vdd]
    set slow {}
    set fast {}
    foreach entry $low {
        lappend slow [dict get $entry frequency]
    }
    foreach entry $high {
        lappend fast [dict get $entry frequency]
    }
    for {set band 0} {$band < $bands} {incr band} {
        puts stderr [format "ring: band %2d  %.4f to %.4f GHz" $band [expr {[lindex $slow $band] / 1e9}] [expr {[lindex $fast $band] / 1e9}]]
    }
    lassign [choose $slow $fast $target $top_code] chosen target_code
    puts stderr "ring: band $chosen code $target_code for [expr {$target / 1e9}] GHz"
    dict create trim $trim slow $slow fast $fast band $chosen code $target_code
}

proc ring::main {} {
    variable top_code
    variable target
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set vdd [dict get $corner vdd]
    puts stderr "ring: up to [spice::jobs [spice::cores]] runs at once on [spice::cores] cores"
    set placement [placement $dir $vdd]
    set trim [dict get $placement trim]
    lassign [span [dict get $placement slow] [dict get $placement fast]] fmin fmax
    set overlap [overlap [dict get $placement slow] [dict get $placement fast]]
    set chosen [dict get $placement band]
    set target_code [dict get $placement code]

    # steering and gamma at three codes, and power at the target
    set codes [list 0 512 $top_code]
    set folders {}
    set decks {}
    foreach code $codes {
        set folder [spice::folder $dir steer_$code]
        spice::write [file join $folder steer.cir] [transient $trim [steer_windows $chosen $code] $vdd steer.txt]
        lappend folders $folder
        lappend decks steer.cir
    }
    set folder [spice::folder $dir power]
    spice::write [file join $folder power.cir] \
        [transient $trim [list [dict create band $chosen code $target_code up 0 dn 0]] $vdd power.txt $ring::stack_nodes]
    lappend folders $folder
    lappend decks power.cir
    set folder [spice::folder $dir rejection]
    spice::write [file join $folder rejection.cir] [rejection $trim]
    lappend folders $folder
    lappend decks rejection.cir
    set logs [run_each $folders $decks]
    set rejection [rejection_db [lindex $logs 4]]
    set filter_corner [spice::measure [lindex $logs 4] corner]

    set gains {}
    set names {low mid high}
    set frequencies {}
    set stepped_frequencies {}
    foreach code $codes name $names folder [lrange $folders 0 2] {
        set point [steer_point [file join $folder steer.txt] $vdd]
        lappend frequencies [dict get $point frequency]
        lappend stepped_frequencies [dict get $point stepped]
        set f0 [dict get $point frequency]
        puts stderr [format "ring: code %4d  %.4f GHz  up %+.2f %%  dn %+.2f %%  ring current %.3f mA" $code [expr {$f0 / 1e9}] \
            [expr {100.0 * ([dict get $point up] / $f0 - 1)}] [expr {100.0 * ([dict get $point down] / $f0 - 1)}] \
            [expr {[dict get $point current] * 1e3}]]
        set gamma_$name [dict get $point gamma]
        set steer_$name [dict get $point gain]
        lappend gains [dict get $point gain]
    }
    set spread [spread $gains]

    set power [lindex [windows [file join [lindex $folders 3] power.txt] 1 $vdd] 0]
    set stack [stack [file join [lindex $folders 3] power.txt] $vdd]
    set gain [dac_gain $codes $frequencies [lmap code $codes {stepped $code}] $stepped_frequencies $target_code]
    puts stderr [format "ring: power run at %.4f GHz" [expr {[dict get $power frequency] / 1e9}]]

    spice::figure trim_code $trim
    spice::figure fmin_ghz [expr {$fmin / 1e9}]
    spice::figure fmax_ghz [expr {$fmax / 1e9}]
    spice::figure overlap_mhz [expr {$overlap / 1e6}]
    foreach name $names {
        spice::figure gamma_$name [set gamma_$name]
    }
    foreach name $names {
        spice::figure steer_${name}_pct [set steer_$name]
    }
    spice::figure steer_spread_pct $spread
    spice::figure vtail_rejection_db $rejection
    spice::figure vtail_corner_khz [expr {$filter_corner / 1e3}]
    spice::figure ring_power_mw [expr {[dict get $power ring_power] * 1e3}]
    spice::figure buffer_power_mw [expr {[dict get $power buffer_power] * 1e3}]
    foreach name {tail dac_switch steering_unit steering_switch rail} {
        spice::figure stack_${name}_mv [expr {[dict get $stack $name] * 1e3}] %.1f
    }
    spice::figure target_code $target_code %.0f
    spice::figure dac_gain_khz [expr {$gain / 1e3}]
    spice::figure dac_gain_ppm [expr {1e6 * $gain / $ring::target}]
    spice::cost_figures
}

# The settling after a trim step, with and without the bypass, at the band
# and code of the target. No row reads it, so it runs outside CI as the
# bench ring_settling (make ring-settling).
proc ring::settle_main {} {
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set vdd [dict get $corner vdd]
    set placement [placement $dir $vdd]
    set settle [settling $dir [dict get $placement trim] [dict get $placement band] [dict get $placement code] $vdd]
    spice::figure trim_code [dict get $placement trim]
    spice::figure band [dict get $placement band] %d
    spice::figure target_code [dict get $placement code] %.0f
    spice::figure settle_step_lsb $ring::step_lsb %.0f
    spice::figure settle_step_pct [dict get $settle bypass_step]
    spice::figure settle_tolerance_pct [expr {100.0 * $ring::settle_tolerance}]
    spice::figure settle_bypass_ns [expr {[dict get $settle bypass] * 1e9}]
    spice::figure settle_filtered_ns [expr {[dict get $settle filtered] * 1e9}]
    spice::figure settle_filtered_extrapolated [dict get $settle filtered_extrapolated] %.0f
    spice::figure settle_bypass_extrapolated [dict get $settle bypass_extrapolated] %.0f
    if {[dict exists $settle filtered_tau]} {
        spice::figure settle_filtered_tau_ns [expr {[dict get $settle filtered_tau] * 1e9}]
    }
    spice::figure settle_cpu_s [spice::spent [file join $dir settle_*]] %.0f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main} message]} {
        puts stderr "ring: $message"
        exit 1
    }
}
