namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Reads a table written by ngspice wrdata after set wr_singlescale and set
# wr_vecnames. The first column is the scale and must rise at every row, or
# with replace a row whose scale does not rise replaces the row before it,
# as where a transient repeats a time point.
proc measure::read_table {path {repeated error}} {
    variable number
    if {$repeated ni {error replace}} {
        error "a repeated scale is an error or replaces the row before it, not $repeated"
    }
    if {![file isfile $path]} {
        error "table $path does not exist"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        error "table $path is empty"
    }
    set split [string first "\n" $text]
    if {$split < 0} {
        error "table $path has a header but no rows"
    }
    set names [regexp -all -inline {\S+} [string range $text 0 $split]]
    foreach name $names {
        if {[regexp "^$number\$" $name]} {
            error "table $path has no header row: its first row holds numbers"
        }
    }
    if {[llength $names] != [llength [lsort -unique $names]]} {
        error "table $path repeats a name in its header: $names"
    }
    set width [llength $names]
    set body [string range $text $split+1 end]

    # one match over all rows, then line by line only to name a fault
    set row "\[ \t\]*$number"
    for {set column 1} {$column < $width} {incr column} {
        append row "\[ \t\]+$number"
    }
    append row "\[ \t\]*"
    if {![regexp "^(?:\[\n\r \t\]*$row\[\n\r\]+)*\[\n\r \t\]*$row\[\r\]?\$" $body]} {
        set count 1
        foreach line [split $body "\n"] {
            incr count
            if {[string trim $line] eq "" || [regexp "^$row\\r?\$" $line]} {
                continue
            }
            set found [llength [regexp -all -inline {\S+} $line]]
            if {$found != $width} {
                error "table $path line $count has $found fields, the header has $width"
            }
            error "table $path line $count has a field that is not a number: [string trim $line]"
        }
        error "table $path does not parse"
    }

    # expr reads 010 as octal, so only such fields are rewritten
    set flat $body
    if {[regexp {(?:^|\s)[-+]?0[0-9]+(?:\s|$)} $body]} {
        set flat [lmap field $body {scan $field %g}]
    }
    set variables {}
    for {set column 0} {$column < $width} {incr column} {
        lappend variables v$column
    }
    set table [dict create]
    set column 0
    foreach name $names {
        dict set table $name [lmap $variables $flat [list set v$column]]
        incr column
    }
    set scales [dict get $table [lindex $names 0]]
    if {$repeated eq "replace"} {
        set kept {}
        set previous ""
        set index 0
        foreach scale $scales {
            if {$previous ne "" && $scale <= $previous} {
                set kept [lreplace $kept end end]
            }
            lappend kept $index
            set previous $scale
            incr index
        }
        dict for {name values} $table {
            dict set table $name [lmap index $kept {lindex $values $index}]
        }
        set scales [dict get $table [lindex $names 0]]
    }
    set previous [lindex $scales 0]
    set count 1
    foreach scale [lrange $scales 1 end] {
        incr count
        if {$scale <= $previous} {
            error "table $path row $count: [lindex $names 0] $scale does not increase from $previous"
        }
        set previous $scale
    }
    return $table
}

# a list of finite numbers, at least minimum long
proc measure::check_list {what values {minimum 1}} {
    variable number
    if {[catch {llength $values} count]} {
        error "$what is not a list"
    }
    if {$count < $minimum} {
        if {$count == 0} {
            error "$what is empty"
        }
        error "$what has $count values, $minimum are needed"
    }
    if {![regexp "^\\s*(?:$number\\s+)*$number\\s*\$" $values]} {
        foreach value $values {
            if {![regexp "^$number\$" $value]} {
                error "$what holds \"$value\", not a finite number"
            }
        }
        error "$what is not a plain list of numbers"
    }
}

proc measure::check_number {what value} {
    variable number
    if {![regexp "^$number\$" $value]} {
        error "$what is \"$value\", not a finite number"
    }
}

proc measure::check_increasing {what values} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "$what do not increase: $value follows $previous"
        }
        set previous $value
    }
}

proc measure::check_wave {times values {what values}} {
    check_list times $times 2
    check_list $what $values 2
    if {[llength $times] != [llength $values]} {
        error "times has [llength $times] samples, $what has [llength $values]"
    }
    check_increasing times $times
}

# A sample at the level counts as high, so a wave that only touches the level
# from below gives a rise and a fall at the same instant.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall both}} {
        error "direction is \"$direction\", not rise, fall or both"
    }
    check_wave $times $values
    check_number level $level
    set edges {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$value0 < $level && $value1 >= $level} {
            if {$direction ne "fall"} {
                lappend edges [expr {$time0 + ($time1 - $time0) * ($level - $value0) / ($value1 - $value0)}]
            }
        } elseif {$value0 >= $level && $value1 < $level} {
            if {$direction ne "rise"} {
                lappend edges [expr {$time0 + ($time1 - $time0) * ($value0 - $level) / ($value0 - $value1)}]
            }
        }
        set time0 $time1
        set value0 $value1
    }
    return $edges
}

proc measure::rising_edges {times values level} {
    set rises [crossings $times $values $level rise]
    if {[llength $rises] < 2} {
        error "[llength $rises] rising crossings of $level, a whole period needs two"
    }
    return $rises
}

proc measure::frequency {times values level} {
    set rises [rising_edges $times $values $level]
    expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}
}

# widths in time order, highs and lows alternating
proc measure::pulse_widths {times values level} {
    set edges [crossings $times $values $level both]
    if {[llength $edges] < 2} {
        error "[llength $edges] crossings of $level, a whole pulse needs two"
    }
    set widths {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend widths [expr {$end - $start}]
    }
    return $widths
}

proc measure::min_pulse {times values level} {
    worst [pulse_widths $times $values $level] min
}

proc measure::duty {times values level} {
    set rises [rising_edges $times $values $level]
    set falls [crossings $times $values $level fall]
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set high 0.0
    foreach rise [lrange $rises 0 end-1] {
        set index [lsearch -sorted -real -bisect $falls $rise]
        incr index
        if {$index >= [llength $falls] || [lindex $falls $index] > $last} {
            error "no fall follows the rise at $rise"
        }
        set high [expr {$high + [lindex $falls $index] - $rise}]
    }
    expr {100.0 * $high / ($last - $first)}
}

# An fb edge exactly halfway between two is paired with the earlier one.
proc measure::phase_errors {ref_edges fb_edges} {
    check_list "reference edges" $ref_edges
    check_list "feedback edges" $fb_edges
    check_increasing "reference edges" $ref_edges
    check_increasing "feedback edges" $fb_edges
    set errors {}
    set index 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach ref $ref_edges {
        while {$index < $last && [lindex $fb_edges [expr {$index + 1}]] <= $ref} {
            incr index
        }
        set fb [lindex $fb_edges $index]
        if {$index < $last} {
            set next [lindex $fb_edges [expr {$index + 1}]]
            if {abs($next - $ref) < abs($fb - $ref)} {
                set fb $next
            }
        }
        lappend errors [expr {$fb - $ref}]
    }
    return $errors
}

proc measure::cycle_slips {ref_edges fb_edges from to} {
    check_list "reference edges" $ref_edges
    check_list "feedback edges" $fb_edges
    check_number from $from
    check_number to $to
    if {$to <= $from} {
        error "window \[$from, $to) is empty"
    }
    set count_ref 0
    foreach edge $ref_edges {
        if {$edge >= $from && $edge < $to} {
            incr count_ref
        }
    }
    if {$count_ref == 0} {
        error "no reference edge lies in \[$from, $to)"
    }
    set count_fb 0
    foreach edge $fb_edges {
        if {$edge >= $from && $edge < $to} {
            incr count_fb
        }
    }
    expr {$count_fb - $count_ref}
}

# value of a sampled wave at time, by linear interpolation
proc measure::sample {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $times] - 1} {
        set index [expr {[llength $times] - 2}]
    }
    set time0 [lindex $times $index]
    set time1 [lindex $times $index+1]
    set value0 [lindex $values $index]
    set value1 [lindex $values $index+1]
    expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}
}

proc measure::average_power {times current voltage from to} {
    check_wave $times $current current
    check_number voltage $voltage
    check_number from $from
    check_number to $to
    if {$to <= $from} {
        error "window \[$from, $to\] is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window \[$from, $to\] leaves the wave, which spans \[[lindex $times 0], [lindex $times end]\]"
    }
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    set time0 $from
    set current0 [sample $times $current $from]
    set charge 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time1 [lindex $times $index]
        set current1 [lindex $current $index]
        set charge [expr {$charge + 0.5 * ($current0 + $current1) * ($time1 - $time0)}]
        set time0 $time1
        set current0 $current1
    }
    if {$to > $time0} {
        set current1 [sample $times $current $to]
        set charge [expr {$charge + 0.5 * ($current0 + $current1) * ($to - $time0)}]
    }
    expr {-$charge * $voltage / ($to - $from)}
}

# The record is the longest whole number of offset periods from the first
# sample, so the sidebands lie that many bins from the carrier. The flat-top
# window reads a tone between bins within 0.01 dB, and its leakage lets a
# carrier between bins hide sidebands only below about -110 dBc once they are
# 10 bins away, hence the minimum of 10 periods.
proc measure::spur_dbc {times values carrier_hz offset_hz} {
    check_wave $times $values
    check_number "carrier frequency" $carrier_hz
    check_number "offset frequency" $offset_hz
    if {$offset_hz <= 0 || $carrier_hz <= $offset_hz} {
        error "carrier $carrier_hz Hz and offset $offset_hz Hz must satisfy 0 < offset < carrier"
    }
    set start [lindex $times 0]
    set periods [expr {int(floor(([lindex $times end] - $start) * $offset_hz * (1 + 1e-12)))}]
    if {$periods < 10} {
        error "the wave spans $periods offset periods, the measure needs 10"
    }
    set span [expr {$periods / double($offset_hz)}]

    # uniform resampling
    set end [lsearch -sorted -real -bisect $times [expr {$start + $span}]]
    set count [expr {max($end, int(ceil(64 * ($carrier_hz + $offset_hz) * $span)))}]
    set step [expr {$span / $count}]
    set samples {}
    set index 0
    set last [expr {[llength $times] - 2}]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $n * $step}]
        while {$index < $last && [lindex $times $index+1] <= $time} {
            incr index
        }
        set time0 [lindex $times $index]
        set value0 [lindex $values $index]
        lappend samples [expr {$value0 + ([lindex $values $index+1] - $value0) * ($time - $time0) / ([lindex $times $index+1] - $time0)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]

    # flat-top window and three single bins
    set pi [expr {acos(-1)}]
    set frequencies [list $carrier_hz [expr {$carrier_hz - $offset_hz}] [expr {$carrier_hz + $offset_hz}]]
    set real {0.0 0.0 0.0}
    set imaginary {0.0 0.0 0.0}
    set n 0
    foreach sample $samples {
        set angle [expr {2 * $pi * $n / $count}]
        set weight [expr {0.21557895 - 0.41663158 * cos($angle) + 0.277263158 * cos(2 * $angle)
            - 0.083578947 * cos(3 * $angle) + 0.006947368 * cos(4 * $angle)}]
        set value [expr {$weight * ($sample - $mean)}]
        foreach frequency $frequencies bin {0 1 2} {
            set cycles [expr {$frequency * $n * $step}]
            set phase [expr {2 * $pi * ($cycles - floor($cycles))}]
            lset real $bin [expr {[lindex $real $bin] + $value * cos($phase)}]
            lset imaginary $bin [expr {[lindex $imaginary $bin] - $value * sin($phase)}]
        }
        incr n
    }
    set amplitudes {}
    foreach x $real y $imaginary {
        lappend amplitudes [expr {hypot($x, $y)}]
    }
    lassign $amplitudes carrier lower upper
    if {$carrier == 0} {
        error "the wave has no component at the carrier $carrier_hz Hz"
    }
    set sideband [expr {max($lower, $upper)}]
    if {$sideband == 0} {
        error "the sidebands are exactly zero, the level in dBc is not finite"
    }
    expr {20 * log10($sideband / $carrier)}
}

proc measure::worst {values mode} {
    if {$mode ni {max min}} {
        error "mode is \"$mode\", not max or min"
    }
    check_list values $values
    tcl::mathfunc::$mode {*}$values
}

# ngspice writes a row twice at some event times, and read_table wants a
# rising scale, so only the last row of each time is kept
proc measure::read_event_table {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set kept [list [lindex $lines 0]]
    set previous ""
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        if {$time eq $previous} {
            set kept [lreplace $kept end end $line]
        } else {
            lappend kept $line
        }
        set previous $time
    }
    set unique [file rootname $path].unique[file extension $path]
    set handle [open $unique w]
    puts $handle [join $kept \n]
    close $handle
    return [read_table $unique]
}

# Frequency of each window after the first from a table's rising edges of
# one signal, windows of the given length from time zero with the first
# settle of each left out; an empty entry where a window holds fewer than
# three rising edges.
proc measure::window_frequencies {path signal level window settle count} {
    set table [read_table $path]
    set rises [crossings [dict get $table time] [dict get $table $signal] $level rise]
    set results {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index * $window + $settle}]
        set to [expr {($index + 1) * $window}]
        set edges {}
        foreach time $rises {
            if {$time >= $from && $time <= $to} {
                lappend edges $time
            }
        }
        if {[llength $edges] < 3} {
            lappend results {}
        } else {
            lappend results [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
        }
    }
    return $results
}
