set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts stimulus.tcl]

namespace eval loop {
    variable root $::root
    variable period 4e-9
    variable divide 15
    variable edge 20e-12
    variable source_ohms 200
    variable vvp [file join $::root build rtl loop_cosim.vvp]
    variable osdi build/model/oscillator.osdi

    # settling run
    variable settle_start 1e-9
    variable settle_cycles 75
    variable settle_error 100e-12
    variable judged_cycles 16

    # transistor run
    variable transistor_cycles 10
    variable transistor_step 50e-12
    variable ring_settle 3e-9

    # the logic's d_cosim input vector, most significant bit first
    variable logic_inputs {
        preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0
        load lead region4 region3 region2 region1 region0
        code7 code6 code5 code4 code3 code2 code1 code0 rst_n clock
    }
}

proc loop::log {text} {
    puts stderr "loop: $text"
}

# Runs stopped with a time step too small on reference corners that fell on
# the logic's 1 ps time grid, and ran when the corners moved off it, so every
# source corner sits half a picosecond off the grid.
proc loop::offgrid {time} {
    format %.12g [expr {(floor($time / 1e-12) + 0.5) * 1e-12}]
}

proc loop::bus {name high {low 0}} {
    set names {}
    for {set k $high} {$k >= $low} {incr k -1} {
        lappend names $name$k
    }
    return $names
}

proc loop::wrap {words {width 8}} {
    set lines {}
    for {set i 0} {$i < [llength $words]} {incr i $width} {
        lappend lines "+ [join [lrange $words $i [expr {$i + $width - 1}]]]"
    }
    return [join $lines \n]
}

proc loop::sources {prefix width value} {
    set lines {}
    for {set k 0} {$k < $width} {incr k} {
        lappend lines "v$prefix$k $prefix$k 0 {[expr {($value >> $k) & 1}]*vdd}"
    }
    return [join $lines \n]
}

# The same reference with raised-cosine edges of the same length, which give
# the solver no breakpoint at the corners
proc loop::smooth_reference {start edge high period} {
    set phase "(time - $start - $period * floor((time - $start) / $period))"
    set rise "(0.5 - 0.5 * cos(3.14159265358979 * $phase / $edge))"
    set fall "(0.5 + 0.5 * cos(3.14159265358979 * ($phase - $edge - $high) / $edge))"
    set level "($phase < $edge ? $rise : ($phase < $edge + $high ? 1 : ($phase < 2 * $edge + $high ? $fall : 0)))"
    return "bref ref_source 0 v = vdd * (time < $start ? 0 : $level)"
}

# reference through the source resistance, first rising edge at start
proc loop::reference {start} {
    variable period
    variable edge
    variable source_ohms
    set high [expr {$period / 2 - $edge}]
    return [join [list \
        "vref ref_source 0 pulse(0 {vdd} [offgrid $start] [format %g $edge] [format %g $edge] [format %g $high] [format %g $period])" \
        "rref ref_source ref_in {$source_ohms*rscale}" \
        "cref_in ref_in 0 'cwire'"] \n]
}

# names of the logic's output bits, as loop_cosim packs them
proc loop::output_bit {k} {
    if {$k == 0} {return ext_on}
    if {$k <= 31} {return unary_n[expr {$k - 1}]}
    if {$k <= 36} {return binary_n[expr {$k - 32}]}
    return integral[expr {$k - 37}]
}

# The logic resets with every dac unit off and needs two clocks to pass a
# loaded code, so a burst of five clock pulses loads the preset before the
# reference starts. The burst enters the logic's own clock after the
# reference buffer, and no analog block sees it. The dac controls hold the
# preset from the operating point until handover, when the logic drives the
# same code: a dac that switches on after the operating point kicks vtail,
# whose 0.5 us filter then holds the ring 1% slow for the whole run. Load
# stays high until load_end so that the first measurements, which start
# from no edge, are not accumulated.
proc loop::logic {preset load_end {handover 0.8e-9}} {
    variable logic_inputs
    variable vvp
    set lines {}
    lappend lines "* logic"
    lappend lines "vrst_n rst_n_a 0 pwl(0 0 [offgrid 50e-12] 0 [offgrid 60e-12] {vdd})"
    set points {0 0}
    foreach start {100e-12 200e-12 300e-12 400e-12 500e-12} {
        lappend points [offgrid $start] 0 [offgrid [expr {$start + 5e-12}]] "{vdd}" \
            [offgrid [expr {$start + 45e-12}]] "{vdd}" [offgrid [expr {$start + 50e-12}]] 0
    }
    lappend lines "vinit init_a 0 pwl([join $points])"
    lappend lines "vload load_a 0 pwl(0 {vdd} [offgrid $load_end] {vdd} [offgrid [expr {$load_end + 20e-12}]] 0)"
    set analog [concat {rst_n_a init_a load_a ref lead} [bus region 4] [bus code 7]]
    set digital [lmap name $analog {string cat [string map {_a ""} $name] _d}]
    lappend lines "alogic_sense \[[join $analog]\]\n+ \[[join $digital]\] logic_sense"
    lappend lines "aclock \[ref_d init_d\] clock_d logic_or"
    for {set k 0} {$k < 10} {incr k} {
        set level [expr {($preset >> $k) & 1 ? "logic_high" : "logic_low"}]
        lappend lines "apreset$k preset${k}_d $level"
    }
    set inputs [lmap name $logic_inputs {string cat $name _d}]
    set outputs {}
    for {set bit 46} {$bit >= 0} {incr bit -1} {
        lappend outputs [string map {[ "" ] ""} [output_bit $bit]]
    }
    set driven [lmap name $outputs {string cat $name _d}]
    lappend lines "alogic \[[join $inputs]\]\n+ \[[join $driven]\] logic_model"

    # dac controls held at the preset until the logic has loaded it
    lappend lines "vhandover handover_a 0 pwl(0 0 [offgrid $handover] 0 [offgrid [expr {$handover + 5e-12}]] {vdd})"
    lappend lines "ahandover \[handover_a\] \[handover_d\] logic_sense"
    set held {}
    set controls [stimulus::controls $preset]
    foreach name $outputs {
        if {![dict exists $controls $name]} {
            lappend held ${name}_d
            continue
        }
        set level [dict get $controls $name]
        lappend lines "aheld_$name ${name}_held [expr {$level ? "logic_high" : "logic_low"}]"
        lappend lines "alogic_$name \[${name}_d handover_d\] ${name}_logic logic_and"
        lappend lines "apreset_$name \[${name}_held ~handover_d\] ${name}_preset logic_and"
        lappend lines "aselect_$name \[${name}_logic ${name}_preset\] ${name}_out logic_or"
        lappend held ${name}_out
    }
    lappend lines "alogic_drive \[[join $held]\]\n+ \[[join $outputs]\] logic_drive"
    lappend lines ".model logic_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"
    lappend lines ".model logic_or d_or rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_and d_and rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model logic_high d_pullup"
    lappend lines ".model logic_low d_pulldown"
    lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=10p"
    return [join $lines \n]
}

# dac code from the integral bits, for the record only
proc loop::integral_vector {} {
    set terms {}
    for {set k 0} {$k < 10} {incr k} {
        lappend terms "[expr {1 << $k}]*v(integral$k)"
    }
    return "([join $terms { + }])/vdd"
}

proc loop::control_lines {table {vectors {}}} {
    set lines {}
    lappend lines ".control"
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    foreach {name expression} $vectors {
        lappend lines "let $name = $expression"
    }
    foreach {file vectors} $table {
        lappend lines "wrdata $file $vectors"
    }
    lappend lines "rusage everything"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

proc loop::cpu_seconds {log} {
    if {![regexp {(?n)^\s*Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        error "the log gives no analysis time"
    }
    return $seconds
}

# Runs a deck and returns its log and CPU time. The kit's BSIM-CMG devices
# sometimes stop a run with a time step too small when the largest step is
# 5 ps (the fast cold corner right after the operating point), so such a run
# is repeated with a smaller largest step, at most twice, and then with
# smooth reference edges.
proc loop::run {folder deck} {
    set path [file join $folder $deck]
    set spent 0.0
    foreach step {5p 3p 2p} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub -line {^\.tran \S+ } $text ".tran $step " text
        spice::write $path $text
        if {![catch {spice::run $folder $deck 3000} log]} {
            return [list $log [expr {$spent + [cpu_seconds $log]}]]
        }
        set failed ""
        set log_path [file join $folder [file rootname $deck].log]
        if {[file exists $log_path]} {
            set handle [open $log_path]
            set failed [read $handle]
            close $handle
        }
        if {![regexp {Timestep too small} $failed]} {
            error $log
        }
        if {[regexp {(?n)^\s*Total analysis time \(seconds\) = (\S+)} $failed -> seconds]} {
            set spent [expr {$spent + $seconds}]
        }
        log "$folder: time step too small with a largest step of $step, repeated with a smaller one"
    }
    # A stop that follows a reference corner at every step limit is met
    # with smooth reference edges, first at 3 ps, then at 2 ps.
    set pattern {(?n)^vref ref_source 0 pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) (\S+)\)$}
    if {![regexp $pattern $text -> start edge high period]} {
        error "$folder: time step too small down to a largest step of 2 ps"
    }
    regsub $pattern $text [smooth_reference $start $edge $high $period] text
    foreach step {3p 2p} {
        regsub -line {^\.tran \S+ } $text ".tran $step " text
        spice::write $path $text
        if {![catch {spice::run $folder $deck 3000} log]} {
            log "$folder: ran with smooth reference edges and a largest step of $step"
            return [list $log [expr {$spent + [cpu_seconds $log]}]]
        }
        set handle [open [file join $folder [file rootname $deck].log]]
        set failed [read $handle]
        close $handle
        if {![regexp {Timestep too small} $failed]} {
            error $log
        }
        if {[regexp {(?n)^\s*Total analysis time \(seconds\) = (\S+)} $failed -> seconds]} {
            set spent [expr {$spent + $seconds}]
        }
        log "$folder: time step too small with smooth reference edges and a largest step of $step"
    }
    error "$folder: time step too small down to a largest step of 2 ps with smooth reference edges"
}

# ngspice writes a row twice at some event times, and measure::read_table
# wants a rising scale, so only the last row of each time is kept
proc loop::read_table {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set kept [list [lindex $lines 0]]
    set previous ""
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        if {$time eq $previous} {
            set kept [lreplace $kept end end $line]
        } else {
            lappend kept $line
        }
        set previous $time
    }
    set unique [file rootname $path].unique[file extension $path]
    set handle [open $unique w]
    puts $handle [join $kept \n]
    close $handle
    return [measure::read_table $unique]
}

proc loop::edges {table name vdd} {
    measure::crossings [dict get $table time] [dict get $table $name] [expr {0.5 * $vdd}] rise
}

proc loop::window {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    if {$first < 0} {set first 0}
    list [lrange $times $first $last] [lrange $values $first $last]
}

proc loop::value_at {table name time} {
    set times [dict get $table time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "no $name before [format %g $time] s"
    }
    lindex [dict get $table $name] $index
}

# devices a deck asks for, through every level of subcircuit
proc loop::device_count {paths top} {
    set bodies [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set name ""
        foreach line [split [string map {"\n+" " "} $text] \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set name [string tolower $name]
                dict set bodies $name {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set name ""
            } elseif {$name ne ""} {
                dict lappend bodies $name $line
            }
        }
    }
    return [count_lines $bodies [split [string map {"\n+" " "} $top] \n]]
}

proc loop::count_lines {bodies lines} {
    set count 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^n\S*\s.*\s[np]mos_} $line]} {
            incr count
        } elseif {[regexp -nocase {^x} $line]} {
            set words [lmap word $line {expr {[string first = $word] < 0 ? $word : [continue]}}]
            set cell [string tolower [lindex $words end]]
            if {[dict exists $bodies $cell]} {
                incr count [count_lines $bodies [dict get $bodies $cell]]
            }
        }
    }
    return $count
}

proc loop::deck_devices {corner deck} {
    variable root
    device_count [list [dict get $corner netlist] [file join $root spice loop.sp]] $deck
}

# oscillator fit

# One short run of the transistor oscillator and divider with band, dac code
# and steering held. The ring starts from its output held low at the
# operating point.
proc loop::oscillator_deck {corner trim band code steer stop} {
    variable divide
    set up [expr {$steer eq "up"}]
    set dn [expr {$steer eq "dn"}]
    set lines {}
    lappend lines "* oscillator fit, band $band, code $code, steering $steer"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [sources trim 7 $trim]
    lappend lines [sources band 5 $band]
    lappend lines [sources p 3 [expr {$divide - 8}]]
    dict for {name high} [stimulus::controls $code] {
        lappend lines "v$name $name 0 [stimulus::level $high]"
    }
    lappend lines "vup up 0 {$up*vdd}"
    lappend lines "vupb upb 0 {[expr {1 - $up}]*vdd}"
    lappend lines "vdn dn 0 {$dn*vdd}"
    lappend lines "vdnb dnb 0 {[expr {1 - $dn}]*vdd}"
    lappend lines "xbias ibias vdd 0 bias"
    lappend lines "xtdc_dac [join [bus trim 6]] ibias bias_tdc vtail vdd 0 tdc_dac"
    lappend lines "xsteering up upb dn dnb ring_top rail vdd 0 steering"
    lappend lines "xring vtail ring_top rail [join [bus band 4]] ring_out vdd 0 ring"
    lappend lines "xintegral_dac\n[wrap [concat [stimulus::pins] vtail ring_top vdd 0 integral_dac]]"
    lappend lines "xring_buffer ring_out clock vdd 0 ring_buffer"
    lappend lines "xdivider clock p2 p1 p0 fb vdd 0 divider"
    foreach node {ibias bias_tdc vtail ring_top rail ring_out clock fb} {
        lappend lines "c$node $node 0 'cwire'"
    }
    lappend lines "* the pfd and tdc inputs on fb, the clock switch input on clock"
    lappend lines "cfb_load fb 0 '1f*cscale'"
    lappend lines "cclock_load clock 0 '0.5f*cscale'"
    lappend lines ".ic v(ring_out)=0"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran 5p [format %g $stop]"
    lappend lines [control_lines {oscillator.dat "v(clock) v(fb)"}]
    return "[join $lines \n]\n"
}

# ring frequency and the delay from a clock edge to the fb edge it makes
proc loop::oscillator_run {corner dir trim band code steer {stop 5e-9}} {
    variable divide
    set name [format band%02d_code%04d_%s $band $code $steer]
    set folder [spice::folder $dir $name]
    spice::write [file join $folder oscillator.cir] [oscillator_deck $corner $trim $band $code $steer $stop]
    lassign [run $folder oscillator.cir] log cpu
    set table [read_table [file join $folder oscillator.dat]]
    set vdd [dict get $corner vdd]
    set level [expr {0.5 * $vdd}]
    lassign [window [dict get $table time] [dict get $table v(clock)] 1.5e-9 $stop] times clock
    set frequency [measure::frequency $times $clock $level]
    set clock_edges [measure::crossings $times $clock $level rise]
    lassign [window [dict get $table time] [dict get $table v(fb)] 1.5e-9 $stop] times fb
    set fb_edges [measure::crossings $times $fb $level rise]

    # only a longer run gives the fb edges that check the divider
    set delay ""
    if {[llength $fb_edges] >= 2} {
        set ratio [expr {$frequency * ([lindex $fb_edges end] - [lindex $fb_edges 0]) / ([llength $fb_edges] - 1)}]
        if {abs($ratio - $divide) > 0.1} {
            error "run $name divides by [format %.2f $ratio], not $divide"
        }
        set edge [lindex $fb_edges end]
        set index [lsearch -sorted -real -bisect $clock_edges $edge]
        if {$index < 0} {
            error "run $name gives no clock edge before its last fb edge"
        }
        set delay [expr {$edge - [lindex $clock_edges $index]}]
    }
    log [format "fit %s: %.4f GHz, divider delay %s ps, cpu %.1f s" $name [expr {$frequency * 1e-9}] \
        [expr {$delay eq "" ? "unknown" : [format %.1f [expr {$delay * 1e12}]]}] $cpu]
    dict create frequency $frequency delay $delay cpu $cpu
}

# Finds the band that reaches 3.75 GHz nearest mid code, fits frequency
# against code there, and measures the steering gain and the divider delay.
proc loop::fit_oscillator {corner dir trim} {
    variable period
    variable divide
    set target [expr {$divide / $period}]
    set cpu 0.0
    set runs 0
    set middle 512
    set measured [dict create]
    set frequency_at {{band code {stop 5e-9}} {
        upvar corner corner dir dir trim trim measured measured cpu cpu runs runs
        if {![dict exists $measured $band,$code]} {
            set result [loop::oscillator_run $corner $dir $trim $band $code none $stop]
            dict set measured $band,$code $result
            set cpu [expr {$cpu + [dict get $result cpu]}]
            incr runs
        }
        dict get $measured $band,$code frequency
    }}

    # band search at mid code
    set low 0
    set high 31
    set f_low [apply $frequency_at $low $middle]
    set f_high [apply $frequency_at $high $middle]
    set falling [expr {$f_low > $f_high}]
    if {($target - $f_low) * ($target - $f_high) > 0} {
        error [format "%.4f GHz lies outside bands 0 to 31 at mid code (%.4f to %.4f GHz)" \
            [expr {$target * 1e-9}] [expr {$f_low * 1e-9}] [expr {$f_high * 1e-9}]]
    }
    for {set step 0} {$step < 5 && $high - $low > 1} {incr step} {
        set band [expr {($low + $high) / 2}]
        set f [apply $frequency_at $band $middle]
        if {($f > $target) == $falling} {
            set low $band
        } else {
            set high $band
        }
    }
    set band [expr {abs([apply $frequency_at $low $middle] - $target) \
        < abs([apply $frequency_at $high $middle] - $target) ? $low : $high}]

    # frequency against code near the lock code
    foreach code {256 768} {
        apply $frequency_at $band $code
    }
    set codes {256 512 768}
    set coarse [fit::polynomial $codes [lmap code $codes {apply $frequency_at $band $code}] 2]
    set lock [fit::solve $coarse $target 0 1023]
    set center [expr {int(round($lock))}]
    foreach code [list [expr {max($center - 64, 0)}] $center [expr {min($center + 64, 1023)}]] {
        if {[lsearch $codes $code] < 0} {
            lappend codes $code
        }
        apply $frequency_at $band $code [expr {$code == $center ? 11e-9 : 5e-9}]
    }
    set xs [lmap code $codes {expr {$code - $center}}]
    set fine [fit::polynomial $xs [lmap code $codes {apply $frequency_at $band $code}] 2]
    set lock [expr {$center + [fit::solve $fine $target [expr {-$center}] [expr {1023 - $center}]]}]
    lassign $fine fcenter slope curvature

    # steering held at the lock code
    set base [apply $frequency_at $band $center]
    set steer [dict create]
    foreach direction {up dn} {
        set result [oscillator_run $corner $dir $trim $band $center $direction]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        incr runs
        dict set steer $direction [dict get $result frequency]
    }
    set steer_up [expr {[dict get $steer up] / $base - 1}]
    set steer_dn [expr {1 - [dict get $steer dn] / $base}]
    set delay [dict get $measured $band,$center delay]
    if {$delay eq ""} {
        set result [oscillator_run $corner $dir $trim $band $center none 11e-9]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        incr runs
        set delay [dict get $result delay]
    }
    if {$delay eq ""} {
        error "the run at band $band, code $center gives no divider delay"
    }

    set devices [deck_devices $corner [oscillator_deck $corner $trim $band $center none 1e-9]]
    set fit [dict create band $band lock $lock code_center $center fcenter $fcenter \
        slope $slope curvature $curvature steer_up $steer_up steer_dn $steer_dn \
        delay $delay cpu $cpu runs $runs]
    log [format "fit: band %d, lock code %.1f, %.4f GHz at code %d, %.1f kHz a code, steering up %.2f%% down %.2f%%, divider delay %.1f ps, %d runs of %d devices, cpu %.1f s" \
        $band $lock [expr {$fcenter * 1e-9}] $center [expr {$slope * 1e-3}] \
        [expr {$steer_up * 100}] [expr {$steer_dn * 100}] [expr {$delay * 1e12}] $runs $devices $cpu]
    return $fit
}

# settling run

proc loop::oscillator_parameters {fit} {
    set words {}
    foreach key {fcenter code_center slope curvature steer_up steer_dn delay} {
        lappend words "$key=[format %.8g [dict get $fit $key]]"
    }
    return [join $words]
}

proc loop::settle_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] \
        lead [bus trim 6] ref fb vdd 0
}

# Oscillator and divider behavioural, every other block as transistors and
# the logic through d_cosim. The phase of the behavioural oscillator is held
# until start, after the preset is loaded. The pfd comes out of the
# operating point with both outputs set, so gate holds it clear until just
# before the first reference edge.
proc loop::settle_deck {corner trim fit preset first_edge stop} {
    variable root
    variable period
    variable settle_start
    set lines {}
    lappend lines "* settling run"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root model oscillator.sp]"
    lappend lines ".include [file join $root spice loop.sp]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $settle_start]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid [expr {$settle_start - 0.4e-9}]] 0 [offgrid [expr {$settle_start - 0.38e-9}]] {vdd})"
    lappend lines [sources trim 7 $trim]
    lappend lines "xloop\n[wrap [concat [settle_ports] loop_settling]]"
    lappend lines "+ [oscillator_parameters $fit] first_edge=[format %.6g $first_edge] start=0.6n"
    lappend lines [logic $preset [expr {$settle_start + $period + 1e-9}]]
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran 5p [format %g $stop]"
    set flash "([join [lmap name [bus code 7] {string cat v( $name )}] { + }])/vdd"
    lappend lines [control_lines {settle.dat "v(ref) v(fb) code flash"} [list code [integral_vector] flash $flash]]
    return "[join $lines \n]\n"
}

# largest |error| over the last cycles of a run
proc loop::judged_error {errors cycles} {
    set judged [lrange $errors end-[expr {$cycles - 1}] end]
    measure::worst [lmap error $judged {expr {abs($error)}}] max
}

proc loop::settle {corner dir trim fit} {
    variable period
    variable settle_start
    variable settle_cycles
    variable settle_error
    variable judged_cycles
    variable osdi
    set vdd [dict get $corner vdd]
    set preset [expr {int(round([dict get $fit lock]))}]

    # probe for the buffered reference edge
    set folder [spice::folder $dir probe [list $osdi]]
    set probe_stop [expr {$settle_start + 0.5e-9}]
    spice::write [file join $folder settle.cir] \
        [settle_deck $corner $trim $fit $preset [expr {$settle_start + 1e-9}] $probe_stop]
    lassign [run $folder settle.cir] log probe_cpu
    set table [read_table [file join $folder settle.dat]]
    set ref_edge [lindex [edges $table v(ref) $vdd] 0]
    if {$ref_edge eq ""} {
        error "the probe run gives no reference edge"
    }

    # the model's edge crosses mid supply half its 20 ps edge after first_edge
    set first_edge [expr {$ref_edge + $settle_error - 10e-12}]
    set stop [expr {$settle_start + $settle_cycles * $period}]
    set folder [spice::folder $dir settle [list $osdi]]
    set deck [settle_deck $corner $trim $fit $preset $first_edge $stop]
    spice::write [file join $folder settle.cir] $deck
    set devices [deck_devices $corner $deck]
    log "settling run: preset code $preset, trim $trim, $devices devices, [format %.1f [expr {$stop * 1e9}]] ns"
    lassign [run $folder settle.cir] log cpu
    set cpu [expr {$cpu + $probe_cpu}]
    set table [read_table [file join $folder settle.dat]]
    set ref_edges [edges $table v(ref) $vdd]
    set fb_edges [edges $table v(fb) $vdd]
    if {[llength $ref_edges] < $settle_cycles - 1} {
        error "the settling run gives [llength $ref_edges] reference edges"
    }
    set errors [measure::phase_errors $ref_edges $fb_edges]
    set phase_error [judged_error $errors $judged_cycles]
    set slips [measure::cycle_slips $ref_edges $fb_edges \
        [expr {[lindex $ref_edges 0] - $period / 2}] [expr {[lindex $ref_edges end] + $period / 2}]]

    # phase error and dac code for each reference cycle
    set rows [list "# time_ns phase_error_ps dac_code"]
    foreach edge $ref_edges error $errors {
        lappend rows [format "%.4f %.3f %.2f" [expr {$edge * 1e9}] [expr {$error * 1e12}] \
            [value_at $table code $edge]]
    }
    set handle [open [file join $dir lock_transient.dat] w]
    puts $handle [join $rows \n]
    close $handle

    set final_code [expr {int(round([value_at $table code [lindex $ref_edges end]]))}]
    set flash [value_at $table flash [lindex $ref_edges end]]
    log [format "settling run: flash count %.1f of 8 before the last reference edge, at %.2f ps" \
        $flash [expr {[lindex $errors end-1] * 1e12}]]
    log [format "settling run: first error %.1f ps, largest |error| over the last %d cycles %.2f ps, %d slips, final code %d, cpu %.1f s" \
        [expr {[lindex $errors 0] * 1e12}] $judged_cycles [expr {$phase_error * 1e12}] $slips $final_code $cpu]
    dict create phase_error $phase_error slips $slips code $final_code cpu $cpu devices $devices
}

# transistor run

proc loop::transistor_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] \
        lead [bus trim 6] [bus band 4] [bus p 2] sel rst_n ref_lost ack clock_out ref fb vdd 0
}

# Every block as transistors. The ring starts at the operating point with its
# output held low, the logic loads the settled code, and the pfd is gated
# until gate_on. With gate_on past the stop time the deck is the free-running
# first run that places the fb edge.
proc loop::transistor_deck {corner trim band code reference_start gate_on load_end stop} {
    variable root
    variable divide
    set lines {}
    lappend lines "* transistor run"
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include [file join $root spice loop.sp]"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $reference_start]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid $gate_on] 0 [offgrid [expr {$gate_on + 20e-12}]] {vdd})"
    lappend lines [sources trim 7 $trim]
    lappend lines [sources band 5 $band]
    lappend lines [sources p 3 [expr {$divide - 8}]]
    lappend lines "vsel sel 0 {vdd}"
    lappend lines "vswitch_reset rst_n 0 pwl(0 0 [offgrid 200e-12] 0 [offgrid 220e-12] {vdd})"
    lappend lines "vref_lost ref_lost 0 0"
    lappend lines "xloop\n[wrap [concat [transistor_ports] loop]]"
    lappend lines "* the first spine buffer's input"
    lappend lines "cclock_out clock_out 0 '1f*cscale'"
    lappend lines [logic $code $load_end]
    lappend lines ".ic v(xloop.ring_out)=0"
    lappend lines ".options method=trap abstol=1e-10 rshunt=1e9"
    lappend lines ".tran 5p [format %g $stop]"
    lappend lines [control_lines {transistor.dat "v(ref) v(fb) v(ack) i(vdd)"}]
    return "[join $lines \n]\n"
}

# the first fb edge later than half a period before the free-running edge,
# less that edge
proc loop::first_correction {fb_edges free_edge period} {
    set index [lsearch -sorted -real -bisect $fb_edges [expr {$free_edge - $period / 2}]]
    set corrected [lindex $fb_edges $index+1]
    if {$corrected eq ""} {
        error "no fb edge after [format %g [expr {$free_edge - $period / 2}]] s"
    }
    expr {$corrected - $free_edge}
}

# 1 when the correction opposes the step, a positive step being a
# reference edge ahead of the fb edge
proc loop::correction_sign {correction step} {
    expr {$correction * $step < 0 ? 1 : 0}
}

proc loop::transistor {corner dir trim band code} {
    variable period
    variable transistor_cycles
    variable transistor_step
    variable ring_settle
    set vdd [dict get $corner vdd]

    # free-running run for the fb edge and the reference buffer delay
    set reference_start 1e-9
    set stop [expr {$ring_settle + 2 * $period + 0.5e-9}]
    set folder [spice::folder $dir free_running]
    set deck [transistor_deck $corner $trim $band $code $reference_start $stop $stop $stop]
    spice::write [file join $folder transistor.cir] $deck
    set devices [deck_devices $corner $deck]
    log "transistor run: free-running first run, $devices devices, [format %.1f [expr {$stop * 1e9}]] ns"
    lassign [run $folder transistor.cir] log free_cpu
    set table [read_table [file join $folder transistor.dat]]
    set free_edges [edges $table v(fb) $vdd]
    set ref_edges [edges $table v(ref) $vdd]
    set buffer_delay [expr {[lindex $ref_edges 0] - [offgrid $reference_start] - 10e-12}]
    set index [lsearch -sorted -real -bisect $free_edges $ring_settle]
    incr index
    if {$index + 1 >= [llength $free_edges]} {
        error "the free-running run gives no two fb edges after [format %g $ring_settle] s"
    }
    set target [lindex $free_edges $index]
    set next [lindex $free_edges $index+1]
    log [format "transistor run: free-running fb edges at %.2f and %.2f ns, buffer delay %.1f ps, cpu %.1f s" \
        [expr {$target * 1e9}] [expr {$next * 1e9}] [expr {$buffer_delay * 1e12}] $free_cpu]

    # the reference edge lands the step ahead of that fb edge
    set first_ref [expr {$target - $transistor_step}]
    set reference_start [expr {$first_ref - $buffer_delay - 10e-12}]
    set gate_on [expr {$target - $period / 2}]
    set stop [expr {$first_ref + ($transistor_cycles - 0.5) * $period}]
    set folder [spice::folder $dir transistor]
    set deck [transistor_deck $corner $trim $band $code $reference_start $gate_on \
        [expr {$first_ref + $period + 1e-9}] $stop]
    spice::write [file join $folder transistor.cir] $deck
    log "transistor run: $transistor_cycles cycles from [format %.2f [expr {$first_ref * 1e9}]] ns, step [format %.0f [expr {$transistor_step * 1e12}]] ps"
    lassign [run $folder transistor.cir] log cpu
    set table [read_table [file join $folder transistor.dat]]
    set ref_edges [edges $table v(ref) $vdd]
    set fb_edges [edges $table v(fb) $vdd]
    set ref_edges [lrange $ref_edges 0 [expr {$transistor_cycles - 1}]]
    set from [expr {[lindex $ref_edges 0] - $period / 2}]
    set to [expr {[lindex $ref_edges end] + $period / 2}]
    set slips [measure::cycle_slips $ref_edges $fb_edges $from $to]
    set errors [measure::phase_errors $ref_edges $fb_edges]

    # first correction against the free-running edge
    set correction [first_correction $fb_edges $next $period]
    set sign [correction_sign $correction $transistor_step]

    set power [measure::average_power [dict get $table time] [dict get $table i(vdd)] $vdd \
        [lindex $ref_edges 0] [lindex $ref_edges end]]
    set acknowledged [lindex [edges $table v(ack) $vdd] 0]
    log [format "transistor run: clock switch ack %.2f V at the first reference edge and %.2f V at the last, rising at %s ns" \
        [value_at $table v(ack) [lindex $ref_edges 0]] [value_at $table v(ack) [lindex $ref_edges end]] \
        [expr {$acknowledged eq "" ? "none" : [format %.2f [expr {$acknowledged * 1e9}]]}]]
    log [format "transistor run: errors %s ps" [join [lmap error $errors {format %.1f [expr {$error * 1e12}]}]]]
    log [format "transistor run: first correction %.2f ps against a %.0f ps step, %d slips, %.3f mW, cpu %.1f s" \
        [expr {$correction * 1e12}] [expr {$transistor_step * 1e12}] $slips [expr {$power * 1e3}] $cpu]

    # The same run without the step, so that the response to the step is
    # free of the small frequency offset of the settled code on transistors.
    set reference_start [expr {$target - $buffer_delay - 10e-12}]
    set stop [expr {$target + ($transistor_cycles - 0.5) * $period}]
    set folder [spice::folder $dir transistor_without_step]
    spice::write [file join $folder transistor.cir] [transistor_deck $corner $trim $band $code \
        $reference_start $gate_on [expr {$target + $period + 1e-9}] $stop]
    lassign [run $folder transistor.cir] log level_cpu
    set table [read_table [file join $folder transistor.dat]]
    set level_refs [lrange [edges $table v(ref) $vdd] 0 [expr {$transistor_cycles - 1}]]
    set level_errors [measure::phase_errors $level_refs [edges $table v(fb) $vdd]]
    set response [lmap error $errors level $level_errors {expr {$error - $level}}]
    log [format "transistor run without the step: errors %s ps, cpu %.1f s" \
        [join [lmap error $level_errors {format %.1f [expr {$error * 1e12}]}]] $level_cpu]
    log [format "transistor run: response to the step %s ps" [join [lmap error $response {format %.1f [expr {$error * 1e12}]}]]]

    dict create slips $slips sign $sign power $power cpu [expr {$cpu + $free_cpu + $level_cpu}] devices $devices \
        correction $correction response $response free_period [expr {$next - $target}]
}

# model run

proc loop::model_ports {} {
    concat ref_in gate ext_on [bus unary_n 30] [bus binary_n 4] [bus code 7] [bus region 4] lead ref fb vdd 0
}

# The behavioural loop from the same preset, gated and loaded as the
# transistor run, with its oscillator scaled to the free-running frequency
# that the transistor run found.
proc loop::model_deck {fit code first_edge stop} {
    variable root
    variable period
    variable settle_start
    set lines {}
    lappend lines "* model run"
    lappend lines ".include [dict get [spice::corner] header]"
    foreach file {oscillator pfd tdc loop_model} {
        lappend lines ".include [file join $root model $file.sp]"
    }
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines [reference $settle_start]
    lappend lines "vgate gate 0 pwl(0 0 [offgrid [expr {$settle_start - 0.4e-9}]] 0 [offgrid [expr {$settle_start - 0.38e-9}]] {vdd})"
    lappend lines "xloop\n[wrap [concat [model_ports] loop_model]]"
    lappend lines "+ [oscillator_parameters $fit] first_edge=[format %.6g $first_edge] start=0.6n"
    lappend lines [logic $code [expr {$settle_start + $period + 1e-9}]]
    lappend lines ".options method=trap"
    lappend lines ".tran 5p [format %g $stop] 0 1n"
    lappend lines [control_lines {model.dat "v(ref) v(fb)"}]
    return "[join $lines \n]\n"
}

proc loop::step_error {model_response transistor_response step} {
    if {[llength $model_response] != [llength $transistor_response]} {
        error "the model run gives [llength $model_response] cycles against [llength $transistor_response] on transistors"
    }
    set differences [lmap model_error $model_response transistor_error $transistor_response {
        expr {abs($model_error - $transistor_error)}
    }]
    expr {[measure::worst $differences max] / $step}
}

# largest difference between the model's and the transistors' response to
# the same step over ten cycles, as a share of the step, each response being
# the phase error less that of the same run without the step
proc loop::model_step {corner dir fit code transistors} {
    variable divide
    variable period
    variable settle_start
    variable transistor_cycles
    variable transistor_step
    variable osdi
    set vdd [dict get $corner vdd]
    set scale [expr {$divide / ([fit::evaluate [list [dict get $fit fcenter] [dict get $fit slope] [dict get $fit curvature]] \
        [expr {$code - [dict get $fit code_center]}]] * [dict get $transistors free_period])}]
    set model $fit
    foreach key {fcenter slope curvature} {
        dict set model $key [expr {[dict get $fit $key] * $scale}]
    }
    set stop [expr {$settle_start + ($transistor_cycles - 0.5) * $period}]

    set folder [spice::folder $dir model_probe [list $osdi]]
    spice::write [file join $folder model.cir] [model_deck $model $code [expr {$settle_start + 1e-9}] [expr {$settle_start + 0.5e-9}]]
    lassign [run $folder model.cir] log probe_cpu
    set ref_edge [lindex [edges [read_table [file join $folder model.dat]] v(ref) $vdd] 0]
    if {$ref_edge eq ""} {
        error "the model probe gives no reference edge"
    }

    set cpu $probe_cpu
    set runs {}
    foreach {name step} [list model $transistor_step model_without_step 0] {
        set folder [spice::folder $dir $name [list $osdi]]
        spice::write [file join $folder model.cir] [model_deck $model $code [expr {$ref_edge + $step - 10e-12}] $stop]
        lassign [run $folder model.cir] log run_cpu
        set cpu [expr {$cpu + $run_cpu}]
        set table [read_table [file join $folder model.dat]]
        set ref_edges [lrange [edges $table v(ref) $vdd] 0 [expr {$transistor_cycles - 1}]]
        lappend runs [measure::phase_errors $ref_edges [edges $table v(fb) $vdd]]
    }
    set response [lmap error [lindex $runs 0] level [lindex $runs 1] {expr {$error - $level}}]
    set step_error [step_error $response [dict get $transistors response] $transistor_step]
    log [format "model run: response to the step %s ps, oscillator scaled by %.5f, cpu %.1f s" \
        [join [lmap error $response {format %.1f [expr {$error * 1e12}]}]] $scale $cpu]
    log [format "model run: largest difference from the transistor response %.2f ps of a %.0f ps step" \
        [expr {$step_error * $transistor_step * 1e12}] [expr {$transistor_step * 1e12}]]
    dict create step_error $step_error cpu $cpu
}

# the slip count larger in magnitude, the first on a tie
proc loop::larger_slips {first second} {
    expr {abs($second) > abs($first) ? $second : $first}
}

proc loop::main {} {
    variable vvp
    variable osdi
    variable root
    set corner [spice::corner]
    set dir [dict get $corner dir]
    foreach path [list $vvp [file join $root $osdi]] {
        if {![file exists $path]} {
            error "$path is missing; run make build first"
        }
    }
    log "corner [dict get $corner name]"

    set started [clock milliseconds]
    set trim [dict get [trim::calibrate [file join $dir trim]] code]
    log [format "trim code %d, search %.1f s of wall time" $trim [expr {([clock milliseconds] - $started) / 1000.0}]]
    set fit [fit_oscillator $corner [file join $dir fit] $trim]
    set settled [settle $corner $dir $trim $fit]
    set transistors [transistor $corner $dir $trim [dict get $fit band] [dict get $settled code]]
    set model [model_step $corner $dir $fit [dict get $settled code] $transistors]

    log [format "settling run: phase error and slips, cpu %.1f s, %d devices" [dict get $settled cpu] [dict get $settled devices]]
    log [format "transistor run: slips, correction sign and power, cpu %.1f s, %d devices" [dict get $transistors cpu] [dict get $transistors devices]]
    spice::figure phase_error_ps [expr {[dict get $settled phase_error] * 1e12}]
    spice::figure cycle_slips [larger_slips [dict get $settled slips] [dict get $transistors slips]]
    spice::figure correction_sign [dict get $transistors sign]
    spice::figure power_mw [expr {[dict get $transistors power] * 1e3}]
    spice::figure settle_cpu_s [dict get $settled cpu]
    spice::figure transistor_cpu_s [dict get $transistors cpu]
    log "model run: step error against the transistor run"
    spice::figure step_error_pct [expr {[dict get $model step_error] * 100}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
