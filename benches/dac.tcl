source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts trim.tcl]
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

namespace eval dac {
    variable seeds {1 2 3 4 5 6 7 8}
    variable top_code 1023
    variable mid_code 512
    variable unit 32
    variable windows {{0 0 6e-9 3e-9} {31 6e-9 18e-9 9e-9}}
    variable kick_code 511
    variable kick_times {18e-9 24e-9}
    variable kick_stop 30e-9
    variable kick_settle 1e-9
    variable edge 20e-12
    variable gamma 0.8
    variable reference_period 4e-9
}

# The ring at mid code with its steering idle, its buffer and the divider
# at N = 15, one window at the fastest band and one at the slowest, so that
# ring_top is known over the whole band range. Each window is measured in
# its second half, the first because the ring starts from its operating
# point, the second for enough periods at the slowest band. The same
# transient then takes the mid carry down and up again at the slowest band,
# so that vtail's filter, which holds a charge for about a microsecond, shows
# the kick of each direction as a step of its mean.
proc dac::operating_deck {trim table} {
    variable windows
    variable mid_code
    variable kick_code
    variable kick_times
    variable kick_stop
    variable edge
    set corner [spice::corner]
    set text "* ring_top operating point\n.include [dict get $corner header]\n.include [dict get $corner netlist]\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text [stimulus::bias $trim]
    set bands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bands band$bit
    }
    append text "xring vtail ring_top rail [join $bands] out vdd 0 ring\n"
    append text "xsteering 0 upb 0 dnb ring_top rail vdd 0 steering\n"
    append text "vupb upb 0 {vdd}\nvdnb dnb 0 {vdd}\n"
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    set vdd [dict get $corner vdd]
    set mid [stimulus::controls $mid_code]
    set kick [stimulus::controls $kick_code]
    lassign $kick_times down up
    dict for {name high} $mid {
        if {[dict get $kick $name] == $high} {
            append text "v$name $name 0 [stimulus::level $high]\n"
            continue
        }
        set points {}
        foreach {time from to} [list $down $high [dict get $kick $name] $up [dict get $kick $name] $high] {
            lappend points [format %.6g $time] [format %.6g [expr {$from * $vdd}]] \
                [format %.6g [expr {$time + $edge}]] [format %.6g [expr {$to * $vdd}]]
        }
        append text "v$name $name 0 pwl(0 [format %.6g [expr {$high * $vdd}]] [join $points])\n"
    }

    # band 0, then band 31
    set start [lindex $windows 1 1]
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vband$bit band$bit 0 pwl(0 0 [format %.6g $start] 0 [format %.6g [expr {$start + 20e-12}]] {vdd})\n"
    }
    append text "xbuffer out clock vdd 0 ring_buffer\n"
    append text "xdivider clock p2 p1 p0 fb vdd 0 divider\n"
    append text "vp2 p2 0 {vdd}\nvp1 p1 0 {vdd}\nvp0 p0 0 {vdd}\n"
    append text "cfb fb 0 '1f*cscale'\n"
    append text ".ic v(xring.stage1)=0\n"
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n"
    append text ".tran 1p [format %.6g $kick_stop] 0 3p\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata $table v(clock) v(ring_top) v(vtail)\n.endc\n.end\n"
    return $text
}

# mean ring_top voltage over whole clock periods of each measured window
proc dac::operating_points {path vdd} {
    variable windows
    set table [measure::read_table $path]
    set times [dict get $table time]
    set clock [dict get $table v(clock)]
    set top [dict get $table v(ring_top)]
    set rises [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    set points {}
    foreach window $windows {
        lassign $window band start to from
        set edges {}
        foreach time $rises {
            if {$time >= $from && $time <= $to} {
                lappend edges $time
            }
        }
        if {[llength $edges] < 3} {
            error "[llength $edges] clock edges at band $band, too few"
        }
        set first [lindex $edges 0]
        set last [lindex $edges end]
        set frequency [expr {([llength $edges] - 1) / ($last - $first)}]
        set voltage [measure::average_power $times $top -1.0 $first $last]
        puts stderr [format "dac: band %2d  %.3f GHz  ring_top %.4f V" $band [expr {$frequency / 1e9}] $voltage]
        lappend points $voltage
    }
    return $points
}

# Mean vtail over whole clock periods before the carry, after the carry down
# and after the carry up, each window starting a settling time after its
# edge. The kicks are the steps between them, in volts, down first.
proc dac::kicks {path vdd} {
    variable kick_times
    variable kick_stop
    variable kick_settle
    variable windows
    set table [measure::read_table $path]
    set times [dict get $table time]
    set clock [dict get $table v(clock)]
    set tail [dict get $table v(vtail)]
    set rises [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    lassign $kick_times down up
    set means {}
    foreach {from to} [list [lindex $windows end 3] $down [expr {$down + $kick_settle}] $up [expr {$up + $kick_settle}] $kick_stop] {
        set edges {}
        foreach time $rises {
            if {$time >= $from && $time <= $to} {
                lappend edges $time
            }
        }
        if {[llength $edges] < 3} {
            error "[llength $edges] clock edges in the vtail window from $from to $to, too few"
        }
        lappend means [measure::average_power $times $tail -1.0 [lindex $edges 0] [lindex $edges end]]
    }
    lassign $means before low after
    list [expr {$low - $before}] [expr {$after - $low}]
}

# Copy of the netlist with a threshold offset on every device of the listed
# subcircuits, drawn from the seed by the runner's one mismatch writer. The
# bias and tdc_dac stay nominal, as calibration trims each die to its own
# unit current.
proc dac::mismatch {netlist path seed sigma_vt {cells integral_dac}} {
    spice::mismatch $netlist $path -cells $cells -seed $seed -sigma $sigma_vt
}

# pairs of codes below and above each carry of the unary units
proc dac::carries {} {
    variable top_code
    variable unit
    set pairs {}
    for {set carry $unit} {$carry <= $top_code} {incr carry $unit} {
        lappend pairs [list [expr {$carry - 1}] $carry]
    }
    return $pairs
}

# pairs of codes below and above the mid transition of the binary part in
# each unary segment, 32k + 15 to 32k + 16
proc dac::mids {} {
    variable top_code
    variable unit
    set pairs {}
    for {set base 0} {$base < $top_code} {incr base $unit} {
        lappend pairs [list [expr {$base + $unit / 2 - 1}] [expr {$base + $unit / 2}]]
    }
    return $pairs
}

# Codes of the carries in the order run: both ends, then each carry. The
# jitter estimate's carry sweep walks the same list.
proc dac::codes {} {
    variable top_code
    concat [list 0 $top_code] {*}[carries]
}

# codes of the bench's static runs: the carries, then each mid transition
proc dac::bench_codes {} {
    concat [codes] {*}[mids]
}

# One seed: the dac and a copy of the ring tail, each into its own ideal
# source at ring_top, at every code and at both operating voltages.
proc dac::static_deck {netlist trim voltages {options {rshunt=1e9 reltol=1e-4}}} {
    set corner [spice::corner]
    set text "* dac carries\n.include [dict get $corner header]\n.include $netlist\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text [stimulus::bias $trim]
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    append text "vtop ring_top 0 [lindex $voltages 0]\n"
    append text "xring vtail tail_top 0 0 0 0 0 0 ring_out vdd 0 ring\n"
    append text "vtail_top tail_top 0 [lindex $voltages 0]\n"
    set state [stimulus::controls 0]
    dict for {name high} $state {
        append text "v$name $name 0 [stimulus::level $high]\n"
    }
    append text ".options $options\n"
    append text ".control\n"
    set vdd [dict get $corner vdd]
    foreach voltage $voltages {
        append text "alter vtop dc = $voltage\nalter vtail_top dc = $voltage\n"
        foreach code [bench_codes] {
            dict for {name high} [stimulus::controls $code] {
                if {[dict get $state $name] != $high} {
                    append text "alter v$name dc = [expr {$high * $vdd}]\n"
                    dict set state $name $high
                }
            }
            append text "op\nlet dac_current = i(vtop)\nlet tail_current = i(vtail_top)\n"
            append text "echo point $voltage $code \$&dac_current \$&tail_current\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Every operating point of the deck starts from scratch, and at ff one code
# of 128 can fail on a singular matrix inside the bias start-up while its
# neighbours converge. Such a run is repeated whole with the next option set
# by the runner's retry rule, also where ngspice reports the failed operating
# point as a time step too small in the transient operating point. One LSB is a thousandth of the span, the size of
# the default reltol, so every set keeps reltol at 1e-4.
namespace eval dac {
    variable static_options {
        {rshunt=1e9 reltol=1e-4}
        {rshunt=1e9 reltol=1e-4 gmin=1e-15}
        {rshunt=1e9 reltol=1e-4 itl1=500 gmin=1e-14}
    }
}

proc dac::static_run {folder netlist trim voltages} {
    variable static_options
    lindex [spice::ladder $folder options $static_options {
        spice::write [file join $folder static.cir] [static_deck $netlist $trim $voltages $options]
        spice::run $folder static.cir 600
    } {operating_point step}] 0
}

# The static runs of one set of devices: the nominal netlist, or a copy with
# the offsets of a seed. Returns the step results of each voltage.
proc dac::static_steps {dir name netlist trim voltages {seed ""} {sigma_vt 0}} {
    set folder [spice::folder $dir $name]
    if {$seed ne ""} {
        set copy [file join $folder cells.spice]
        mismatch $netlist $copy $seed $sigma_vt
        set netlist $copy
    }
    steps [points [static_run $folder $netlist $trim $voltages]] $voltages \
        [expr {$seed eq "" ? "nominal" : "seed $seed"}] {worst mid}
}

# dict voltage -> code -> {dac tail}, in amperes into ring_top
proc dac::points {log} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set points {}
    foreach line [split $log \n] {
        if {[string match "point *" $line]} {
            if {![regexp "^point ($number) (\\d+) ($number) ($number)\\s*$" $line -> voltage code dac tail]} {
                error "garbled line in the log: $line"
            }
            if {[dict exists $points $voltage $code]} {
                error "code $code appears twice at ring_top $voltage V in the log"
            }
            dict set points $voltage $code [list $dac $tail]
        }
    }
    return $points
}

# Steps at each carry, and at each mid transition where kinds holds mid, of
# one run, in LSB of that run's own end-to-end span, the largest of each by
# magnitude with its sign, and the ratio of one LSB to the whole ring current
# at mid code.
proc dac::steps {points voltages label {kinds worst}} {
    variable top_code
    variable mid_code
    set results {}
    foreach voltage $voltages {
        if {![dict exists $points $voltage]} {
            error "$label: no points at ring_top $voltage V"
        }
        set run [dict get $points $voltage]
        foreach code [expr {"mid" in $kinds ? [bench_codes] : [codes]}] {
            if {![dict exists $run $code]} {
                error "$label: code $code missing at ring_top $voltage V"
            }
        }
        set lsb [expr {([lindex [dict get $run $top_code] 0] - [lindex [dict get $run 0] 0]) / $top_code}]
        if {$lsb <= 0} {
            error "$label: the dac current does not rise with code at ring_top $voltage V"
        }
        set ring [expr {[lindex [dict get $run $mid_code] 0] + [lindex [dict get $run $mid_code] 1]}]
        set result [dict create share [expr {$lsb / $ring}]]
        set text ""
        foreach {key pairs} [list worst [carries] mid [mids]] {
            if {$key ni $kinds} {
                continue
            }
            set worst 0.0
            set worst_code 0
            foreach pair $pairs {
                lassign $pair below above
                set step [expr {([lindex [dict get $run $above] 0] - [lindex [dict get $run $below] 0]) / $lsb}]
                if {abs($step) > abs($worst)} {
                    set worst $step
                    set worst_code $above
                }
            }
            dict set result $key $worst
            append text [format "  %s %+.3f lsb at %d" [expr {$key eq "worst" ? "carry" : "mid"}] $worst $worst_code]
        }
        puts stderr [format "dac: %s ring_top %.4f V  lsb %.4g A  ring %.4g A%s" $label $voltage $lsb $ring $text]
        lappend results $result
    }
    return $results
}

# Worst step over a list of step results, by magnitude, with the current
# share of an LSB in the same run. The key names the carries (worst) or the
# mid transitions (mid).
proc dac::worst {results {key worst}} {
    if {[llength $results] == 0} {
        error "no steps to take the worst of"
    }
    set worst -1.0
    set share 0.0
    foreach result $results {
        foreach name [list $key share] {
            if {![dict exists $result $name]} {
                error "a step result without $name: $result"
            }
            measure::check_number $name [dict get $result $name]
        }
        if {abs([dict get $result $key]) > $worst} {
            set worst [expr {abs([dict get $result $key])}]
            set share [dict get $result share]
        }
    }
    list $worst $share
}

# A step of the ring current as the time it moves the feedback edge in one
# reference cycle, in ps.
proc dac::step_time {step share} {
    variable gamma
    variable reference_period
    measure::check_number step $step
    measure::check_number share $share
    if {$share <= 0} {
        error "an LSB share of $share is not positive"
    }
    expr {$gamma * $step * $share * $reference_period * 1e12}
}

# ring_top for the static runs, one voltage when both bands agree within
# 5 mV
proc dac::voltages {fast slow} {
    measure::check_number "fast band ring_top" $fast
    measure::check_number "slow band ring_top" $slow
    if {abs($fast - $slow) < 5e-3} {
        return [list [format %.3f [expr {($fast + $slow) / 2}]]]
    }
    list [format %.3f $fast] [format %.3f $slow]
}

# The corner's trim, and ring_top at both ends of the band range with the
# kick at the mid carry from the same transient
proc dac::operating {dir vdd} {
    set trim [dict get [trim::calibrate [file join $dir trim]] code]
    puts stderr "dac: trim code $trim"
    set folder [spice::folder $dir operating]
    spice::write [file join $folder operating.cir] [operating_deck $trim operating.txt]
    spice::stepped [list [list $folder operating.cir 600]] {3p 2p}
    set table [file join $folder operating.txt]
    dict create trim $trim voltages [voltages {*}[operating_points $table $vdd]] kicks [kicks $table $vdd]
}

proc dac::main {} {
    variable seeds
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set vdd [dict get $corner vdd]
    if {![info exists ::env(SIGNOFF_SIGMA_VT)]} {
        error "SIGNOFF_SIGMA_VT is not set"
    }
    set sigma_vt $::env(SIGNOFF_SIGMA_VT)

    # trim, ring_top and the kick, on the nominal devices
    set operating [operating $dir $vdd]
    set trim [dict get $operating trim]
    set voltages [dict get $operating voltages]
    lassign [dict get $operating kicks] kick_down kick_up

    # each seed, side by side
    set netlist [dict get $corner netlist]
    set tasks {}
    foreach seed $seeds {
        lappend tasks [list dac::static_steps $dir seed$seed $netlist $trim $voltages $seed $sigma_vt]
    }
    set seeded [spice::parallel $tasks]

    spice::figure trim_code $trim
    foreach results $seeded {
        lassign [worst $results] carry share
        spice::figure carry_step_lsb $carry
        spice::figure carry_step_ps [step_time $carry $share]
        spice::figure binary_mid_step_lsb [lindex [worst $results mid] 0]
    }
    spice::figure vtail_kick_down_uv [expr {$kick_down * 1e6}]
    spice::figure vtail_kick_up_uv [expr {$kick_up * 1e6}]
    spice::figure calibration_cpu_s [spice::spent [file join $dir trim *]] %.1f
    spice::figure operating_cpu_s [spice::spent [file join $dir operating]] %.1f
    spice::figure static_cpu_s [spice::spent [file join $dir seed*]] %.1f
    spice::cost_figures
}

# The static steps of the nominal devices, which no row reads, for the
# bench dac_nominal (make dac-nominal)
proc dac::nominal_main {} {
    set corner [spice::corner]
    set dir [dict get $corner dir]
    set operating [operating $dir [dict get $corner vdd]]
    set nominal [static_steps $dir nominal [dict get $corner netlist] [dict get $operating trim] [dict get $operating voltages]]
    spice::figure trim_code [dict get $operating trim]
    spice::figure carry_step_nominal_lsb [lindex [worst $nominal] 0]
    spice::figure binary_mid_step_nominal_lsb [lindex [worst $nominal mid] 0]
    spice::cost_figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dac::main} message]} {
        puts stderr "dac: $message"
        exit 1
    }
}
