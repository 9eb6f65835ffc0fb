package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

foreach {key value} {CORNER tt_0p70v_25c HEADER /dev/null NETLIST /dev/null DIR /tmp VDD 0.7 TEMP 25} {
    set ::env(SIGNOFF_$key) $value
}

proc log {decision level} {
    return "decision            =  $decision\nearly_level         =  $level\n"
}

test early-high {a replica through before the edge reads early} {
    trim::early [log 6.1e-9 0.69] 0.7
} 1

test early-low {a replica still running reads late} {
    trim::early [log 6.1e-9 2e-5] 0.7
} 0

test early-tie {a level between the rails is read against half the supply, in both directions} {
    list [trim::early [log 6.1e-9 0.36] 0.7] [trim::early [log 6.1e-9 0.34] 0.7]
} {1 0}

test early-late-decision {a decision after the read-out is an error} -body {
    trim::early [log 6.36e-9 0.69] 0.7
} -returnCodes error -match glob -result {*too late*}

test early-missing {a missing or garbled level is an error} -body {
    trim::early "decision            =  6.1e-9\nearly_level         =  garbled\n" 0.7
} -returnCodes error -match glob -result {*early_level*}

test deck-bits {each trim bit drives its own pin, least significant first} {
    set deck [trim::deck /dev/null 5]
    list [regexp {vtrim0 trim0 0 \{1\*vdd\}} $deck] [regexp {vtrim1 trim1 0 \{0\*vdd\}} $deck] \
        [regexp {vtrim2 trim2 0 \{1\*vdd\}} $deck] [regexp {xdac trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias} $deck]
} {1 1 1 1}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim-test-[pid]]

# the search against a stand-in step whose replica is early below a set code
proc search_with {threshold} {
    rename trim::step trim::real_step
    proc trim::step {dir code {netlist ""} {cells {}}} \
        "::log 6.1e-9 \[expr {\$code < $threshold ? 0.69 : 0.0}\]"
    set status [catch {trim::search $::scratch} result]
    rename trim::step {}
    rename trim::real_step trim::step
    if {$status} {
        error $result
    }
    return $result
}

test search-transition {the search returns the last early code, for codes on both sides of mid range} {
    list [search_with 38] [search_with 101]
} {37 100}

test search-low-end {a replica late at every code is an error} -body {
    search_with 1
} -returnCodes error -match glob -result {*end of the range*}

test search-high-end {a replica early at every code is an error} -body {
    search_with 200
} -returnCodes error -match glob -result {*end of the range*}

file delete -force $scratch
cleanupTests
