source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval tdc {
    variable period 4e-9
    variable step [expr {4e-9 / 256}]
    variable seeds {1 2 3 4 5 6 7 8}
    variable stop_time 4.6e-9
    variable read_time 1.2e-9
}

# The calibration circuit at the found code with the tdc beside it. ref is
# shared with bbpd, and fb comes from its own 200 ohm source, later than ref
# by the phase error. The extension stays off, as in lock.
proc tdc::deck {netlist code error {cells {}}} {
    variable period
    variable stop_time
    variable read_time
    if {$error < -90e-12} {
        error "fb cannot lead ref by more than 90 ps in this deck"
    }
    set cells [dict merge {tdc tdc} $cells]
    set high [expr {$period / 2 - 20e-12}]
    set lines [list "* tdc at code $code, phase error $error"]
    lappend lines {*}[trim::circuit $netlist $code $cells]
    lappend lines "vfeedback feedback_source 0 pulse(0 {vdd} [expr {100e-12 + $error}] 20p 20p $high $period)"
    lappend lines "rfeedback feedback_source fb 200"
    lappend lines "vext ext_on 0 0"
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
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran 2p $stop_time"

    # The replica's output falls slowly off its 32 c ramp, so both delays are
    # taken to the detector's request inverters, where the edges are sharp.
    lappend lines ".meas tran replica_delay trig v(even) val={vdd/2} rise=1 targ v(xbbpd.a_done) val={vdd/2} rise=1"
    lappend lines ".meas tran unloaded_delay trig v(odd) val={vdd/2} rise=1 targ v(xbbpd.b_done) val={vdd/2} rise=1"
    foreach tap {1 8} {
        lappend lines ".meas tran tap$tap when v(xtdc.x1.tap$tap)={vdd/2} fall=1"
    }
    foreach net $codes {
        lappend lines ".meas tran level_$net find v($net) at=$read_time"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc tdc::run {dir name netlist code error {cells {}}} {
    set folder [spice::folder $dir $name]
    spice::write [file join $folder tdc.cir] [deck $netlist $code $error $cells]
    return [spice::run $folder tdc.cir 600]
}

# Thermometer count less four. A bit within a picosecond of a tie can stay
# between the rails, and is read against half the supply as the logic reads it.
proc tdc::decode {log vdd} {
    set count 0
    for {set i 0} {$i < 8} {incr i} {
        set level [spice::measure $log level_code$i]
        if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
            puts stderr "tdc: code bit $i at [format %.3g $level] V, a tie"
        }
        if {$level > 0.5 * $vdd} {
            incr count
        }
    }
    expr {$count - 4}
}

# c32 error in percent and flash error in flash steps from one run
proc tdc::errors {log} {
    variable period
    set unit [expr {([spice::measure $log replica_delay] - [spice::measure $log unloaded_delay]) / 32.0}]
    set c32 [expr {100.0 * abs(32.0 * $unit - $period) / $period}]

    # taps sit one eighth of a c unit apart, so tap 1 to tap 8 is seven steps
    set span [expr {([spice::measure $log tap8] - [spice::measure $log tap1]) * 8.0 / 7.0}]
    set flash [expr {abs($span - $unit) / ($unit / 8.0)}]
    list $c32 $flash
}

# one normal deviate from Tcl's seeded generator
proc tdc::gauss {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * $v)}
}

# Mismatch copy of a netlist. Every instance of a subcircuit gets its own copy
# so that each device has its own threshold offset, of sigma_vt over the root
# of fins times multiplier times length over 20 nm.
proc tdc::mismatch {text seed sigma tops} {
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        lappend lines $line
    }
    set subcircuits [dict create]
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            # ngspice keeps the first definition of a name and ignores the rest
            if {[dict exists $subcircuits $found]} {
                set name ""
            } else {
                set name $found
                dict set subcircuits $name [list $line]
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && ![regexp {^\s*\*} $line] && [string trim $line] ne ""} {
            dict lappend subcircuits $name $line
        }
    }
    expr {srand($seed)}
    set out {}
    set cells [dict create]
    foreach {instance cell} $tops {
        dict set cells $instance [tdc::copy $subcircuits $cell ${cell}_$instance $sigma out]
    }
    list [join $out "\n"] $cells
}

proc tdc::copy {subcircuits cell name sigma outvar} {
    upvar $outvar out
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set body [dict get $subcircuits $cell]
    set header [lindex $body 0]
    regsub -nocase {^(\.subckt\s+)\S+} $header "\\1$name" header
    set copied [list $header]
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "n"} {
            set fins 1
            set multiplier 1
            set length 20e-9
            foreach word $words {
                if {[regexp {^nfin=(.+)$} $word -> value]} {set fins [spice::number $value]}
                if {[regexp {^m=(.+)$} $word -> value]} {set multiplier [spice::number $value]}
                if {[regexp {^l=(.+)$} $word -> value]} {set length [spice::number $value]}
            }
            set deviation [expr {$sigma / sqrt($fins * $multiplier * $length / 20e-9) * [gauss]}]
            lappend copied "$line delvtrand=[format %.6g $deviation]"
        } elseif {$first eq "x"} {
            set position -1
            for {set i [expr {[llength $words] - 1}]} {$i > 0} {incr i -1} {
                if {![string match *=* [lindex $words $i]]} {
                    set position $i
                    break
                }
            }
            set child [lindex $words $position]
            set childname ${name}_[string tolower [lindex $words 0]]
            lset words $position [copy $subcircuits $child $childname $sigma out]
            lappend copied [join $words]
        } else {
            lappend copied $line
        }
    }
    lappend copied ".ends"
    lappend out {*}$copied
    return $name
}

# one fixed seed: trim on the mismatched copy, then one run at zero error
proc tdc::seed {seed} {
    set corner [spice::corner]
    set dir [file join [dict get $corner dir] seed$seed]
    file mkdir $dir
    set handle [open [dict get $corner netlist]]
    set text [read $handle]
    close $handle
    set tops {xbias bias xdac tdc_dac xbbpd bbpd xreplica delay_unit xunloaded delay_unit xtdc tdc}
    lassign [mismatch $text $seed $::env(SIGNOFF_SIGMA_VT) $tops] copy names
    set netlist [file join $dir netlist.spice]
    spice::write $netlist "$copy\n"
    set cells [dict create bias [dict get $names xbias] tdc_dac [dict get $names xdac] \
        bbpd [dict get $names xbbpd] replica [dict get $names xreplica] \
        unloaded [dict get $names xunloaded] tdc [dict get $names xtdc]]
    set code [trim::search [file join $dir trim] $netlist $cells]
    set log [run $dir zero $netlist $code 0 $cells]
    lassign [errors $log] c32 flash
    return [list $code $c32 $flash]
}

# code, c32 error and flash error from the output of one seed process
proc tdc::result {seed output} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?n)^result (\\d+) ($number) ($number)\$" $output -> code c32 flash]} {
        error "seed $seed gave no result: $output"
    }
    list $code $c32 $flash
}

# worst c32 and flash errors over the nominal run and the seeds' results
proc tdc::worst {nominal results} {
    set c32 [list [lindex $nominal 0]]
    set flash [list [lindex $nominal 1]]
    foreach result $results {
        lappend c32 [lindex $result 1]
        lappend flash [lindex $result 2]
    }
    list [measure::worst $c32 max] [measure::worst $flash max]
}

# nominal corner, then the seeds two at a time in child processes
proc tdc::main {} {
    variable step
    variable seeds
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set vdd [dict get $corner vdd]
    set netlist [dict get $corner netlist]

    set code [trim::search [file join $dir trim]]
    puts stderr "tdc: trim code $code"
    set log [run $dir zero $netlist $code 0]
    lassign [errors $log] c32 flash
    set zero [decode $log $vdd]
    set plus [decode [run $dir plus $netlist $code [expr {0.4 * $step}]] $vdd]
    set minus [decode [run $dir minus $netlist $code [expr {-0.4 * $step}]] $vdd]

    set results {}
    set pending $seeds
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < 2 && [llength $pending]} {
            set seed [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set pipe [open "|[list [info nameofexecutable] [info script] seed $seed] 2>@stderr" r]
            lappend running $seed $pipe
        }
        set seed [lindex $running 0]
        set pipe [lindex $running 1]
        set running [lrange $running 2 end]
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            error "seed $seed failed: $message"
        }
        lassign [result $seed $output] seed_code seed_c32 seed_flash
        puts stderr "tdc: seed $seed code $seed_code c32 [format %.3f $seed_c32] % flash [format %.3f $seed_flash] steps"
        lappend results [list $seed_code $seed_c32 $seed_flash]
    }
    lassign [worst [list $c32 $flash] $results] worst_c32 worst_flash

    spice::figure trim_code $code %d
    spice::figure c32_error_pct $worst_c32
    spice::figure flash_error_steps $worst_flash
    spice::figure c32_error_nominal_pct $c32
    spice::figure flash_error_nominal_steps $flash
    spice::figure zero_code $zero %d
    spice::figure code_plus_0p4 $plus %d
    spice::figure code_minus_0p4 $minus %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "seed"} {
        lassign [tdc::seed [lindex $argv 1]] code c32 flash
        puts "result $code $c32 $flash"
    } else {
        tdc::main
    }
}
