source [file join [file dirname [info script]] .. scripts noise.tcl]

namespace eval noise_bench {
    variable divides {15 8}
    variable loop {beta 0.18 rho 0.0070 latency 3 fref 250e6 gamma 0.8}
    variable dac_span 0.25
    variable dac_codes 1024
}

# The design-point loop of the Kumex architecture at N = 15 and 8. The
# integral path's latency is three reference cycles from measurement to the
# dac, as the loop logic's latency table gives it. The run at N = 8 takes the
# trim and the dac carry step of the run at N = 15, which do not depend on N.
proc noise_bench::main {} {
    variable divides
    variable loop
    variable dac_span
    variable dac_codes
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set trim ""
    puts "# [dict get $corner name]: estimate from simulated sensitivities (ISF) and device noise (.noise), not a noise simulation"
    foreach divide $divides {
        set settings [dict merge $loop [dict create divide $divide dac_gain [expr {$dac_span / $dac_codes}]]]
        if {$trim ne ""} {
            dict set settings trim $trim
            dict set settings carry_step_lsb $carry
        }
        set before [spice::process_cpu]
        set figures [noise::estimate $corner [file join $dir n$divide] $settings]
        set cpu [expr {[spice::process_cpu] - $before}]
        set trim [dict get $figures trim_code]
        set carry [dict get $figures carry_step_lsb]
        dict for {name value} $figures {
            spice::figure n${divide}_$name $value
        }
        spice::figure n${divide}_cpu_s $cpu
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_bench::main} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
