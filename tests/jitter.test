package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise.tcl]
set cases [file join $root tests cases jitter]
set scratch [makeDirectory jitter]
set script [file join $root scripts jitter.py]

# The expected result is a relative tolerance followed by the expected numbers.
proc near {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# figures of the budget script on one case, in the order named
proc figures {case names} {
    set figures [noise::budget [file join $::cases $case] [file join $::scratch [file rootname $case].dat]]
    lmap name $names {dict get $figures $name}
}

# the budget's exit status on one case
proc status {case} {
    catch {exec python3 $::script [file join $::cases $case] 2>@1} output options
    dict get [dict merge {-errorcode NONE} $options] -errorcode
}

# budget arithmetic

test jitter-edge-white {a white edge source through beta / (z - 1 + beta) integrates to fref / 6 of its level} -body {
    figures edge_white.json {jitter_ps divider_ps}
} -match near -result {0.002 0.12894 0.12894}

test jitter-ring-white {white noise into a node of constant ISF, with the loop's gain near zero} -body {
    figures ring_white.json {jitter_ps ring_thermal_ps ring_flicker_ps}
} -match near -result {0.002 0.50312 0.50312 0}

test jitter-band {the integration limits move the white figure as 1 / f1 - 1 / f2} -body {
    figures ring_white_band.json {ring_thermal_ps}
} -match near -result {0.002 0.15099}

test jitter-ring-flicker {a 1/f source into a node of constant ISF} -body {
    figures ring_flicker.json {jitter_ps ring_flicker_ps ring_thermal_ps}
} -match near -result {0.002 1.12540 1.12540 0}

test jitter-isf-double {twice the ISF gives twice the jitter} -body {
    figures ring_flicker_double.json {ring_flicker_ps}
} -match near -result {0.002 2.25080}

test jitter-isf-sign {flicker cancels through an ISF of opposite signs at two phases} -body {
    figures ring_flicker_alternating.json {ring_flicker_ps}
} -match near -result {1e-9 0}

test jitter-missing {a missing input file fails} -body {
    status no_such_case.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-garbled-isf {an ISF value that is not a number fails} -body {
    status garbled_isf.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-truncated {a truncated input fails} -body {
    status truncated.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-no-beta {a loop without beta fails} -body {
    status no_beta.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-unknown-node {a source on a node without an ISF fails} -body {
    status unknown_node.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-unstable {gains that make the loop unstable fail} -body {
    status unstable.json
} -result {CHILDSTATUS * 2} -match glob

test jitter-budget-garbled {a budget line that is not a figure is an error} -body {
    set path [file join $scratch garbled.py]
    spice::write $path "print('jitter_ps = 1.0')\nprint('ring_ps = nan')\n"
    set saved $noise::root
    file mkdir [file join $scratch fake scripts]
    file copy -force $path [file join $scratch fake scripts jitter.py]
    set noise::root [file join $scratch fake]
    set result [catch {noise::budget [file join $cases ring_white.json] [file join $scratch g.dat]} message]
    set noise::root $saved
    list $result [string match "*ring_ps = nan*" $message]
} -result {1 1}

# kick delays

# Crossings of three types at period T from t0, each kick at its time moving
# every later crossing by its delay.
proc crossings {kicks delays stop {period 267e-12}} {
    set types [dict create]
    foreach {type offset} [list v(out),rise 0.0 v(out),fall [expr {$period / 2}] v(xring.stage1),rise [expr {$period / 3}]] {
        set edges {}
        for {set n 0} {10e-12 + $n * $period + $offset < $stop} {incr n} {
            set time [expr {10e-12 + $n * $period + $offset}]
            foreach kick $kicks delay $delays {
                if {[lindex $kick 3] + 1e-12 < $time} {
                    set time [expr {$time + $delay}]
                }
            }
            lappend edges $time
        }
        dict set types $type $edges
    }
    return $types
}

test jitter-kick-delays {delays of either sign and the phase of each kick} -body {
    set kicks {{stage1 xring.stage1 2e-15 1.0e-9} {rail rail 2e-15 2.1e-9} {out out 2e-15 3.2e-9}}
    set delays {0.5e-12 -0.3e-12 1.0e-12}
    lassign [noise::kick_delays [crossings $kicks $delays 4.5e-9] $kicks 0.2e-9 1.25] period results
    set phases [lmap kick $kicks {expr {fmod(([lindex $kick 3] + 1e-12 - 10e-12) / 267e-12, 1.0)}}]
    list $period {*}[lmap result $results {lindex $result 5}] {*}[lmap result $results {lindex $result 4}]
} -match near -result [list 0.003 267e-12 0.5e-12 -0.3e-12 1.0e-12 {*}[lmap time {1.0e-9 2.1e-9 3.2e-9} {expr {fmod(($time + 1e-12 - 10e-12) / 267e-12, 1.0)}}]]

test jitter-kick-delays-too-few {an interval without a crossing of a type is an error} -body {
    set kicks {{stage1 xring.stage1 2e-15 1.0e-9} {rail rail 2e-15 1.2e-9}}
    list [catch {noise::kick_delays [crossings $kicks {0 0} 3e-9] $kicks 0.2e-9 1.25} message] [string match "*too few*" $message]
} -result {1 1}

test jitter-sensitivities {ISF in s/C by node, and the large kick where the ISF is largest against it} -body {
    set results {
        {stage1 xring.stage1 2e-15 0 0.0 0.4e-12}
        {stage1 xring.stage1 2e-15 0 0.5 -0.2e-12}
        {large xring.stage1 4e-15 0 0.45 -0.3e-12}
        {large xring.stage1 4e-15 0 0.05 0.9e-12}
        {rail rail 2e-15 0 0.1 0.6e-12}
    }
    lassign [noise::sensitivities $results] isf ratio
    list {*}[lmap pair [dict get $isf stage1] {lindex $pair 1}] [lindex [dict get $isf rail] 0 1] $ratio
} -match near -result {1e-6 200 -100 300 1.3235294}

test jitter-interpolate {periodic interpolation wraps past the last sample} -body {
    list [noise::interpolate {{0.1 1} {0.6 3}} 0.35] [noise::interpolate {{0.1 1} {0.6 3}} 0.95] [noise::interpolate {{0.1 1} {0.6 3}} 0.05]
} -match near -result {1e-9 2 1.6 1.2}

test jitter-split {the white level is the top of the grid and the rest lies above it} -body {
    concat {*}[noise::split_spectrum {5e-20 2e-20 1e-20 1e-20}]
} -match near -result {1e-9 1e-20 4e-20 1e-20 0 0}

# tables and netlists

test jitter-expand {nodes and devices of a nested instance, with drains and sources} -body {
    set path [file join $scratch cells.spice]
    spice::write $path ".subckt inner a b vdd vss\nN1 b a vss vss nmos_lvt l=20n nfin=2 m=1\nC1 b vss 1f\n.ends\n.subckt outer in out vdd vss\nN1 middle in vdd vdd pmos_lvt l=20n nfin=2 m=1\nx1 middle out vdd vss inner\n.ends\n"
    lassign [noise::expand [noise::subcircuits $path] {xtop source load vdd 0 outer}] nodes devices
    list $nodes $devices
} -result {xtop.middle {{n.xtop.n1 xtop.middle vdd} {n.xtop.x1.n1 load 0} {c.xtop.x1.c1 load 0 1e-15}}}

# edge points

# A window table with a falling at 1.01 ns and b rising at 1.04 ns, each
# over 20 ps and full swing, and c held at 0.3 V.
proc window_tables {folder {drop {}}} {
    file mkdir $folder
    set text " window_time e0 e1 e2\n"
    for {set n 0} {$n <= 2000} {incr n} {
        set time [expr {$n * 1e-12}]
        set a [expr {min(max(0.7 * (1.02e-9 - $time) / 20e-12, 0.0), 0.7)}]
        set b [expr {min(max(0.7 * ($time - 1.03e-9) / 20e-12, 0.0), 0.7)}]
        append text [format "%.6e %.6e %.6e %.6e\n" $time $a $b 0.3]
    }
    if {$drop ne ""} {
        set text [string map [list " $drop" ""] [lindex [split $text \n] 0]]\n[join [lmap line [lrange [split $text \n] 1 end] {lrange $line 0 end-1}] \n]
    }
    spice::write [file join $folder edges0.txt] $text
}

test jitter-edge-crossings {an edge and the one before its anchor, with window and voltages} -setup {
    set saved $noise::edge_points
    set noise::edge_points {pfd a fall b rise reference fref pfd b rise b rise reference fref}
} -body {
    window_tables [file join $scratch window]
    set points [noise::edge_crossings [file join $scratch window] {a b c} 0.7]
    set result {}
    foreach point $points {
        lappend result [dict get $point time] [dict get $point window] [dict get $point voltages c]
    }
    set result
} -cleanup {
    set noise::edge_points $saved
} -match near -result {1e-3 1.01e-9 20e-12 0.3 1.04e-9 20e-12 0.3}

test jitter-edge-crossings-missing {a node missing from the window tables is an error} -setup {
    set saved $noise::edge_points
    set noise::edge_points {pfd a fall b rise reference fref}
} -body {
    window_tables [file join $scratch window_short] e2
    list [catch {noise::edge_crossings [file join $scratch window_short] {a b c} 0.7} message] [string match "*node c is missing*" $message]
} -cleanup {
    set noise::edge_points $saved
} -result {1 1}

# a falling at the given time and b rising at 1.04 ns, each over 20 ps
proc lag_tables {folder fall} {
    file mkdir $folder
    set text " window_time e0 e1\n"
    for {set n 0} {$n <= 2000} {incr n} {
        set time [expr {$n * 1e-12}]
        set a [expr {min(max(0.7 * ($fall + 10e-12 - $time) / 20e-12, 0.0), 0.7)}]
        set b [expr {min(max(0.7 * ($time - 1.03e-9) / 20e-12, 0.0), 0.7)}]
        append text [format "%.6e %.6e %.6e\n" $time $a $b]
    }
    spice::write [file join $folder edges0.txt] $text
}

test jitter-edge-complement-late {a complement that follows its anchor by 3 ps is its edge} -setup {
    set saved $noise::edge_points
    set noise::edge_points {pfd a fall b rise reference fref}
} -body {
    lag_tables [file join $scratch lag_short] 1.043e-9
    dict get [lindex [noise::edge_crossings [file join $scratch lag_short] {a b} 0.7] 0] time
} -cleanup {
    set noise::edge_points $saved
} -match near -result {1e-3 1.043e-9}

test jitter-edge-complement-too-late {a falling edge 30 ps after the anchor belongs to no edge point} -setup {
    set saved $noise::edge_points
    set noise::edge_points {pfd a fall b rise reference fref}
} -body {
    lag_tables [file join $scratch lag_long] 1.07e-9
    list [catch {noise::edge_crossings [file join $scratch lag_long] {a b} 0.7} message] [string match "no fall crossing of a from 1 ns before to 10.0 ps after the b edge" $message]
} -cleanup {
    set noise::edge_points $saved
} -result {1 1}

# dac carries

test jitter-carry-points {each sweep point is the dac bench's code at that index} -body {
    set path [file join $scratch carry.txt]
    set text " v-sweep i(vtop) i(vtail_top)\n"
    set index 0
    foreach code [dac::codes] {
        append text "$index [expr {-1e-9 * $code}] -2e-3\n"
        incr index
    }
    spice::write $path $text
    set points [noise::carry_points $path 0.514]
    concat [dict get $points 0.514 0] [dict get $points 0.514 1023] [dict get $points 0.514 32] [dict get $points 0.514 992]
} -match near -result {1e-9 0 -2e-3 -1.023e-6 -2e-3 -3.2e-8 -2e-3 -9.92e-7 -2e-3}

test jitter-carry-short {a sweep with a point missing is an error} -body {
    set path [file join $scratch carry_short.txt]
    spice::write $path " v-sweep i(vtop) i(vtail_top)\n0 0 -2e-3\n1 -1e-6 -2e-3\n"
    list [catch {noise::carry_points $path 0.514} message] [string match "*2 points*" $message]
} -result {1 1}

test jitter-carry-deck {the sweep walks the controls through the dac bench's codes in order} -body {
    set text [noise::carry_deck {header h.spice vdd 0.7} cells.spice 67 0.514]
    regexp {(?n)^bunary_n0 unary_n0 0 v = pwl\(v\(index\), (.*)\)$} $text -> points
    set levels [dict values [split [string map {", " " "} $points] " "]]
    list [llength [dac::codes]] [lrange $levels 0 5] [regexp {(?n)^dc vindex 0 63 1$} $text]
} -result {64 {0.7 0.0 0.7 0.0 0.0 0.0} 1}

cleanupTests
