source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

namespace eval spine {
    variable period_pll [expr {1.0 / 3.75e9}]
    variable period_ref 4e-9
    variable edge 20e-12
    variable spine_file [file join $spice::root spice spine.sp]

    # the ring's targets at N = 15 and N = 8
    variable targets {15 3.75e9 8 2.0e9}
    variable top_code 1023
    variable coarse_bands {0 4 8 12 16 20 24 28 31}
    variable window 2.5e-9
    variable settle 0.8e-9

    # The band search places the ring within this share of its target. The
    # row is held at 40% of the 3.75 GHz period whatever the ring gives.
    variable rate_tolerance 0.03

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

# The ring as the chip runs it: bias and tdc_dac at the trim, the ring with
# its cap banks, the integral dac and idle steering, its buffer, and the
# divider as the buffer's other load. Band, code and divider modulus come as
# sources from the caller. The ring's frequency does not depend on the
# buffer's load, so the band search leaves the divider out.
proc spine::ring_block {trim {divider 1}} {
    set text "vsupply vdd 0 {vdd}\n"
    append text [stimulus::bias $trim]
    append text "xring vtail ring_top rail band4 band3 band2 band1 band0 ring vdd 0 ring\n"
    append text "xsteering 0 upb 0 dnb ring_top rail vdd 0 steering\nvupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\n"
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    append text "xring_buffer ring pll vdd 0 ring_buffer\n"
    if {$divider} {
        append text "xdivider pll p2 p1 p0 fb vdd 0 divider\ncfb fb 0 'cwire*cscale'\n"
    }
    foreach net {vtail ring_top rail ring pll} {
        append text "c$net $net 0 'cwire*cscale'\n"
    }
    return $text
}

# Sources for band, dac code and divider modulus, from a list of
# {time band code divide} settings, the first at time zero.
proc spine::ring_sources {settings} {
    variable edge
    variable vdd
    set signals {}
    foreach setting $settings {
        lassign $setting time band code divide
        set levels [stimulus::controls $code]
        set p [expr {$divide - 8}]
        if {$p < 0 || $p > 7} {
            error "divide by $divide is outside 8 to 15"
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            dict lappend signals band$bit $time [expr {($band >> $bit) & 1}]
            dict lappend signals binary_n$bit $time [dict get $levels binary_n$bit]
        }
        for {set bit 0} {$bit < 31} {incr bit} {
            dict lappend signals unary_n$bit $time [dict get $levels unary_n$bit]
        }
        for {set bit 0} {$bit < 3} {incr bit} {
            dict lappend signals p$bit $time [expr {($p >> $bit) & 1}]
        }
    }
    set text ""
    dict for {name pairs} $signals {
        set level [lindex $pairs 1]
        set points "0 [expr {$level * $vdd}]"
        foreach {time next} [lrange $pairs 2 end] {
            if {$next != $level} {
                append points " [format %.6g $time] [expr {$level * $vdd}] [format %.6g [expr {$time + $edge}]] [expr {$next * $vdd}]"
                set level $next
            }
        }
        if {[llength $points] == 2} {
            append text "v$name $name 0 [lindex $points 1]\n"
        } else {
            append text "v$name $name 0 pwl($points)\n"
        }
    }
    return $text
}

# Ring alone at a list of {band code} windows, the first repeated ahead to
# settle from the operating point.
proc spine::band_deck {trim windows table} {
    variable window
    set windows [linsert $windows 0 [lindex $windows 0]]
    set settings {}
    set time 0.0
    foreach entry $windows {
        lappend settings [list $time {*}$entry 15]
        set time [expr {$time + $window}]
    }
    set text [header "ring at [llength $windows] settings"]
    append text [ring_block $trim 0]
    append text [ring_sources $settings]
    append text ".ic v(xring.stage1)=0\n"
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n.tran 1p [format %.6g $time] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\nwrdata $table v(pll)\nrusage everything\n.endc\n.end\n"
    return $text
}

# Frequency of each window after the first, from the buffered ring; an
# empty entry where the window holds fewer than three rising edges.
proc spine::window_frequencies {path count} {
    variable window
    variable settle
    variable vdd
    measure::window_frequencies $path v(pll) [expr {0.5 * $vdd}] $window $settle $count
}

# The band whose mid-code frequency a straight line in log frequency between
# the two coarse bands around the target puts nearest to it, with its two
# neighbours. Frequency falls as the band rises, and a window too slow to
# measure lies below every target.
proc spine::candidate_bands {bands frequencies target} {
    if {[llength $bands] != [llength $frequencies] || [llength $bands] < 2} {
        error "[llength $bands] bands and [llength $frequencies] frequencies"
    }
    set previous {}
    foreach band $bands frequency $frequencies {
        if {$frequency ne "" && ![string is double -strict $frequency]} {
            error "frequency $frequency of band $band is not a number"
        }
        if {$previous ne "" && ($frequency eq "" || $frequency < $target)} {
            lassign $previous above high
            if {$frequency eq ""} {
                set middle [expr {($above + $band) / 2.0}]
            } else {
                set middle [expr {$above + ($band - $above) * log($high / $target) / log($high / $frequency)}]
            }
            set middle [expr {int(round($middle))}]
            return [lsort -unique -integer [list [expr {max(0, $middle - 1)}] $middle [expr {min(31, $middle + 1)}]]]
        }
        if {$frequency ne "" && $frequency >= $target} {
            set previous [list $band $frequency]
        } else {
            set previous {}
        }
    }
    error "no two coarse bands bracket [format %.4g [expr {$target / 1e9}]] GHz"
}

# Of the bands that reach the target between codes 0 and 1023, the one whose
# code lies nearest mid, with the code on a straight line between the ends,
# as the band search of the logic prefers.
proc spine::choose {bands slow fast target} {
    variable top_code
    set chosen {}
    foreach band $bands low $slow high $fast {
        if {$low <= $target && $high >= $target} {
            set code [expr {int(round(($target - $low) / ($high - $low) * $top_code))}]
            if {$chosen eq "" || abs($code - 512) < abs([lindex $chosen 1] - 512)} {
                set chosen [list $band $code]
            }
        }
    }
    if {$chosen eq ""} {
        error "no band of [join $bands {, }] reaches [format %.4g [expr {$target / 1e9}]] GHz between codes 0 and $top_code"
    }
    return $chosen
}

# bench nets: sources through 200 ohm, the switch, its acknowledges into
# one synchroniser input each, and the spine
proc spine::switch_circuit {} {
    set text "vspine vdd_spine 0 {vdd}\n"
    append text "rref ref_source ref 200\n"
    append text "rsel sel_source sel 200\nrrst rst_source rst_n 200\nrlost lost_source ref_lost 200\n"
    append text "xswitch pll ref sel rst_n ref_lost ack_pll ack_ref out vdd 0 clock_switch\n"
    append text "cack_pll ack_pll 0 '1f*cscale'\ncack_ref ack_ref 0 '1f*cscale'\n"
    foreach net {ref sel rst_n ref_lost out} {
        append text "c$net $net 0 'cwire*cscale'\n"
    }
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
        append points " [format %.6g $time] $level"
        set level [expr {$to * $vdd}]
        append points " [format %.6g [expr {$time + $edge}]] $level"
    }
    return "pwl($points)"
}

# A reference whose edges start at 1 ns and every half period after, and
# stops at the level it reached by the stop time.
proc spine::reference {stop} {
    variable period_ref
    set changes {}
    set level 0
    for {set time 1e-9} {$time < $stop} {set time [expr {$time + $period_ref / 2}]} {
        set level [expr {1 - $level}]
        lappend changes $time $level
    }
    steps 0 $changes
}

# No operating point is solved for a deck with the switch. At ff_0p735v_m40c
# the switch has none that ngspice can find, so every deck starts from zero,
# with the ring's nodes at their operating point where it runs.
proc spine::control {table stop {step 3p}} {
    return ".options method=trap rshunt=1e9 abstol=1e-10\n.tran 1p [format %.6g $stop] 0 $step uic\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\nwrdata $table v(tile) v(out) v(ack_pll) v(ack_ref) v(pll)\nrusage everything\n.endc\n.end\n"
}

# The ring block's operating point, as .ic lines for a deck started from
# zero. The ring's first stage is then pulled low so that it starts at once.
proc spine::operating_deck {trim setting} {
    set text [header "ring operating point"]
    append text [ring_block $trim 0]
    append text [ring_sources [list [list 0 {*}$setting]]]
    append text ".options rshunt=1e9 abstol=1e-10\n.control\nop\nwrnodev operating.ic\nrusage everything\n.endc\n.end\n"
    return $text
}

proc spine::initial_lines {path} {
    if {![file exists $path]} {
        error "no operating point $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} {
            if {$node ne "xring.stage1" && ![string match *#* $node]} {
                lappend lines ".ic v($node)=$value"
            }
        }
    }
    if {[llength $lines] < 20} {
        error "the operating point $path holds [llength $lines] nodes, too few for the ring"
    }
    lappend lines ".ic v(xring.stage1)=0"
    return "[join $lines \n]\n"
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

# Each {time column level} of a list must hold, or the case it names fails.
proc spine::check_states {table states} {
    foreach {time name level case} $states {
        if {[level_at $table $name $time] != $level} {
            error [format "%s: %s is %s at %.3f ns" $case $name [expr {$level ? "low" : "high"}] [expr {$time * 1e9}]]
        }
    }
}

# the spine end at a clock's rate over a window
proc spine::check_rate {table from to where {period {}} {tolerance 0.01}} {
    variable vdd
    variable period_pll
    if {$period eq ""} {set period $period_pll}
    lassign [window [dict get $table time] [dict get $table v(tile)] $from $to] part_times part_tile
    set frequency [measure::frequency $part_times $part_tile [expr {0.5 * $vdd}]]
    if {abs($frequency * $period - 1) > $tolerance} {
        error "spine end runs at $frequency Hz $where"
    }
}

# duty at the spine end over a window at a clock's rate
proc spine::duty_over {table from to period} {
    variable vdd
    variable rate_tolerance
    check_rate $table $from $to "from [format %.3f [expr {$from * 1e9}]] ns" $period $rate_tolerance
    lassign [window [dict get $table time] [dict get $table v(tile)] $from $to] part_times part_tile
    measure::duty $part_times $part_tile [expr {0.5 * $vdd}]
}

# a whole reference pulse at the spine end in each window
proc spine::check_reference {table starts ends} {
    variable vdd
    variable period_ref
    set times [dict get $table time]
    set tile [dict get $table v(tile)]
    foreach time $starts end $ends {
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

proc spine::mean {values} {
    measure::check_list values $values
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Time from a reset to the fall of ack_pll after it, with the clock stopped.
proc spine::held_clear {table reset} {
    variable vdd
    set falls [measure::crossings [dict get $table time] [dict get $table v(ack_pll)] [expr {0.5 * $vdd}] fall]
    set index [expr {[lsearch -sorted -real -bisect $falls $reset] + 1}]
    if {$index >= [llength $falls]} {
        error [format "ack_pll did not fall after the reset at %.3f ns" [expr {$reset * 1e9}]]
    }
    expr {[lindex $falls $index] - $reset}
}

# Phase of each time within the clock whose rising edges are given, as a
# share of the period that follows the edge before it.
proc spine::phases {rises times} {
    measure::check_list "rising edges" $rises 2
    set phases {}
    foreach time $times {
        set index [lsearch -sorted -real -bisect $rises $time]
        if {$index < 0 || $index + 1 >= [llength $rises]} {
            error "no whole period of the clock around [format %.3f [expr {$time * 1e9}]] ns"
        }
        set start [lindex $rises $index]
        set end [lindex $rises [expr {$index + 1}]]
        lappend phases [expr {($time - $start) / ($end - $start)}]
    }
    return $phases
}

# the first rising edge at or after a time, extended from measured edges
proc spine::edge_after {rises time} {
    measure::check_list "rising edges" $rises 2
    set first [lindex $rises 0]
    set period [expr {([lindex $rises end] - $first) / ([llength $rises] - 1)}]
    expr {$first + ceil(($time - $first) / $period) * $period}
}

# The deck with the ring driving the switch: ring settings as ring_sources
# takes them, sel, rst_n and ref_lost as {time level} changes, and the
# reference stopped at ref_stop.
proc spine::sequence_deck {title trim settings initial sel rst lost ref_stop stop table {cells {}} {models {}} {options {}}} {
    set deck [header $title $cells $models]
    append deck [ring_block $trim]
    append deck [ring_sources $settings]
    append deck [switch_circuit]
    append deck "vref ref_source 0 [reference $ref_stop]\n"
    append deck "vsel sel_source 0 [steps {*}$sel]\n"
    append deck "vrst rst_source 0 [steps {*}$rst]\n"
    append deck "vlost lost_source 0 [steps {*}$lost]\n"
    append deck $options
    append deck $initial
    append deck [control $table $stop]
}

proc spine::main {} {
    variable corner
    variable vdd
    variable netlist
    variable targets
    variable coarse_bands
    variable top_code
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set netlist [dict get $corner netlist]
    set dir [dict get $corner dir]
    if {![info exists ::env(SIGNOFF_SIGMA_VT)]} {
        error "SIGNOFF_SIGMA_VT is not set"
    }

    # trim by the bbpd
    set calibration [trim::calibrate [file join $dir trim]]
    set trim [dict get $calibration code]
    set trim_cpu [dict get $calibration cpu_s]

    # coarse bands at mid code, then the bands around each target at both
    # ends of the dac
    set folder [spice::folder $dir coarse]
    spice::write [file join $folder coarse.cir] \
        [band_deck $trim [lmap band $coarse_bands {list $band 512}] coarse.txt]
    spice::stepped [list [list $folder coarse.cir 600]] {3p 2p}
    set coarse [window_frequencies [file join $folder coarse.txt] [llength $coarse_bands]]
    foreach band $coarse_bands frequency $coarse {
        puts stderr [format "spine: band %2d at code 512, %s" $band \
            [expr {$frequency eq "" ? "too slow to measure" : [format "%.4f GHz" [expr {$frequency / 1e9}]]}]]
    }
    set runs {}
    set candidates {}
    foreach {divide target} $targets {
        set bands [candidate_bands $coarse_bands $coarse $target]
        dict set candidates $divide $bands
        set windows {}
        foreach band $bands {
            lappend windows [list $band 0] [list $band $top_code]
        }
        set folder [spice::folder $dir search_n$divide]
        spice::write [file join $folder search.cir] [band_deck $trim $windows search.txt]
        lappend runs [list $folder search.cir 900]
    }
    spice::parallel [lmap entry $runs {list spice::stepped [list $entry] {3p 2p}}]
    set settings {}
    foreach {divide target} $targets entry $runs {
        set bands [dict get $candidates $divide]
        set frequencies [window_frequencies [file join [lindex $entry 0] search.txt] [expr {2 * [llength $bands]}]]
        set slow {}
        set fast {}
        foreach {low high} $frequencies {
            lappend slow $low
            lappend fast $high
        }
        lassign [choose $bands $slow $fast $target] band code
        dict set settings $divide [list $band $code $divide]
        puts stderr [format "spine: N = %d, band %d code %d for %.3f GHz" $divide $band $code [expr {$target / 1e9}]]
    }

    # the ring's operating point at N = 15
    set folder [spice::folder $dir operating]
    spice::write [file join $folder operating.cir] [operating_deck $trim [dict get $settings 15]]
    spice::run $folder operating.cir 300
    set search_cpu [expr {[spice::spent [file join $dir coarse]] + [spice::spent [file join $dir search_n*]] \
        + [spice::spent [file join $dir operating]]}]
    set initial [initial_lines [file join $folder operating.ic]]
    puts stderr [format "spine: trim %d, %.0f s cpu in the calibration and %.0f s in the band search" $trim $trim_cpu $search_cpu]

    # The ring switches the tile in both directions at each N, as the chip
    # does around a change of N: from the pll to the reference at N = 15,
    # N = 8 loaded, back to the pll and to the reference again at N = 8,
    # N = 15 loaded and back to the pll. Resets, requests back during a
    # pending switch and the lost reference run in the switch bench.
    set ring_settings [list [list 0 {*}[dict get $settings 15]] [list 5e-9 {*}[dict get $settings 8]] \
        [list 35e-9 {*}[dict get $settings 15]]]
    set selects {3e-9 0 15.3e-9 1 31e-9 0 43.3e-9 1}
    set states {2.9e-9 v(ack_pll) 1 "power-up with the pll selected" 4.9e-9 v(ack_pll) 0 "move to the reference at N = 15"
        11.5e-9 v(ack_ref) 1 "move to the reference at N = 15" 23.9e-9 v(ack_ref) 0 "move to the pll at N = 8"
        26e-9 v(ack_pll) 1 "move to the pll at N = 8" 34.5e-9 v(ack_pll) 0 "move to the reference at N = 8"
        39.5e-9 v(ack_ref) 1 "move to the reference at N = 8" 51.9e-9 v(ack_ref) 0 "move to the pll at N = 15"
        53e-9 v(ack_pll) 1 "move to the pll at N = 15"}
    set duty_n8 {26.2e-9 31e-9}
    set duty_n15 {53.2e-9 55e-9}
    set stop 55e-9

    set runs {}
    set folder [spice::folder $dir sequence]
    spice::write [file join $folder sequence.cir] [sequence_deck "sequence on one transient" $trim $ring_settings $initial \
        [list 1 $selects] {0 {0.3e-9 1}} {0 {}} $stop $stop sequence.txt]
    lappend runs [list $folder sequence.cir 1800]

    # mismatch: each device instance draws its own threshold offset, the
    # ring's included, and the ring starts from the nominal operating point
    set mismatch_cells [file join $dir mismatch_cells.sp]
    spice::mismatch $netlist $mismatch_cells
    set mismatch_header [file join $dir mismatch_header.sp]
    spice::unseeded_header [dict get $corner header] $mismatch_header
    set seeds {1 2 3 4 5 6 7 8}
    foreach seed $seeds {
        set seed_folder [spice::folder $dir mismatch$seed]
        spice::write [file join $seed_folder mismatch.sp] [sequence_deck "mismatch seed $seed" $trim \
            [list [list 0 {*}[dict get $settings 15]]] $initial {1 {}} {0 {0.3e-9 1}} {0 {}} 4e-9 3.5e-9 mismatch.txt \
            $mismatch_cells $mismatch_header ".options seed=$seed\n"]
        lappend runs [list $seed_folder mismatch.sp 600]
    }
    puts stderr "spine: running the sequence and [llength $seeds] mismatch seeds at [dict get $corner name]"
    spice::parallel [lmap entry $runs {list spice::stepped [list $entry] {3p 2p}}]
    set runs_cpu [expr {[spice::spent [file join $dir sequence]] + [spice::spent [file join $dir mismatch*]]}]
    set sequence [measure::read_table [file join $dir sequence sequence.txt]]

    # Figures first, so that a case that fails below still leaves the
    # shortest pulse and the duties for signoff to judge.
    set pll_period [expr {1.0 / [lindex $targets 1]}]
    set sequence_widths [pulses $sequence]
    puts stderr [format "spine: shortest pulse %.1f ps in the sequence" [expr {1e12 * [measure::worst $sequence_widths min]}]]
    spice::figure trim_code $trim
    spice::figure min_pulse_ps [expr {1e12 * [measure::worst $sequence_widths min]}]
    foreach seed $seeds {
        set table [measure::read_table [file join $dir mismatch$seed mismatch.txt]]
        set widths [pulses $table]
        spice::figure min_pulse_ps [expr {1e12 * [measure::worst $widths min]}]
    }

    # each seed's duty, printed for signoff to judge
    foreach seed $seeds {
        set table [measure::read_table [file join $dir mismatch$seed mismatch.txt]]
        set duty [duty_over $table 1.8e-9 3.5e-9 $pll_period]
        puts stderr [format "spine: seed %d, duty %.2f %%" $seed $duty]
        spice::figure duty_pct $duty
    }
    set duty15 [duty_over $sequence {*}$duty_n15 $pll_period]
    set duty8 [duty_over $sequence {*}$duty_n8 [expr {1.0 / [lindex $targets 3]}]]
    lassign [window [dict get $sequence time] [dict get $sequence v(tile)] {*}$duty_n15] part_times part_tile
    set f15 [measure::frequency $part_times $part_tile [expr {0.5 * $vdd}]]
    lassign [window [dict get $sequence time] [dict get $sequence v(tile)] {*}$duty_n8] part_times part_tile
    set f8 [measure::frequency $part_times $part_tile [expr {0.5 * $vdd}]]
    spice::figure pll_n15_ghz [expr {$f15 / 1e9}]
    spice::figure pll_n8_ghz [expr {$f8 / 1e9}]
    spice::figure duty_nominal_n15_pct $duty15
    spice::figure duty_nominal_n8_pct $duty8
    spice::figure spine_delay_ps [expr {1e12 * [mean [delays $sequence {43.3e-9}]]}]
    spice::figure trim_cpu_s $trim_cpu %.1f
    spice::figure search_cpu_s $search_cpu %.1f
    spice::figure sequence_cpu_s $runs_cpu %.1f
    spice::figure spine_cpu_s [expr {$trim_cpu + $search_cpu + $runs_cpu}] %.1f
    spice::cost_figures

    # every move of the sequence went as the switch should
    check_states $sequence $states
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spine::main} message]} {
        puts stderr "spine: $message"
        exit 1
    }
}
