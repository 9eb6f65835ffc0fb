source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] oscillator_fit.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 4e-9
    variable blocks {tdc_dac ring integral_dac steering divider bbpd clock_switch pfd tdc kumex}
    variable kumex_vvp [spice::input [file join $root build rtl kumex_cosim.vvp]]
    variable datapath_vvp [spice::input [file join $root build rtl loop_cosim.vvp]]
    variable oscillator_osdi build/model/oscillator.osdi
    variable shortest_edge 1e-12
    variable oscillator_keys {
        i_rail v_center i_band i_band2 r_voltage r_voltage2 w_low w_high
        f_center i_center band_center f_band f_band2 f_band3 gamma gamma_band gamma_band2
        gamma_current u_low u_high
    }

    # The tt set is taken from the datasheet's tt column and the block
    # references. The tail carries 2.26 mA at DAC code 0 and trim 67 and
    # follows the tdc_dac sum of 187 - trim LSB, the DAC adds 0.46 mA over
    # its 1023 codes, steering moves 11/50 of the current, the divider
    # delay is 39.4 ps, the flash step and C unit are their calibrated
    # values, the replica is 4 ns at trim 67 and the vtail filter is at
    # 300 kHz. The ring reaches 3.75 GHz at band 5 and code 391 with a gamma
    # of 0.79, and its bands span 1.42 to 5.49 GHz, about 4.4% a band. The
    # datasheet gives no rail voltage, so the rail takes 0.45 V at that
    # current and the module's default slope, and the bypass time of 20 ns
    # is an assumption.
    variable nominal {
        unit_zero 3521.8 unit_slope -18.83 filter_seconds 0.53e-6 bypass_seconds 20e-9
        dac_ratio 1.99e-4 steer_up 0.22 steer_dn 0.22 delay 39.4e-12
        step 15.625e-12 unit 125e-12 replica_zero 0 replica_charge 9.04e-6
        i_rail 2.436e-3 v_center 0.45 i_band 0 i_band2 0 r_voltage 15 r_voltage2 0 w_low -0.1 w_high 0.1
        f_center 3.75e9 i_center 2.436e-3 band_center 5 f_band -0.0436 f_band2 0 f_band3 0
        gamma 0.79 gamma_band 0 gamma_band2 0 gamma_current 0 u_low -1 u_high 1
        trim 67 gain 9
    }

    # the order of the logic's d_cosim vectors, most significant bit first
    variable kumex_inputs {
        reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
        reg_wdata7 reg_wdata6
        reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
        reg_addr3 reg_addr2 reg_addr1 reg_addr0 lead region4 region3 region2 region1 region0
        code7 code6 code5 code4 code3 code2 code1 code0
        reg_we ack_ref ack_pll early rst_n ring_clock fb ref
    }
    variable kumex_outputs {
        dac_code9 dac_code8 dac_code7 dac_code6 dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
        accumulator15 accumulator14 accumulator13 accumulator12 accumulator11 accumulator10 accumulator9
        accumulator8 accumulator7 accumulator6 accumulator5 accumulator4 accumulator3 accumulator2
        accumulator1 accumulator0
        reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
        reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
        cal_fail ref_lost lock sel fast gate p2 p1 p0 band4 band3 band2 band1 band0
        trim6 trim5 trim4 trim3 trim2 trim1 trim0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0
        unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
        unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
        unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
        unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 ext_on
    }

    # signals recorded from the event domain
    variable recorded {
        ref fb lock cal_fail ref_lost sel gate fast ack_pll ack_ref early
        p2 p1 p0 band4 band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
        dac_code9 dac_code8 dac_code7 dac_code6 dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
        reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
        reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
    }

    # register addresses of the restore
    variable trim_address 6
    variable table_n_address 10
    variable table_band_address 11
    variable table_code_address 12
    variable restore_address 13
}

proc model::bus {name high {low 0}} {
    set names {}
    for {set k $high} {$k >= $low} {incr k -1} {
        lappend names $name$k
    }
    return $names
}

proc model::wrap {words {width 8}} {
    set lines {}
    for {set i 0} {$i < [llength $words]} {incr i $width} {
        lappend lines "+ [join [lrange $words $i [expr {$i + $width - 1}]]]"
    }
    return [join $lines \n]
}

# a run setting of the parameters, or its default
proc model::setting {parameters key default} {
    expr {[dict exists $parameters $key] ? [dict get $parameters $key] : $default}
}

proc model::number {value} {
    format %.8g $value
}

# Scenario events, each a list whose first word is its kind:
#   write TIME ADDRESS DATA   register write sampled on the first rising
#                             reference edge after TIME
#   read TIME ADDRESS         register address held without reg_we over the
#                             first rising reference edge after TIME
#   restart TIME              rst_n low for one period from TIME
#   stop TIME                 no reference edge after TIME
#   step TIME SECONDS         every reference edge after TIME that much later
#   stuck LEVEL               bbpd decision held at 0 or 1
#   drift TIME RATE           ring current scaled by 1 + RATE (time - TIME)
#   reset TIME                rst_n released at TIME (default 1 ns)
#   modulate TIME FREQUENCY AMPLITUDE CYCLES
#                             from the first rising reference edge at or
#                             after TIME, CYCLES edges each moved by
#                             AMPLITUDE sin(2 pi FREQUENCY (t - t0))
proc model::check_events {events} {
    foreach event $events {
        set kind [lindex $event 0]
        set counts {write 4 read 3 stop 2 step 3 stuck 2 drift 3 reset 2 restart 2 modulate 5}
        if {![dict exists $counts $kind]} {
            error "unknown scenario event: $event"
        }
        if {[llength $event] != [dict get $counts $kind]} {
            error "scenario event $kind takes [expr {[dict get $counts $kind] - 1}] values: $event"
        }
        foreach value [lrange $event 1 end] {
            if {![string is double -strict $value]} {
                error "scenario event value is not a number: $event"
            }
        }
    }
}

proc model::event_value {events kind {index 1} {default ""}} {
    foreach event $events {
        if {[lindex $event 0] eq $kind} {
            return [lindex $event $index]
        }
    }
    return $default
}

# The reference as a piecewise linear source, with both corners of every
# scheduled edge written out, because the solver lands on each of them. A
# pulse source's corners were not: in a cold start at tt the solver stepped
# from the start of a 10 ps edge to 22 ps past its end. The edges take at
# least 1 ps, because ngspice merges breakpoints closer than about 5e-5 of
# the largest step, and an edge of 10 fs lost its corners and was read
# 33 ps late.
proc model::reference {start events edge until} {
    variable shortest_edge
    if {![string is double -strict $edge] || $edge < $shortest_edge} {
        error [format "reference edges of %s s are shorter than %.3g s" $edge $shortest_edge]
    }
    set schedule [reference_schedule $start $events $until $edge]
    set half [expr {0.5 * $edge}]
    set points [list "0 0"]
    foreach rise [dict get $schedule rise] fall [dict get $schedule fall] {
        foreach {time level} [list [expr {$rise - $half}] 0 [expr {$rise + $half}] {{vdd}} \
                [expr {$fall - $half}] {{vdd}} [expr {$fall + $half}] 0] {
            lappend points "[format %.12g $time] $level"
        }
    }
    set lines [list "vref ref 0 pwl("]
    for {set i 0} {$i < [llength $points]} {incr i 4} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 3}]]]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# The scheduled reference edges of a run up to a time, as a dict of rise
# and fall times, each at the middle of its edge. Rising edge k is due at
# start + k T, moved by a step from the edge after the step's time and by
# each modulation over its cycles, and its falling edge half a period
# later with the same shift. A stop ends the edges from the first rising
# edge after it, and the reference stays low.
proc model::reference_schedule {start events until {edge 1e-12}} {
    variable period
    set count [expr {int(ceil(($until - $start) / $period))}]
    set stop [event_value $events stop]
    if {$stop ne ""} {
        set count [expr {min($count, int(ceil(($stop - $start) / $period)))}]
    }
    set shifts [lrepeat [expr {max($count, 0)}] 0.0]
    set step_time [event_value $events step]
    if {$step_time ne ""} {
        set shift [event_value $events step 2]
        for {set k [expr {int(ceil(($step_time - $start) / $period))}]} {$k < $count} {incr k} {
            lset shifts $k [expr {[lindex $shifts $k] + $shift}]
        }
    }
    set taken {}
    foreach event $events {
        if {[lindex $event 0] ne "modulate"} {
            continue
        }
        lassign $event -> time frequency amplitude cycles
        if {$cycles != int($cycles) || $cycles < 1} {
            error "a modulation takes a whole number of cycles: $event"
        }
        if {abs($amplitude) > $period / 8} {
            error "a modulation of [format %.3g $amplitude] s would reorder the reference edges: $event"
        }
        set first [expr {max(0, int(ceil(($time - $start) / $period - 1e-9)))}]
        for {set k $first} {$k < $first + $cycles && $k < $count} {incr k} {
            if {$k in $taken} {
                error "two modulations overlap at reference edge $k"
            }
            lappend taken $k
            set phase [expr {2 * acos(-1) * $frequency * ($k - $first) * $period}]
            lset shifts $k [expr {[lindex $shifts $k] + $amplitude * sin($phase)}]
        }
    }
    set rises {}
    set falls {}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$start + $k * $period + 0.5 * $edge + [lindex $shifts $k]}]
        lappend rises $rise
        lappend falls [expr {$rise + 0.5 * $period}]
    }
    dict create rise $rises fall $falls
}

# The schedule as a file beside a run's deck, for the check of its record.
proc model::write_schedule {path schedule edge} {
    set lines [list "edge [format %.6g $edge]"]
    foreach kind {rise fall} {
        foreach time [dict get $schedule $kind] {
            lappend lines "$kind [format %.12e $time]"
        }
    }
    spice::write $path "[join $lines \n]\n"
}

proc model::read_schedule {path} {
    if {![file isfile $path]} {
        error "reference schedule $path does not exist"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set schedule [dict create rise {} fall {}]
    foreach line $lines {
        if {[llength $line] != 2 || [lindex $line 0] ni {edge rise fall}
                || ![string is double -strict [lindex $line 1]]} {
            error "reference schedule $path: cannot read the line \"$line\""
        }
        lassign $line kind value
        if {$kind eq "edge"} {
            dict set schedule edge $value
        } else {
            dict lappend schedule $kind $value
        }
    }
    if {![dict exists $schedule edge]} {
        error "reference schedule $path gives no edge time"
    }
    return $schedule
}

# Recorded reference edges of one direction against their schedule. Every
# scheduled edge up to the end must be recorded from early before to late
# after its time, and no other edge recorded. Returns the largest
# deviation in magnitude, 0 when no edge is due.
proc model::edge_deviation {what scheduled recorded end early late} {
    set due [lmap time $scheduled {expr {$time <= $end ? $time : [continue]}}]
    set seen [lmap time $recorded {expr {$time <= $end + $late ? $time : [continue]}}]
    set off {}
    set worst 0.0
    set index 0
    foreach time $due {
        while {$index < [llength $seen] && [lindex $seen $index] < $time - $early} {
            lappend off [format "an edge at %.6f ns that no schedule holds" [expr {[lindex $seen $index] * 1e9}]]
            incr index
        }
        set at [lindex $seen $index]
        if {$at eq "" || $at > $time + $late} {
            lappend off [format "the edge due at %.6f ns is missing" [expr {$time * 1e9}]]
            continue
        }
        set deviation [expr {$at - $time}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
        incr index
    }
    foreach at [lrange $seen $index end] {
        if {$at <= $end} {
            lappend off [format "an edge at %.6f ns that no schedule holds" [expr {$at * 1e9}]]
        }
    }
    if {[llength $off] > 0} {
        error [format "%d %s reference edges off their schedule, the first: %s" [llength $off] $what [lindex $off 0]]
    }
    return $worst
}

# A run's reference edges against the schedule written with its deck: the
# crossings of half the supply in the wave, to a tenth of a picosecond, and
# the logic's own reading of the node in the event record, which its
# bridge takes at the first time point past the level and a picosecond
# later. Returns the largest deviation of each.
proc model::check_reference {folder signals {wave ""}} {
    set schedule [read_schedule [file join $folder reference.txt]]
    set edge [dict get $schedule edge]
    if {![dict exists $signals ref]} {
        error "$folder: the event record holds no reference"
    }
    set changes [dict get $signals ref]
    set end [lindex $changes end-1]
    foreach {at value} $changes {
        set end [expr {max($end, $at)}]
    }
    set result [dict create]
    set worst 0.0
    set limit [expr {$end - $edge - 2e-12}]
    if {[llength [dict get $schedule rise]] == 0 || [lindex [dict get $schedule rise] 0] > $limit} {
        error "$folder: no reference edge is scheduled before the end of the record"
    }
    foreach {kind direction} {rise rise fall fall} {
        set deviation [edge_deviation "$folder: recorded $kind" [dict get $schedule $kind] \
            [edges $changes $direction] $limit 1e-12 [expr {0.5 * $edge + 2e-12}]]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    dict set result record $worst
    if {$wave ne ""} {
        set level [expr {0.5 * [dict get [spice::corner] vdd]}]
        set times [dict get $wave time]
        set worst 0.0
        foreach {kind direction} {rise rise fall fall} {
            set crossings [measure::crossings $times [dict get $wave v(ref)] $level $direction]
            set deviation [edge_deviation "$folder: $kind" [dict get $schedule $kind] $crossings \
                [expr {[lindex $times end] - $edge}] 0.1e-12 0.1e-12]
            if {abs($deviation) > abs($worst)} {
                set worst $deviation
            }
        }
        dict set result wave $worst
    }
    return $result
}

# A run's event record, with its reference edges checked against their
# schedule.
proc model::read_run {folder} {
    set signals [read_vcd [file join $folder events.vcd]]
    check_reference $folder $signals
    return $signals
}

# The stimulus of the logic as a d_source table: rst_n and the register
# port, each write or read set up a quarter period before the rising
# reference edge that samples it and held for one period, and each restart
# holding rst_n low for a period. Columns follow register_nodes.
proc model::register_table {start events} {
    variable period
    set reset [event_value $events reset 1 1e-9]
    set accesses {}
    foreach event $events {
        switch -- [lindex $event 0] {
            write { lappend accesses [lrange $event 0 end] }
            read { lappend accesses [list read {*}[lrange $event 1 2] 0] }
            restart { lappend accesses [list restart [lindex $event 1] 0 0] }
        }
    }
    set accesses [lsort -real -index 1 $accesses]
    set rows [list [list 0 0 0 0 0] [list $reset 1 0 0 0]]
    set previous $reset
    foreach access $accesses {
        lassign $access kind time address data
        if {$address < 0 || $address > 15 || $data < 0 || $data > 65535
            || $address != int($address) || $data != int($data)} {
            error "register $kind out of range: $access"
        }
        if {$kind eq "restart"} {
            set from $time
            set to [expr {$time + $period}]
            set row [list $from 0 0 0 0]
        } else {
            set edge [expr {$start + ceil(($time - $start) / $period) * $period}]
            set from [expr {$edge - 0.25 * $period}]
            set to [expr {$edge + 0.75 * $period}]
            set row [list $from 1 [expr {$kind eq "write"}] [expr {int($address)}] [expr {int($data)}]]
        }
        if {$from <= $previous} {
            error "register $kind too close to the one before or to reset: $access"
        }
        lappend rows $row [list $to 1 0 0 0]
        set previous $to
    }
    set lines {}
    foreach row $rows {
        lassign $row time rst_n we address data
        set states [list ${rst_n}s]
        for {set bit 15} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($data >> $bit) & 1}]s
        }
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($address >> $bit) & 1}]s
        }
        lappend states ${we}s
        lappend lines "[format %.12g $time] [join $states]"
    }
    return "[join $lines \n]\n"
}

proc model::register_nodes {} {
    concat rst_n [bus reg_wdata 15] [bus reg_addr 3] reg_we
}

# Only the logic's outputs that a block reads are bridged to analog nodes,
# because every bridge is evaluated at every time step.
proc model::driven_outputs {} {
    concat [bus unary_n 30] [bus binary_n 4] ext_on [bus trim 6] [bus band 4] [bus p 2] gate fast sel ref_lost
}

# Bridges of the logic's inputs and outputs. The outputs in late, which
# a block reads only a reference edge later, take edges of the given time,
# and the rest 10 ps.
proc model::bridges {inputs outputs {edge 10e-12} {late {}}} {
    set lines {}
    set sensed [lmap name $inputs {string cat $name _d}]
    lappend lines "alogic_in \[[join $inputs]\]\n+ \[[join $sensed]\] logic_sense"
    set prompt [lmap name $outputs {expr {$name in $late ? [continue] : $name}}]
    set slow [lmap name $outputs {expr {$name in $late ? $name : [continue]}}]
    foreach {instance names model} [list alogic_out $prompt logic_drive alogic_late $slow logic_late] {
        if {[llength $names] > 0} {
            set driven [lmap name $names {string cat $name _d}]
            lappend lines "$instance \[[join $driven]\]\n+ \[[join $names]\] $model"
        }
    }
    lappend lines ".model logic_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p"
    if {[llength $slow] > 0} {
        lappend lines ".model logic_late dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=[number $edge] t_fall=[number $edge]"
    }
    return $lines
}

proc model::kumex_logic {vvp {edge 10e-12}} {
    variable kumex_inputs
    variable kumex_outputs
    set lines [list "* logic, the RTL through d_cosim"]
    set registers [register_nodes]
    lappend lines "aregisters \[[join [lmap name $registers {string cat $name _d}]]\] registers"
    lappend lines ".model registers d_source input_file=\"registers.txt\""
    lappend lines "areset_drive \[rst_n_d\] \[rst_n\] logic_drive"
    set analog [lmap name $kumex_inputs {expr {$name in $registers || $name eq "ring_clock" ? [continue] : $name}}]
    set late [concat [bus unary_n 30] [bus binary_n 4] ext_on [bus trim 6] [bus band 4] [bus p 2]]
    lappend lines {*}[bridges $analog [driven_outputs] $edge $late]
    set inputs [lmap name $kumex_inputs {expr {$name eq "ring_clock" ? $name : "${name}_d"}}]
    set outputs [lmap name $kumex_outputs {string cat $name _d}]
    lappend lines "alogic \[[join $inputs]\]\n+ \[[join $outputs]\] logic_model"
    lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p"
    return [join $lines \n]
}

# The integral datapath alone, loaded with a preset code and released at
# load_end, with the gain of the parameters; the blocks that the sequencer
# drives are held by sources.
proc model::datapath_table {parameters} {
    set preset [expr {[dict get $parameters preset] << 6}]
    set gain [dict get $parameters gain]
    if {$gain < 0 || $gain > 63 || $gain != int($gain)} {
        error "integral gain $gain is not an integer from 0 to 63"
    }
    set lines {}
    foreach {time rst_n load} [list 0 0 1 1e-9 1 1 [dict get $parameters load_end] 1 0] {
        set states [list ${rst_n}s ${load}s]
        for {set bit 15} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($preset >> $bit) & 1}]s
        }
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend states 0s
        }
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend states [expr {(int($gain) >> $bit) & 1}]s
        }
        lappend lines "[format %.12g $time] [join $states]"
    }
    return "[join $lines \n]\n"
}

proc model::datapath_logic {parameters} {
    variable datapath_vvp
    set held [concat rst_n load [bus preset 15] [bus residue_in 5] [bus gain 5]]
    set inputs [concat [bus preset 15] [bus residue_in 5] [bus gain 5] load lead [bus region 4] [bus code 7] rst_n ref]
    set outputs [concat [bus residue 5] [bus dac_code 9] [bus accumulator 15] [bus binary_n 4] [bus unary_n 30] ext_on]
    set lines [list "* integral datapath, the RTL through d_cosim"]
    lappend lines "aheld \[[join [lmap name $held {string cat $name _d}]]\] held"
    lappend lines ".model held d_source input_file=\"datapath.txt\""
    set trim [dict get $parameters trim]
    for {set k 0} {$k < 7} {incr k} {
        lappend lines "vtrim$k trim$k 0 {[expr {($trim >> $k) & 1}]*vdd}"
    }
    set band [dict get $parameters band]
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "vband$k band$k 0 {[expr {($band >> $k) & 1}]*vdd}"
    }
    set p [expr {[dict get $parameters divide] - 8}]
    for {set k 0} {$k < 3} {incr k} {
        lappend lines "vp$k p$k 0 {[expr {($p >> $k) & 1}]*vdd}"
    }
    foreach {name level} {fast 0 sel 1 ref_lost 0} {
        lappend lines "v$name $name 0 {$level*vdd}"
    }
    set analog [lmap name $inputs {expr {$name in $held ? [continue] : $name}}]
    lappend lines {*}[bridges $analog [concat [bus binary_n 4] [bus unary_n 30] ext_on]]
    set sensed [lmap name $inputs {string cat $name _d}]
    set driven [lmap name $outputs {string cat $name _d}]
    lappend lines "alogic \[[join $sensed]\]\n+ \[[join $driven]\] logic_model"
    lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$datapath_vvp\"\] delay=10p"
    return [join $lines \n]
}

proc model::oscillator_card {parameters} {
    variable period
    variable oscillator_keys
    set words {}
    foreach key $oscillator_keys {
        lappend words "$key=[number [dict get $parameters $key]]"
    }
    foreach key {first_edge start edge_time edge_steps} {
        lappend words "$key=[number [dict get $parameters $key]]"
    }
    lappend words "ring_clock_on=[dict get $parameters ring_clock_on]"
    lappend words "phase_input=1 delay=[number [dict get $parameters delay]]"
    return ".model oscillator_ring oscillator vdd={vdd} fdivided=[number [expr {1 / $period}]]\n[wrap $words 6]"
}

proc model::block_parameters {parameters events} {
    set words {}
    foreach key {unit_zero unit_slope filter_seconds bypass_seconds dac_ratio steer_up
        steer_dn delay step unit replica_zero replica_charge} {
        lappend words "$key=[number [dict get $parameters $key]]"
    }
    if {[dict exists $parameters tdc_edge]} {
        lappend words "tdc_edge=[number [dict get $parameters tdc_edge]]"
    }
    lappend words "stuck=[event_value $events stuck 1 -1]"
    lappend words "drift_start=[number [event_value $events drift 1 0]]"
    lappend words "drift_rate=[number [event_value $events drift 2 0]]"
    return [join $words]
}

proc model::ports {} {
    concat ref gate ext_on [bus unary_n 30] [bus binary_n 4] [bus trim 6] [bus band 4] [bus p 2] \
        fast sel rst_n ref_lost [bus code 7] [bus region 4] lead early ack_pll ack_ref fb ring_clock vdd 0
}

# A deck of the behavioural Kumex. Mode kumex runs the whole logic, which
# is reset at the start; mode datapath runs the integral datapath from a
# preset with the band, trim and N of the parameters.
proc model::deck {parameters events stop {mode kumex}} {
    variable root
    variable blocks
    variable period
    check_events $events
    set lines [list "* behavioural kumex, $mode"]
    lappend lines ".include [dict get $parameters header]"
    foreach block $blocks {
        lappend lines ".include [file join $root model $block.sp]"
    }
    lappend lines "vdd vdd 0 {vdd}"
    set start [dict get $parameters reference_start]
    lappend lines [reference $start $events [setting $parameters reference_edge 1e-12] $stop]
    lappend lines [oscillator_card $parameters]
    lappend lines "xkumex\n[wrap [ports]]\n+ kumex_behavioural [block_parameters $parameters $events]"
    if {$mode eq "kumex"} {
        lappend lines [kumex_logic [dict get $parameters vvp] [setting $parameters drive_edge 10e-12]]
    } elseif {$mode eq "datapath"} {
        set gate_on [dict get $parameters gate_on]
        lappend lines "vgate gate 0 pwl(0 0 [number $gate_on] 0 [number [expr {$gate_on + 10e-12}]] {vdd})"
        lappend lines [datapath_logic $parameters]
    } else {
        error "unknown deck mode $mode"
    }
    lappend lines ".options method=trap"
    lappend lines ".tran [number [dict get $parameters max_step]] [number $stop] 0 [number [dict get $parameters max_step]]"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    if {[dict get $parameters wave]} {
        lappend lines "wrdata wave.dat v(ref) v(fb)"
    }
    lappend lines "eprvcd [join [lmap name [recorded_nodes $mode] {string cat $name _d}]] > events.vcd"
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc model::recorded_nodes {mode} {
    variable recorded
    if {$mode eq "kumex"} {
        return $recorded
    }
    return [concat ref [bus dac_code 9] [bus code 7]]
}

# Reads a VCD that ngspice's eprvcd wrote. Returns a dict from each signal
# name, without the _d of its node, to a list of time and level pairs, the
# level 0, 1 or x. The initial values are taken at time 0.
proc model::read_vcd {path} {
    if {![file isfile $path]} {
        error "event record $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        error "event record $path has no timescale"
    }
    set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set codes [dict create]
    foreach {-> code name} [regexp -all -inline {\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)\s+\$end} $text] {
        regsub {_d$} $name {} name
        dict set codes $code $name
    }
    if {[dict size $codes] == 0} {
        error "event record $path declares no signal"
    }
    if {![regexp -indices {\$enddefinitions\s+\$end} $text span]} {
        error "event record $path has no end of definitions"
    }
    set signals [dict create]
    set time 0.0
    foreach word [regexp -all -inline {\S+} [string range $text [lindex $span 1]+1 end]] {
        if {$word in {$dumpvars $end $dumpall $dumpon $dumpoff $comment}} {
            continue
        }
        if {[regexp {^#(\d+)$} $word -> ticks]} {
            set time [expr {$ticks * $scale}]
            continue
        }
        if {![regexp {^([01xXzZ])(.+)$} $word -> level code]} {
            error "event record $path: cannot read the change $word"
        }
        if {![dict exists $codes $code]} {
            error "event record $path: change of an undeclared signal $code"
        }
        set level [string map {X x z x Z x} $level]
        set name [dict get $codes $code]
        if {[dict exists $signals $name]} {
            set changes [dict get $signals $name]
            if {[lindex $changes end] eq $level} {
                continue
            }
            if {[lindex $changes end-1] == $time} {
                set changes [lrange $changes 0 end-2]
            }
        } else {
            set changes {}
        }
        dict set signals $name [concat $changes [list $time $level]]
    }
    dict for {code name} $codes {
        if {![dict exists $signals $name]} {
            error "event record $path: $name has no value"
        }
    }
    return $signals
}

# level of a recorded signal at a time, the first level before the record
proc model::level_at {changes time} {
    set level [lindex $changes 1]
    foreach {at value} $changes {
        if {$at > $time} {
            break
        }
        set level $value
    }
    return $level
}

# times at which a recorded signal rises, or falls
proc model::edges {changes {direction rise}} {
    set want [expr {$direction eq "rise" ? 1 : 0}]
    set times {}
    set previous ""
    foreach {at value} $changes {
        if {$value eq $want && $previous ne "" && $previous ne $want} {
            lappend times $at
        }
        set previous $value
    }
    return $times
}

# A bus as a list of time and integer pairs, from its bits most significant
# first; a bit that is not 0 or 1 gives no value at that time.
proc model::bus_value {signals names} {
    set times {}
    foreach name $names {
        if {![dict exists $signals $name]} {
            error "no record of $name"
        }
        foreach {at value} [dict get $signals $name] {
            lappend times $at
        }
    }
    set result {}
    set previous ""
    foreach time [lsort -real -unique $times] {
        set value 0
        foreach name $names {
            set bit [level_at [dict get $signals $name] $time]
            if {$bit ni {0 1}} {
                set value ""
                break
            }
            set value [expr {2 * $value + $bit}]
        }
        if {$value ne "" && $value ne $previous} {
            lappend result $time $value
            set previous $value
        }
    }
    return $result
}

# Writes a deck and its stimulus into a folder of its own and returns it.
proc model::prepare {dir name parameters events stop {mode kumex}} {
    set folder [spice::folder $dir $name [list [dict get $parameters osdi]]]
    spice::write [file join $folder model.cir] [deck $parameters $events $stop $mode]
    set edge [setting $parameters reference_edge 1e-12]
    write_schedule [file join $folder reference.txt] \
        [reference_schedule [dict get $parameters reference_start] $events $stop $edge] $edge
    if {$mode eq "kumex"} {
        spice::write [file join $folder registers.txt] [register_table [dict get $parameters reference_start] $events]
    } else {
        spice::write [file join $folder datapath.txt] [datapath_table $parameters]
    }
    return $folder
}

# Writes and runs one deck in its own folder. Returns a dict with the
# recorded events, the wave when asked for, the CPU seconds and the folder.
proc model::run {dir name parameters events stop {mode kumex}} {
    variable root
    set folder [prepare $dir $name $parameters $events $stop $mode]
    set log [spice::run $folder model.cir 1800]
    if {[regexp {mismatched XSPICE/co-simulator input counts} $log]} {
        error "$folder: the logic's ports do not match the deck"
    }
    set result [dict create folder $folder cpu [spice::spent $folder]]
    dict set result events [read_run $folder]
    if {[dict get $parameters wave]} {
        dict set result wave [read_wave [file join $folder wave.dat]]
    }
    return $result
}

proc model::read_wave {path} {
    if {![file isfile $path]} {
        error "wave $path does not exist"
    }
    measure::read_event_table $path
}

# complex numbers as lists of real and imaginary part

proc model::complex_product {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::complex_quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc model::complex_magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# phase in degrees
proc model::complex_phase {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)}
}

# The loop in discrete time at a frequency, with z = exp(j 2 pi f T): one
# PFD pulse corrects the next fb edge by beta times the error, and the
# integral path by rho times the sum of errors, latency cycles later.
#   C = beta + rho z^-L / (1 - z^-1),  D = z - 1 + C
# Returns the closed-loop transfer C / D from reference to fb phase and the
# error transfer (z - 1) / D, each a complex pair.
proc model::discrete_transfer {beta rho latency frequency period} {
    foreach {name value} [list beta $beta rho $rho latency $latency frequency $frequency period $period] {
        measure::check_number $name $value
    }
    set angle [expr {2 * acos(-1) * $frequency * $period}]
    set z [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set delay [list [expr {cos(-$latency * $angle)}] [expr {sin(-$latency * $angle)}]]
    set difference [list [expr {1 - cos(-$angle)}] [expr {-sin(-$angle)}]]
    set integral [complex_quotient [complex_product [list $rho 0.0] $delay] $difference]
    set correction [list [expr {$beta + [lindex $integral 0]}] [lindex $integral 1]]
    set step [list [expr {[lindex $z 0] - 1}] [lindex $z 1]]
    set denominator [list [expr {[lindex $step 0] + [lindex $correction 0]}] [expr {[lindex $step 1] + [lindex $correction 1]}]]
    dict create closed [complex_quotient $correction $denominator] error [complex_quotient $step $denominator]
}

# The -3 dB frequency and the peaking in dB of the discrete-time loop, on
# a grid of 40 points a decade from 100 kHz to half the reference, the
# crossing refined by bisection.
proc model::discrete_figures {beta rho latency period} {
    set nyquist [expr {0.5 / $period}]
    set level [expr {20 * log10(sqrt(0.5))}]
    set peak 0.0
    set bandwidth ""
    set previous 1e5
    for {set k 0} {1} {incr k} {
        set frequency [expr {min(1e5 * pow(10, $k / 40.0), $nyquist)}]
        set gain [discrete_gain_db $beta $rho $latency $frequency $period]
        set peak [expr {max($peak, $gain)}]
        if {$bandwidth eq "" && $gain < $level} {
            set low $previous
            set high $frequency
            for {set i 0} {$i < 40} {incr i} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[discrete_gain_db $beta $rho $latency $middle $period] < $level} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set bandwidth [expr {0.5 * ($low + $high)}]
        }
        set previous $frequency
        if {$frequency >= $nyquist} {
            break
        }
    }
    if {$bandwidth eq ""} {
        error "the discrete-time loop stays above -3 dB up to half the reference"
    }
    dict create bandwidth $bandwidth peaking $peak
}

proc model::discrete_gain_db {beta rho latency frequency period} {
    set transfer [dict get [discrete_transfer $beta $rho $latency $frequency $period] closed]
    expr {20 * log10([complex_magnitude $transfer])}
}

# The complex amplitude of a signal sampled once a period at a frequency,
# over a window of whole modulation periods: 2 / n times the sum of
# v[k] exp(-j 2 pi f k T), so that A sin(2 pi f k T) gives -j A.
proc model::lockin {values frequency period} {
    measure::check_list "lock-in samples" $values 2
    set count [llength $values]
    set turns [expr {$count * $frequency * $period}]
    if {$turns < 0.999 || abs($turns - round($turns)) > 1e-6 * $count} {
        error [format "a lock-in window of %d samples holds %.4f periods at %.4g Hz, not a whole number" \
            $count $turns $frequency]
    }
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $values {
        set angle [expr {2 * acos(-1) * $frequency * $k * $period}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr k
    }
    list [expr {2 * $real / $count}] [expr {2 * $imaginary / $count}]
}

# The -3 dB frequency from measured points of frequency and gain in dB,
# interpolated linearly in dB against the logarithm of frequency between
# the last point at or above -3 dB and the first below it. Points that do
# not bracket the crossing fail.
proc model::crossing_3db {frequencies gains} {
    measure::check_list frequencies $frequencies 2
    measure::check_list gains $gains 2
    if {[llength $frequencies] != [llength $gains]} {
        error "[llength $frequencies] frequencies against [llength $gains] gains"
    }
    set points [lsort -real -index 0 [lmap frequency $frequencies gain $gains {list $frequency $gain}]]
    set level [expr {20 * log10(sqrt(0.5))}]
    if {[lindex $points 0 1] < $level} {
        error [format "the lowest point, %.4g Hz, lies below -3 dB already" [lindex $points 0 0]]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f1 g1
        lassign $high f2 g2
        if {$f2 <= $f1} {
            error "two points at [format %.4g $f1] Hz"
        }
        if {$g2 < $level} {
            set share [expr {($g1 - $level) / ($g1 - $g2)}]
            return [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        }
    }
    error [format "every point up to %.4g Hz lies above -3 dB" [lindex $points end 0]]
}

# The segments of the phase modulation of one run, after the given
# reference edge: for each frequency a settling part and then the lock-in
# window, both whole half periods, so that each segment ends with the
# reference on its schedule and the next starts from there. Each entry
# gives the reference periods of one modulation period and the modulation
# periods of the window. The amplitude puts the error that the TDC sees at
# the given size for the loop in discrete time, and its sign keeps the
# reference's phase slope from turning at a joint. Returns a list of dicts
# of frequency, amplitude, first edge, settling cycles and cycles.
proc model::modulation_plan {points first settle beta rho latency error_size period} {
    set segments {}
    set sign 1.0
    set edge $first
    foreach {cycles periods} $points {
        if {$cycles != int($cycles) || $cycles < 4 || $cycles % 2 != 0} {
            error "a modulation period of $cycles reference periods is not an even whole number"
        }
        if {$periods != int($periods) || $periods < 1} {
            error "a lock-in window of $periods modulation periods is not a whole number"
        }
        set frequency [expr {1.0 / ($cycles * $period)}]
        set half [expr {$cycles / 2}]
        set settling [expr {$half * int(ceil(double($settle) / $half))}]
        set length [expr {$settling + $periods * $cycles}]
        set transfer [dict get [discrete_transfer $beta $rho $latency $frequency $period] error]
        set amplitude [expr {$sign * $error_size / [complex_magnitude $transfer]}]
        lappend segments [dict create frequency $frequency amplitude $amplitude first $edge \
            settling $settling cycles $length]
        incr edge $length
        if {$length % $cycles != 0} {
            set sign [expr {-$sign}]
        }
    }
    return $segments
}

# The modulation events of a plan, each set a quarter period before its
# first edge.
proc model::modulation_events {segments start period} {
    lmap segment $segments {
        list modulate [expr {$start + ([dict get $segment first] - 0.25) * $period}] \
            [dict get $segment frequency] [dict get $segment amplitude] [dict get $segment cycles]
    }
}

# The flash code of each reference cycle from the recorded thermometer,
# read half a period after the reference edge, when the logic has it for
# the next edge: the count of passed taps less four, so 0 inside the dead
# zone of half a step either way.
proc model::flash_codes {signals ref_edges period} {
    set names [bus code 7]
    foreach name $names {
        if {![dict exists $signals $name]} {
            error "no record of the flash code's $name"
        }
    }
    set codes {}
    foreach edge $ref_edges {
        set count 0
        foreach name $names {
            set bit [level_at [dict get $signals $name] [expr {$edge + 0.5 * $period}]]
            if {$bit ni {0 1}} {
                error [format "the flash code's %s is %s at %.4f ns" $name $bit [expr {($edge + 0.5 * $period) * 1e9}]]
            }
            incr count $bit
        }
        lappend codes [expr {$count - 4}]
    }
    return $codes
}

# The response at each segment's lock-in window, from the reference and fb
# edges of the modulated run and of the unmodulated run, both paired by
# reference edge. Returns for each segment a dict of the frequency, the
# reference modulation, the output of each run against the nominal edges
# and their difference as transfer, the error's lock-in amplitude and its
# largest magnitude, all in the window.
proc model::modulation_response {segments modulated base start period} {
    set results {}
    foreach name {modulated base} {
        set run [set $name]
        set errors [measure::phase_errors [dict get $run refs] [dict get $run fbs]]
        set outputs($name) {}
        foreach ref [dict get $run refs] error $errors {
            lappend outputs($name) [expr {$ref + $error}]
        }
        set run_errors($name) $errors
    }
    foreach segment $segments {
        set from [expr {[dict get $segment first] + [dict get $segment settling]}]
        set to [expr {[dict get $segment first] + [dict get $segment cycles] - 1}]
        foreach name {modulated base} {
            if {$to >= [llength $outputs($name)] || $to >= [llength [dict get [set $name] refs]]} {
                error [format "the %s run ends before the window at %.4g Hz" $name [dict get $segment frequency]]
            }
        }
        set frequency [dict get $segment frequency]
        set nominal {}
        for {set k $from} {$k <= $to} {incr k} {
            lappend nominal [expr {$start + $k * $period}]
        }
        set reference [lmap a [lrange [dict get $modulated refs] $from $to] b [lrange [dict get $base refs] $from $to] {
            expr {$a - $b}}]
        set output [lmap a [lrange $outputs(modulated) $from $to] b [lrange $outputs(base) $from $to] {
            expr {$a - $b}}]
        set modulated_output [lmap a [lrange $outputs(modulated) $from $to] b $nominal {expr {$a - $b}}]
        set base_output [lmap a [lrange $outputs(base) $from $to] b $nominal {expr {$a - $b}}]
        set errors [lrange $run_errors(modulated) $from $to]
        set input [lockin $reference $frequency $period]
        if {[complex_magnitude $input] == 0} {
            error [format "the reference is not modulated at %.4g Hz" $frequency]
        }
        set largest 0.0
        foreach error $errors {
            set largest [expr {max($largest, abs($error))}]
        }
        lappend results [dict create frequency $frequency from $from to $to \
            reference [complex_magnitude $input] \
            modulated [complex_magnitude [lockin $modulated_output $frequency $period]] \
            base [complex_magnitude [lockin $base_output $frequency $period]] \
            transfer [complex_quotient [lockin $output $frequency $period] $input] \
            error [complex_magnitude [lockin $errors $frequency $period]] largest $largest]
    }
    return $results
}

# ring current and frequency of the model at a trim, band and DAC code,
# with steering idle and the vtail filter settled
proc model::current {parameters trim code} {
    set unit [expr {[dict get $parameters unit_zero] + [dict get $parameters unit_slope] * $trim}]
    expr {1e-6 * $unit * (1 + [dict get $parameters dac_ratio] * $code)}
}

proc model::frequency {parameters band trim code} {
    oscillator_fit::frequency $parameters $band [current $parameters $trim $code]
}

# The band and DAC code at which the model runs at N times the reference,
# the band being the one whose code lies nearest mid code.
proc model::lock_point {parameters trim divide} {
    variable period
    set target [expr {$divide / $period}]
    set best ""
    for {set band 0} {$band < 32} {incr band} {
        set low [frequency $parameters $band $trim 0]
        set high [frequency $parameters $band $trim 1023]
        if {($target - $low) * ($target - $high) > 0} {
            continue
        }
        set from 0.0
        set to 1023.0
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {0.5 * ($from + $to)}]
            if {([frequency $parameters $band $trim $middle] - $target) * ($low - $target) > 0} {
                set from $middle
            } else {
                set to $middle
            }
        }
        set code [expr {0.5 * ($from + $to)}]
        if {$best eq "" || abs($code - 512) < abs([lindex $best 1] - 512)} {
            set best [list $band $code]
        }
    }
    if {$best eq ""} {
        error [format "no band of the model reaches %.4g GHz within the DAC range" [expr {$target * 1e-9}]]
    }
    return $best
}

# The loop's gains per reference cycle at a lock point: beta from steering,
# and gamma and the DAC's relative frequency step a code from the fit.
proc model::loop_gains {parameters trim band code} {
    set current [current $parameters $trim $code]
    set f [oscillator_fit::frequency $parameters $band $current]
    set up [oscillator_fit::frequency $parameters $band [expr {$current * (1 + [dict get $parameters steer_up])}]]
    set dn [oscillator_fit::frequency $parameters $band [expr {$current * (1 - [dict get $parameters steer_dn])}]]
    set step [expr {$current * [dict get $parameters dac_ratio] / (1 + [dict get $parameters dac_ratio] * $code)}]
    set next [oscillator_fit::frequency $parameters $band [expr {$current + $step}]]
    set gamma [expr {log($next / $f) / log(($current + $step) / $current)}]
    dict create beta [expr {0.5 * ($up - $dn) / $f}] gamma $gamma \
        dac_gain [expr {$step / $current}] frequency_step [expr {$next / $f - 1}]
}

# Parameters of a datapath run at N: the lock point of the model, the
# integral path loaded with its code, and the first fb edge placed on the
# sixth reference edge, after the DAC shows the code.
proc model::datapath_setup {parameters trim divide} {
    variable period
    lassign [lock_point $parameters $trim $divide] band code
    set first [expr {2.5e-9 + 5 * $period}]
    dict set parameters trim $trim
    dict set parameters band $band
    dict set parameters divide $divide
    dict set parameters lock_code $code
    dict set parameters preset [expr {int(round($code))}]
    dict set parameters reference_start 2.5e-9
    dict set parameters gate_on [expr {$first - 2e-9}]
    dict set parameters start [expr {$first - 3.5e-9}]
    dict set parameters load_end [expr {$first + 2 * $period + 0.5e-9}]
    dict set parameters first_edge [expr {$first + 0.5e-12 - 10e-12}]
    dict set parameters first_reference $first
    return $parameters
}

# Parameters of a run of the whole logic from reset: the reference from
# 2 ns, the oscillator free from the start at the code and band that the
# logic drives.
proc model::kumex_setup {parameters} {
    dict set parameters reference_start 2e-9
    dict set parameters start 0
    dict set parameters first_edge 0.5e-9
    return $parameters
}

# scenarios

# An order of N that makes every one of the 56 changes among 8 to 15 once,
# starting and ending at 15, with 8 after the first half, so that two runs
# of 28 changes each can run side by side. Hierholzer's walk over the
# changes, tried with the neighbours rotated until the half falls on 8.
proc model::change_order {} {
    set values {8 9 10 11 12 13 14 15}
    for {set rotation 0} {$rotation < 64} {incr rotation} {
        set unused [dict create]
        foreach from $values {
            set others [lmap to $values {expr {$to == $from ? [continue] : $to}}]
            set shift [expr {($rotation + $from) % 7}]
            dict set unused $from [concat [lrange $others $shift end] [lrange $others 0 [expr {$shift - 1}]]]
        }
        set stack {15}
        set circuit {}
        while {[llength $stack] > 0} {
            set node [lindex $stack end]
            set next [dict get $unused $node]
            if {[llength $next] > 0} {
                dict set unused $node [lrange $next 1 end]
                lappend stack [lindex $next 0]
            } else {
                lappend circuit $node
                set stack [lrange $stack 0 end-1]
            }
        }
        set circuit [lreverse $circuit]
        if {[lindex $circuit 28] == 8} {
            return $circuit
        }
    }
    error "no order of the changes of N puts 8 after the first half"
}

# register writes of N, one a slot from the first, sampled as events
proc model::change_events {first slot divides} {
    set events {}
    set time $first
    foreach divide $divides {
        lappend events [list write $time 0 $divide]
        set time [expr {$time + $slot}]
    }
    return $events
}

# the rising reference edge that samples a write made at a time
proc model::request_time {start time} {
    variable period
    expr {$start + ceil(($time - $start) / $period) * $period}
}

# readers of a run's record

# Time from each request to the lock that holds: the rise of lock that
# starts the high level in which it stays until the next request or the end
# of the record. A rise followed by a fall before then, such as a pulse of
# one cycle, does not count. A request after which lock never falls and
# rises again, or is low at the next request, gives an empty value.
proc model::relock_times {lock requests {end ""}} {
    measure::check_list requests $requests
    set times {}
    set index 0
    foreach request $requests {
        incr index
        set limit [lindex $requests $index]
        if {$limit eq ""} {
            set limit [expr {$end eq "" ? 1e300 : $end}]
        }
        set dropped [expr {[level_at $lock $request] ne "1"}]
        set rise ""
        foreach {at level} $lock {
            if {$at < $request} continue
            if {$at >= $limit} break
            if {$level ne "1"} {
                set dropped 1
                set rise ""
            } elseif {$dropped && $rise eq ""} {
                set rise $at
            }
        }
        lappend times [expr {$rise eq "" ? "" : $rise - $request}]
    }
    return $times
}

# warm start

# The reads of the trim and of the stored band and code of each N through
# the register port, one access every three periods from a time, as
# software reads them after a cold start.
proc model::table_reads {time} {
    variable period
    variable trim_address
    variable table_n_address
    variable table_band_address
    variable table_code_address
    set events [list [list read $time $trim_address]]
    foreach divide {8 9 10 11 12 13 14 15} {
        foreach event [list [list write $table_n_address $divide] [list read $table_band_address] \
                [list read $table_code_address]] {
            set time [expr {$time + 3 * $period}]
            lappend events [linsert $event 1 $time]
        }
    }
    return $events
}

# The trim and the table that the reads of a run's events saw, as a dict
# of trim, band and code, the last two by N. Each read is taken from
# reg_rdata at the reference edge that samples it, and the N of a table
# read from the last write of the table's N before it. A read without a
# known value, or a table read before its N is written, fails.
proc model::read_table {signals start events} {
    variable trim_address
    variable table_n_address
    variable table_band_address
    variable table_code_address
    set rdata [bus_value $signals [bus reg_rdata 15]]
    set table [dict create band {} code {}]
    set divide ""
    foreach event [lsort -real -index 1 $events] {
        lassign $event kind time address data
        if {$kind eq "write" && $address == $table_n_address} {
            set divide $data
            continue
        }
        if {$kind ne "read"} {
            continue
        }
        set edge [request_time $start $time]
        set value [value_at $rdata $edge]
        if {$value eq ""} {
            error [format "no read data at %.4f us" [expr {$edge * 1e6}]]
        }
        if {$address == $trim_address} {
            dict set table trim [expr {$value & 0x7f}]
        } elseif {$address in [list $table_band_address $table_code_address]} {
            if {$divide eq ""} {
                error [format "a table read at %.4f us before the table's N is written" [expr {$edge * 1e6}]]
            }
            if {$address == $table_band_address} {
                dict set table band $divide [expr {$value & 0x1f}]
            } else {
                dict set table code $divide [expr {$value >= 0x8000 ? $value - 0x10000 : $value}]
            }
        }
    }
    foreach key {band code} {
        if {[lsort -integer [dict keys [dict get $table $key]]] ne {8 9 10 11 12 13 14 15}} {
            error "the reads give no $key for every N from 8 to 15"
        }
    }
    if {![dict exists $table trim]} {
        error "the reads give no trim"
    }
    return $table
}

# the value of a recorded bus or signal at a time, "" before its first change
proc model::value_at {pairs time} {
    set value ""
    foreach {at level} $pairs {
        if {$at > $time} {
            break
        }
        set value $level
    }
    return $value
}

# The writes of a warm start from a time: the band and code of each N and
# then the restored trim with the restore bit, all inside BIAS.
proc model::restore_events {table time} {
    variable period
    variable table_n_address
    variable table_band_address
    variable table_code_address
    variable restore_address
    set events {}
    foreach divide {8 9 10 11 12 13 14 15} {
        set code [dict get $table code $divide]
        set band [dict get $table band $divide]
        if {$band < 0 || $band > 31 || $code < -2048 || $code > 2047} {
            error "the table of N = $divide holds band $band and code $code"
        }
        foreach {address data} [list $table_n_address $divide $table_band_address $band \
                $table_code_address [expr {$code & 0xffff}]] {
            lappend events [list write $time $address $data]
            set time [expr {$time + 3 * $period}]
        }
    }
    set trim [dict get $table trim]
    if {$trim < 0 || $trim > 127} {
        error "the restored trim $trim lies outside 0 to 127"
    }
    lappend events [list write $time $restore_address [expr {0x80 | $trim}]]
    return $events
}

# Reference periods from the first missing reference edge, one period
# after the last edge before the stop, to the first rise of the loss flag
# after the last edge. A flag already high at the last edge is an error.
proc model::flag_periods {ref_edges flag period} {
    measure::check_list "reference edges" $ref_edges
    set last [lindex $ref_edges end]
    if {[level_at $flag $last] eq "1"} {
        error "the loss flag is high at the last reference edge"
    }
    set missing [expr {$last + $period}]
    foreach rise [edges $flag rise] {
        if {$rise > $last} {
            return [expr {($rise - $missing) / $period}]
        }
    }
    error "the loss flag never rises after the last reference edge"
}

# Largest drift of the ring frequency, in percent, over every fb period
# that starts at or after the flag and ends within the window after it,
# against the mean over the last four fb periods that end by the time
# quiet, which the caller sets before the reference was missed. The period
# in which the flag falls carries whatever the loop did before the flag,
# and is left out. Each period's ring frequency is its N over its length,
# N being 8 plus the program at the edge that starts it.
proc model::drift_pct {fb_edges program flag window quiet} {
    measure::check_list "fb edges" $fb_edges 6
    set ring {}
    for {set k 0} {$k < [llength $fb_edges] - 1} {incr k} {
        set from [lindex $fb_edges $k]
        set to [lindex $fb_edges $k+1]
        set p [level_at $program [expr {$from - 1e-12}]]
        if {![string is integer -strict $p]} {
            error [format "no divider program at %.4g s" $from]
        }
        lappend ring [list $from $to [expr {(8 + $p) / ($to - $from)}]]
    }
    if {$quiet > $flag} {
        error "the reference period before the loss ends after the flag"
    }
    set before [lmap period $ring {expr {[lindex $period 1] <= $quiet ? [lindex $period 2] : [continue]}}]
    if {[llength $before] < 4} {
        error "fewer than four fb periods before the loss"
    }
    set reference [expr {[tcl::mathop::+ {*}[lrange $before end-3 end]] / 4.0}]
    set worst ""
    foreach period $ring {
        lassign $period from to frequency
        if {$from < $flag || $to > $flag + $window} continue
        set drift [expr {100 * abs($frequency / $reference - 1)}]
        if {$worst eq "" || $drift > $worst} {
            set worst $drift
        }
    }
    if {$worst eq ""} {
        error "no fb period ends within the window after the flag"
    }
    if {[lindex $ring end 1] < $flag + $window} {
        error "the record ends before the window after the flag"
    }
    return $worst
}

# A complete parameter set for runs at tt without a corner from signoff:
# the nominal set, a header of the tt supply and temperature written into
# dir, and the run settings of the whole-logic runs.
proc model::nominal_parameters {dir} {
    variable nominal
    variable root
    variable kumex_vvp
    variable oscillator_osdi
    file mkdir $dir
    set header [file join $dir nominal_header.spice]
    spice::write $header ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n"
    set parameters [kumex_setup $nominal]
    dict set parameters header $header
    dict set parameters osdi $oscillator_osdi
    dict set parameters vvp $kumex_vvp
    dict set parameters edge_time 20e-12
    dict set parameters edge_steps 4
    dict set parameters ring_clock_on 0
    dict set parameters max_step 1e-9
    dict set parameters wave 0
    return $parameters
}
