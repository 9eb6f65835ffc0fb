source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval noise_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 4e-9

    # The noise repeats every record, so that a record of that length holds
    # each tone's exact power in its own bin and the figure carries no
    # periodogram scatter. Tones lie 50 kHz apart, and the noise is sampled
    # every 0.5 ns, which the solver lands on.
    variable record 20e-6
    variable settle 2e-6
    variable sample 0.5e-9
    variable seed 15
    variable band {1e5 1.25e8}

    # 0.5 ps steps over the fb edge, where the response runs take 0.2 ps
    variable edge_steps 40
}

proc noise_run::log {text} {
    puts stderr "noise run: $text, an estimate from simulated sensitivities and device noise"
}

# the detail lines of a script's output, without its statement line
proc noise_run::details {output} {
    foreach line [split $output \n] {
        if {[string match "# *" $line] && ![string match "# estimate from*" $line]} {
            log [string range $line 2 end]
        }
    }
}

# The datapath setup at N, with the integral path loaded at the integer
# below the lock code, where the worst carry is placed, and no wave.
proc noise_run::setup {parameters divide} {
    variable edge_steps
    set setup [model::datapath_setup $parameters [dict get $parameters trim] $divide]
    dict set setup preset [expr {int(floor([dict get $setup lock_code]))}]
    dict set setup edge_steps $edge_steps
    dict set setup wave 0
    return $setup
}

# The lines that the noise run adds to the model's datapath deck. The noise
# enters as current into the ring's rail, a share of the tail and DAC
# current that the model's gamma turns into the fractional frequency of the
# noise file. The carry adds its step less one LSB of current between the
# integer below the lock code and the next. The tick source only makes the
# solver land on every sample of the noise file, which a filesource does not.
proc noise_run::lines {setup vdd carry} {
    variable sample
    set gains [model::loop_gains $setup [dict get $setup trim] [dict get $setup band] [dict get $setup lock_code]]
    set gamma [dict get $gains gamma]
    set steering [format "(1 + %s * v(xkumex.up) / %s - %s * v(xkumex.dn) / %s)" \
        [model::number [dict get $setup steer_up]] [model::number $vdd] \
        [model::number [dict get $setup steer_dn]] [model::number $vdd]]
    set low [dict get $setup preset]
    set lines [list "* seeded noise of the noise run"]
    lappend lines "ajitter_noise %v(\[jitter_noise\]) jitter_noise_file"
    lappend lines ".model jitter_noise_file filesource (file=\"noise.txt\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)"
    lappend lines "rjitter_noise jitter_noise 0 1g"
    lappend lines "vjitter_tick jitter_tick 0 pulse(0 1 0 [model::number $sample] [model::number $sample] 0 [model::number [expr {2 * $sample}]])"
    lappend lines "bjitter_noise 0 xkumex.rail i = 1e-6 * (v(xkumex.tail) + v(xkumex.dac)) * $steering * v(jitter_noise) / [model::number $gamma]"
    lappend lines "bjitter_carry 0 xkumex.rail i = 1e-6 * v(xkumex.vtail) * [model::number [dict get $setup dac_ratio]] * [model::number [expr {$carry - 1}]] * min(max(v(xkumex.xdac.code) - $low, 0), 1) * $steering"
    lappend lines "ajitter_fb \[fb\] \[jitter_fb_d\] jitter_sense"
    lappend lines ".model jitter_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12"
    return $lines
}

# Places one text before the single line that matches a pattern.
proc noise_run::insert {text pattern lines} {
    set matches [regexp -all -line -- $pattern $text]
    if {$matches != 1} {
        error "the model's deck holds $matches lines matching $pattern, not one"
    }
    regexp -indices -line -- $pattern $text span
    set at [lindex $span 0]
    string cat [string range $text 0 [expr {$at - 1}]] "[join $lines \n]\n" [string range $text $at end]
}

# Writes the noise run at N into its folder under dir: the model's datapath
# deck with the noise, the carry and the record of fb, and the noise files
# from the budget's input. Returns the folder and the time from which the
# record is read.
proc noise_run::prepare {dir parameters vdd budget_input carry divide} {
    variable root
    variable period
    variable record
    variable settle
    variable sample
    variable seed
    if {![file isfile $budget_input]} {
        error "the budget's input $budget_input is missing"
    }
    set setup [setup $parameters $divide]
    set start [expr {[dict get $setup first_reference] + $settle - $period / 2}]
    set stop [expr {$start + $record + $period}]
    set folder [model::prepare $dir n$divide $setup {} $stop datapath]
    set path [file join $folder model.cir]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [insert $text {^\.options method=trap$} [lines $setup $vdd $carry]]
    set text [insert $text {^rusage everything$} [list "eprint jitter_fb_d > fb.txt"]]
    spice::write $path $text
    set script [file join $root scripts noise_series.py]
    if {[catch {exec python3 $script synthesise $budget_input --seed $seed --period $record --step $sample \
            --duration [expr {$stop + $sample}] --noise [file join $folder noise.txt] \
            --reference [file join $folder reference.txt] 2>@1} output]} {
        error "the noise run's noise failed: $output"
    }
    details $output
    list $folder $start
}

# Integrated jitter of the run's fb edges over the band, from one record,
# with their phase noise at the output in phase_noise.dat.
proc noise_run::measure {folder start {divide 15}} {
    variable root
    variable period
    variable record
    variable band
    foreach name {noise.txt reference.txt fb.txt} {
        if {![file isfile [file join $folder $name]]} {
            error "the noise run's $name is missing in $folder"
        }
    }
    set script [file join $root scripts noise_series.py]
    set cycles [expr {int(round($record / $period))}]
    if {[catch {exec python3 $script measure [file join $folder fb.txt] --reference [file join $folder reference.txt] \
            --start $start --period $period --cycles $cycles --band {*}$band \
            --table [file join $folder phase_noise.dat] --carrier [expr {$divide / $period}] 2>@1} output]} {
        error "the noise run's edges cannot be read: $output"
    }
    set value ""
    foreach line [split $output \n] {
        if {[regexp {^jitter_ps = (\S+)$} $line -> value]} {
            if {![regexp "^$measure::number\$" $value]} {
                error "the noise run's measurement printed jitter_ps = $value"
            }
        } elseif {[string match "#*" $line]} {
            continue
        } elseif {[string trim $line] ne ""} {
            error "the noise run's measurement printed a line that is not a figure: $line"
        }
    }
    if {$value eq ""} {
        error "the noise run's measurement printed no jitter"
    }
    details $output
    return $value
}

# The noise run at N from the estimate's budget input and carry step.
proc noise_run::run {dir parameters vdd budget_input carry divide} {
    lassign [prepare $dir $parameters $vdd $budget_input $carry $divide] folder start
    spice::run $folder model.cir 1200
    measure $folder $start $divide
}
