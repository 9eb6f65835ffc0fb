package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise_run.tcl]
set cases [file join $root tests cases noise_run]
set budgets [file join $root tests cases jitter]
set scratch [makeDirectory noise_run]
set series [file join $root scripts noise_series.py]
set budget [file join $root scripts jitter.py]

proc near {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(abs($want), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# the figures that a script printed, in the order named
proc printed {output names} {
    lmap name $names {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no $name in: $output"
        }
        set value
    }
}

# the jitter of an edge record on the case's grid of 500 cycles of 4 ns
proc measured {edges band {reference ""}} {
    set options [list --start 100e-9 --period 4e-9 --cycles 500 --band {*}$band]
    if {$reference ne ""} {
        lappend options --reference [file join $::cases $reference]
    }
    printed [exec python3 $::series measure [file join $::cases $edges] {*}$options 2>@1] jitter_ps
}

# exit status and message of a measurement that must fail
proc refused {arguments} {
    set status [catch {exec python3 $::series {*}$arguments 2>@1} output options]
    list [lindex [dict get [dict merge {-errorcode NONE} $options] -errorcode] end] $output
}

# deviation of one column of a written series over its first count rows
proc deviation {path column count} {
    set handle [open $path]
    set values {}
    while {[gets $handle line] >= 0 && [llength $values] < $count} {
        lappend values [lindex $line $column]
    }
    close $handle
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

proc synthesise {case seed prefix {period 2e-6}} {
    exec python3 $::series synthesise [file join $::budgets $case] --seed $seed --period $period --step 0.5e-9 \
        --duration 2e-6 --noise [file join $::scratch $prefix.noise] --reference [file join $::scratch $prefix.reference]
}

# measurement of the edges

test noise-run-tones {a 2 ps tone at 2 MHz counts, a 5 ps tone at 500 kHz lies below the band} -body {
    measured tones.txt {1e6 1.25e8}
} -match near -result {0.002 1.41421}

test noise-run-band-edge {a tone on the band's lower edge counts by half its bin} -body {
    measured tones.txt {2e6 1.25e8}
} -match near -result {0.002 1.0}

test noise-run-reference {the reference side's edge time is taken off each edge} -body {
    concat [measured tones_reference.txt {1e6 1.25e8} reference.txt] [measured tones.txt {1e6 1.25e8} reference.txt] \
        [measured tones_reference.txt {1e6 1.25e8}]
} -match near -result {0.002 1.41421 1.58114 1.58114}

test noise-run-missing {a missing edge record fails} -body {
    refused [list measure [file join $cases absent.txt] --start 0 --period 4e-9 --cycles 100 --band 1e5 1.25e8]
} -match glob -result {2 *cannot read the edge record*}

test noise-run-garbled {an edge line that is not an event fails} -body {
    refused [list measure [file join $cases garbled.txt] --start 100e-9 --period 4e-9 --cycles 500 --band 1e6 1.25e8]
} -match glob -result {2 *not an event*}

test noise-run-no-header {a record without eprint's header fails} -body {
    refused [list measure [file join $cases no_header.txt] --start 0 --period 4e-9 --cycles 100 --band 1e5 1.25e8]
} -match glob -result {2 *no header*}

test noise-run-gap {a missing fb edge fails} -body {
    refused [list measure [file join $cases gap.txt] --start 100e-9 --period 4e-9 --cycles 500 --band 1e6 1.25e8]
} -match glob -result {2 *not one period apart*}

test noise-run-too-few {a record shorter than the cycles asked for fails} -body {
    refused [list measure [file join $cases tones.txt] --start 100e-9 --period 4e-9 --cycles 600 --band 1e6 1.25e8]
} -match glob -result {2 *rising edges from*}

test noise-run-reference-short {a reference noise that ends before the record fails} -setup {
    set path [file join $scratch short.reference]
    set handle [open [file join $cases reference.txt]]
    set lines [lrange [split [read $handle] \n] 0 1000]
    close $handle
    spice::write $path "[join $lines \n]\n"
} -body {
    refused [list measure [file join $cases tones.txt] --reference $path --start 100e-9 --period 4e-9 --cycles 500 \
        --band 1e6 1.25e8]
} -match glob -result {2 *does not reach*}

# noise from a budget's input

test noise-run-reference-side {a white reference edge holds its level over 0 to fref / 2, and its rate is all the noise} -body {
    synthesise edge_white.json 3 edge
    list [deviation [file join $scratch edge.reference] 2 4000] \
        [expr {[deviation [file join $scratch edge.noise] 1 4000] / [deviation [file join $scratch edge.reference] 1 4000]}]
} -match near -result {0.01 0.22361e-12 1.0}

test noise-run-ring-side {a white ring source holds its level in every tone up to half the sample rate} -body {
    synthesise ring_white.json 3 ring
    set expected 0.0
    for {set k 1} {$k < 2000} {incr k} {
        set x [expr {$k / 2e-6 * 0.5e-9}]
        set droop [expr {sin(acos(-1) * $x) / (acos(-1) * $x)}]
        set expected [expr {$expected + 1e-18 * 5e5 / $droop ** 4}]
    }
    list [expr {[deviation [file join $scratch ring.noise] 1 4000] / sqrt($expected)}] \
        [deviation [file join $scratch ring.reference] 2 4000]
} -match near -result {0.001 1.0 0.0}

test noise-run-seeded {one seed gives the same noise, another seed other noise} -body {
    synthesise ring_white.json 5 first
    synthesise ring_white.json 5 second
    synthesise ring_white.json 6 third
    set texts {}
    foreach name {first second third} {
        set handle [open [file join $scratch $name.noise]]
        lappend texts [read $handle]
        close $handle
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}]
} -result {1 0}

test noise-run-period {a period that is no whole number of reference cycles fails} -body {
    refused [list synthesise [file join $budgets ring_white.json] --seed 1 --period 2.001e-6 --step 0.5e-9 \
        --duration 2e-6 --noise [file join $scratch p.noise] --reference [file join $scratch p.reference]]
} -match glob -result {2 *not a whole number*}

test noise-run-budget-missing {a missing budget input fails} -body {
    refused [list synthesise [file join $budgets absent.json] --seed 1 --period 2e-6 --step 0.5e-9 \
        --duration 2e-6 --noise [file join $scratch m.noise] --reference [file join $scratch m.reference]]
} -match glob -result {2 *cannot read*}

# figure of merit

test noise-run-oscillator {phase noise at 1 MHz and the figure of merit of a white ring source} -body {
    printed [exec python3 $budget [file join $budgets ring_white_oscillator.json]] \
        {oscillator_phase_noise_dbc oscillator_fom_dbc}
} -match near -result {0.0005 -111.53 -183.01}

test noise-run-oscillator-no-ring {a figure of merit without the ring's own devices fails} -body {
    catch {exec python3 $budget [file join $budgets edge_white_oscillator.json] 2>@1} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {2 *no noise of the ring's own devices*}

# deck

test noise-run-insert {lines go before the single line that matches} -body {
    noise_run::insert "a\n.options method=trap\n.end\n" {^\.options method=trap$} {x y}
} -result "a\nx\ny\n.options method=trap\n.end\n"

test noise-run-insert-absent {a deck without the line fails} -body {
    noise_run::insert "a\n.end\n" {^\.options method=trap$} {x}
} -returnCodes error -match glob -result {*holds 0 lines*}

test noise-run-measure-missing {a run without its edge record fails} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    foreach name {noise.txt reference.txt} {
        spice::write [file join $folder $name] "0 0 0\n"
    }
} -body {
    noise_run::measure $folder 0
} -returnCodes error -match glob -result {*fb.txt is missing*}

test noise-run-budget-input-missing {a noise run without the budget's input fails} -body {
    noise_run::prepare $scratch {} 0.7 [file join $scratch absent.json] 10 15
} -returnCodes error -match glob -result {*budget's input*missing*}

cleanupTests
