source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
# the spine bench's measures of the spine end and the acknowledges
source [file join [file dirname [info script]] spine.tcl]

namespace eval switch {
    variable decks [file join $spice::root benches switch]
    variable period_fast [expr {1.0 / 3.75e9}]

    # resets with the pll selected, at these phases after a rising edge of
    # the pll input, 13 periods apart from the first edge after 3 ns
    variable phases {0.06 0.3 0.55 0.8}
    variable spacing 13
    variable first_after 3e-9

    # the probe's length, and the rising edge of the deck's own source that
    # it places the resets from before the buffer's delay is known
    variable probe_stop 3e-9
    variable source_rise 0.11e-9
    variable stop 87.5e-9

    # start deck times, as written in start.sp
    variable start_ring 3e-9
    variable held 7.715e-9
    variable start_stop 32.715e-9
}

# .param lines from a dict of names and values in seconds
proc switch::parameters {values} {
    if {[catch {dict size $values}] || [dict size $values] == 0} {
        error "parameters need names and values, not \"$values\""
    }
    set text ""
    dict for {name value} $values {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "parameter name \"$name\" is not a plain lower-case name"
        }
        measure::check_number $name $value
        append text [format ".param %s=%.9g\n" $name $value]
    }
    return $text
}

# A run folder holding a copy of a deck from benches/switch, the corner's
# includes and, where given, the deck's parameters.
proc switch::prepare {dir name deck corner {values {}}} {
    variable decks
    set folder [spice::folder $dir $name]
    file copy -force [file join $decks $deck] [file join $folder $deck]
    spice::write [file join $folder corner.sp] \
        ".include [dict get $corner header]\n.include [dict get $corner netlist]\n.include [file join $spice::root spice spine.sp]\n"
    if {[dict size $values]} {
        spice::write [file join $folder params.sp] [parameters $values]
    }
    return $folder
}

# Reset times: the first rising edge at or after a time, extended from a
# measured edge by the period, then one reset a spacing of periods apart at
# each phase after an edge.
proc switch::reset_times {rise period after phases spacing} {
    measure::check_number "rising edge" $rise
    measure::check_number period $period
    measure::check_list phases $phases
    if {$period <= 0} {
        error "the period is $period, not positive"
    }
    set first [expr {$rise + ceil(($after - $rise) / $period) * $period}]
    set times {}
    set index 0
    foreach phase $phases {
        lappend times [expr {$first + ($index * $spacing + $phase) * $period}]
        incr index
    }
    return $times
}

proc switch::reset_values {times stop} {
    set values {}
    set index 1
    foreach time $times {
        dict set values reset$index $time
        incr index
    }
    dict set values stop $stop
}

# Levels of the acknowledges that each case of the sequence must give, as
# spine::check_states takes them. Each reset with the pll selected clears
# the pll enable through its synchroniser within its 1.6 ns, and the
# release sets it again before the next.
proc switch::sequence_states {resets spacing_time} {
    set states {}
    foreach time $resets {
        lappend states [expr {$time + 1.55e-9}] v(ack_pll) 0 "reset with the pll selected" \
            [expr {$time + $spacing_time - 0.15e-9}] v(ack_pll) 1 "release with the pll selected"
    }
    # A request back to the pll while the move to the reference is pending:
    # the reference synchroniser has taken the request when sel rises
    # again, so one whole reference pulse reaches the tile between the two.
    lappend states 18.9e-9 v(ack_pll) 0 "request to the reference" \
        24e-9 v(ack_ref) 1 "request back to the pll" 27.9e-9 v(ack_ref) 0 "request back to the pll" \
        29e-9 v(ack_pll) 1 "request back to the pll"
    lappend states 32.9e-9 v(ack_pll) 0 "move to the reference" 39.5e-9 v(ack_ref) 1 "move to the reference"
    lappend states 47.5e-9 v(ack_ref) 0 "reset with the reference selected" \
        55.5e-9 v(ack_ref) 1 "release with the reference selected"
    # A request back to the reference while the move to the pll is pending:
    # the reference enable has cleared and the pll synchroniser has taken
    # the request when sel falls again, so the pll enable is set for a
    # cycle or two.
    lappend states 63.5e-9 v(ack_ref) 0 "request to the pll" 71.5e-9 v(ack_ref) 1 "request back to the reference" \
        71.5e-9 v(ack_pll) 0 "request back to the reference"
    # The reference stops high during the move to the pll, before its
    # enable has cleared, and ref_lost clears it without a reference edge.
    lappend states 81.9e-9 v(ack_ref) 1 "reference stopped high" 82.7e-9 v(ack_ref) 0 "reference lost" \
        85e-9 v(ack_pll) 1 "reference lost"
}

proc switch::start_states {} {
    variable start_ring
    variable held
    variable start_stop
    list 1.2e-9 v(ack_pll) 0 "power-up with both enables set" \
        1.2e-9 v(ack_ref) 0 "power-up with both enables set" \
        $start_ring v(ack_pll) 0 "power-up with both enables set" \
        [expr {$held - 0.1e-9}] v(ack_pll) 1 "ring started" \
        [expr {$start_stop - 0.1e-9}] v(ack_pll) 0 "reset with the ring stopped high"
}

# The shortest of the widths of every case, from a dict of case and widths.
# A case whose widths hold a runt (no width) gives zero.
proc switch::shortest {cases} {
    if {[catch {dict size $cases}] || [dict size $cases] == 0} {
        error "no case to take the shortest pulse of"
    }
    set all {}
    dict for {case widths} $cases {
        if {[catch {measure::check_list "widths of $case" $widths} message]} {
            error $message
        }
        lappend all {*}$widths
    }
    measure::worst $all min
}

proc switch::main {} {
    variable period_fast
    variable phases
    variable spacing
    variable first_after
    variable probe_stop
    variable source_rise
    variable stop
    variable start_ring
    set began [clock milliseconds]
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set spine::vdd $vdd
    set dir [dict get $corner dir]

    # The probe is the sequence's first 3 ns, whose pll edge after the ring
    # buffer places each reset at its phase.
    set probe [prepare $dir probe sequence.sp $corner \
        [reset_values [reset_times $source_rise $period_fast $first_after $phases $spacing] $probe_stop]]
    set log [lindex [spice::stepped [list [list $probe sequence.sp 300]] {3p 2p}] 0]
    set rise [spice::measure $log pll_rise]
    set resets [reset_times $rise $period_fast $first_after $phases $spacing]
    puts stderr [format "switch: pll input rises at %.4f ns after the buffer, resets at %s ns" [expr {$rise * 1e9}] \
        [join [lmap time $resets {format %.4f [expr {$time * 1e9}]}] {, }]]

    set sequence_folder [prepare $dir sequence sequence.sp $corner [reset_values $resets $stop]]
    set start_folder [prepare $dir start start.sp $corner]
    puts stderr "switch: running the sequence and the start at [dict get $corner name]"
    set logs [spice::parallel [list \
        [list spice::stepped [list [list $sequence_folder sequence.sp 900]] {3p 2p}] \
        [list spice::stepped [list [list $start_folder start.sp 600]] {3p 2p}]]]
    lassign $logs sequence_log start_log
    set sequence [measure::read_table [file join $sequence_folder sequence.txt]]
    set start [measure::read_table [file join $start_folder start.txt]]

    # each reset's phase on the sequence's own pll edges
    set rises [measure::crossings [dict get $sequence time] [dict get $sequence v(pll)] [expr {0.5 * $vdd}] rise]
    foreach time $resets phase [spine::phases $rises $resets] {
        puts stderr [format "switch: reset at %.3f ns, %.3f of the pll period after its rising edge" [expr {$time * 1e9}] $phase]
    }

    # Figures first, so that a case that fails below still leaves them for
    # signoff to judge.
    set widths [dict create sequence [spine::pulses $sequence] start [spine::pulses $start]]
    dict for {case list} $widths {
        puts stderr [format "switch: shortest pulse %.1f ps in the %s" [expr {1e12 * [measure::worst $list min]}] $case]
    }
    spice::figure held_clear_ns [expr {1e9 * [spice::measure $start_log held_clear]}]
    spice::figure min_pulse_ps [expr {1e12 * [shortest $widths]}]
    set probe_cpu [spice::spent $probe]
    set sequence_cpu [spice::spent $sequence_folder]
    set start_cpu [spice::spent $start_folder]
    spice::figure probe_cpu_s $probe_cpu %.1f
    spice::figure sequence_cpu_s $sequence_cpu %.1f
    spice::figure start_cpu_s $start_cpu %.1f
    spice::figure switch_cpu_s [expr {$probe_cpu + $sequence_cpu + $start_cpu}] %.1f
    spice::figure wall_s [expr {([clock milliseconds] - $began) / 1000.0}] %.1f
    spice::cost_figures

    # every case of the sequence and the start went as the switch should
    spine::check_states $sequence [sequence_states $resets [expr {$spacing * $period_fast}]]
    spine::check_reference $sequence {19.3e-9} {28.5e-9}
    spine::check_states $start [start_states]
    set first [lindex [measure::crossings [dict get $start time] [dict get $start v(tile)] [expr {0.5 * $vdd}] both] 0]
    if {$first eq "" || $first < $start_ring} {
        error "the spine end toggled before the ring started"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {switch::main} message]} {
        puts stderr "switch: $message"
        exit 1
    }
}
