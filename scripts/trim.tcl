source [file join [file dirname [info script]] spice.tcl]

namespace eval trim {
    variable bits 7
    variable period 4e-9
    variable cells {bias bias tdc_dac tdc_dac bbpd bbpd replica delay_unit unloaded delay_unit}

    # With chgtol tightened, the edges take steps near 1 ps by the truncation
    # error and the ramps between them up to the largest step. The decisions
    # need the replica's delay to a fraction of a picosecond, not reltol
    # 1e-4. A run that stops with a time step too small is repeated on the
    # next rung, as in the other decks. At tt and ff the plain 50 ps rung
    # stops within the first few nanoseconds, in an output transition of the
    # 32 c replica, whose input is its slow ramp. The rungs named _band then
    # bound the step to transition_step while that output, or the fresh
    # replica's, lies within transition_band of the supply, and to the rung's
    # limit elsewhere. The band costs points at ss, where its transitions are
    # slow, so the plain rung comes first. The note on the calibration's early
    # stop compares the rungs with 5 ps throughout, and the notes on its time
    # step and cost compare the tolerances.
    variable step 2e-12
    variable rungs {50ps 50ps_band 20ps_band 5ps 2ps}
    variable transition_step 10e-12
    variable transition_band {0.005 0.995}
    variable limit_osdi build/spice/transition_limit.osdi
    variable options {method=trap abstol=1e-10 reltol=2e-3 chgtol=1e-17 rshunt=1e9}

    # reset, start and the bound of the run
    variable reset_time 2.1e-9
    variable start_time 18.1e-9
    variable decision_cycles 4
    variable decisions 100
    variable after_done 14e-9
}

# the calibration circuit: bias, tdc_dac, the 32 c replica, the unloaded
# unit and bbpd, from a 250 MHz reference through 200 ohm with 20 ps edges.
# With a code the trim pins are held at it; without one the logic drives them.
# A header given in place of the corner's carries a mismatch seed.
proc trim::circuit {netlist {code ""} {cells {}} {header ""}} {
    variable bits
    variable period
    set cells [dict merge $trim::cells $cells]
    if {$header eq ""} {
        set header [dict get [spice::corner] header]
    }
    set high [expr {$period / 2 - 20e-12}]
    set lines {}
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vsource source 0 pulse(0 {vdd} 100p 20p 20p $high $period)"
    lappend lines "rsource source ref 200"
    lappend lines "xbias ibias vdd 0 [dict get $cells bias]"
    set pins {}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend pins trim$i
    }
    lappend lines "xdac [join $pins] ibias bias_tdc vtail [expr {$code eq "" ? "fast" : "0"}] vdd 0 [dict get $cells tdc_dac]"
    lappend lines "xbbpd ref even odd replica unloaded early vdd 0 [dict get $cells bbpd]"
    lappend lines "xreplica even replica bias_tdc vdd 0 [dict get $cells replica] k=32"
    lappend lines "xunloaded odd unloaded bias_tdc vdd 0 [dict get $cells unloaded] k=0"
    lappend lines "cearly early 0 1f"
    lappend lines "cvtail vtail vdd 10f"
    if {$code ne ""} {
        for {set i 0} {$i < $bits} {incr i} {
            lappend lines "vtrim$i trim$i 0 {[expr {($code >> $i) & 1}]*vdd}"
        }
    }
    return $lines
}

# The calibration as the chip runs it: trim_calibration, co-simulated, steps
# the trim from each bbpd decision until it reports done. With clear set, a
# second replica, started from a fully discharged ramp on the first even edge
# after done, times the clear against the running replica on the same edge.
# With band set, the step is bounded through the replicas' transitions.
proc trim::deck {netlist vvp largest_step {cells {}} {from_rest 0} {clear 0} {header ""} {band 0}} {
    variable options
    variable bits
    variable period
    variable step
    variable reset_time
    variable start_time
    variable decision_cycles
    variable decisions
    variable after_done
    set cells [dict merge $trim::cells $cells]
    set vdd [dict get [spice::corner] vdd]
    set half [expr {$vdd / 2}]
    set stop [expr {$start_time + ($decisions * $decision_cycles + 4) * $period}]

    set lines [list "* trim calibration"]
    lappend lines {*}[circuit $netlist "" $cells $header]

    # logic
    lappend lines "vreset reset_n 0 pwl(0 0 $reset_time 0 [expr {$reset_time + 20e-12}] {vdd})"
    set start_end [expr {$start_time + $period}]
    lappend lines "vstart start 0 pwl(0 0 $start_time 0 [expr {$start_time + 20e-12}] {vdd} $start_end {vdd} [expr {$start_end + 20e-12}] 0)"
    lappend lines "ain \[early start reset_n ref\] \[early_d start_d reset_n_d clock_d\] bridge_in"
    lappend lines ".model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)"
    set outputs {fail done busy fast}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend outputs trim$i
    }
    set digital {}
    foreach net $outputs {
        lappend digital ${net}_d
    }
    lappend lines "alogic \[early_d start_d reset_n_d clock_d\] \[[join $digital]\] calibration"
    lappend lines ".model calibration d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p"
    lappend lines "aout \[[join $digital]\] \[[join $outputs]\] bridge_out"
    lappend lines ".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)"
    foreach net $outputs {
        lappend lines "c$net $net 0 1f"
    }

    # fresh replica, armed by done while even is low
    if {$clear} {
        lappend lines {*}[fresh $cells]
    }

    # time step bound through the replicas' transitions
    if {$band} {
        set sensed replica
        if {$clear} {
            lappend sensed fresh
        }
        lappend lines {*}[limiter $sensed $vdd $largest_step]
    }

    # The flops' dynamic nodes float at DC, and at the fast cold corner the
    # operating point only converges with a 1 nS shunt on every node.
    lappend lines ".ic v(xbbpd.toggle)=0 v(xbbpd.phase)={vdd}"
    lappend lines ".options $options"

    # Run until done or fail, then on through the replica's measurement after
    # done. Only the vectors that are measured or written are kept. The pause lines that this leaves
    # in the log are expected by spice::run.
    set traced {early done fail busy}
    for {set i 0} {$i < $bits} {incr i} {
        lappend traced trim$i
    }
    lappend traced bias_tdc start even odd xbbpd.a_done xbbpd.b_done
    if {$clear} {
        lappend traced fresh_in fresh_done
    }
    set saved {}
    foreach net $traced {
        lappend saved v($net)
    }
    lappend lines ".control"
    lappend lines "save [join $saved]"
    lappend lines "stop when v(done) > $half"
    lappend lines "stop when v(fail) > $half"
    lappend lines "tran $step $stop 0 $largest_step[expr {$from_rest ? " uic" : ""}]"
    lappend lines "let paused = time\[length(time) - 1\]"
    lappend lines "let done_level = v(done)\[length(time) - 1\]"
    lappend lines "let fail_level = v(fail)\[length(time) - 1\]"
    lappend lines "echo calibration_end = \$&paused"
    lappend lines "echo done_level = \$&done_level"
    lappend lines "echo fail_level = \$&fail_level"
    lappend lines "if done_level > $half"
    lappend lines "  delete all"
    lappend lines "  let resume_until = paused + $after_done"
    lappend lines "  set until = \"\$&resume_until\""
    lappend lines "  stop when time > \$until"
    lappend lines "  resume"
    lappend lines "  let settled = paused + $period"
    lappend lines "  set from = \"\$&settled\""
    for {set i 0} {$i < $bits} {incr i} {
        lappend lines "  meas tran trim_level$i find v(trim$i) at=\$from"
    }
    lappend lines "  meas tran done_time when v(done)=$half rise=1"
    lappend lines "  meas tran start_time when v(start)=$half rise=1"
    if {$clear} {
        lappend lines "  meas tran fresh_start when v(fresh_in)=$half rise=1"
        lappend lines "  meas tran fresh_delay trig v(fresh_in) val=$half rise=1 targ v(fresh_done) val=$half rise=1"
        lappend lines "  let from_even = fresh_start - [expr {$period / 2}]"
        lappend lines "  set even_from = \"\$&from_even\""
    } else {
        # the same edge as a fresh replica's: the first even after done has fallen
        lappend lines "  set done_at = \"\$&done_time\""
        lappend lines "  meas tran even_fall when v(even)=$half td=\$done_at fall=1"
        lappend lines "  set even_from = \"\$&even_fall\""
    }
    lappend lines "  meas tran replica_delay trig v(even) val=$half td=\$even_from rise=1 targ v(xbbpd.a_done) val=$half td=\$even_from rise=1"
    lappend lines "  meas tran unloaded_delay trig v(odd) val=$half td=\$even_from rise=1 targ v(xbbpd.b_done) val=$half td=\$even_from rise=1"
    lappend lines "end"
    lappend lines "wrdata calibration.txt [join [table]]"
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# A rung's largest step in seconds and whether it bounds the step through
# the replicas' transitions, from its name: the limit in ps, with _band for
# the bound. The step keeps the form 50e-12 in the deck's tran line, since
# 5e-11 differs from it in the last bit and moves the run's time points.
proc trim::rung {name} {
    if {![regexp {^([0-9]+)ps(_band)?$} $name -> limit band]} {
        error "trim: the rung $name is not a whole number of ps with or without _band"
    }
    if {$limit == 0} {
        error "trim: the rung $name has no largest step"
    }
    list ${limit}e-12 [expr {$band ne ""}]
}

# The bound of the time step, by transition_limit, on each sensed node: the
# transition step while the node lies strictly within the transition band
# of the supply, and the largest step elsewhere. A rung below the transition
# step bounds both to itself.
proc trim::limiter {nodes vdd largest_step} {
    variable transition_step
    variable transition_band
    foreach {name value} [list supply $vdd "largest step" $largest_step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "trim: the $name $value is not a positive number"
        }
    }
    if {[llength $nodes] == 0} {
        error "trim: no node to bound the time step by"
    }
    lassign $transition_band low high
    set fine [expr {min($transition_step, $largest_step)}]
    set lines {}
    foreach node $nodes {
        lappend lines "nlimit_$node $node transition_band"
    }
    lappend lines [format ".model transition_band transition_limit low=%.6g high=%.6g fine=%g coarse=%g" \
        [expr {$low * $vdd}] [expr {$high * $vdd}] $fine $largest_step]
    return $lines
}

# the vectors of the table that the deck writes, in its order
proc trim::table {} {
    variable bits
    set nets {early done fail busy}
    for {set i 0} {$i < $bits} {incr i} {
        lappend nets trim$i
    }
    lappend nets bias_tdc
    lmap net $nets {format v(%s) $net}
}

proc trim::table_column {vector} {
    set column [lsearch -exact [table] $vector]
    if {$column < 0} {
        error "the trim table has no $vector"
    }
    return $column
}

# The second replica that times the clear, with its gate and the load of the
# detector's request inverters
proc trim::fresh {cells} {
    set lines {}
    lappend lines "aeven \[even\] \[even_d\] bridge_in"
    lappend lines "aeven_b even_d even_b_d inverter"
    lappend lines ".model inverter d_inverter(rise_delay=1p fall_delay=1p)"
    lappend lines "aarm done_d even_b_d NULL NULL armed_d armed_b_d arm"
    lappend lines ".model arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)"
    lappend lines "aarmed \[armed_d\] \[armed\] bridge_out"
    lappend lines "xgate even armed fresh_in vdd 0 fresh_gate"
    lappend lines "xfresh fresh_in fresh bias_tdc vdd 0 [dict get $cells replica] k=32"
    lappend lines "xfresh_done fresh fresh_done vdd 0 request"
    lappend lines "xfresh_load fresh_done fresh_load vdd 0 request"
    lappend lines ".subckt fresh_gate a b y vdd vss"
    lappend lines "N1 nand a vdd vdd pmos_rvt l=20n nfin=2 m=1"
    lappend lines "N2 nand b vdd vdd pmos_rvt l=20n nfin=2 m=1"
    lappend lines "N3 nand a stack vss nmos_rvt l=20n nfin=2 m=1"
    lappend lines "N4 stack b vss vss nmos_rvt l=20n nfin=2 m=1"
    lappend lines "N5 y nand vdd vdd pmos_rvt l=20n nfin=2 m=1"
    lappend lines "N6 y nand vss vss nmos_rvt l=20n nfin=2 m=1"
    lappend lines "c1 nand vss {cwire*cscale}"
    lappend lines "c2 stack vss {cwire*cscale}"
    lappend lines "c3 y vss {cwire*cscale}"
    lappend lines ".ends"
    lappend lines ".subckt request a y vdd vss"
    lappend lines "N1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1"
    lappend lines "N2 y a vss vss nmos_rvt l=20n nfin=2 m=1"
    lappend lines "c1 y vss {cwire*cscale}"
    lappend lines ".ends"
    return $lines
}

# The co-simulated logic, compiled into the run folder and named relative to
# it, since ngspice lowercases the path that d_cosim is given. Reset loads
# the start code, 64 as in the product unless another is given.
proc trim::compile {folder {start 64}} {
    set rtl [file join $spice::root rtl]
    exec iverilog -g2012 -o [file join $folder trim_cosim.vvp] -s trim_cosim -Ptrim_cosim.START_CODE=[start_code $start] \
        [file join $rtl trim_calibration.sv] [file join $rtl trim_cosim.sv] 2>@1
    return trim_cosim.vvp
}

proc trim::start_code {start} {
    variable bits
    if {![string is entier -strict $start] || $start < 0 || $start >= (1 << $bits)} {
        error "the start code $start is not a whole code from 0 to [expr {(1 << $bits) - 1}]"
    }
    return [expr {$start}]
}

# The logic's decisions from the start to done, read from the trim bits that
# the deck writes. Every decision steps the code by one and so toggles bit
# 0, whose level is the given column of the table (time and value for each
# vector, as wrdata writes it). Edges before the start pulse, while reset
# settles the outputs, are not decisions.
proc trim::decisions {path column vdd from} {
    if {[catch {open $path} handle]} {
        error "no trim table to count the decisions in: $handle"
    }
    set half [expr {$vdd / 2.0}]
    set count 0
    set rows 0
    set high ""
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set time [lindex $line [expr {2 * $column}]]
        set level [lindex $line [expr {2 * $column + 1}]]
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            close $handle
            error "the trim table $path has an unreadable line: $line"
        }
        incr rows
        if {$time <= $from} {
            set high [expr {$level > $half}]
            continue
        }
        set now [expr {$level > $half}]
        if {$high ne "" && $now != $high} {
            incr count
        }
        set high $now
    }
    close $handle
    if {$rows == 0} {
        error "the trim table $path is empty"
    }
    return $count
}

# code and timing figures from the log of a calibration, with the clear's
# error where the run timed it
proc trim::result {log vdd {clear 0}} {
    variable bits
    variable period
    if {[regexp {(?n)mismatched XSPICE/co-simulator} $log]} {
        error "the co-simulated logic has the wrong number of ports"
    }
    set paused [spice::measure $log calibration_end]
    if {[spice::measure $log fail_level] > 0.5 * $vdd} {
        error "calibration failed: the code reached an end of its range at [format %.4g $paused] s"
    }
    if {[spice::measure $log done_level] <= 0.5 * $vdd} {
        error "calibration not done by the end of the run at [format %.4g $paused] s"
    }
    set code 0
    for {set i 0} {$i < $bits} {incr i} {
        set level [spice::measure $log trim_level$i]
        if {$level > 0.25 * $vdd && $level < 0.75 * $vdd} {
            error "trim bit $i at [format %.3g $level] V when done"
        }
        if {$level > 0.5 * $vdd} {
            incr code [expr {1 << $i}]
        }
    }
    set replica [spice::measure $log replica_delay]
    set unloaded [spice::measure $log unloaded_delay]
    set result [dict create code $code \
        calibration_ns [expr {([spice::measure $log done_time] - [spice::measure $log start_time]) * 1e9}] \
        c32_error_pct [expr {100.0 * abs($replica - $unloaded - $period) / $period}] \
        replica_delay $replica unloaded_delay $unloaded]
    if {$clear} {
        set fresh [spice::measure $log fresh_delay]
        dict set result replica_clear_error_pct [expr {100.0 * abs($replica - $fresh) / $period}]
        dict set result fresh_delay $fresh
    }
    return $result
}

# Runs the calibration at the corner and returns a dict of the converged code
# and the run's timing figures. A mismatch copy of the netlist gives its own
# subcircuit names in cells, and its header in place of the corner's. With
# clear set, the run also times the clear. The logic starts from the start
# code, 64 as in the product unless another is given. The CPU seconds count
# every attempt.
proc trim::calibrate {dir {netlist ""} {cells {}} {clear 0} {header ""} {start 64}} {
    variable rungs
    set start [start_code $start]
    if {$netlist eq ""} {
        set netlist [dict get [spice::corner] netlist]
    }
    set vdd [dict get [spice::corner] vdd]
    set folders [file join $dir calibration_*]
    set before [spice::spent $folders]
    set from_rest 0
    lassign [spice::ladder "trim: calibration" rung $rungs {
        attempt $dir $netlist $cells $clear $header $start $rung from_rest
    }] run rung
    lassign $run log folder
    set result [result $log $vdd $clear]
    set code [dict get $result code]
    set decisions [decisions [file join $folder calibration.txt] [table_column v(trim0)] $vdd \
        [spice::measure $log start_time]]
    if {$decisions < abs($code - $start) || ($decisions - abs($code - $start)) % 2} {
        error "trim: $decisions decisions cannot step the code from $start to $code"
    }
    dict set result start_code $start
    dict set result decisions $decisions
    dict set result cpu_s [expr {[spice::spent $folders] - $before}]
    lassign [rung $rung] largest_step band
    dict set result rung $rung
    dict set result largest_step $largest_step
    dict set result transition_band $band
    set clear_text [expr {$clear ? [format ", clear error %.4f %%" [dict get $result replica_clear_error_pct]] : ""}]
    puts stderr [format "trim: code %d from %d in %d decisions after %.0f ns, c32 error %.3f %%%s, %.0f s cpu on the rung %s" \
        $code $start $decisions [dict get $result calibration_ns] [dict get $result c32_error_pct] \
        $clear_text [dict get $result cpu_s] $rung]
    return $result
}

# One rung of the calibration's ladder, its log and its folder. Some mismatch seeds of
# the summed bias give no operating point by any stepping. Such a run starts
# again from rest, all nodes at 0 V with the supply on, as at power-up, and
# the bias starts itself well before the calibration does. The rungs after
# it start from rest as well.
proc trim::attempt {dir netlist cells clear header start rung rest} {
    upvar 1 $rest from_rest
    lassign [rung $rung] largest_step band
    while 1 {
        set name calibration_$rung
        if {$from_rest} {
            append name _from_rest
        }
        set folder [spice::folder $dir $name [expr {$band ? [list $trim::limit_osdi] : {}}]]
        set vvp [compile $folder $start]
        spice::write [file join $folder trim.cir] [deck $netlist $vvp $largest_step $cells $from_rest $clear $header $band]
        if {![catch {spice::run $folder trim.cir 1200 paused} log options]} {
            return [list $log $folder]
        }
        set code [dict get $options -errorcode]
        if {$from_rest || [lindex $code 0] ne "SPICE" || [lindex $code 1] ne "operating_point"} {
            return -options $options $log
        }
        puts stderr "trim: no operating point on the rung $rung, repeated from rest"
        set from_rest 1
    }
}
