source [file join [file dirname [info script]] spice.tcl]

namespace eval trim {
    variable bits 7
    variable period 4e-9
    variable stop_time 6.4e-9
    variable cells {bias bias tdc_dac tdc_dac bbpd bbpd replica delay_unit unloaded delay_unit}
}

# the calibration circuit: bias, tdc_dac, the 32 c replica, the unloaded
# unit and bbpd, from a 250 MHz reference through 200 ohm with 20 ps edges
proc trim::circuit {netlist code {cells {}}} {
    variable bits
    variable period
    set cells [dict merge $trim::cells $cells]
    set corner [spice::corner]
    set high [expr {$period / 2 - 20e-12}]
    set lines {}
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include $netlist"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vsource source 0 pulse(0 {vdd} 100p 20p 20p $high $period)"
    lappend lines "rsource source ref 200"
    lappend lines "xbias ibias vdd 0 [dict get $cells bias]"
    set pins {}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend pins trim$i
    }
    lappend lines "xdac [join $pins] ibias bias_tdc vtail 0 vdd 0 [dict get $cells tdc_dac]"
    lappend lines "xbbpd ref even odd replica unloaded early vdd 0 [dict get $cells bbpd]"
    lappend lines "xreplica even replica bias_tdc vdd 0 [dict get $cells replica] k=32"
    lappend lines "xunloaded odd unloaded bias_tdc vdd 0 [dict get $cells unloaded] k=0"
    lappend lines "cearly early 0 1f"
    lappend lines "cvtail vtail vdd 10f"
    for {set i 0} {$i < $bits} {incr i} {
        lappend lines "vtrim$i trim$i 0 {[expr {($code >> $i) & 1}]*vdd}"
    }
    return $lines
}

# one calibration measurement
proc trim::deck {netlist code {cells {}}} {
    variable stop_time
    set lines [list "* trim step, code $code"]
    lappend lines {*}[circuit $netlist $code $cells]

    # The divider state is set so that the replica starts on the first
    # reference edge, the unloaded unit on the second, and the decision is
    # captured when the reference falls after the second. The flops' dynamic
    # nodes float at DC, and at the fast cold corner the operating point only
    # converges with a 1 nS shunt on every node.
    lappend lines ".ic v(xbbpd.toggle)=0 v(xbbpd.phase)={vdd}"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"

    # A 2 ps step limit moves the measured delays by under 0.2 ps against
    # 1 ps, at half the cost.
    lappend lines ".tran 2p $stop_time"
    lappend lines ".meas tran decision when v(odd)={vdd/2} fall=1"
    lappend lines ".meas tran early_level find v(early) at=[expr {$stop_time - 50e-12}]"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# runs one step and returns the log
proc trim::step {dir code {netlist ""} {cells {}}} {
    if {$netlist eq ""} {
        set netlist [dict get [spice::corner] netlist]
    }
    set folder [spice::folder $dir [format code%03d $code]]
    spice::write [file join $folder trim.cir] [deck $netlist $code $cells]
    return [spice::run $folder trim.cir 300]
}

# 1 when the replica finished before the next reference edge, so that it
# needs less current (a higher code). Within about a picosecond of a tie the
# flop's dynamic node can stay between the rails; the level is then read
# against half the supply, as the logic's input would read it.
proc trim::early {log vdd} {
    variable stop_time
    set decision [spice::measure $log decision]
    if {$decision > $stop_time - 100e-12} {
        error "bbpd decided too late for the read-out at [format %.3g $decision] s"
    }
    set level [spice::measure $log early_level]
    if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
        puts stderr "trim: bbpd output at [format %.3g $level] V, a tie"
    }
    expr {$level > 0.5 * $vdd}
}

# Successive approximation from the top bit; returns the code. A mismatch
# copy of the netlist gives its own subcircuit names in cells.
proc trim::search {dir {netlist ""} {cells {}}} {
    variable bits
    set vdd [dict get [spice::corner] vdd]
    file mkdir $dir
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set log [step $dir $trial $netlist $cells]
        set early [early $log $vdd]
        puts stderr "trim: code $trial early $early"
        if {$early} {
            set code $trial
        }
    }
    set top [expr {(1 << $bits) - 1}]
    if {$code == 0 || $code == $top} {
        error "trim search ended at code $code, the end of the range"
    }
    return $code
}
