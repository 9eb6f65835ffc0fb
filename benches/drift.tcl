source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

namespace eval drift {
    variable bands 32
    variable top_code 1023
    variable mid_code 512
    variable window 4e-9
    variable search_window 3e-9
    variable settle 1e-9
    variable edge 20e-12
    variable target 3.75e9
    variable calibration 25
    variable hot 125
    variable cold -40
}

# The corner's header with only its temperature changed.
proc drift::header {dir temperature} {
    set handle [open [dict get [spice::corner] header]]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^\.temp\s.*$} $text ".temp $temperature" text]
    if {$count != 1} {
        error "the corner header has $count .temp lines, not one"
    }
    set path [file join $dir header_$temperature.spice]
    spice::write $path $text
    return $path
}

# Sources for a list of windows, each a pair of band and dac code.
proc drift::sources {windows vdd window} {
    variable edge
    set signals {}
    set controls [lmap entry $windows {stimulus::controls [lindex $entry 1]}]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set signals band$bit [lmap entry $windows {expr {(([lindex $entry 0] >> $bit) & 1) * $vdd}}]
        dict set signals binary_n$bit [lmap levels $controls {expr {[dict get $levels binary_n$bit] ? $vdd : 0}}]
    }
    for {set bit 0} {$bit < 31} {incr bit} {
        dict set signals unary_n$bit [lmap levels $controls {expr {[dict get $levels unary_n$bit] ? $vdd : 0}}]
    }
    set text ""
    dict for {name levels} $signals {
        if {[llength [lsort -unique -real $levels]] == 1} {
            append text "v$name $name 0 [lindex $levels 0]\n"
        } else {
            append text "v$name $name 0 [stimulus::steps $levels $window $edge]\n"
        }
    }
    return $text
}

# The ring with its band capacitors, integral dac and idle steering, fed by
# bias and tdc_dac at the trim, and loaded by its buffer and the divider at
# N = 15. The first window is repeated ahead of the others to settle.
proc drift::deck {header trim windows window table} {
    set corner [spice::corner]
    set vdd [dict get $corner vdd]
    set windows [linsert $windows 0 [lindex $windows 0]]
    set text "* ring held at a trim\n.include $header\n.include [dict get $corner netlist]\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text [stimulus::bias $trim]
    set bands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bands band$bit
    }
    append text "xring vtail ring_top rail [join $bands] out vdd 0 ring\n"
    append text "xsteering 0 upb 0 dnb ring_top rail vdd 0 steering\n"
    append text "vupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\n"
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    append text [sources $windows $vdd $window]
    append text "xbuffer out clock vdd 0 ring_buffer\n"
    append text "xdivider clock p2 p1 p0 fb vdd 0 divider\n"
    append text "vp2 p2 0 {vdd}\nvp1 p1 0 {vdd}\nvp0 p0 0 {vdd}\n"
    append text "cfb fb 0 '1f*cscale'\n"
    append text ".ic v(xring.stage1)=0\n"
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n"
    append text ".tran 1p [format %.6g [expr {[llength $windows] * $window}]] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata $table v(clock)\n.endc\n.end\n"
    return $text
}

# Frequency of each measured window, from the buffered clock; an empty
# entry where the window holds fewer than three rising edges.
proc drift::frequencies {path count vdd window} {
    variable settle
    measure::window_frequencies $path v(clock) [expr {$vdd / 2}] $window $settle $count
}

# At the fast cold corner the bias nodes stall the time step at a 4 ps
# limit, as in the ring bench, so the decks run at 3 ps and once more at
# 2 ps when they still stop on a time step too small.
proc drift::run_deck {folder header trim windows window} {
    spice::write [file join $folder ring.cir] [deck $header $trim $windows $window ring.txt]
    spice::stepped [list [list $folder ring.cir 1800]] {3p 2p}
    frequencies [file join $folder ring.txt] [llength $windows] [dict get [spice::corner] vdd] $window
}

proc drift::run_windows {dir name header trim windows {window ""}} {
    if {$window eq ""} {
        set window $drift::window
    }
    run_deck [spice::folder $dir $name] $header $trim $windows $window
}

# Decks side by side, each at its own temperature.
proc drift::measure_pair {dir names headers trim windows} {
    variable window
    spice::parallel [lmap name $names header $headers {
        list drift::run_deck [spice::folder $dir $name] $header $trim $windows $window
    }]
}

proc drift::require {frequency what} {
    if {$frequency eq ""} {
        error "too few clock edges for a frequency at $what"
    }
    return $frequency
}

# Code that gives the frequency, by linear interpolation between codes 0,
# mid and top, extended past either end along the end segment.
proc drift::code_for {frequency low middle high} {
    variable top_code
    variable mid_code
    foreach name {frequency low middle high} {
        measure::check_number $name [set $name]
    }
    if {!($low < $middle && $middle < $high)} {
        error "frequency does not rise with code: $low $middle $high"
    }
    if {$frequency < $middle} {
        expr {$mid_code * ($frequency - $low) / ($middle - $low)}
    } else {
        expr {$mid_code + ($top_code - $mid_code) * ($frequency - $middle) / ($high - $middle)}
    }
}

# Smaller change from mid code to either end of the dac, in percent of the
# frequency at mid code.
proc drift::half_range {zero middle top} {
    foreach name {zero middle top} {
        measure::check_number "frequency at the $name code" [set $name]
    }
    if {!($zero < $middle && $middle < $top)} {
        error "frequency does not rise with code: $zero $middle $top"
    }
    expr {100.0 * min($top / $middle - 1, 1 - $zero / $middle)}
}

# change of the frequency at mid code from its calibration value, in percent
proc drift::drift {held calibrated} {
    measure::check_number "held frequency" $held
    measure::check_number "calibrated frequency" $calibrated
    if {$calibrated <= 0} {
        error "calibrated frequency $calibrated is not positive"
    }
    expr {100.0 * ($held / $calibrated - 1)}
}

proc drift::main {} {
    variable bands
    variable top_code
    variable mid_code
    variable target
    variable calibration
    variable hot
    variable cold
    variable search_window
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set calibration_header [header $dir $calibration]
    set hot_header [header $dir $hot]
    set cold_header [header $dir $cold]

    # trim by the bbpd at the calibration temperature
    set corner_header $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) $calibration_header
    set status [catch {dict get [trim::calibrate [file join $dir trim]] code} trim]
    set ::env(SIGNOFF_HEADER) $corner_header
    if {$status} {
        error $trim
    }
    puts stderr "drift: trim code $trim at $calibration C"

    # Band search at mid code. A band too slow to measure is below the target.
    set low 0
    set high [expr {$bands - 1}]
    while {$low < $high} {
        set band [expr {($low + $high + 1) / 2}]
        set frequency [lindex [run_windows $dir band$band $calibration_header $trim [list [list $band $mid_code]] $search_window] 0]
        puts stderr "drift: band $band at mid code [expr {$frequency eq "" ? "too slow" : [format "%.4f GHz" [expr {$frequency / 1e9}]]}]"
        if {$frequency ne "" && $frequency >= $target} {
            set low $band
        } else {
            set high [expr {$band - 1}]
        }
    }

    # of the two bands around the target, the one whose code is nearer mid
    set candidates [lsort -unique [list $low [expr {min($low + 1, $bands - 1)}]]]
    set windows {}
    foreach band $candidates {
        lappend windows [list $band $mid_code] [list $band 0] [list $band $top_code]
    }
    set results [run_windows $dir candidates $calibration_header $trim $windows]
    set chosen -1
    foreach band $candidates {middle zero top} $results {
        foreach name {middle zero top} {
            set $name [require [set $name] "band $band"]
        }
        set code [code_for $target $zero $middle $top]
        puts stderr [format "drift: band %2d  %.4f %.4f %.4f GHz at codes 0, mid, top  %.4g GHz at code %.0f" \
            $band [expr {$zero / 1e9}] [expr {$middle / 1e9}] [expr {$top / 1e9}] [expr {$target / 1e9}] $code]
        if {$chosen < 0 || abs($code - $mid_code) < abs($lock_code - $mid_code)} {
            set chosen $band
            set lock_code $code
            set base [list $zero $middle $top]
        }
    }
    if {$lock_code < 0 || $lock_code > $top_code} {
        puts stderr "drift: [expr {$target / 1e9}] GHz lies outside the dac range of every band, the lock code is extrapolated"
    }
    lassign $base zero middle top
    set half_range [half_range $zero $middle $top]

    # the same trim, band and codes at both ends of the temperature range
    set windows [list [list $chosen $mid_code] [list $chosen 0] [list $chosen $top_code]]
    set results [measure_pair $dir [list hot cold] [list $hot_header $cold_header] $trim $windows]
    set names {hot cold}
    foreach name $names temperature [list $hot $cold] result $results {
        lassign $result held_middle held_zero held_top
        foreach entry {held_middle held_zero held_top} {
            set $entry [require [set $entry] "$temperature C"]
        }
        set drift_$name [drift $held_middle $middle]
        set code_$name [code_for $target $held_zero $held_middle $held_top]
        puts stderr [format "drift: %4d C  %.4f %.4f %.4f GHz at codes 0, mid, top  %+.2f %% at mid  %.4g GHz at code %.0f" \
            $temperature [expr {$held_zero / 1e9}] [expr {$held_middle / 1e9}] [expr {$held_top / 1e9}] \
            [set drift_$name] [expr {$target / 1e9}] [set code_$name]]
    }

    spice::figure trim_code $trim
    spice::figure band $chosen
    spice::figure lock_code $lock_code %.0f
    spice::figure dac_half_range_pct $half_range
    foreach name $names {
        spice::figure drift_${name}_pct [set drift_$name]
    }
    foreach name $names {
        spice::figure code_$name [set code_$name] %.0f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift::main} message]} {
        puts stderr "drift: $message"
        exit 1
    }
}
