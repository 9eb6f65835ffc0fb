source [file join [file dirname [info script]] .. scripts trim.tcl]

namespace eval tdc {
    variable period 4e-9
    variable step [expr {4e-9 / 256}]
    variable seeds {1 2 3 4 5 6 7 8}

    # fb is one ring period wide at 3.75 GHz, as the divider gives it
    variable fb_width [expr {1.0 / 3.75e9}]
    variable edge 20e-12

    # Phase errors of fb in seconds, one for each reference edge from the
    # first. The outputs of each named case are read at the next reference
    # edge. lead is taken on the fb edge, so a case followed by a leading fb
    # edge is read with that edge's lead, and a leading edge half a period
    # (2 ns) from ref falls on the falling reference edge, where lead is a
    # tie. Each case is therefore followed by one of its own sign, and the
    # case at -2 ns by a filler.
    variable flash_cycles [list {warm 0} {zero_code 0} [list code_plus_0p4 [expr {0.4 * $step}]] \
        [list code_minus_0p4 [expr {-0.4 * $step}]]]
    variable extension_cycles {
        {warm 0} {lag_0p5ns 0.5e-9} {lag_1ns 1e-9} {lag_2ns 2e-9} {filler 0.5e-9}
        {lead_0p5ns -0.5e-9} {lead_1ns -1e-9} {filler -0.5e-9} {lead_2ns -2e-9} {filler -0.5e-9}
    }

    # the flash cycle whose taps and replica are timed
    variable timed_cycle 2

    # The flash error subtracts taps 15 ps apart, so these decks keep reltol
    # 1e-4, where the calibration needs only its decisions. Their edges hold
    # the time step near 1 ps, so a 5 ps limit costs about what 50 ps does,
    # and at 50 ps several decks stopped with a time step too small.
    variable options {method=trap abstol=1e-10 reltol=1e-4 chgtol=1e-17 rshunt=1e9}

    # The extension run reads region bits and lead only, each case at least
    # a tenth of a c unit (12.5 ps) from its threshold, so reltol 2e-3 does.
    # At ss it gave the same bits in 82 CPU s against 122 s at 1e-4, run
    # alone on the same deck.
    variable extension_options {method=trap abstol=1e-10 reltol=2e-3 chgtol=1e-17 rshunt=1e9}
    variable largest_steps {5e-12 2e-12}
}

# fb as the divider drives it: pulses one ring period wide through 200 ohm,
# one for each reference edge, each later than the edge by its error
proc tdc::feedback {errors} {
    variable period
    variable fb_width
    variable edge
    set points {0 0}
    set last 0
    set index 0
    foreach error $errors {
        set start [expr {100e-12 + $index * $period + $error}]
        if {$start <= $last + $edge} {
            error "fb pulses of errors [join $errors {, }] overlap"
        }
        set fall [expr {$start + $edge + $fb_width - $edge}]
        lappend points [format %.6g $start] 0 [format %.6g [expr {$start + $edge}]] {{vdd}} \
            [format %.6g $fall] {{vdd}} [format %.6g [expr {$fall + $edge}]] 0
        set last [expr {$fall + $edge}]
        incr index
    }
    return "vfeedback feedback_source 0 pwl([join $points])"
}

# The calibration circuit at the converged code with the tdc beside it, for
# consecutive measurements on one transient. ref is shared with bbpd.
proc tdc::deck {netlist code cycles ext_on largest_step {cells {}} {header ""}} {
    variable period
    variable step
    variable timed_cycle
    set cells [dict merge {tdc tdc} $cells]
    set errors {}
    foreach cycle $cycles {
        lappend errors [lindex $cycle 1]
    }
    # the last case is read on the next rising reference edge
    set stop [expr {[llength $cycles] * $period + 0.3e-9}]
    set lines [list "* tdc at code $code, extension [expr {$ext_on ? "on" : "off"}]"]
    lappend lines {*}[trim::circuit $netlist $code $cells $header]
    lappend lines [feedback $errors]
    lappend lines "rfeedback feedback_source fb 200"
    lappend lines "vext ext_on 0 [expr {$ext_on ? "{vdd}" : 0}]"
    set codes {}
    for {set i 7} {$i >= 0} {incr i -1} {
        lappend codes code$i
    }
    set regions {}
    for {set i 4} {$i >= 0} {incr i -1} {
        lappend regions region$i
    }
    lappend lines "xtdc ref fb ext_on [join $codes] [join $regions] lead bias_tdc vdd 0 [dict get $cells tdc]"

    # logic inputs
    foreach net [concat $codes $regions lead] {
        lappend lines "c$net $net 0 1f"
    }

    lappend lines ".ic v(xbbpd.toggle)=0 v(xbbpd.phase)={vdd}"
    lappend lines ".options [expr {$ext_on ? $tdc::extension_options : $tdc::options}]"
    lappend lines ".tran $trim::step $stop 0 $largest_step"
    set saved {}
    foreach net [concat ref even odd xbbpd.a_done xbbpd.b_done xtdc.x1.tap1 xtdc.x1.tap8 $codes $regions lead] {
        lappend saved v($net)
    }
    lappend lines ".save [join $saved]"

    # The replica's second measurement, from the cleared state, times the c
    # unit. Both delays are taken to the detector's request inverters, where
    # the edges are sharp.
    lappend lines ".meas tran replica_delay trig v(even) val={vdd/2} rise=2 targ v(xbbpd.a_done) val={vdd/2} rise=2"
    lappend lines ".meas tran unloaded_delay trig v(odd) val={vdd/2} rise=2 targ v(xbbpd.b_done) val={vdd/2} rise=2"
    foreach tap {1 8} {
        lappend lines ".meas tran tap$tap when v(xtdc.x1.tap$tap)={vdd/2} fall=[expr {$timed_cycle + 1}]"
    }

    # each case as the logic reads it, on the next rising reference edge
    set index 0
    foreach cycle $cycles {
        set name [lindex $cycle 0]
        incr index
        if {$name in {warm filler}} {
            continue
        }
        foreach net [concat $codes $regions lead] {
            lappend lines ".meas tran ${name}_$net find v($net) when v(ref)={vdd/2} rise=[expr {$index + 1}]"
        }
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Runs one deck, at the next limit on the time step after a time step too
# small, and returns the log.
proc tdc::run {dir name netlist code cycles ext_on {cells {}} {header ""}} {
    variable largest_steps
    lassign [spice::ladder "tdc: $name" largest_step $largest_steps {
        set folder [spice::folder $dir [format %s_%gps $name [expr {$largest_step * 1e12}]]]
        spice::write [file join $folder tdc.cir] [deck $netlist $code $cycles $ext_on $largest_step $cells $header]
        spice::run $folder tdc.cir 900
    }] log
    if {![regexp {(?n)^\s*replica_delay\s*=} $log]} {
        error "tdc: $name gave no replica delay\n[spice::tail $log]"
    }
    return $log
}

# CPU seconds of the runs of one group of a folder, every attempt counted
proc tdc::spent {dir name} {
    spice::spent [file join $dir ${name}_*]
}

# A logic level as the logic reads it. A level within a picosecond of a tie
# can stay between the rails, and is read against half the supply.
proc tdc::bit {log name vdd} {
    set level [spice::measure $log $name]
    if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
        puts stderr "tdc: $name at [format %.3g $level] V, a tie"
    }
    expr {$level > 0.5 * $vdd}
}

# thermometer count less four of a case
proc tdc::decode {log vdd name} {
    set count 0
    for {set i 0} {$i < 8} {incr i} {
        incr count [bit $log ${name}_code$i $vdd]
    }
    expr {$count - 4}
}

# region bits of a case, bit 0 first, and its lead bit
proc tdc::extension {log vdd name} {
    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [bit $log ${name}_region$i $vdd]
    }
    list $bits [bit $log ${name}_lead $vdd]
}

# Region bits expected for a phase error in c units: unit 2^j has run out
# when the error exceeds 2^j. Within a tenth of a unit of 2^j the bit is a
# tie and is given as x.
proc tdc::expected {units} {
    set bits {}
    for {set j 0} {$j < 5} {incr j} {
        set threshold [expr {1 << $j}]
        if {abs(abs($units) - $threshold) < 0.1} {
            lappend bits x
        } else {
            lappend bits [expr {abs($units) > $threshold}]
        }
    }
    return $bits
}

# bits that differ from those expected, ties aside
proc tdc::region_error {bits expected} {
    if {[llength $bits] != [llength $expected]} {
        error "region bits $bits against expected $expected"
    }
    set wrong 0
    foreach got $bits want $expected {
        if {$want ne "x" && $got != $want} {
            incr wrong
        }
    }
    return $wrong
}

# flash error in flash steps against the c unit of the same run
proc tdc::flash_error {log} {
    variable period
    set unit [expr {([spice::measure $log replica_delay] - [spice::measure $log unloaded_delay]) / 32.0}]

    # taps sit one eighth of a c unit apart, so tap 1 to tap 8 is seven steps
    set span [expr {([spice::measure $log tap8] - [spice::measure $log tap1]) * 8.0 / 7.0}]
    expr {abs($span - $unit) / ($unit / 8.0)}
}

# The calibration from the start code, then the flash run at the converged
# code. Returns the figures of one seed.
proc tdc::measure {dir netlist start {header ""}} {
    variable flash_cycles
    set vdd [dict get [spice::corner] vdd]
    set calibration [trim::calibrate [file join $dir trim] $netlist {} 0 $header $start]
    set code [dict get $calibration code]
    set log [run $dir flash $netlist $code $flash_cycles 0 {} $header]
    set result [dict create code $code start_code [dict get $calibration start_code] \
        decisions [dict get $calibration decisions] c32_error_pct [dict get $calibration c32_error_pct] \
        flash_error_steps [flash_error $log] \
        calibration_ns [dict get $calibration calibration_ns] \
        calibration_cpu_s [dict get $calibration cpu_s] flash_cpu_s [spent $dir flash]]
    foreach name {zero_code code_plus_0p4 code_minus_0p4} {
        dict set result $name [decode $log $vdd $name]
    }
    return $result
}

# One fixed seed in its own folder, calibrated from the start code. Every
# device draws its own threshold offset from the seed, which the seed's copy
# of the corner header sets first, because ngspice keeps the first seed it
# reads.
proc tdc::seed {seed start} {
    set corner [spice::corner]
    set dir [file join [dict get $corner dir] seed$seed]
    file mkdir $dir
    set netlist [file join $dir mismatch_cells.spice]
    spice::mismatch [dict get $corner netlist] $netlist
    set header [file join $dir mismatch_header.spice]
    spice::unseeded_header [dict get $corner header] $header
    set handle [open $header]
    set text [read $handle]
    close $handle
    spice::write $header ".options seed=$seed\n$text"
    measure $dir $netlist $start $header
}

# A result with every figure of its kind a number: a seed's, the nominal
# calibration's, the nominal flash run's or the extension run's.
proc tdc::check {name result {kind seed}} {
    if {[catch {dict size $result}]} {
        error "$name gave no result: $result"
    }
    switch -- $kind {
        seed {
            set keys {code start_code decisions c32_error_pct flash_error_steps zero_code code_plus_0p4
                code_minus_0p4 calibration_ns calibration_cpu_s flash_cpu_s}
        }
        calibration {
            set keys {code start_code decisions c32_error_pct replica_clear_error_pct calibration_ns cpu_s}
        }
        flash {
            set keys {flash_error_steps zero_code code_plus_0p4 code_minus_0p4 flash_cpu_s}
        }
        extension {
            set keys {extension_cpu_s}
            if {![dict exists $result extension] || [llength [dict get $result extension]] == 0} {
                error "$name gave no extension figures: $result"
            }
        }
        default {
            error "no figures are known for a result of kind $kind"
        }
    }
    foreach key $keys {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]
            || [dict get $result $key] != [dict get $result $key]} {
            error "$name gave no number for $key: $result"
        }
    }
    return $result
}

# the extension cases on the nominal devices, as a list of figure names
# and values
proc tdc::extension_figures {dir netlist code} {
    variable extension_cycles
    variable period
    set vdd [dict get [spice::corner] vdd]
    set log [run $dir extension $netlist $code $extension_cycles 1]
    set unit [expr {$period / 32.0}]
    set figures {}
    foreach cycle $extension_cycles {
        lassign $cycle name error
        if {$name in {warm filler}} {
            continue
        }
        lassign [extension $log $vdd $name] bits lead
        set expected [expected [expr {$error / $unit}]]
        puts stderr "tdc: $name region [join [lreverse $bits] {}] lead $lead, expected [join [lreverse $expected] {}]"
        lappend figures ext_region_count_$name [tcl::mathop::+ {*}$bits] ext_lead_$name $lead \
            ext_region_error_$name [region_error $bits $expected]

        # At 2 ns fb sits half a period from ref, where lead has no sign.
        if {abs($error) < 1.5e-9} {
            lappend figures ext_sign_error_$name [expr {$lead != ($error > 0)}]
        }
    }
    return $figures
}

# The chip's own calibration on the nominal devices, from 64, which also
# times the replica's clear. Under mismatch a fresh replica would differ from
# the running one by its own offsets, so the seeds do not time the clear.
proc tdc::nominal_calibration {} {
    set corner [spice::corner]
    set dir [file join [dict get $corner dir] nominal]
    trim::calibrate [file join $dir trim] [dict get $corner netlist] {} 1 "" 64
}

# the extension run on the nominal devices at the nominal code
proc tdc::nominal_extension {code} {
    set corner [spice::corner]
    set dir [file join [dict get $corner dir] nominal]
    set figures [extension_figures $dir [dict get $corner netlist] $code]
    dict create extension $figures extension_cpu_s [spent $dir extension]
}

# The flash run on the nominal devices at the nominal code, which no row
# reads. Only the study that `make tdc-nominal` runs calls it.
proc tdc::nominal_flash {code} {
    variable flash_cycles
    set corner [spice::corner]
    set dir [file join [dict get $corner dir] nominal]
    set log [run $dir flash [dict get $corner netlist] $code $flash_cycles 0]
    set result [dict create flash_error_steps [flash_error $log] flash_cpu_s [spent $dir flash]]
    foreach name {zero_code code_plus_0p4 code_minus_0p4} {
        dict set result $name [decode $log [dict get $corner vdd] $name]
    }
    return $result
}

# the nominal calibration's figures
proc tdc::calibration_figures {nominal} {
    spice::figure trim_code_nominal [dict get $nominal code] %d
    spice::figure trim_start_code_nominal [dict get $nominal start_code] %d
    spice::figure calibration_decisions_nominal [dict get $nominal decisions] %d
    spice::figure c32_error_nominal_pct [dict get $nominal c32_error_pct]
    spice::figure replica_clear_error_pct [dict get $nominal replica_clear_error_pct]
    spice::figure calibration_ns_nominal [dict get $nominal calibration_ns]
}

# Which deck groups the bench runs: empty for those that rows read, as CI
# runs them, or nominal for the nominal calibration and the nominal flash
# run, which `make tdc-nominal` runs outside CI.
proc tdc::study {} {
    if {![info exists ::env(KUMEX_TDC_STUDY)] || $::env(KUMEX_TDC_STUDY) eq ""} {
        return ""
    }
    set study $::env(KUMEX_TDC_STUDY)
    if {$study ne "nominal"} {
        error "KUMEX_TDC_STUDY is $study, not nominal"
    }
    return $study
}

# The nominal calibration first, from 64 as the chip runs it. Then, side by
# side with up to the pool's runs at once, each seed's calibration from the
# nominal code and its flash run at its own code, and the extension run at
# the nominal code.
proc tdc::main {} {
    variable seeds
    set started [clock milliseconds]
    set pool [spice::jobs [spice::cores]]
    set study [study]
    spice::figure pool_jobs $pool %d

    lassign [spice::parallel [list tdc::nominal_calibration] $pool] nominal
    check nominal $nominal calibration
    calibration_figures $nominal
    set code [dict get $nominal code]
    set calibration_cpu [dict get $nominal cpu_s]

    if {$study eq "nominal"} {
        lassign [spice::parallel [list [list tdc::nominal_flash $code]] $pool] flash
        check nominal $flash flash
        spice::figure flash_error_nominal_steps [dict get $flash flash_error_steps]
        foreach name {zero_code code_plus_0p4 code_minus_0p4} {
            spice::figure ${name}_nominal [dict get $flash $name] %d
        }
        spice::figure calibration_cpu_s $calibration_cpu %.0f
        spice::figure flash_cpu_s [dict get $flash flash_cpu_s] %.0f
        spice::figure tdc_cpu_s [expr {$calibration_cpu + [dict get $flash flash_cpu_s]}] %.0f
        spice::figure tdc_wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
        return
    }

    set tasks [lmap seed $seeds {list tdc::seed $seed $code}]
    lappend tasks [list tdc::nominal_extension $code]
    set outcomes [spice::parallel $tasks $pool]
    set extension [check extension [lindex $outcomes end] extension]
    foreach {name value} [dict get $extension extension] {
        spice::figure $name $value %d
    }
    set flash_cpu 0.0
    foreach seed $seeds result [lrange $outcomes 0 end-1] {
        check "seed $seed" $result
        puts stderr [format "tdc: seed %d code %d from %d in %d decisions, c32 %.3f %% flash %.3f steps codes %d %d %d, calibration %.0f ns" \
            $seed [dict get $result code] [dict get $result start_code] [dict get $result decisions] \
            [dict get $result c32_error_pct] [dict get $result flash_error_steps] \
            [dict get $result zero_code] [dict get $result code_plus_0p4] [dict get $result code_minus_0p4] \
            [dict get $result calibration_ns]]
        spice::figure trim_code [dict get $result code] %d
        spice::figure trim_start_code [dict get $result start_code] %d
        spice::figure calibration_decisions [dict get $result decisions] %d
        spice::figure c32_error_pct [dict get $result c32_error_pct]
        spice::figure flash_error_steps [dict get $result flash_error_steps]
        foreach name {zero_code code_plus_0p4 code_minus_0p4} {
            spice::figure $name [dict get $result $name] %d
        }
        set calibration_cpu [expr {$calibration_cpu + [dict get $result calibration_cpu_s]}]
        set flash_cpu [expr {$flash_cpu + [dict get $result flash_cpu_s]}]
    }
    set extension_cpu [dict get $extension extension_cpu_s]
    spice::figure calibration_cpu_s $calibration_cpu %.0f
    spice::figure flash_cpu_s $flash_cpu %.0f
    spice::figure extension_cpu_s $extension_cpu %.0f
    spice::figure tdc_cpu_s [expr {$calibration_cpu + $flash_cpu + $extension_cpu}] %.0f
    spice::figure tdc_wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
    spice::cost_figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tdc::main} message]} {
        puts stderr "tdc: $message"
        exit 1
    }
}
