source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval spine {
    variable period_pll [expr {1.0 / 3.75e9}]
    variable period_ref 4e-9
    variable half_pll [expr {$period_pll / 2}]
    variable edge 20e-12
    variable spine_file [file join $spice::root spice spine.sp]

    # set from the corner by main
    variable corner {}
    variable vdd {}
    variable netlist {}
}

proc spine::header {title {cells {}} {models {}}} {
    variable corner
    variable netlist
    variable spine_file
    if {$cells eq ""} {set cells $netlist}
    if {$models eq ""} {set models [dict get $corner header]}
    return "* spine bench, $title\n.include $models\n.include $cells\n.include $spine_file\n"
}

# The spine is the hand-written level in spice/spine.sp. Its second branch
# at each fan-out is one spine_buffer with a lumped segment load, which gives
# the input load of a branch without the subtree behind it.
proc spine::circuit {} {
    set text "vsupply vdd 0 {vdd}\nvspine vdd_spine 0 {vdd}\n"
    append text "rref ref_source ref 200\n"
    append text "rpll pll_source ring 200\nxring_buffer ring pll vdd 0 ring_buffer\n"
    append text "rsel sel_source sel 200\nrrst rst_source rst_n 200\nrlost lost_source ref_lost 200\n"
    append text "xswitch pll ref sel rst_n ref_lost ack out vdd 0 clock_switch\n"
    # ack goes to one synchroniser input in the logic
    append text "cack ack 0 '1f*cscale'\n"
    append text "xspine out tile vdd_spine 0 spine\n"
    return $text
}

# piecewise-linear steps between shares of the supply, from {time share} pairs
proc spine::steps {start_level changes} {
    variable edge
    variable vdd
    set level [expr {$start_level * $vdd}]
    set points "0 $level"
    foreach {time to} $changes {
        append points " [format %.5g $time] $level"
        set level [expr {$to * $vdd}]
        append points " [format %.5g [expr {$time + $edge}]] $level"
    }
    return "pwl($points)"
}

# No operating point is solved. At ff_0p735v_m40c the switch has none that
# ngspice can find, so every deck starts from zero with the reset asserted
# or with its state set by .ic.
proc spine::control {table stop} {
    return ".options method=trap rshunt=1e9 abstol=1e-10\n.tran 1p [format %.5g $stop] 0 4p uic\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\nwrdata $table v(tile) v(out) v(ack) v(pll)\n.endc\n.end\n"
}

proc spine::window {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0} {set first 0}
    set last [lsearch -sorted -real -bisect $times $to]
    list [lrange $times $first $last] [lrange $values $first $last]
}

# Widths between crossings of half the supply, from the first toggle. A
# pulse that does not reach 80% of the swing counts as a runt of no width.
proc spine::pulses {table} {
    variable vdd
    set times [dict get $table time]
    set tile [dict get $table v(tile)]
    set edges [measure::crossings $times $tile [expr {0.5 * $vdd}] both]
    set widths [measure::pulse_widths $times $tile [expr {0.5 * $vdd}]]
    set index 0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        while {[lindex $times $index] < $start} {incr index}
        set high [expr {0.5 * $vdd}]
        set low $high
        while {[lindex $times $index] < $end} {
            set value [lindex $tile $index]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
            incr index
        }
        if {$high - $low < 0.3 * $vdd} {
            puts stderr [format "runt at the spine end at %.3f ns" [expr {$start * 1e9}]]
            return 0.0
        }
    }
    return $widths
}

proc spine::level_at {table name time} {
    variable vdd
    set times [dict get $table time]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$name is read at $time, outside the table's [lindex $times 0] to [lindex $times end]"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    expr {[lindex [dict get $table $name] $index] > 0.5 * $vdd}
}

# the spine end at the pll rate over a window
proc spine::check_rate {table from to where} {
    variable vdd
    variable period_pll
    lassign [window [dict get $table time] [dict get $table v(tile)] $from $to] part_times part_tile
    set frequency [measure::frequency $part_times $part_tile [expr {0.5 * $vdd}]]
    if {abs($frequency * $period_pll - 1) > 0.01} {
        error "spine end runs at $frequency Hz $where"
    }
}

# the handshake must have ended where the select points
proc spine::check_switching {table ups downs} {
    foreach time $ups {
        if {![level_at $table v(ack) [expr {$time + 10e-9}]]} {
            error "ack is low 10 ns after the select rose at $time"
        }
    }
    foreach time $downs {
        if {[level_at $table v(ack) [expr {$time + 1.8e-9}]]} {
            error "ack is high 1.8 ns after the select fell at $time"
        }
    }
}

proc spine::check_start {table start_ring stop} {
    variable vdd
    foreach time [list 1.2e-9 $start_ring] {
        if {[level_at $table v(ack) $time]} {
            error "ack is high at $time, before the ring started"
        }
    }
    if {![level_at $table v(ack) $stop]} {
        error "ack never rose after the ring started"
    }
    set first [lindex [measure::crossings [dict get $table time] [dict get $table v(tile)] [expr {0.5 * $vdd}] both] 0]
    if {$first eq "" || $first < $start_ring} {
        error "the spine end toggled before the ring started"
    }
}

proc spine::check_loss {table select stop} {
    if {[level_at $table v(ack) $select] || ![level_at $table v(ack) $stop]} {
        error "ack did not follow the select after the reference was lost"
    }
    check_rate $table [expr {$stop - 1.2e-9}] $stop "after the reference was lost"
}

# duty of the pll clock at the spine end before each switch to the reference
proc spine::duties {table downs} {
    variable vdd
    set times [dict get $table time]
    set tile [dict get $table v(tile)]
    set duties {}
    foreach time $downs {
        set from [expr {$time - 2.2e-9}]
        check_rate $table $from $time "before the select fell at $time"
        lassign [window $times $tile $from $time] part_times part_tile
        lappend duties [measure::duty $part_times $part_tile [expr {0.5 * $vdd}]]
    }
    return $duties
}

# a whole reference pulse at the spine end between each switch and its end
proc spine::check_reference {table downs ends} {
    variable vdd
    variable period_ref
    set times [dict get $table time]
    set tile [dict get $table v(tile)]
    foreach time $downs end $ends {
        lassign [window $times $tile $time $end] part_times part_tile
        set rises [measure::crossings $part_times $part_tile [expr {0.5 * $vdd}] rise]
        set falls [measure::crossings $part_times $part_tile [expr {0.5 * $vdd}] fall]
        set highs {}
        foreach rise $rises {
            set index [expr {[lsearch -sorted -real -bisect $falls $rise] + 1}]
            if {$index < [llength $falls]} {
                lappend highs [expr {[lindex $falls $index] - $rise}]
            }
        }
        set widest [measure::worst $highs max]
        if {abs($widest / ($period_ref / 2) - 1) > 0.1} {
            error "no reference pulse at the spine end after the select fell at $time"
        }
    }
}

# spine delay on the first pll edge after each switch, when the spine was quiet
proc spine::delays {table ups} {
    variable vdd
    variable period_pll
    set times [dict get $table time]
    set out_rises [measure::crossings $times [dict get $table v(out)] [expr {0.5 * $vdd}] rise]
    set tile_rises [measure::crossings $times [dict get $table v(tile)] [expr {0.5 * $vdd}] rise]
    set delays {}
    foreach time $ups {
        set index [expr {[lsearch -sorted -real -bisect $out_rises $time] + 1}]
        while {$index + 1 < [llength $out_rises]
                && [lindex $out_rises [expr {$index + 1}]] - [lindex $out_rises $index] > 1.5 * $period_pll} {
            incr index
        }
        if {$index + 1 >= [llength $out_rises]} {
            error "no run of pll edges at the switch output after the select rose at $time"
        }
        set first_out [lindex $out_rises $index]
        set next [expr {[lsearch -sorted -real -bisect $tile_rises $first_out] + 1}]
        if {$next >= [llength $tile_rises]} {
            error "the spine end did not rise after the switch output at $first_out"
        }
        lappend delays [expr {[lindex $tile_rises $next] - $first_out}]
    }
    return $delays
}

# the duty furthest from 50%, the first of a tie
proc spine::worst_duty {duties} {
    measure::check_list duties $duties
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 50) > abs($worst - 50)} {
            set worst $duty
        }
    }
    return $worst
}

proc spine::mean {values} {
    measure::check_list values $values
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc spine::main {} {
    variable corner
    variable vdd
    variable netlist
    variable period_pll
    variable period_ref
    variable half_pll
    variable edge
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set netlist [dict get $corner netlist]
    set folder [spice::folder [dict get $corner dir] spine]

    # switching: select changes at several phases of both clocks
    # The first rise comes 10 ps before a reference sampling edge and the first
    # fall 13 ps before a pll sampling edge, both inside the synchronisers' window.
    set pll_delay 0.137e-9
    set ref_delay 1e-9
    set up {15.0e-9 39.53e-9 62.0e-9}
    set down {27.19e-9 51.1e-9 75.7e-9}
    set stop 89e-9
    set changes {}
    foreach rise $up fall $down {
        lappend changes $rise 1 $fall 0
    }
    set high_pll [expr {$half_pll - $edge}]
    set high_ref [expr {$period_ref / 2 - $edge}]
    set deck [header "switching between pll and reference"]
    append deck [circuit]
    append deck "vpll pll_source 0 pulse(0 {vdd} $pll_delay $edge $edge $high_pll $period_pll)\n"
    append deck "vref ref_source 0 pulse(0 {vdd} $ref_delay $edge $edge $high_ref $period_ref)\n"
    append deck "vsel sel_source 0 [steps 0 $changes]\n"
    append deck "vrst rst_source 0 [steps 0 {0.5e-9 1}]\n"
    append deck "vlost lost_source 0 0\n"
    append deck [control switching.txt $stop]
    spice::write [file join $folder switching.sp] $deck
    foreach time [concat $up $down] {
        set phase_ref [expr {fmod($time - $ref_delay, $period_ref) / $period_ref}]
        set phase_pll [expr {fmod($time - $pll_delay, $period_pll) / $period_pll}]
        puts stderr [format "select at %.3f ns: reference phase %.3f, pll phase %.3f" [expr {$time * 1e9}] $phase_ref $phase_pll]
    }
    puts stderr "running switching at [dict get $corner name]"
    spice::run $folder switching.sp 1200
    set switching [measure::read_table [file join $folder switching.txt]]

    # start: ring held stopped, reset pulsed, then the ring starts with narrow pulses
    set start_ring 8e-9
    set halves {30e-12 40e-12 55e-12 70e-12 85e-12 100e-12 115e-12}
    set time $start_ring
    set points "0 0 [format %.5g $time] 0"
    set level 0
    foreach width [concat $halves [lrepeat 24 $half_pll]] {
        set level [expr {1 - $level}]
        append points " [format %.5g [expr {$time + $edge}]] [expr {$level * $vdd}]"
        set time [expr {$time + $width}]
        append points " [format %.5g $time] [expr {$level * $vdd}]"
    }

    # rounded as the deck writes it, so that the last sample is read at its time
    set start_stop [format %.5g [expr {$time + $half_pll}]]
    set deck [header "start with the ring stopped"]
    append deck [circuit]
    append deck "vpll pll_source 0 pwl($points)\n"
    append deck "vref ref_source 0 pulse(0 {vdd} $ref_delay $edge $edge $high_ref $period_ref)\n"
    append deck "vsel sel_source 0 {vdd}\n"
    append deck "vrst rst_source 0 [steps 1 {0.3e-9 0 1.3e-9 1}]\n"
    append deck "vlost lost_source 0 0\n"
    # both enables start set, as after a bad power-up
    set high {pll_n pll4_master en_pll ref_n ref2_master en_ref clear_pll_n clear_ref_n ref_lost_n}
    set low {ack_n pll_p pll4_hold pll4_slave ref_p ref2_hold ref2_slave clear_pll clear_ref}
    append deck ".ic v(ack)=$vdd"
    foreach node $high {append deck " v(xswitch.$node)=$vdd"}
    foreach node $low {append deck " v(xswitch.$node)=0"}
    append deck "\n"
    append deck [control start.txt $start_stop]
    spice::write [file join $folder start.sp] $deck
    puts stderr "running start at [dict get $corner name]"
    spice::run $folder start.sp 600
    set start [measure::read_table [file join $folder start.txt]]

    # reference loss: the reference stops low, ref_lost clears its enable and
    # the select moves to the pll with no further reference edge
    set ref_points "0 0"
    foreach rise {1e-9 5e-9 9e-9} {
        set fall [expr {$rise + $period_ref / 2}]
        append ref_points " [format %.5g $rise] 0 [format %.5g [expr {$rise + $edge}]] $vdd"
        append ref_points " [format %.5g $fall] $vdd [format %.5g [expr {$fall + $edge}]] 0"
    }
    set lost_time 14e-9
    set lost_select 14.5e-9
    set lost_stop 17.5e-9
    set deck [header "reference loss"]
    append deck [circuit]
    append deck "vpll pll_source 0 pulse(0 {vdd} $pll_delay $edge $edge $high_pll $period_pll)\n"
    append deck "vref ref_source 0 pwl($ref_points)\n"
    append deck "vsel sel_source 0 [steps 0 [list $lost_select 1]]\n"
    append deck "vrst rst_source 0 [steps 0 {0.5e-9 1}]\n"
    append deck "vlost lost_source 0 [steps 0 [list $lost_time 1]]\n"
    append deck [control loss.txt $lost_stop]
    spice::write [file join $folder loss.sp] $deck
    puts stderr "running reference loss at [dict get $corner name]"
    spice::run $folder loss.sp 600
    set loss [measure::read_table [file join $folder loss.txt]]

    check_switching $switching $up $down
    check_start $start $start_ring $start_stop
    check_loss $loss $lost_select $lost_stop
    set duties [duties $switching $down]
    check_reference $switching $down [concat [lmap rise [lrange $up 1 end] {expr {$rise + 2.5e-9}}] $stop]
    set delays [delays $switching $up]

    # mismatch: each device instance draws its own threshold offset
    set mismatch_cells [file join $folder mismatch_cells.sp]
    spice::mismatch $netlist $mismatch_cells
    set mismatch_header [file join $folder mismatch_header.sp]
    spice::unseeded_header [dict get $corner header] $mismatch_header
    set seed_duties {}
    foreach seed {1 2 3 4 5 6 7 8} {
        set seed_folder [spice::folder [dict get $corner dir] mismatch$seed]
        set deck [header "mismatch seed $seed" $mismatch_cells $mismatch_header]
        append deck [circuit]
        append deck "vpll pll_source 0 pulse(0 {vdd} $pll_delay $edge $edge $high_pll $period_pll)\n"
        append deck "vref ref_source 0 pulse(0 {vdd} $ref_delay $edge $edge $high_ref $period_ref)\n"
        append deck "vsel sel_source 0 {vdd}\n"
        append deck "vrst rst_source 0 [steps 0 {0.2e-9 1}]\n"
        append deck "vlost lost_source 0 0\n"
        append deck ".options seed=$seed\n"
        append deck [control mismatch.txt 8e-9]
        spice::write [file join $seed_folder mismatch.sp] $deck
        puts stderr "running mismatch seed $seed at [dict get $corner name]"
        spice::run $seed_folder mismatch.sp 600
        set table [measure::read_table [file join $seed_folder mismatch.txt]]
        lassign [window [dict get $table time] [dict get $table v(tile)] 6e-9 8e-9] part_times part_tile
        set duty [measure::duty $part_times $part_tile [expr {0.5 * $vdd}]]
        puts stderr [format "seed %d: duty %.2f %%" $seed $duty]
        lappend seed_duties $duty
    }

    set widths [concat [pulses $switching] [pulses $start] [pulses $loss]]
    spice::figure min_pulse_ps [expr {1e12 * [measure::worst $widths min]}]
    spice::figure spine_delay_ps [expr {1e12 * [mean $delays]}]
    spice::figure duty_nominal_pct [mean $duties]
    spice::figure duty_pct [worst_duty $seed_duties]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spine::main
}
