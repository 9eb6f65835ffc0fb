namespace eval stimulus {
    variable top_code 1023
    variable unit 32
}

# Levels of the integral dac controls for a code, 1 for high. The upper five
# bits turn on unary units 0 to code / 32 - 1 in order of k, the lower five
# bits the binary units, and every control is active low.
proc stimulus::controls {code} {
    variable top_code
    variable unit
    if {![string is entier -strict $code] || $code < 0 || $code > $top_code} {
        error "dac code $code is not an integer from 0 to $top_code"
    }
    set levels {}
    set count [expr {$code / $unit}]
    for {set bit 0} {$bit < 31} {incr bit} {
        dict set levels unary_n$bit [expr {$count > $bit ? 0 : 1}]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set levels binary_n$bit [expr {($code >> $bit) & 1 ? 0 : 1}]
    }
    return $levels
}

# dac control pins in the order of the integral_dac .subckt line
proc stimulus::pins {} {
    set pins {}
    for {set bit 30} {$bit >= 0} {incr bit -1} {
        lappend pins unary_n$bit
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend pins binary_n$bit
    }
    return $pins
}

# digital level as a deck value
proc stimulus::level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# Piecewise-linear source that holds one level for each window, with an edge
# at the start of every window whose level differs from the one before.
proc stimulus::steps {levels window edge} {
    if {[llength $levels] == 0} {
        error "no levels for a piecewise-linear source"
    }
    set points "0 [lindex $levels 0]"
    set previous [lindex $levels 0]
    set start 0.0
    foreach level [lrange $levels 1 end] {
        set start [expr {$start + $window}]
        if {$level != $previous} {
            append points " [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $level"
            set previous $level
        }
    }
    return "pwl($points)"
}

proc stimulus::check_trim {trim} {
    if {![string is entier -strict $trim] || $trim < 0 || $trim > 127} {
        error "trim code $trim is not an integer from 0 to 127"
    }
}

# the bias and tdc_dac instances, with the trim bits and fast on their nodes
proc stimulus::bias_cells {} {
    set pins {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend pins trim$bit
    }
    set text "xbias ibias vdd 0 bias\n"
    append text "xtdc_dac [join $pins] ibias bias_tdc vtail fast vdd 0 tdc_dac\n"
    append text "cbias_tdc bias_tdc 0 '1f*cscale'\n"
    return $text
}

# Bias and tdc_dac at a trim code, giving vtail and bias_tdc. The filter
# bypass input fast is held low unless a source for it is given.
proc stimulus::bias {trim {fast 0}} {
    check_trim $trim
    set text [bias_cells]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append text "vtrim$bit trim$bit 0 [level [expr {($trim >> $bit) & 1}]]\n"
    }
    append text "vfast fast 0 $fast\n"
    return $text
}

# Bias and tdc_dac with the trim stepped from one code to another at a time,
# every changing bit with the same edge, as the calibration register moves.
proc stimulus::stepped_bias {before after time edge vdd fast} {
    check_trim $before
    check_trim $after
    set text [bias_cells]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set old [expr {($before >> $bit) & 1}]
        set new [expr {($after >> $bit) & 1}]
        if {$old == $new} {
            append text "vtrim$bit trim$bit 0 [level $old]\n"
        } else {
            append text "vtrim$bit trim$bit 0 [steps [list [expr {$old * $vdd}] [expr {$new * $vdd}]] $time $edge]\n"
        }
    }
    append text "vfast fast 0 $fast\n"
    return $text
}
