package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts oscillator_fit.tcl]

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

# a ring with known equations, wide ranges so that nothing is clamped
set known [dict create \
    i_rail 3.0e-3 v_center 0.35 i_band 0.002 i_band2 -0.0003 r_voltage 14.0 r_voltage2 -40.0 \
    w_low -1 w_high 1 f_center 3.8e9 i_center 2.8e-3 band_center 5 \
    f_band -0.05 f_band2 0.0008 f_band3 0.0 gamma 0.8 gamma_band 0.01 gamma_band2 -0.001 \
    gamma_current 0.004 u_low -5 u_high 5]

# samples at three bands and four currents, the rail voltage solved from
# the known current equation by bisection
proc samples {fit bands currents} {
    set samples {}
    foreach band $bands {
        foreach current $currents {
            set low 0.1
            set high 0.6
            for {set i 0} {$i < 80} {incr i} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[oscillator_fit::rail_current $fit $band $middle] > $current} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            lappend samples [list $band $current [oscillator_fit::frequency $fit $band $current] $middle]
        }
    }
    return $samples
}
set known_samples [samples $known {4 5 6} {2.0e-3 2.5e-3 3.0e-3 3.5e-3}]

# equations

test rail-current-center {the current at the centre voltage and band is i_rail} -body {
    oscillator_fit::rail_current $known 5 0.35
} -match near -result {1e-12 3.0e-3}

test rail-current-slope {the current rises as exp of r_voltage times the voltage step} -body {
    expr {log([oscillator_fit::rail_current $known 5 0.351] / [oscillator_fit::rail_current $known 5 0.349]) / 0.002}
} -match near -result {1e-6 14.0}

test rail-current-tangent {outside the fitted range the logarithm goes on along its tangent} -body {
    set clamped [dict replace $known w_low -0.01 w_high 0.01]
    set slope [expr {14.0 - 80.0 * 0.01}]
    list [expr {log([oscillator_fit::rail_current $clamped 5 0.45] / [oscillator_fit::rail_current $clamped 5 0.36]) / 0.09}] \
        [expr {[oscillator_fit::rail_current $clamped 5 0.0] > 0}]
} -match near -result [list 1e-9 [expr {14.0 - 80.0 * 0.01}] 1]

test frequency-center {the frequency at the centre current and band is f_center} -body {
    oscillator_fit::frequency $known 5 2.8e-3
} -match near -result {1e-3 3.8e9}

test frequency-gamma {d ln f / d ln I at the centre is gamma} -body {
    expr {log([oscillator_fit::frequency $known 5 [expr {2.8e-3 * 1.001}]] / [oscillator_fit::frequency $known 5 [expr {2.8e-3 / 1.001}]]) / (2 * log(1.001))}
} -match near -result {1e-6 0.8}

test frequency-band {a band up lowers the frequency by f_band in ln f} -body {
    expr {log([oscillator_fit::frequency $known 6 2.8e-3] / [oscillator_fit::frequency $known 5 2.8e-3])}
} -match near -result {1e-12 -0.0492}

# fit arithmetic on known answers

test fit-known {samples of known equations give the same terms back} -body {
    set fit [oscillator_fit::fit $known_samples]
    list [dict get $fit band_center] [dict get $fit gamma_current] [dict get $fit gamma_band] \
        [dict get $fit gamma_band2] [dict get $fit i_band] [dict get $fit i_band2] [dict get $fit r_voltage2]
} -match near -result {1e-9 5 0.004 0.01 -0.001 0.002 -0.0003 -40.0}

test fit-known-frequency {the fitted frequency matches the known one between samples} -body {
    set fit [oscillator_fit::fit $known_samples]
    lmap point {{5 2.8e-3} {4.5 2.2e-3} {6 3.3e-3}} {
        expr {[oscillator_fit::frequency $fit {*}$point] / [oscillator_fit::frequency $known {*}$point]}
    }
} -match near -result {1e-9 1 1 1}

test fit-known-gamma {the fitted gain at the known centre current is gamma} -body {
    set fit [oscillator_fit::fit $known_samples]
    expr {log([oscillator_fit::frequency $fit 5 [expr {2.8e-3 * 1.001}]] / [oscillator_fit::frequency $fit 5 [expr {2.8e-3 / 1.001}]]) / (2 * log(1.001))}
} -match near -result {1e-6 0.8}

test fit-known-current {the fitted rail current matches the known one at a voltage between samples} -body {
    set fit [oscillator_fit::fit $known_samples]
    expr {[oscillator_fit::rail_current $fit 4 0.347] / [oscillator_fit::rail_current $known 4 0.347]}
} -match near -result {1e-9 1.0}

test fit-known-errors {an exact fit reports no error in either equation} -body {
    set fit [oscillator_fit::fit $known_samples]
    list [dict get $fit frequency_error] [dict get $fit current_error]
} -match near -result {1e-9 0 0}

test fit-ranges {the fitted ranges are those of the samples} -body {
    set fit [oscillator_fit::fit $known_samples]
    list [dict get $fit u_low] [dict get $fit u_high]
} -match near -result [list 1e-9 [expr {log(2.0e-3 / sqrt(sqrt(2.0e-3 * 2.5e-3 * 3.0e-3 * 3.5e-3)))}] \
    [expr {log(3.5e-3 / sqrt(sqrt(2.0e-3 * 2.5e-3 * 3.0e-3 * 3.5e-3)))}]]

test fit-one-band {one band fixes no band term} -body {
    set fit [oscillator_fit::fit [samples $known {5} {2.0e-3 2.5e-3 3.0e-3 3.5e-3}]]
    list [dict get $fit f_band] [dict get $fit gamma_band] [dict get $fit i_band] \
        [expr {[oscillator_fit::frequency $fit 5 2.8e-3] * 1e-9}]
} -match near -result {1e-9 0 0 0 3.8}

test fit-error-reported {a sample 1% fast shows as a frequency error near 1%} -body {
    set samples $known_samples
    lset samples 5 2 [expr {[lindex $samples 5 2] * 1.01}]
    set error [dict get [oscillator_fit::fit $samples] frequency_error]
    expr {$error < -0.005 && $error > -0.01}
} -result 1

test fit-empty {no samples fail} -body {
    oscillator_fit::fit {}
} -returnCodes error -result {no oscillator samples to fit}

test fit-garbled {a sample that is not four numbers fails} -body {
    oscillator_fit::fit [lreplace $known_samples 2 2 {5 2.5e-3 fast 0.34}]
} -returnCodes error -match glob -result {*holds something other than numbers}

test fit-short {a sample of three numbers fails} -body {
    oscillator_fit::fit [lreplace $known_samples 2 2 {5 2.5e-3 3.8e9}]
} -returnCodes error -match glob -result {*is not {band current frequency rail_voltage}}

test fit-negative {a negative current fails} -body {
    oscillator_fit::fit [lreplace $known_samples 2 2 {5 -2.5e-3 3.8e9 0.34}]
} -returnCodes error -match glob -result {*is not positive}

test fit-falling {a rail current that falls with voltage fails} -body {
    set samples {}
    foreach sample $known_samples {
        lassign $sample band current frequency voltage
        lappend samples [list $band $current $frequency [expr {0.7 - $voltage}]]
    }
    oscillator_fit::fit $samples
} -returnCodes error -match glob -result {*falls with rising voltage*}

test fit-too-few {fewer samples than coefficients fail} -body {
    oscillator_fit::fit [lrange $known_samples 0 1]
} -returnCodes error -match glob -result {*cannot fix*}

# parameters

test parameters-order {every parameter of the module is written} -body {
    set fit [dict merge $known [dict create delay 40e-12]]
    lmap word [oscillator_fit::parameters $fit] {lindex [split $word =] 0}
} -result {i_rail v_center i_band i_band2 r_voltage r_voltage2 w_low w_high f_center i_center band_center f_band f_band2 f_band3 gamma gamma_band gamma_band2 gamma_current u_low u_high delay}

test parameters-missing {a fit without the divider delay fails} -body {
    oscillator_fit::parameters $known
} -returnCodes error -result {the oscillator fit has no delay}

# mean of a wave

test mean-ramp {the mean of a ramp is its middle value} -body {
    oscillator_fit::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5
} -match near -result {1e-12 2.0}

test mean-step {the mean weighs each level by its time} -body {
    oscillator_fit::mean {0 1 1.000001 4} {1 1 3 3} 0 4
} -match near -result {1e-5 2.5}

test mean-outside {a window past the wave fails} -body {
    oscillator_fit::mean {0 1 2} {0 1 2} 0.5 3
} -returnCodes error -match glob -result {no wave from*}

# sweep reader on a made-up table: a square clock at a known frequency in
# each window, a known rail level, and fb 30 ps after chosen clock edges

proc sweep_table {frequencies rails fb_after} {
    set window $oscillator_fit::window
    set lead $oscillator_fit::lead
    set times {}
    set clock {}
    set rail {}
    set fb {}
    set step 1e-12
    set count [expr {int(round(($lead + [llength $frequencies] * $window) / $step))}]
    set fb_times {}
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set index [expr {max(min(int(($time - $lead) / $window), [llength $frequencies] - 1), 0)}]
        set start [expr {$lead + $index * $window}]
        set phase [expr {[lindex $frequencies $index] * ($time - $start) + 0.25}]
        set position [expr {$phase - floor($phase)}]
        lappend times $time
        lappend clock [expr {0.35 - 0.35 * cos(2 * acos(-1) * $phase)}]
        lappend rail [lindex $rails $index]
    }
    foreach time $times {
        set high 0
        foreach edge $fb_after {
            if {$time >= $edge + 30e-12 && $time < $edge + 530e-12} {set high 1}
        }
        lappend fb [expr {$high ? 0.7 : 0.0}]
    }
    dict create time $times v(clock) $clock v(rail) $rail v(fb) $fb
}

test read-sweep-known {frequency and rail level of each window, and the divider delay} -body {
    set table [sweep_table {3.0e9 4.0e9} {0.33 0.36} {}]
    set edges [measure::crossings [dict get $table time] [dict get $table v(clock)] 0.35 rise]
    set table [sweep_table {3.0e9 4.0e9} {0.33 0.36} [list [lindex $edges end-1]]]
    set result [oscillator_fit::read_sweep $table {{5 2e-3} {6 3e-3}} 0.7]
    concat {*}[lmap sample [dict get $result samples] {lrange $sample 0 1}] \
        [lmap sample [dict get $result samples] {expr {[lindex $sample 2] * 1e-9}}] \
        [lmap sample [dict get $result samples] {lindex $sample 3}] \
        [expr {[dict get $result delays] * 1e9}]
} -match near -result {1e-3 5 2e-3 6 3e-3 3.0 4.0 0.33 0.36 0.030}

test read-sweep-order {the windows keep the order of the points} -body {
    set table [sweep_table {4.0e9 3.0e9} {0.36 0.33} {}]
    set edges [measure::crossings [dict get $table time] [dict get $table v(clock)] 0.35 rise]
    set table [sweep_table {4.0e9 3.0e9} {0.36 0.33} [list [lindex $edges end-1]]]
    lmap sample [dict get [oscillator_fit::read_sweep $table {{6 3e-3} {5 2e-3}} 0.7] samples] {
        expr {[lindex $sample 2] * 1e-9}
    }
} -match near -result {2e-3 4.0 3.0}

test read-sweep-stopped {a window with a stopped ring fails} -body {
    set table [sweep_table {3.0e9 0.5e9} {0.33 0.36} {}]
    oscillator_fit::read_sweep $table {{5 2e-3} {6 3e-3}} 0.7
} -returnCodes error -match glob -result {band 6 at 0.003 A gives * clock edges*}

test read-sweep-no-fb {a sweep with no fb edge fails} -body {
    oscillator_fit::read_sweep [sweep_table {3.0e9 4.0e9} {0.33 0.36} {}] {{5 2e-3} {6 3e-3}} 0.7
} -returnCodes error -result {the sweep gives no fb edge after a settled clock edge}

test read-sweep-missing {a table without the rail fails} -body {
    set table [sweep_table {3.0e9 4.0e9} {0.33 0.36} {}]
    oscillator_fit::read_sweep [dict remove $table v(rail)] {{5 2e-3} {6 3e-3}} 0.7
} -returnCodes error -result {the sweep table has no v(rail)}

# points and deck

test points-split {the points split band by band into two halves} -body {
    oscillator_fit::points {4 5 6} {2e-3 3e-3}
} -result {{{4 2e-3} {4 3e-3} {5 2e-3} {5 3e-3}} {{6 2e-3} {6 3e-3}}}

test deck-sources {the deck steps the current and the band bits at the window edges} -body {
    set corner [dict create header header.spice netlist cells.spice]
    set deck [oscillator_fit::deck $corner {{5 2e-3} {6 3e-3}}]
    list [regexp {(?n)^irail vdd rail pwl\(0 2e-3 2.1e-09 2e-3 2.12e-09 3e-3\)$} $deck] \
        [regexp {(?n)^vband0 band0 0 pwl\(0 \{vdd\} 2.1e-09 \{vdd\} 2.12e-09 0\)$} $deck] \
        [regexp {(?n)^vband1 band1 0 pwl\(0 0 2.1e-09 0 2.12e-09 \{vdd\}\)$} $deck] \
        [regexp {(?n)^vband2 band2 0 pwl\(0 \{vdd\}\)$} $deck] \
        [regexp {(?n)^\.tran 5e-12 3.6e-09$} $deck]
} -result {1 1 1 1 1}

test deck-divide {the program bits follow the divider's N, 15 unless set} -body {
    set corner [dict create header header.spice netlist cells.spice]
    set bits {}
    foreach divide {15 8 13} {
        set oscillator_fit::divide $divide
        set deck [oscillator_fit::deck $corner {{5 2e-3}}]
        set word {}
        foreach bit {2 1 0} {
            regexp "(?n)^vp$bit p$bit 0 \\{(\\d)\\*vdd\\}$" $deck -> level
            append word $level
        }
        lappend bits $word
    }
    set oscillator_fit::divide 15
    set bits
} -result {111 000 101}

test deck-window {a longer window moves every step of the sources} -body {
    set corner [dict create header header.spice netlist cells.spice]
    set oscillator_fit::window 2.55e-9
    set deck [oscillator_fit::deck $corner {{5 2e-3} {6 3e-3}}]
    set oscillator_fit::window 1.5e-9
    list [regexp {(?n)^irail vdd rail pwl\(0 2e-3 3.15e-09 2e-3 3.17e-09 3e-3\)$} $deck] \
        [regexp {(?n)^\.tran 5e-12 5.7e-09$} $deck]
} -result {1 1}

test deck-step {a largest step given to the deck sets its transient} -body {
    set corner [dict create header header.spice netlist cells.spice]
    regexp {(?n)^\.tran 3e-12 3.6e-09$} [oscillator_fit::deck $corner {{5 2e-3} {6 3e-3}} 3e-12]
} -result 1

# tail read from the ring cell

proc ring_netlist {body} {
    makeFile ".subckt other vtail x vdd vss\nN9 x vtail vdd vdd pmos_rvt l=40n nfin=4 m=1\n.ends\n.subckt ring vtail ring_top rail band\[4\] out vdd vss\n$body\n.ends\n" ring.spice
}

test tail-device {the device with its gate on vtail is kept, and nothing else} -body {
    oscillator_fit::tail [ring_netlist "N1 ring_top vtail vdd vdd pmos_rvt l=40n nfin=4 m=256\nN2 stage1 out rail vdd pmos_lvt l=40n nfin=8 m=250"]
} -result ".subckt ring_tail vtail ring_top vdd vss\nN1 ring_top vtail vdd vdd pmos_rvt l=40n nfin=4 m=256\n.ends"

test tail-continued {a device line continued with + is read whole} -body {
    oscillator_fit::tail [ring_netlist "N1 ring_top vtail vdd vdd pmos_rvt\n+ l=40n nfin=4 m=256"]
} -result ".subckt ring_tail vtail ring_top vdd vss\nN1 ring_top vtail vdd vdd pmos_rvt  l=40n nfin=4 m=256\n.ends"

test tail-none {a ring without a tail device fails} -body {
    oscillator_fit::tail [ring_netlist "N2 stage1 out rail vdd pmos_lvt l=40n nfin=8 m=250"]
} -returnCodes error -result {the ring subcircuit has no device with its gate on vtail}

test tail-wrong-drain {a tail device that does not drain into ring_top fails} -body {
    oscillator_fit::tail [ring_netlist "N1 rail vtail vdd vdd pmos_rvt l=40n nfin=4 m=256"]
} -returnCodes error -match glob -result {*drains into rail*}

test tail-no-ring {a netlist without the ring fails} -body {
    oscillator_fit::tail [makeFile ".subckt other a b\n.ends\n" other.spice]
} -returnCodes error -match glob -result {*holds no ring subcircuit}
cleanupTests
