package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases model]

proc near {expected actual {tolerance 1e-9}} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The discrete loop y[n+1] = y[n] + beta e[n] + acc[n], acc[n+1] = acc[n] +
# rho e[n], e = x - y, driven by the reference phase x = A sin(2 pi k / M)
# from edge first on, as edge times: reference and fb edges of the run.
proc loop_sine {beta rho amplitude cycles first count {period 4e-9}} {
    set y 0.0
    set accumulated 0.0
    set refs {}
    set fbs {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$n < $first ? 0.0 : $amplitude * sin(2 * acos(-1) * ($n - $first) / $cycles)}]
        lappend refs [expr {1e-9 + $n * $period + $x}]
        lappend fbs [expr {1e-9 + $n * $period + $y}]
        set error [expr {$x - $y}]
        set y [expr {$y + $beta * $error + $accumulated}]
        set accumulated [expr {$accumulated + $rho * $error}]
    }
    dict create refs $refs fbs $fbs
}

# event record reader

test model-vcd-known {signals, levels and times from a record} -body {
    set signals [model::read_vcd [file join $cases events.vcd]]
    list [dict get $signals ref] [dict get $signals lock] [dict get $signals p2]
} -result {{0.0 0 2e-9 1 4e-9 0 6e-9 1 8e-9 0 1.05e-8 1 1.2e-8 0} {0.0 0 6e-9 1 1e-8 0} {0.0 1 1e-8 0}}

test model-vcd-edges {rising and falling edges} -body {
    set signals [model::read_vcd [file join $cases events.vcd]]
    list [model::edges [dict get $signals ref] rise] [model::edges [dict get $signals ref] fall]
} -result {{2e-9 6e-9 1.05e-8} {4e-9 8e-9 1.2e-8}}

test model-vcd-bus {a bus from its bits, most significant first} -body {
    set signals [model::read_vcd [file join $cases events.vcd]]
    model::bus_value $signals {p2 p1 p0}
} -result {0.0 7 1e-8 3}

test model-vcd-level {level before, at and after a change} -body {
    set signals [model::read_vcd [file join $cases events.vcd]]
    set lock [dict get $signals lock]
    list [model::level_at $lock 5.9e-9] [model::level_at $lock 6e-9] [model::level_at $lock 1.1e-8]
} -result {0 1 0}

test model-vcd-garbled {a change that is not a level fails} -body {
    model::read_vcd [file join $cases garbled.vcd]
} -returnCodes error -match glob -result {*cannot read the change*}

test model-vcd-timescale {a record without a timescale fails} -body {
    model::read_vcd [file join $cases no_timescale.vcd]
} -returnCodes error -match glob -result {*no timescale*}

test model-vcd-undeclared {a change of an undeclared signal fails} -body {
    model::read_vcd [file join $cases undeclared.vcd]
} -returnCodes error -match glob -result {*undeclared signal*}

test model-vcd-missing {a missing record fails} -body {
    model::read_vcd [file join $cases nothing.vcd]
} -returnCodes error -match glob -result {*does not exist*}

# relock and flag timing

test model-relock-known {lock falls after each request and rises again} -body {
    set lock {0 0 1e-6 1 2.1e-6 0 2.9e-6 1 5.05e-6 0 6.3e-6 1}
    lmap value [model::relock_times $lock {2e-6 5e-6}] {format %.4g $value}
} -result {9e-07 1.3e-06}

test model-relock-low {lock already low at the request counts from the request} -body {
    format %.4g [model::relock_times {0 0 1.5e-6 1} {1e-6}]
} -result {5e-07}

test model-relock-pulse {a pulse of lock before the lasting rise does not count} -body {
    set lock {0 1 2.02e-6 0 2.036e-6 1 2.04e-6 0 2.3e-6 1}
    format %.4g [model::relock_times $lock {2e-6} 4e-6]
} -result {3e-07}

test model-relock-order {each request gets its own lasting rise, longer or shorter} -body {
    set lock {0 1 1.1e-6 0 2.5e-6 1 3.1e-6 0 3.4e-6 1}
    lmap value [model::relock_times $lock {1e-6 3e-6} 5e-6] {format %.4g $value}
} -result {1.5e-06 4e-07}

test model-relock-falls {a lock that falls again before the next request gives no relock} -body {
    model::relock_times {0 0 1.5e-6 1 1.8e-6 0} {1e-6} 3e-6
} -result {{}}

test model-relock-high {a lock that never falls after the request gives no relock} -body {
    model::relock_times {0 0 1e-6 1} {2e-6}
} -result {{}}

test model-relock-next {no lock before the next request gives no relock for that one} -body {
    lmap value [model::relock_times {0 0 1e-6 1 2.1e-6 0 4.5e-6 1} {2e-6 4e-6} 6e-6] {
        if {$value eq ""} {string cat none} else {format %.4g $value}
    }
} -result {none 5e-07}

test model-relock-empty {no request fails} -body {
    model::relock_times {0 0} {}
} -returnCodes error -match glob -result {*requests*}

test model-flag-known {periods from the first missing edge to the flag} -body {
    set refs {0 4e-9 8e-9 1.2e-8}
    set flag {0 0 2.2e-8 1}
    near 1.5 [model::flag_periods $refs $flag 4e-9]
} -result 1

test model-flag-first {the first rise after the last edge counts, not a later one} -body {
    set flag {0 0 1.8e-8 1 1.9e-8 0 3e-8 1}
    near 0.5 [model::flag_periods {0 4e-9 8e-9 1.2e-8} $flag 4e-9]
} -result 1

test model-flag-early {a flag already high at the last edge fails} -body {
    model::flag_periods {0 4e-9 8e-9} {0 0 5e-9 1} 4e-9
} -returnCodes error -match glob -result {*high at the last reference edge*}

test model-flag-never {no flag fails} -body {
    model::flag_periods {0 4e-9 8e-9} {0 0} 4e-9
} -returnCodes error -match glob -result {*never rises*}

# frequency drift after the flag

proc fb_edges {periods} {
    set time 0.0
    set edges [list $time]
    foreach period $periods {
        set time [expr {$time + $period}]
        lappend edges $time
    }
    return $edges
}

test model-drift-known {largest drift over the window, N from the program} -body {
    # four periods at 4 ns with N = 15, then 3.96 ns (1.01% fast) and 4.02 ns
    set edges [fb_edges {4e-9 4e-9 4e-9 4e-9 3.96e-9 4.02e-9 4e-9 4e-9}]
    near 1.0101 [model::drift_pct $edges {0 7} 1.6e-8 1.5e-8 1.6e-8] 1e-4
} -result 1

test model-drift-order {the larger drift is found last as well as first} -body {
    set first [model::drift_pct [fb_edges {4e-9 4e-9 4e-9 4e-9 3.9e-9 4.02e-9 4e-9 4e-9 4e-9}] {0 7} 1.6e-8 1.6e-8 1.6e-8]
    set last [model::drift_pct [fb_edges {4e-9 4e-9 4e-9 4e-9 4.02e-9 4e-9 4e-9 3.9e-9 4e-9}] {0 7} 1.6e-8 1.6e-8 1.6e-8]
    list [near 2.5641 $first 1e-4] [near 2.5641 $last 1e-4]
} -result {1 1}

test model-drift-divide {a change of N is followed, not taken as drift} -body {
    # N = 15 at 4 ns, then N = 8 at 2.1333 ns: the ring stays at 3.75 GHz
    set edges [fb_edges {4e-9 4e-9 4e-9 4e-9 2.133333e-9 2.133333e-9 2.133333e-9}]
    near 0.0 [model::drift_pct $edges {0 7 1.5e-8 0} 1.6e-8 6e-9 1.6e-8] 1e-3
} -result 1

test model-drift-short {a record that ends inside the window fails} -body {
    model::drift_pct [fb_edges {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9}] {0 7} 1.6e-8 2e-6 1.6e-8
} -returnCodes error -match glob -result {*ends before the window*}

test model-drift-before {fewer than four periods before the loss fails} -body {
    model::drift_pct [fb_edges {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9}] {0 7} 1.2e-8 8e-9 1.2e-8
} -returnCodes error -match glob -result {*fewer than four*}

test model-drift-quiet {a long period between the loss and the flag is neither reference nor drift} -body {
    # the last reference edge at 16 ns, a period of 4.8 ns ending just before the flag
    set edges [fb_edges {4e-9 4e-9 4e-9 4e-9 4.8e-9 4e-9 4.02e-9 4e-9 4e-9}]
    near 0.4975 [model::drift_pct $edges {0 7} 2.081e-8 1.2e-8 1.8e-8] 1e-3
} -result 1

test model-drift-late-quiet {a quiet time after the flag fails} -body {
    model::drift_pct [fb_edges {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9}] {0 7} 1.2e-8 8e-9 1.6e-8
} -returnCodes error -match glob -result {*ends after the flag*}

# phase response

test model-discrete-first-order {proportional loop: bandwidth and no peaking} -body {
    set figures [model::discrete_figures 0.2 0 3 4e-9]
    list [near 8.9157e6 [dict get $figures bandwidth] 1e4] [near 0.0 [dict get $figures peaking] 1e-3]
} -result {1 1}

test model-discrete-second-order {proportional and integral loop, latency 1: bandwidth and peaking} -body {
    set figures [model::discrete_figures 0.18 0.02 1 4e-9]
    list [near 11.8032e6 [dict get $figures bandwidth] 2e4] [near 2.9594 [dict get $figures peaking] 0.02]
} -result {1 1}

test model-discrete-design {the design point of the architecture at latency 1} -body {
    set figures [model::discrete_figures 0.18 0.007 1 4e-9]
    list [near 9.4080e6 [dict get $figures bandwidth] 2e4] [near 1.2296 [dict get $figures peaking] 0.02]
} -result {1 1}

test model-discrete-latency {the fitted gains at tt with a latency of 3: about 10.5 MHz and 1.4 dB near 3 MHz} -body {
    set figures [model::discrete_figures 0.22 0.01 3 4e-9]
    set point [model::discrete_transfer 0.22 0.01 3 [expr {250e6 / 84}] 4e-9]
    list [near 10.4688e6 [dict get $figures bandwidth] 2e4] [near 1.3877 [dict get $figures peaking] 0.005] \
        [near 1.3877 [expr {20 * log10([model::complex_magnitude [dict get $point closed]])}] 1e-3] \
        [near 0.37295 [model::complex_magnitude [dict get $point error]] 1e-4]
} -result {1 1 1 1}

test model-discrete-period {a period twice as long halves the bandwidth} -body {
    near 4.4579e6 [dict get [model::discrete_figures 0.2 0 3 8e-9] bandwidth] 1e4
} -result 1

test model-discrete-garbled {a gain that is not a number fails} -body {
    model::discrete_transfer 0.2x 0.01 3 1e6 4e-9
} -returnCodes error -match glob -result {*beta*not a finite number*}

test model-discrete-flat {a loop that never falls to -3 dB fails} -body {
    model::discrete_figures 1 0 3 4e-9
} -returnCodes error -match glob -result {*stays above -3 dB*}

test model-lockin-sine {a sine of 3 over one period gives -3j, a cosine 3} -body {
    set sine [lmap k [lsearch -all [lrepeat 40 x] x] {expr {3 * sin(2 * acos(-1) * $k / 40.0)}}]
    set cosine [lmap k [lsearch -all [lrepeat 80 x] x] {expr {3 * cos(2 * acos(-1) * $k / 40.0)}}]
    lassign [model::lockin $sine 6.25e6 4e-9] re1 im1
    lassign [model::lockin $cosine 6.25e6 4e-9] re2 im2
    list [near 0 $re1 1e-12] [near -3 $im1 1e-12] [near 3 $re2 1e-12] [near 0 $im2 1e-12]
} -result {1 1 1 1}

test model-lockin-harmonic {a second harmonic and an offset leave the fundamental alone} -body {
    set values [lmap k [lsearch -all [lrepeat 40 x] x] {
        expr {2 * sin(2 * acos(-1) * $k / 40.0) + 5 * sin(4 * acos(-1) * $k / 40.0) + 7}}]
    model::complex_magnitude [model::lockin $values 6.25e6 4e-9]
} -result 2.0* -match glob

test model-lockin-partial {a window that holds no whole number of periods fails} -body {
    model::lockin [lrepeat 30 1.0] 6.25e6 4e-9
} -returnCodes error -match glob -result {*not a whole number*}

test model-lockin-garbled {a sample that is not a number fails} -body {
    model::lockin [concat [lrepeat 39 1.0] x] 6.25e6 4e-9
} -returnCodes error -match glob -result {*not a finite number*}

test model-lockin-empty {an empty window fails} -body {
    model::lockin {} 6.25e6 4e-9
} -returnCodes error -match glob -result {*empty*}

test model-crossing-known {-3 dB interpolated in dB against the logarithm of frequency} -body {
    set level [expr {20 * log10(sqrt(0.5))}]
    near [expr {exp(log(8e6) + (-1 - $level) / 3.0 * log(1.5))}] [model::crossing_3db {2e6 8e6 12e6} {1 -1 -4}] 1
} -result 1

test model-crossing-order {the points in any order give the same crossing} -body {
    expr {[model::crossing_3db {12e6 2e6 8e6 16e6} {-4 1 -1 -6}] == [model::crossing_3db {2e6 8e6 12e6 16e6} {1 -1 -4 -6}]}
} -result 1

test model-crossing-first {the first fall below -3 dB counts, not a later one} -body {
    near 10e6 [model::crossing_3db {2e6 10e6 12e6 14e6 16e6} {1 -3.0103 -4 -2 -5}] 1
} -result 1

test model-crossing-above {points that all lie above -3 dB fail} -body {
    model::crossing_3db {2e6 8e6 16e6} {1 0 -2.9}
} -returnCodes error -match glob -result {*above -3 dB*}

test model-crossing-below {points that start below -3 dB fail} -body {
    model::crossing_3db {2e6 8e6 16e6} {-3.5 -4 -6}
} -returnCodes error -match glob -result {*below -3 dB already*}

test model-crossing-garbled {a gain that is not a number fails} -body {
    model::crossing_3db {2e6 8e6 16e6} {1 x -6}
} -returnCodes error -match glob -result {*not a finite number*}

test model-crossing-count {more frequencies than gains fail} -body {
    model::crossing_3db {2e6 8e6 16e6} {1 -6}
} -returnCodes error -match glob -result {*against 2 gains*}

test model-modulation-plan {whole half periods of settling, the amplitude for two steps of error, the slope kept at each joint} -body {
    set plan [model::modulation_plan {124 1 84 1 16 3} 35 32 0.22 0.01 3 31.4e-12 4e-9]
    set point [model::discrete_transfer 0.22 0.01 3 [expr {250e6 / 84}] 4e-9]
    list [lmap segment $plan {dict get $segment first}] [lmap segment $plan {dict get $segment settling}] \
        [lmap segment $plan {dict get $segment cycles}] \
        [near [expr {-31.4e-12 / [model::complex_magnitude [dict get $point error]]}] [dict get [lindex $plan 1] amplitude] 1e-18] \
        [lmap segment $plan {expr {[dict get $segment amplitude] > 0}}]
} -result {{35 221 347} {62 42 32} {186 126 80} 1 {1 0 1}}

test model-modulation-odd {a modulation period of an odd number of reference periods fails} -body {
    model::modulation_plan {125 1} 35 32 0.22 0.01 3 31.4e-12 4e-9
} -returnCodes error -match glob -result {*not an even whole number*}

test model-modulation-events {each segment starts a quarter period before its first edge} -body {
    set plan [model::modulation_plan {40 1} 10 32 0.22 0.01 3 31.4e-12 4e-9]
    lassign [lindex [model::modulation_events $plan 2e-9 4e-9] 0] kind time frequency amplitude cycles
    list $kind [near 4.1e-8 $time 1e-18] [near 6.25e6 $frequency 1e-3] $cycles
} -result {modulate 1 1 80}

test model-schedule-modulated {edges follow the sine from the first edge after the event, falls half a period later} -body {
    set schedule [model::reference_schedule 2e-9 {{modulate 9e-9 6.25e6 40e-12 40}} 200e-9]
    set rises [dict get $schedule rise]
    list [llength $rises] [near 2.0005e-9 [lindex $rises 0] 1e-18] [near 10.0005e-9 [lindex $rises 2] 1e-18] \
        [near [expr {14.0005e-9 + 40e-12 * sin(2 * acos(-1) / 40)}] [lindex $rises 3] 1e-18] \
        [near 50.0405e-9 [lindex $rises 12] 1e-18] [near 90.0005e-9 [lindex $rises 22] 1e-18] \
        [near 170.0005e-9 [lindex $rises 42] 1e-18] \
        [near [expr {[lindex $rises 3] + 2e-9}] [lindex [dict get $schedule fall] 3] 1e-18]
} -result {50 1 1 1 1 1 1 1}

test model-schedule-step-stop {a step moves the edges after it, and a stop ends them} -body {
    set schedule [model::reference_schedule 2e-9 {{step 9e-9 50e-12} {stop 21e-9}} 100e-9 10e-12]
    lmap kind {rise fall} {lmap time [dict get $schedule $kind] {format %.6g $time}}
} -result {{2.005e-09 6.005e-09 1.0055e-08 1.4055e-08 1.8055e-08} {4.005e-09 8.005e-09 1.2055e-08 1.6055e-08 2.0055e-08}}

test model-schedule-overlap {two modulations over one edge fail} -body {
    model::reference_schedule 2e-9 {{modulate 9e-9 6.25e6 40e-12 40} {modulate 50e-9 6.25e6 40e-12 40}} 400e-9
} -returnCodes error -match glob -result {*overlap*}

test model-schedule-large {a modulation that would reorder the edges fails} -body {
    model::reference_schedule 2e-9 {{modulate 9e-9 6.25e6 600e-12 40}} 400e-9
} -returnCodes error -match glob -result {*reorder*}

test model-reference-short-edge {an edge shorter than 1 ps fails} -body {
    model::reference 2e-9 {} 10e-15 20e-9
} -returnCodes error -match glob -result {*shorter than 1e-12*}

test model-reference-modulated {a modulated reference is a piecewise linear source with both corners of every edge} -body {
    set text [model::reference 2e-9 {{modulate 9e-9 6.25e6 40e-12 40}} 1e-12 13e-9]
    string map {\n |} $text
} -result {vref ref 0 pwl(|+ 0 0 2e-09 0 2.001e-09 {vdd} 4e-09 {vdd}|+ 4.001e-09 0 6e-09 0 6.001e-09 {vdd} 8e-09 {vdd}|+ 8.001e-09 0 1e-08 0 1.0001e-08 {vdd} 1.2e-08 {vdd}|+ 1.2001e-08 0|+ )}

test model-edges-known {the largest deviation from the schedule, found last or first} -body {
    list [near 0.5e-12 [model::edge_deviation rise {1e-9 5e-9 9e-9} {1.0001e-9 5.0002e-9 9.0005e-9} 10e-9 1e-12 1e-12] 1e-18] \
        [near -0.5e-12 [model::edge_deviation rise {1e-9 5e-9 9e-9} {0.9995e-9 5.0002e-9 9.0001e-9} 10e-9 1e-12 1e-12] 1e-18]
} -result {1 1}

test model-edges-late {an edge read 33 ps late fails} -body {
    model::edge_deviation rise {1e-9 5e-9 9e-9} {1e-9 5.033e-9 9e-9} 10e-9 1e-12 2.5e-12
} -returnCodes error -match glob -result {*off their schedule*5.000000 ns is missing*}

test model-edges-extra {an edge that no schedule holds fails} -body {
    model::edge_deviation rise {1e-9 9e-9} {1e-9 5e-9 9e-9} 10e-9 1e-12 1e-12
} -returnCodes error -match glob -result {*5.000000 ns that no schedule holds*}

test model-edges-end {edges after the end of the record are not due} -body {
    model::edge_deviation rise {1e-9 5e-9 9e-9} {1e-9 5e-9} 8e-9 1e-12 1e-12
} -result 0.0

proc schedule_folder {name schedule record} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    if {$schedule ne ""} {
        spice::write [file join $dir reference.txt] $schedule
    }
    file copy [file join $::cases $record] [file join $dir events.vcd]
    return $dir
}

test model-check-reference {a record on its schedule passes} -body {
    set dir [schedule_folder check_on [case reference.txt] reference_on.vcd]
    set result [model::check_reference $dir [model::read_vcd [file join $dir events.vcd]]]
    file delete -force $dir
    dict get $result record
} -result 1.0*e-12 -match glob

test model-check-reference-late {a record with a reference edge 33 ps late fails} -body {
    set dir [schedule_folder check_late [case reference.txt] reference_late.vcd]
    set status [catch {model::check_reference $dir [model::read_vcd [file join $dir events.vcd]]} message]
    file delete -force $dir
    list $status [string match {*off their schedule*} $message]
} -result {1 1}

test model-check-reference-missing {a run without its schedule fails} -body {
    set dir [schedule_folder check_missing "" reference_on.vcd]
    set status [catch {model::check_reference $dir [model::read_vcd [file join $dir events.vcd]]} message]
    file delete -force $dir
    list $status [string match {*reference.txt does not exist*} $message]
} -result {1 1}

test model-check-reference-garbled {a schedule with a word for a time fails} -body {
    set dir [schedule_folder check_garbled "edge 1e-12\nrise 2.0005e-09\nfall soon\n" reference_on.vcd]
    set status [catch {model::check_reference $dir [model::read_vcd [file join $dir events.vcd]]} message]
    file delete -force $dir
    list $status [string match {*cannot read the line "fall soon"*} $message]
} -result {1 1}

test model-modulation-response {the lock-in transfer of a sampled loop is its discrete-time transfer} -body {
    set segments [list [dict create frequency [expr {250e6 / 40}] first 30 settling 120 cycles 200]]
    set modulated [loop_sine 0.2 0.01 40e-12 40 30 240]
    set base [loop_sine 0.2 0.01 0.0 40 30 240]
    set point [lindex [model::modulation_response $segments $modulated $base 1e-9 4e-9] 0]
    set expected [dict get [model::discrete_transfer 0.2 0.01 1 [expr {250e6 / 40}] 4e-9] closed]
    set error [dict get [model::discrete_transfer 0.2 0.01 1 [expr {250e6 / 40}] 4e-9] error]
    list [near [model::complex_magnitude $expected] [model::complex_magnitude [dict get $point transfer]] 1e-4] \
        [near [model::complex_phase $expected] [model::complex_phase [dict get $point transfer]] 0.05] \
        [near 40e-12 [dict get $point reference] 1e-16] [near 0 [dict get $point base] 1e-16] \
        [near [expr {40e-12 * [model::complex_magnitude $error]}] [dict get $point error] 1e-14]
} -result {1 1 1 1 1}

test model-modulation-short {a run that ends before its window fails} -body {
    set segments [list [dict create frequency [expr {250e6 / 40}] first 30 settling 120 cycles 200]]
    model::modulation_response $segments [loop_sine 0.2 0.01 40e-12 40 30 240] [loop_sine 0.2 0.01 0.0 40 30 200] 1e-9 4e-9
} -returnCodes error -match glob -result {*base run ends before the window*}

test model-flash-codes {passed taps less four at half a period after each edge} -body {
    set signals [dict create]
    foreach name [model::bus code 7] level {0 0 0 0 1 1 1 1} {
        dict set signals $name [list 0.0 $level]
    }
    dict set signals code3 {0.0 1 5e-9 0}
    dict set signals code7 {0.0 0 9e-9 1}
    model::flash_codes $signals {0 4e-9 8e-9} 4e-9
} -result {0 -1 0}

test model-flash-codes-unknown {an unknown bit fails} -body {
    set signals [dict create]
    foreach name [model::bus code 7] {
        dict set signals $name {0.0 x}
    }
    model::flash_codes $signals {0} 4e-9
} -returnCodes error -match glob -result {*code7 is x*}

test model-flash-codes-missing {a missing bit fails} -body {
    model::flash_codes [dict create code7 {0.0 0}] {0} 4e-9
} -returnCodes error -match glob -result {*no record of the flash code's code6*}

# scenario building

test model-change-order {every change of N once, from 15 to 15, with 8 at the half} -body {
    set order [model::change_order]
    set pairs {}
    foreach from [lrange $order 0 end-1] to [lrange $order 1 end] {
        lappend pairs $from-$to
    }
    list [llength $order] [llength [lsort -unique $pairs]] [lindex $order 0] [lindex $order 28] [lindex $order end] \
        [llength [lmap pair $pairs {expr {[regexp {^(\d+)-\1$} $pair] ? $pair : [continue]}}]]
} -result {57 56 15 8 15 0}

test model-register-table {rst_n, a write set up before its edge and held one period} -body {
    model::register_table 2e-9 {{write 5e-9 1 11}}
} -result {0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
1e-09 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
5e-09 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s 1s 1s 0s 0s 0s 1s 1s
9e-09 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
}

test model-register-range {a write of an address past 15 fails} -body {
    model::register_table 2e-9 {{write 5e-9 16 1}}
} -returnCodes error -match glob -result {*out of range*}

test model-register-close {two writes in one period fail} -body {
    model::register_table 2e-9 {{write 5e-9 0 8} {write 6e-9 0 9}}
} -returnCodes error -match glob -result {*too close*}

test model-events-unknown {an unknown event fails} -body {
    model::check_events {{halt 1e-6}}
} -returnCodes error -match glob -result {*unknown scenario event*}

test model-events-count {an event with a value missing fails} -body {
    model::check_events {{write 1e-6 0}}
} -returnCodes error -match glob -result {*takes 3 values*}

test model-events-number {an event with a word for a value fails} -body {
    model::check_events {{stop soon}}
} -returnCodes error -match glob -result {*not a number*}

test model-register-read-restart {a read holds its address without reg_we, a restart holds rst_n low a period} -body {
    set rows [split [string trim [model::register_table 2e-9 {{read 5e-9 6} {restart 20e-9}}]] \n]
    lmap row [lrange $rows 2 end] {list [lindex $row 0] [lindex $row 1] [join [lrange $row 18 end] ""]}
} -result {{5e-09 1s 0s1s1s0s0s} {9e-09 1s 0s0s0s0s0s} {2e-08 0s 0s0s0s0s0s} {2.4e-08 1s 0s0s0s0s0s}}

test model-register-read-close {a read in the period of a write fails} -body {
    model::register_table 2e-9 {{write 5e-9 0 8} {read 6e-9 2}}
} -returnCodes error -match glob -result {*register read too close*}

test model-events-read {a read takes a time and an address} -body {
    model::check_events {{read 1e-6 2 5}}
} -returnCodes error -match glob -result {*read takes 2 values*}

# reg_rdata as recorded bits, most significant first, from time and value
# pairs
proc rdata_record {pairs} {
    set signals [dict create]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach {at value} $pairs {
            lappend changes $at [expr {($value >> $bit) & 1}]
        }
        dict set signals reg_rdata$bit $changes
    }
    return $signals
}

# The reads of model::table_reads from 1 us with reference edges from 2 ns,
# and read data that shows, at each read's edge, the trim 68, band 20 - N
# and code 100 N - 1300 (so N = 8 and 9 give -500 and -400).
proc table_record {} {
    set events [model::table_reads 1e-6]
    set pairs {0.0 0}
    set divide ""
    foreach event $events {
        lassign $event kind time address data
        if {$kind eq "write"} {
            set divide $data
            continue
        }
        set edge [model::request_time 2e-9 $time]
        set value [expr {$address == 6 ? 68 : $address == 11 ? 20 - $divide : (100 * $divide - 1300) & 0xffff}]
        lappend pairs [expr {$edge - 1e-9}] $value [expr {$edge + 3e-9}] 0
    }
    list $events [rdata_record $pairs]
}

test model-table-reads {the trim, then N, band and code for each N, three periods apart} -body {
    set events [lmap event [model::table_reads 1e-6] {lreplace $event 1 1 [format %.4g [lindex $event 1]]}]
    list [llength $events] [lrange $events 0 3] [lindex $events end]
} -result {25 {{read 1e-06 6} {write 1.012e-06 10 8} {read 1.024e-06 11} {read 1.036e-06 12}} {read 1.288e-06 12}}

test model-read-table {trim, bands and signed codes of every N from the read data} -body {
    lassign [table_record] events signals
    set table [model::read_table $signals 2e-9 $events]
    list [dict get $table trim] [dict get $table band] [dict get $table code]
} -result {68 {8 12 9 11 10 10 11 9 12 8 13 7 14 6 15 5} {8 -500 9 -400 10 -300 11 -200 12 -100 13 0 14 100 15 200}}

test model-read-table-unknown {a read whose data is unknown fails} -body {
    lassign [table_record] events signals
    dict set signals reg_rdata3 [list 0.0 x]
    model::read_table $signals 2e-9 $events
} -returnCodes error -match glob -result {no read data at *}

test model-read-table-short {reads that miss an N fail} -body {
    lassign [table_record] events signals
    model::read_table $signals 2e-9 [lrange $events 0 end-3]
} -returnCodes error -match glob -result {*no band for every N*}

test model-read-table-no-n {a table read before the table's N is written fails} -body {
    lassign [table_record] events signals
    model::read_table $signals 2e-9 [lreplace $events 1 1]
} -returnCodes error -match glob -result {*before the table's N is written*}

test model-restore-events {the table written back from a time, then the trim with the restore bit} -body {
    set table [dict create trim 68 band {8 12 9 11 10 10 11 9 12 8 13 7 14 6 15 5} \
        code {8 -500 9 -400 10 -300 11 -200 12 -100 13 0 14 100 15 200}]
    set events [lmap event [model::restore_events $table 0.3e-6] {lreplace $event 1 1 [format %.4g [lindex $event 1]]}]
    list [llength $events] [lrange $events 0 2] [lrange $events end-1 end]
} -result {25 {{write 3e-07 10 8} {write 3.12e-07 11 12} {write 3.24e-07 12 65036}} {{write 5.76e-07 12 200} {write 5.88e-07 13 196}}}

test model-restore-events-range {a band outside 0 to 31 fails} -body {
    set table [dict create trim 68 band {8 32 9 11 10 10 11 9 12 8 13 7 14 6 15 5} \
        code {8 0 9 0 10 0 11 0 12 0 13 0 14 0 15 0}]
    model::restore_events $table 0.3e-6
} -returnCodes error -match glob -result {*N = 8 holds band 32*}

test model-request {a write is sampled by the next rising reference edge} -body {
    list [near 6e-9 [model::request_time 2e-9 5e-9]] [near 6e-9 [model::request_time 2e-9 6e-9]]
} -result {1 1}

test model-reference-stop {the stop ends the edges from the first rising edge after it, and the reference stays low} -body {
    string map {\n |} [model::reference 2e-9 {{stop 5e-9}} 1e-12 20e-9]
} -result {vref ref 0 pwl(|+ 0 0 2e-09 0 2.001e-09 {vdd} 4e-09 {vdd}|+ 4.001e-09 0|+ )}

# lock point and gains of the nominal set

test model-reference-edge {an edge of 10 ps is centred on its time, and a step moves the edges after it} -body {
    string map {\n |} [model::reference 2e-9 {{step 7e-9 50e-12}} 10e-12 14e-9]
} -result {vref ref 0 pwl(|+ 0 0 2e-09 0 2.01e-09 {vdd} 4e-09 {vdd}|+ 4.01e-09 0 6e-09 0 6.01e-09 {vdd} 8e-09 {vdd}|+ 8.01e-09 0 1.005e-08 0 1.006e-08 {vdd} 1.205e-08 {vdd}|+ 1.206e-08 0|+ )}

test model-lock-nominal {the nominal set locks N = 15 at band 5 near code 391} -body {
    lassign [model::lock_point $model::nominal 67 15] band code
    list $band [near 390.9 $code 0.5]
} -result {5 1}

test model-lock-unreachable {a target outside every band fails} -body {
    model::lock_point $model::nominal 67 40
} -returnCodes error -match glob -result {*no band*}

test model-gain-nominal {the design point gives an integral gain of 18 at the nominal set, from the designed steering} -body {
    model_fit::integral_gain [dict merge $model::nominal {trim 67}]
} -result 18

test model-gain-designed {the gain follows the designed steering, not a slip in the fitted share} -body {
    list [model_fit::integral_gain [dict merge $model::nominal {trim 67 steer_up 0.15 steer_dn 0.15}]] \
        [model_fit::integral_gain [dict merge $model::nominal {trim 67 dac_ratio 3.98e-4}]]
} -result {18 10}

test model-gain-beta {beta of the nominal set is gamma times the steering share} -body {
    lassign [model::lock_point $model::nominal 67 15] band code
    set gains [model::loop_gains $model::nominal 67 $band $code]
    list [near 0.79 [dict get $gains gamma] 1e-3] [near 0.1742 [dict get $gains beta] 1e-3]
} -result {1 1}

# the model's trim

proc unit_timing {charge tails} {
    lmap tail $tails {dict create replica [expr {$charge / $tail}] unloaded 0.0}
}

test model-trim-known {the highest trim at which the fitted replica is shorter than the period} -body {
    set fit [model_fit::model_trim [unit_timing 8.81e-6 {2400 2200 2000}] {2400 2200 2000}]
    list [dict get $fit trim] [near 3100 [dict get $fit unit_zero] 1e-6] [near -12.5 [dict get $fit unit_slope] 1e-9]
} -result {71 1 1}

test model-trim-none {a replica that is longer than the period at every trim fails} -body {
    model_fit::model_trim [unit_timing 20e-6 {2400 2200 2000}] {2400 2200 2000}
} -returnCodes error -match glob -result {*at no trim*}

test model-trim-garbled {a tail current that is not a number fails} -body {
    model_fit::model_trim [unit_timing 8.81e-6 {2400 2200 2000}] {2400 x 2000}
} -returnCodes error -match glob -result {*not a number*}

# fit readers

test model-time-constant {an exponential gives its time constant} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * 1e-8}]
        lappend times $time
        lappend values [expr {$time < 1e-8 ? 2e-3 : 2e-3 - 4e-4 * (1 - exp(-($time - 1e-8) / 1e-6))}]
    }
    near 1e-6 [model_fit::time_constant $times $values 1e-8] 2e-8
} -result 1

test model-time-constant-unsettled {a response still moving at the end fails} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-8}]
        lappend values [expr {$k < 1 ? 0.0 : 1 - exp(-$k * 1e-8 / 1e-6)}]
    }
    model_fit::time_constant $times $values 1e-8
} -returnCodes error -match glob -result {*not settled*}

test model-timing {unit delays from the start edge} -body {
    set delays [model_fit::read_timing [case timing.log]]
    list [near 3.97706e-9 [dict get $delays replica] 1e-14] [near 1.4169e-10 [dict get $delays single] 1e-15]
} -result {1 1}

test model-timing-missing {a missing measure fails} -body {
    model_fit::read_timing [case timing_missing.log]
} -returnCodes error -match glob -result {*single_time is missing*}

test model-currents {current, ring_top and rail of each case} -body {
    model_fit::read_currents [case currents.log] 2
} -result {{2.393815e-03 5.150742e-01 3.374e-01} {2.163775e-03 5.042128e-01 3.301e-01}}

test model-currents-failed {a failed measure fails} -body {
    model_fit::read_currents [case currents_failed.log] 2
} -returnCodes error -match glob -result {*top1 is missing*}

test model-ports {ports of a cell as netlisted, continuation lines included} -body {
    model_fit::ports [file join $cases tdc_dac.spice] tdc_dac
} -result {trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias bias_tdc vtail fast vdd vss}

test model-ports-missing {a cell that the netlist lacks fails} -body {
    model_fit::ports [file join $cases tdc_dac.spice] bias
} -returnCodes error -match glob -result {*no subcircuit bias*}

test model-relock-plan {the three runs make every change of N, each from 15, and end as their losses need} -body {
    set pairs {}
    set endings {}
    foreach {name divides ending divide} [bench::relock_plan] {
        foreach from [concat 15 [lrange $divides 0 end-1]] to $divides {
            lappend pairs $from-$to
        }
        lappend endings [expr {$ending eq "lock" ? [lindex $divides end] == $divide : [lindex $divides end] != $divide}]
    }
    set unique [lsort -unique $pairs]
    list [llength $pairs] [llength $unique] [llength [lmap pair $unique {expr {[regexp {^(\d+)-\1$} $pair] ? $pair : [continue]}}]] $endings
} -result {58 56 0 {1 1 1}}

test model-relock-missed {a request without a lasting lock in its slot stops the bench} -body {
    bench::read_relock relock_a [dict create lock {0 1 1.0e-6 0 1.3e-6 1 2.2e-6 0}] {1.0e-6 2.2e-6} 3.4e-6
} -returnCodes error -match glob -result {*no lasting lock within the slot after the requests at 2.200 us*}

test model-relock-kept {a lasting lock in every slot gives each relock time} -body {
    lmap time [bench::read_relock relock_a [dict create lock {0 1 1.0e-6 0 1.3e-6 1 2.2e-6 0 2.6e-6 1}] {1.0e-6 2.2e-6} 3.4e-6] {
        format %.2f [expr {$time * 1e6}]
    }
} -result {0.30 0.40}

test model-read-restore {the warm start's lasting lock, from the start of the run} -body {
    format %.3f [expr {[bench::read_restore relock_a [dict create lock {0 0 2.2e-6 1 2.21e-6 0 2.45e-6 1}] 3.2e-6] * 1e6}]
} -result 2.450

test model-read-restore-late {a warm start without a lasting lock before the first request stops the bench} -body {
    bench::read_restore relock_a [dict create lock {0 0 2.4e-6 1 2.5e-6 0 3.3e-6 1}] 3.2e-6
} -returnCodes error -match glob -result {relock_a: the warm start gives no lasting lock before the first request at 3.200 us}

test model-bridges-late {outputs read a reference edge later take the slow edge, the rest 10 ps} -body {
    set lines [model::bridges {ref} {gate p0 p1} 200e-12 {p0 p1}]
    list [lindex $lines 1] [lindex $lines 2] [string match {*t_rise=10p*} [lindex $lines 4]] [string match {*logic_late*t_rise=2e-10*} [lindex $lines 5]]
} -result [list "alogic_out \[gate_d\]\n+ \[gate\] logic_drive" "alogic_late \[p0_d p1_d\]\n+ \[p0 p1\] logic_late" 1 1]

test model-bridges-prompt {without late outputs every output keeps 10 ps edges and no slow model is written} -body {
    set lines [model::bridges {ref} {gate p0} 200e-12]
    list [llength $lines] [llength [lsearch -all $lines *logic_late*]]
} -result {4 0}

# A reference that runs to its stop time, whose last edge the bridge placed
# 57 ps after it, and a flag 2.143 ns after the first missing edge.
proc loss_signals {} {
    set ref {0 0}
    for {set k 0} {$k < 10} {incr k} {
        set rise [expr {2e-9 + 4e-9 * $k + ($k == 9 ? 57e-12 : 0)}]
        lappend ref $rise 1 [expr {4e-9 * $k + 4e-9}] 0
    }
    set fb {0 0}
    for {set k 0} {$k < 600} {incr k} {
        lappend fb [expr {1e-9 + 4e-9 * $k}] 1 [expr {3e-9 + 4e-9 * $k}] 0
    }
    dict create ref $ref ref_lost {0 0 44.2e-9 1} fb $fb p2 {0 0} p1 {0 0} p0 {0 0}
}

test model-read-loss-late-edge {an edge placed just after the stop time is present, and the first missing edge follows it} -body {
    near 0.53575 [lindex [bench::read_loss case [loss_signals] 38e-9 2.4e-6] 0] 1e-6
} -result 1

# A stand-in ngspice that reports an analysis time of 99 s, which is elapsed
# time, and writes a record of the reference on the schedule beside its deck
# unless its folder is named bare.
proc model_stand_in {dir} {
    file mkdir [file join $dir bin]
    set script "#!/bin/sh\necho 'Total analysis time (seconds) = 99'\n"
    append script "\[ \"\$(basename \"\$(pwd)\")\" = bare \] && exit 0\n"
    set header {$timescale 1 fs $end\n$var wire 1 ! ref_d $end\n$enddefinitions $end\n#0\n0!\n}
    append script "{ printf '$header'; awk '/^rise/ {printf \"%.0f 1\\n\", \$2 * 1e15} /^fall/ {printf \"%.0f 0\\n\", \$2 * 1e15}' reference.txt | sort -n | awk '{print \"#\" \$1; print \$2 \"!\"}'; } > events.vcd\n"
    spice::write [file join $dir bin ngspice] $script
    file attributes [file join $dir bin ngspice] -permissions 0755
}

proc with_model_stand_in {dir body} {
    set path $::env(PATH)
    set ::env(PATH) "[file join $dir bin]:$path"
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/none"}]
    set status [catch {uplevel 1 $body} result options]
    set ::env(PATH) $path
    return -options $options $result
}

test model-run-cpu {the CPU seconds of a run are the runner's account, not the log's analysis time} -body {
    set dir [file join [tcltest::temporaryDirectory] model_run_cpu]
    file delete -force $dir
    model_stand_in $dir
    set parameters [model::nominal_parameters $dir]
    set result [with_model_stand_in $dir {model::run $dir good $parameters {} 5e-9}]
    set cpu [dict get $result cpu]
    list [expr {$cpu == [spice::spent [file join $dir good]] && $cpu < 99}] [dict get $result events] \
        [file delete -force $dir]
} -result {1 {ref {0.0 0 2.0005*e-*9 1 4.0005*e-*9 0}} {}} -match glob -errorOutput *

test model-run-no-record {a run that leaves no record fails} -body {
    set dir [file join [tcltest::temporaryDirectory] model_run_bare]
    file delete -force $dir
    model_stand_in $dir
    set parameters [model::nominal_parameters $dir]
    set status [catch {with_model_stand_in $dir {model::run $dir bare $parameters {} 1e-6}} message]
    file delete -force $dir
    list $status [string match {*events.vcd*} $message]
} -result {1 1} -match glob -errorOutput *

# The ring alone at the nominal set, fed 2.436 mA so that it runs at N
# times 250 MHz with no excess phase, and a 30% current pulse of 15 ps at a
# time given. Returns the first three rising fb crossings.
proc delay_line_edges {dir pulse} {
    set parameters [dict merge $model::nominal {first_edge 1e-9 start 0 edge_time 20e-12
        edge_steps 20 ring_clock_on 1}]
    set folder [spice::folder $dir [format pulse%.0f [expr {$pulse * 1e12}]] [list $model::oscillator_osdi]]
    set on [expr {$pulse + 2e-12}]
    set off [expr {$pulse + 17e-12}]
    set lines [list "* ring alone" ".param vdd=0.7" ".include [file join $::root model ring.sp]"]
    lappend lines [model::oscillator_card $parameters]
    lappend lines "xring vtail 0 0 vdd 0 vdd divide rail tail fb ring_clock vdd 0 ring_behavioural delay=39.4p"
    # the rail needs a capacitance for the first time step
    lappend lines "vdd vdd 0 0.7" "vtail vtail 0 0" "vdivide divide 0 15" "crail rail 0 0.1p"
    lappend lines "irail 0 rail pwl(0 2.436e-3 [model::number $pulse] 2.436e-3 [model::number $on] 3.1668e-3 [model::number [expr {$off - 2e-12}]] 3.1668e-3 [model::number $off] 2.436e-3)"
    lappend lines ".options method=trap" ".tran 1e-9 9.5e-9 0 1e-9" ".control" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata wave.dat v(fb)" ".endc" ".end"
    spice::write [file join $folder ring.cir] "[join $lines \n]\n"
    spice::run $folder ring.cir 120
    set wave [model::read_wave [file join $folder wave.dat]]
    lrange [measure::crossings [dict get $wave time] [dict get $wave v(fb)] 0.35 rise] 0 2
}

test model-divider-delay {a current pulse inside the divider's delay before an fb edge moves only the next edge, and one before it moves that edge} -body {
    set dir [file join [tcltest::temporaryDirectory] model_divider_delay]
    file delete -force $dir
    set quiet [delay_line_edges $dir 9.2e-9]
    set inside [delay_line_edges $dir 4.975e-9]
    set before [delay_line_edges $dir 4.945e-9]
    file delete -force $dir
    set moved [expr {[lindex $quiet 2] - [lindex $inside 2]}]
    list [near 1.01e-9 [lindex $quiet 0] 0.3e-12] [near 5.01e-9 [lindex $quiet 1] 0.3e-12] \
        [near 9.01e-9 [lindex $quiet 2] 0.3e-12] [near [lindex $quiet 1] [lindex $inside 1] 0.1e-12] \
        [expr {$moved > 2e-12 && $moved < 4e-12}] \
        [near [lindex $quiet 1] [expr {[lindex $before 1] + $moved}] 0.3e-12] \
        [near [lindex $inside 2] [lindex $before 2] 0.3e-12]
} -result {1 1 1 1 1 1 1}

cleanupTests
