namespace eval fit {}

# least-squares coefficients of a sum of basis functions, given one row of
# basis values for each sample
proc fit::least_squares {rows ys} {
    set count [llength $rows]
    if {$count != [llength $ys]} {
        error "fit::least_squares: $count rows against [llength $ys] values"
    }
    set size [llength [lindex $rows 0]]
    if {$size == 0} {
        error "fit::least_squares: no basis functions"
    }
    if {$count < $size} {
        error "fit::least_squares: $count points cannot fix $size coefficients"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows y $ys {
        if {[llength $row] != $size} {
            error "fit::least_squares: a row of [llength $row] basis values among rows of $size"
        }
        foreach value [concat $row [list $y]] {
            if {![string is double -strict $value]} {
                error "fit::least_squares: not a number in ($row, $y)"
            }
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$size) [expr {$matrix($i,$size) + $y * [lindex $row $i]}]
        }
    }

    # gauss-jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$column)) > abs($matrix($pivot,$column))} {
                set pivot $row
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-300} {
            error "fit::least_squares: the samples do not fix the coefficients"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {$matrix($row,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($row,$j) [expr {$matrix($row,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {$matrix($i,$size) / $matrix($i,$i)}]
    }
    return $coefficients
}

# least-squares polynomial of the given order, coefficients from the constant up
proc fit::polynomial {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "fit::polynomial: [llength $xs] abscissas against [llength $ys] values"
    }
    if {[llength $xs] < $order + 1} {
        error "fit::polynomial: [llength $xs] points cannot fix an order $order polynomial"
    }
    set rows {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit::polynomial: not a number in ($x, $y)"
        }
        set row {}
        for {set i 0} {$i <= $order} {incr i} {
            lappend row [expr {pow($x, $i)}]
        }
        lappend rows $row
    }
    if {[catch {least_squares $rows $ys} coefficients]} {
        error "fit::polynomial: the abscissas do not fix an order $order polynomial"
    }
    return $coefficients
}

proc fit::evaluate {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

# x where a rising or falling polynomial meets target, by bisection inside [low, high]
proc fit::solve {coefficients target low high} {
    set f_low [expr {[evaluate $coefficients $low] - $target}]
    set f_high [expr {[evaluate $coefficients $high] - $target}]
    if {$f_low * $f_high > 0} {
        error "fit::solve: $target is outside the fitted range from $low to $high"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [expr {[evaluate $coefficients $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}
