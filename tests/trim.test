package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

foreach {key value} {CORNER tt_0p70v_25c HEADER /dev/null NETLIST /dev/null DIR /tmp VDD 0.7 TEMP 25} {
    set ::env(SIGNOFF_$key) $value
}

proc within {expected actual} {
    set tolerance [lindex $expected 0]
    set numbers [lrange $expected 1 end]
    if {[llength $actual] != [llength $numbers]} {
        return 0
    }
    foreach want $numbers got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# A calibration log as the deck's control section writes it, done at the
# given code, with the replica, unloaded and fresh delays in seconds.
proc log {code {replica 4.1e-9} {unloaded 0.1e-9} {fresh 4.1e-9} {done 0.7} {fail 1e-4}} {
    set text "calibration_end = 3.3e-07\ndone_level = $done\nfail_level = $fail\n"
    for {set i 0} {$i < 7} {incr i} {
        append text [format "trim_level%d        =  %.6e\n" $i [expr {($code >> $i) & 1 ? 0.7 : 2e-5}]]
    }
    append text "done_time           =  3.301e-07\nstart_time          =  1.811e-08\n"
    append text "fresh_start         =  3.361e-07\n"
    append text [format "fresh_delay         =  %.9e targ=  3.4e-07 trig=  3.36e-07\n" $fresh]
    append text [format "replica_delay       =  %.9e targ=  3.4e-07 trig=  3.36e-07\n" $replica]
    append text [format "unloaded_delay      =  %.9e targ=  3.4e-07 trig=  3.4e-07\n" $unloaded]
    return $text
}

# A trim table as the deck writes it, time and value for each vector, with
# trim bit 0 stepping at each given time after starting at the given level.
# Every other vector sits at 0 V.
proc table {edges {level 0} {vdd 0.7}} {
    set text ""
    set column [trim::table_column v(trim0)]
    set vectors [llength [trim::table]]
    set times {0 1e-9 2e-9 2e-8}
    foreach edge $edges {
        lappend times [expr {$edge - 5e-12}] [expr {$edge + 5e-12}]
    }
    lappend times 3.5e-7
    foreach time [lsort -real $times] {
        set high [expr {$level ^ ([llength [lmap edge $edges {expr {$edge < $time ? 1 : [continue]}}]] & 1)}]
        set row {}
        for {set i 0} {$i < $vectors} {incr i} {
            lappend row [format %.8e $time] [format %.8e [expr {$i == $column && $high ? $vdd : 0.0}]]
        }
        append text " [join $row {  }] \n"
    }
    return $text
}

# decision times of a calibration, one every 16 ns from 36.1 ns
proc decision_times {count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {36.1e-9 + 16e-9 * $i}]
    }
    return $times
}

proc results {log} {
    set result [trim::result $log 0.7 1]
    list [dict get $result code] [dict get $result c32_error_pct] [dict get $result replica_clear_error_pct]
}

test result-exact {the code from its bits, and a replica of 4 ns from a clear state is no error} -body {
    results [log 67]
} -match within -result {1e-9 67 0 0}

test result-bits {each trim bit has its own weight, bit 0 least} -body {
    list [lindex [results [log 1]] 0] [lindex [results [log 64]] 0] [lindex [results [log 126]] 0]
} -result {1 64 126}

test result-c32-sign {32 c units 1% long or 1% short are both a 1% error, less the unloaded unit} -body {
    list [lindex [results [log 70 4.14e-9 0.1e-9 4.14e-9]] 1] [lindex [results [log 70 4.26e-9 0.3e-9 4.26e-9]] 1]
} -match within -result {1e-6 1.0 1.0}

test result-clear-sign {a fresh replica 12 ps either side of the running one is 0.3% of Tref} -body {
    list [lindex [results [log 70 4.1e-9 0.1e-9 4.112e-9]] 2] [lindex [results [log 70 4.1e-9 0.1e-9 4.088e-9]] 2]
} -match within -result {1e-6 0.3 0.3}

test result-calibration-time {the time from start to done} -body {
    dict get [trim::result [log 67] 0.7] calibration_ns
} -match within -result {1e-6 311.99}

test result-fail {a calibration that ends in fail is an error} -body {
    trim::result [log 127 4.1e-9 0.1e-9 4.1e-9 2e-5 0.7] 0.7
} -returnCodes error -match glob -result {*calibration failed*}

test result-not-done {a calibration without done by the end of the run is an error} -body {
    trim::result [log 80 4.1e-9 0.1e-9 4.1e-9 2e-5] 0.7
} -returnCodes error -match glob -result {*not done*}

test result-bit-tie {a trim bit between the rails is an error} -body {
    trim::result [regsub {(trim_level3\s*=\s*)\S+} [log 67] {\1 0.35}] 0.7
} -returnCodes error -match glob -result {*trim bit 3*}

test result-missing {a missing delay is an error} -body {
    trim::result [regsub {fresh_delay[^\n]*\n} [log 67] ""] 0.7 1
} -returnCodes error -match glob -result {*fresh_delay is missing*}

test result-missing-replica {a missing replica delay is an error whether or not the clear is timed} -body {
    set log [regsub {replica_delay[^\n]*\n} [log 67] ""]
    list [catch {trim::result $log 0.7} message] [string match {*replica_delay is missing*} $message] \
        [catch {trim::result $log 0.7 1}]
} -result {1 1 1}

test result-without-clear {a run that does not time the clear gives no clear error} -body {
    set result [trim::result [regsub {fresh_delay[^\n]*\n} [log 67 4.14e-9] ""] 0.7]
    list [dict get $result code] [format %.3f [dict get $result c32_error_pct]] [dict exists $result replica_clear_error_pct]
} -result {67 1.000 0}

test result-garbled {a garbled level is an error} -body {
    trim::result [regsub {(done_level\s*=\s*)\S+} [log 67] {\1garbled}] 0.7
} -returnCodes error -match glob -result {*done_level is missing*}

test result-cosim-ports {a co-simulation with the wrong port count is an error} -body {
    trim::result "Warning: mismatched XSPICE/co-simulator input counts\n[log 67]" 0.7
} -returnCodes error -match glob -result {*wrong number of ports*}

test deck-ports {the logic's nodes follow trim_cosim, each vector most significant bit first} -body {
    set deck [trim::deck /dev/null /x/trim_cosim.vvp 5e-12]
    list [regexp {alogic \[early_d start_d reset_n_d clock_d\] \[fail_d done_d busy_d fast_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d\] calibration} $deck] \
        [regexp {ain \[early start reset_n ref\]} $deck] \
        [regexp {xdac trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias bias_tdc} $deck] \
        [regexp {sim_args=\["/x/trim_cosim.vvp"\]} $deck] [regexp {vtrim} $deck]
} -result {1 1 1 1 0}

test deck-stop {the run pauses on done or fail and measures after done} -body {
    set deck [trim::deck /dev/null /x/trim_cosim.vvp 5e-12]
    list [regexp {stop when v\(done\) > 0.35} $deck] [regexp {stop when v\(fail\) > 0.35} $deck] \
        [regexp {tran 2e-12 \S+ 0 5e-12} $deck] [regexp {meas tran replica_delay trig v\(even\) val=0.35 td=\$even_from} $deck]
} -result {1 1 1 1}

test deck-clear {only a run that times the clear carries the fresh replica, on the even edge after done} -body {
    set plain [trim::deck /dev/null /x/trim_cosim.vvp 5e-12]
    set clear [trim::deck /dev/null /x/trim_cosim.vvp 5e-12 {} 0 1]
    list [regexp {xfresh } $plain] [regexp {fresh_delay} $plain] [regexp {meas tran even_fall when v\(even\)=0.35 td=\$done_at fall=1} $plain] \
        [regexp {xfresh fresh_in fresh bias_tdc vdd 0 delay_unit k=32} $clear] [regexp {meas tran fresh_delay} $clear] \
        [regexp {save [^\n]*v\(fresh_done\)} $clear] [regexp {save [^\n]*v\(fresh_done\)} $plain]
} -result {0 0 1 1 1 1 0}

test limiter-band {the replica's transition band of the supply takes the transition step, elsewhere the largest} -body {
    trim::limiter replica 0.7 50e-12
} -result {{nlimit_replica replica transition_band} {.model transition_band transition_limit low=0.0035 high=0.6965 fine=1e-11 coarse=5e-11}}

test limiter-low-rung {a largest step below the transition step bounds both} -body {
    lindex [trim::limiter {replica fresh} 0.665 5e-12] end
} -result {.model transition_band transition_limit low=0.003325 high=0.661675 fine=5e-12 coarse=5e-12}

test limiter-garbled {a garbled supply or step, or no node, is an error} -body {
    lmap arguments {{replica 0.7x 1e-10} {replica 0.7 {}} {replica 0.7 -5e-12} {{} 0.7 1e-10}} {
        list [catch {trim::limiter {*}$arguments} message] $message
    }
} -result {{1 {trim: the supply 0.7x is not a positive number}} {1 {trim: the largest step  is not a positive number}} {1 {trim: the largest step -5e-12 is not a positive number}} {1 {trim: no node to bound the time step by}}}

test deck-limiter {a deck with the band bounds its step by the replica, and by the fresh one when it times the clear, to its largest step} -body {
    set bound [trim::deck /dev/null /x/trim_cosim.vvp 50e-12 {} 0 0 "" 1]
    set clear [trim::deck /dev/null /x/trim_cosim.vvp 50e-12 {} 0 1 "" 1]
    set plain [trim::deck /dev/null /x/trim_cosim.vvp 50e-12 {} 0 1]
    list [regexp -all -line {^nlimit_\S+ (\S+) transition_band$} $bound -> node] $node \
        [regexp -all -line {^nlimit_\S+ \S+ transition_band$} $clear] [regexp -line {^nlimit_fresh fresh transition_band$} $clear] \
        [regexp -line {^\.model transition_band transition_limit .* coarse=5e-11$} $bound] [regexp -line {^tran 2e-12 \S+ 0 50e-12$} $bound] \
        [regexp {transition} $plain]
} -result {1 replica 2 1 1 1 0}

test rung-names {a rung is its limit in ps, with the band when named so} -body {
    lmap name {50ps 50ps_band 20ps_band 2ps} {trim::rung $name}
} -result {{50e-12 0} {50e-12 1} {20e-12 1} {2e-12 0}}

test rung-garbled {a rung without a whole limit in ps is an error} -body {
    lmap name {50 50e-12 50ps_bands 0ps_band} {list [catch {trim::rung $name} message] $message}
} -result {{1 {trim: the rung 50 is not a whole number of ps with or without _band}} {1 {trim: the rung 50e-12 is not a whole number of ps with or without _band}} {1 {trim: the rung 50ps_bands is not a whole number of ps with or without _band}} {1 {trim: the rung 0ps_band has no largest step}}}

# vectors that the control section of a deck reads but does not save
proc unsaved {deck} {
    set control [string range $deck [string first .control $deck] end]
    regexp -line {^save (.*)$} $control -> saved
    set missing {}
    foreach line [split $control \n] {
        if {[string match save* $line]} continue
        foreach {-> net} [regexp -all -inline {v\(([^)]+)\)} $line] {
            if {"v($net)" ni $saved && "v($net)" ni $missing} {
                lappend missing v($net)
            }
        }
    }
    list [llength $saved] $missing
}

test deck-saved {the run saves every vector that it stops on, measures or writes} -body {
    list [unsaved [trim::deck /dev/null /x/trim_cosim.vvp 5e-12]] \
        [unsaved [trim::deck /dev/null /x/trim_cosim.vvp 5e-12 {} 0 1]] \
        [unsaved [regsub {save v\(early\) } [trim::deck /dev/null /x/trim_cosim.vvp 5e-12] {save }]]
} -result {{17 {}} {19 {}} {16 v(early)}}

test deck-held-code {a deck at a code holds each trim bit, least significant first} -body {
    set lines [join [trim::circuit /dev/null 5] \n]
    list [regexp {vtrim0 trim0 0 \{1\*vdd\}} $lines] [regexp {vtrim1 trim1 0 \{0\*vdd\}} $lines] \
        [regexp {vtrim2 trim2 0 \{1\*vdd\}} $lines]
} -result {1 1 1}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim-test-[pid]]
file mkdir $scratch

test compile-capitals {the logic is compiled into a folder with capitals and named relative to it} -body {
    set folder [file join $scratch Runs calibration_50ps]
    file mkdir $folder
    list [trim::compile $folder] [file exists [file join $folder trim_cosim.vvp]]
} -result {trim_cosim.vvp 1}

# A stand-in for spice::run, in place while a script runs: it notes each
# run in the runner's record with 2.5 CPU seconds for a failed one and 12.5
# for one that goes through, and fails as the runner does, with the cause
# and line in the error code. A run that goes through ends at code 67 after
# ::decisions decisions.
set decisions 19
proc with_runs {body script} {
    file delete -force $::scratch
    file mkdir $::scratch
    rename spice::run spice::real_run
    rename trim::compile trim::real_compile
    proc trim::compile {folder {start 64}} {
        lappend ::compiled $start
        return $folder/trim_cosim.vvp
    }
    proc spice::run {dir deck timeout pauses} "
        set failure \[apply {{dir} {$body}} \$dir\]
        if {\$failure ne {}} {
            lassign \$failure cause line
            lappend spice::finished \[dict create dir \$dir deck \$deck cpu 2.5 failed 1\]
            return -code error -errorcode \[list SPICE \[list \$cause\] \[list \[dict create dir \$dir deck \$deck line \$line cpu 2.5\]\]\] \\
                \"ngspice reported a failure in \$dir/\$deck: \$line\"
        }
        lappend spice::finished \[dict create dir \$dir deck \$deck cpu 12.5 failed 0\]
        spice::write \[file join \$dir calibration.txt\] \[::table \[::decision_times \$::decisions\]\]
        return \[::log 67\]
    "
    set status [catch {uplevel 1 $script} result options]
    rename spice::run {}
    rename spice::real_run spice::run
    rename trim::compile {}
    rename trim::real_compile trim::compile
    return -options $options $result
}

# calibrate against a stand-in run that stops on the given rungs
proc calibrate_with {stopping} {
    with_runs "
        if {\[regexp {calibration_(\\d+ps(_band)?)\$} \$dir -> rung\] && \$rung in {$stopping}} {
            return {step {doAnalyses: TRAN:  Timestep too small}}
        }
    " {
        set result [trim::calibrate $::scratch]
        list [dict get $result code] [dict get $result largest_step] [dict get $result transition_band] [dict get $result cpu_s]
    }
}

test calibrate-first {a run that goes through on the first rung is kept} -body {
    calibrate_with {}
} -result {67 50e-12 0 12.5}

test calibrate-retry {a time step too small is run again on the next rung} -body {
    list [calibrate_with 50ps] [calibrate_with {50ps 50ps_band}] [calibrate_with {50ps 50ps_band 20ps_band}] \
        [calibrate_with {50ps 50ps_band 20ps_band 5ps}]
} -result {{67 50e-12 1 15.0} {67 20e-12 1 17.5} {67 5e-12 0 20.0} {67 2e-12 0 22.5}} -errorOutput *calibration:*50ps* -match glob

test calibrate-stopped-time {the CPU time of every stopped run counts} -body {
    lindex [calibrate_with {50ps 50ps_band 20ps_band 5ps}] 3
} -result 22.5 -errorOutput * -match glob

test calibrate-all-stop {a run that stops on every rung is an error} -body {
    calibrate_with {50ps 50ps_band 20ps_band 5ps 2ps}
} -returnCodes error -match glob -result {*Timestep too small*} -errorOutput *

test calibrate-other {a failure of another cause is not run again} -body {
    set ::attempts 0
    list [catch {with_runs {incr ::attempts; return {failed {Error: unknown subckt}}} {trim::calibrate $::scratch}} message] \
        $message $::attempts
} -result {1 {ngspice reported a failure in /tmp/trim-test-*/calibration_50ps/trim.cir: Error: unknown subckt} 1} -match glob

test calibrate-limit-library {a rung with the band loads the library of the step bound and bounds the step, and both keep the limit's form} -body {
    calibrate_with 50ps
    lmap rung {50ps 50ps_band} {
        set handle [open [file join $::scratch calibration_$rung .spiceinit]]
        set text [read $handle]
        close $handle
        set handle [open [file join $::scratch calibration_$rung trim.cir]]
        set deck [read $handle]
        close $handle
        list [regexp -line "^osdi [file join $::root build spice transition_limit.osdi]\$" $text] [regexp -line {^nlimit_replica } $deck] \
            [regexp -line {^tran 2e-12 \S+ 0 50e-12$} $deck]
    }
} -result {{0 0 1} {1 1 1}} -errorOutput * -match glob

# calibrate against a stand-in run that finds no operating point unless it
# starts from rest, or never
proc calibrate_from_rest {rest_fails} {
    with_runs "
        if {!\[string match *_from_rest \$dir\] || $rest_fails} {
            return {operating_point {Error: The operating point could not be simulated successfully.}}
        }
    " {
        set result [trim::calibrate $::scratch]
        set handle [open [file join $::scratch calibration_50ps_from_rest trim.cir]]
        set deck [read $handle]
        close $handle
        list [dict get $result code] [dict get $result largest_step] [regexp -line {^tran \S+ \S+ 0 \S+ uic$} $deck]
    }
}

test calibrate-from-rest {a run with no operating point is repeated once from rest} -body {
    calibrate_from_rest 0
} -result {67 50e-12 1} -errorOutput *repeated\ from\ rest* -match glob

test calibrate-from-rest-fails {a run from rest that also fails is an error} -body {
    calibrate_from_rest 1
} -returnCodes error -match glob -result {*operating point could not be simulated*} -errorOutput *

test calibrate-header {a header given in place of the corner's is the one the deck includes} -body {
    set lines [trim::circuit /dev/null 5 {} /x/seed3_header.spice]
    list [lindex $lines 0] [lindex [trim::circuit /dev/null 5] 0]
} -result {{.include /x/seed3_header.spice} {.include /dev/null}}

# decisions
proc decisions_of {text {from 1.811e-08}} {
    set path [file join $::scratch table.txt]
    spice::write $path $text
    trim::decisions $path [trim::table_column v(trim0)] 0.7 $from
}

test decisions-count {each step of bit 0 after the start is one decision, rising or falling} -body {
    list [decisions_of [table [decision_times 19]]] [decisions_of [table [decision_times 26] 1]] [decisions_of [table {}]]
} -result {19 26 0}

test decisions-before-start {edges while reset settles the outputs, before the start, are not counted} -body {
    decisions_of [table [concat 0.5e-9 1.5e-9 [decision_times 5]]]
} -result 5

test decisions-column {the count reads bit 0, not the vector before or after it} -body {
    set column [trim::table_column v(trim0)]
    list $column [lindex [trim::table] $column] [catch {trim::table_column v(trim9)} message] $message
} -result {4 v(trim0) 1 {the trim table has no v(trim9)}}

test decisions-deck {the deck writes the table that the count reads} -body {
    regexp -line {^wrdata calibration.txt (.*)$} [trim::deck /dev/null /x/trim_cosim.vvp 5e-12] -> written
    expr {$written eq [join [trim::table]]}
} -result 1

test decisions-missing {a missing table is an error} -body {
    trim::decisions [file join $scratch none.txt] 4 0.7 0
} -returnCodes error -match glob -result {no trim table*}

test decisions-empty {an empty table is an error} -body {
    decisions_of "\n"
} -returnCodes error -match glob -result {*is empty}

test decisions-garbled {a garbled line is an error} -body {
    decisions_of [string map {3.50000000e-07 garbled} [table [decision_times 3]]]
} -returnCodes error -match glob -result {*unreadable line*}

test decisions-short {a line without the column is an error} -body {
    decisions_of " 0.0 0.0 1e-9 0.0\n"
} -returnCodes error -match glob -result {*unreadable line*}

# start code
test start-default {the calibration starts from 64 unless given another code} -body {
    set ::compiled {}
    set ::decisions 19
    with_runs {} {
        set result [trim::calibrate $::scratch]
        list $::compiled [dict get $result start_code] [dict get $result decisions]
    }
} -result {64 64 19} -errorOutput {*from 64 in 19 decisions*} -match glob

test start-given {a start code reaches the compiled logic, and the result gives it} -body {
    set ::compiled {}
    set ::decisions 16
    with_runs {} {
        set result [trim::calibrate $::scratch {} {} 0 {} 75]
        list $::compiled [dict get $result code] [dict get $result start_code] [dict get $result decisions]
    }
} -cleanup {
    set ::decisions 19
} -result {75 67 75 16} -errorOutput {*from 75 in 16 decisions*} -match glob

test start-ladder {every rung of the ladder starts from the same code} -body {
    set ::compiled {}
    with_runs {
        if {[regexp {calibration_50ps$} $dir]} {
            return {step {doAnalyses: TRAN:  Timestep too small}}
        }
    } {
        trim::calibrate $::scratch {} {} 0 {} 70
        set ::compiled
    }
} -result {70 70} -errorOutput * -match glob

test start-range {a start code outside the trim's range is refused before any run} -body {
    set ::compiled {}
    list [catch {with_runs {} {trim::calibrate $::scratch {} {} 0 {} 128}} message] $message \
        [catch {trim::start_code -1}] [catch {trim::start_code 7.5}] [trim::start_code 0] [trim::start_code 127] $::compiled
} -result {1 {the start code 128 is not a whole code from 0 to 127} 1 1 0 127 {}}

test start-decisions-parity {decisions that cannot step the code from its start to where it ended are an error} -body {
    set ::decisions 18
    list [catch {with_runs {} {trim::calibrate $::scratch}} message] $message
} -cleanup {
    set ::decisions 19
} -result {1 {trim: 18 decisions cannot step the code from 64 to 67}}

test start-decisions-short {fewer decisions than the distance from the start is an error} -body {
    set ::decisions 1
    catch {with_runs {} {trim::calibrate $::scratch {} {} 0 {} 64}} message
    set message
} -cleanup {
    set ::decisions 19
} -result {trim: 1 decisions cannot step the code from 64 to 67}

test compile-start {the compiled logic carries the start code, 64 unless given} -body {
    set folder [file join $scratch compiled]
    file mkdir $folder
    set codes {}
    foreach start {{} 75} {
        trim::compile $folder {*}$start
        set handle [open [file join $folder trim_cosim.vvp]]
        set text [read $handle]
        close $handle
        regexp {\.param/l "START_CODE" [^\n]*C4<([01]+)>;} $text -> bits
        lappend codes [expr "0b$bits"]
    }
    return $codes
} -result {64 75}

file delete -force $scratch
cleanupTests
