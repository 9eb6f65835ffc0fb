package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fit.tcl]

proc near {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# frequency against dac code, as the loop bench fits it
set codes {-64 0 64 -416 96}
set frequencies [lmap x $codes {expr {3.75e9 + 530e3 * $x - 38.0 * $x * $x}}]

test fit-polynomial-known {a quadratic comes back exactly} -body {
    fit::polynomial $codes $frequencies 2
} -match near -result {1e-3 3.75e9 530e3 -38.0}

test fit-polynomial-line {a line fitted by least squares through scattered points} -body {
    fit::polynomial {0 1 2 3} {1.0 3.1 4.9 7.0} 1
} -match near -result {1e-9 1.03 1.98}

test fit-polynomial-order {a line through a parabola is not the parabola} -body {
    lindex [fit::polynomial {-1 0 1} {1 0 1} 1] 1
} -match near -result {1e-12 0.0}

test fit-polynomial-few {two points cannot fix a quadratic} -body {
    fit::polynomial {1 2} {1 4} 2
} -returnCodes error -match glob -result {*cannot fix*}

test fit-polynomial-repeated {repeated abscissas cannot fix a quadratic} -body {
    fit::polynomial {1 1 1} {1 2 3} 2
} -returnCodes error -match glob -result {*do not fix*}

test fit-polynomial-garbled {a field that is not a number} -body {
    fit::polynomial {0 1 x} {1 2 3} 1
} -returnCodes error -match glob -result {*not a number*}

test fit-polynomial-lengths {unequal lists} -body {
    fit::polynomial {0 1 2} {1 2} 1
} -returnCodes error -match glob -result {*against*}

test fit-evaluate-known {evaluation from the constant term up} -body {
    fit::evaluate {1.0 -2.0 0.5} 4.0
} -match near -result {1e-12 1.0}

test fit-solve-rising {the code that meets 3.75 GHz on a rising fit} -body {
    fit::solve {3.7e9 500e3} 3.75e9 0 1023
} -match near -result {1e-6 100.0}

test fit-solve-falling {the same on a falling fit} -body {
    fit::solve {3.8e9 -500e3} 3.75e9 0 1023
} -match near -result {1e-6 100.0}

test fit-solve-outside {a target outside the range fails} -body {
    fit::solve {3.7e9 500e3} 4.5e9 0 1023
} -returnCodes error -match glob -result {*outside*}

# loop bench helpers
source [file join $root benches loop.tcl]

test loop-offgrid {a corner moves half a picosecond off the grid} -body {
    list [loop::offgrid 1e-9] [loop::offgrid 29.0004e-9]
} -match near -result {1e-18 1.0005e-9 29.0005e-9}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test loop-table-repeated {a repeated time keeps its last row} -setup {
    set path [makeFile {} repeated.dat]
    write_file $path "time v(a)\n0 0.0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n"
} -body {
    set table [loop::read_table $path]
    list [dict get $table time] [dict get $table v(a)]
} -cleanup {
    removeFile repeated.dat
    removeFile repeated.unique.dat
} -result {{0 1e-12 2e-12} {0.0 0.2 0.3}}

test loop-table-garbled {a garbled row still fails} -setup {
    set path [makeFile {} garbled.dat]
    write_file $path "time v(a)\n0 0.0\n1e-12 x\n"
} -body {
    loop::read_table $path
} -cleanup {
    removeFile garbled.dat
    removeFile garbled.unique.dat
} -returnCodes error -match glob -result {*not a number*}

test loop-table-missing {a missing table fails} -body {
    loop::read_table [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*}

test loop-devices {devices counted through two levels, m not counted} -setup {
    set path [makeFile {} cells.spice]
    write_file $path [join {
        ".subckt inverter a y vdd vss"
        "N1 y a vdd vdd pmos_rvt l=20n nfin=2 m=4"
        "N2 y a vss vss nmos_rvt l=20n nfin=2"
        "C1 y vss 1f"
        ".ends"
        ".subckt chain a y vdd vss k=1"
        "x1 a b vdd vss inverter"
        "x2 b c vdd vss"
        "+ inverter"
        "x3 c y vdd vss inverter"
        ".ends"
    } \n]
} -body {
    loop::device_count [list $path] "xtop in out vdd 0 chain k=2\nxone out z vdd 0 inverter\nN9 z z 0 0 nmos_rvt"
} -cleanup {
    removeFile cells.spice
} -result 9

# least squares on basis rows

test fit-least-squares-known {two basis functions come back exactly} -body {
    set rows {}
    set ys {}
    foreach x {0.5 1.0 2.0 3.0} {
        lappend rows [list [expr {log($x)}] [expr {$x * $x}]]
        lappend ys [expr {0.8 * log($x) - 0.05 * $x * $x}]
    }
    fit::least_squares $rows $ys
} -match near -result {1e-12 0.8 -0.05}

test fit-least-squares-scatter {a mean through scattered values} -body {
    fit::least_squares {1 1 1 1} {1.0 2.0 4.0 5.0}
} -match near -result {1e-12 3.0}

test fit-least-squares-short-row {a row of the wrong length fails} -body {
    fit::least_squares {{1 2} {1} {1 3}} {1 2 3}
} -returnCodes error -match glob -result {*a row of 1 basis values among rows of 2}

test fit-least-squares-dependent {two equal basis functions fail} -body {
    fit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*do not fix the coefficients}

test fit-least-squares-garbled {a value that is not a number fails} -body {
    fit::least_squares {{1 2} {1 x} {1 3}} {1 2 3}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
