package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
set scratch [makeDirectory spice_runs]

# The pools below are judged by their own order, whatever else the machine
# runs, and by what they print; spice-pool-machine and spice-progress set
# these themselves.
set spice::cores 1000
set spice::progress 0

set log {
 tpd                 =  1.770027e-11 targ=  1.277003e-10 trig=  1.100000e-10
 tpd_fall            =  2.5e-11 targ=  1e-10 trig=  7.5e-11
power = -3.25e-03
}

test spice-measure-value {a .meas line gives its value, not its target} -body {
    spice::measure $log tpd
} -result 1.770027e-11

test spice-measure-prefix {a name that prefixes another does not take its value} -body {
    list [spice::measure $log tpd] [spice::measure $log tpd_fall]
} -result {1.770027e-11 2.5e-11}

test spice-measure-sign {a negative value keeps its sign} -body {
    spice::measure $log power
} -result -3.25e-03

test spice-measure-missing {a missing measure is an error} -body {
    spice::measure $log delay
} -returnCodes error -match glob -result {*delay is missing*}

test spice-measure-failed {a failed measure line is an error} -body {
    spice::measure "tpd = failed\n" tpd
} -returnCodes error -match glob -result {*missing*}

test spice-figure-print {a figure prints as name = number} -body {
    spice::figure phase_error_ps 12.345
} -output "phase_error_ps = 12.35\n"

test spice-figure-nan {a figure that is not a number is an error} -body {
    spice::figure phase_error_ps nan
} -returnCodes error -match glob -result {*not a number*}

test spice-figure-text {a figure given as text is an error} -body {
    spice::figure phase_error_ps {}
} -returnCodes error -match glob -result {*not a number*}

test spice-number-suffix {sizes with and without a suffix} -body {
    list [spice::number 40n] [spice::number 4] [spice::number 1.5p] [spice::number 2e-9]
} -result {4e-8 4 1.5e-12 2e-9}

test spice-number-garbled {a size with a unit or an expression is an error} -body {
    spice::number 40nm
} -returnCodes error -match glob -result {*not a plain number*}

test spice-mismatch-scaling {sigma falls as the root of fins times length} -body {
    set in [file join $scratch in.sp]
    set out [file join $scratch out.sp]
    spice::write $in ".subckt a x y\nN1 x y 0 0 nmos_rvt l=40n nfin=4 m=2\nN2 x y 0 0 nmos_rvt l=20n nfin=1 m=1\nC1 x 0 1f\n.ends\n"
    spice::mismatch $in $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    list [regexp {N1 [^\n]*agauss\(0, sigma_vt / 4, 1\)} $text] \
        [regexp {N2 [^\n]*agauss\(0, sigma_vt / 1, 1\)} $text] \
        [regexp {C1 x 0 1f\n} $text]
} -result {1 1 1}

test spice-mismatch-incomplete {a device line without nfin is an error} -body {
    set in [file join $scratch bad.sp]
    spice::write $in "N1 x y 0 0 nmos_rvt l=40n m=2\n"
    spice::mismatch $in [file join $scratch bad_out.sp]
} -returnCodes error -match glob -result {*no nfin*}

test spice-unseeded-header {only the seed leaves the header} -body {
    set in [file join $scratch header.sp]
    set out [file join $scratch header_out.sp]
    spice::write $in "* tt\n.include models.pm\n.option seed=1 \n.option reltol=1e-4 seed=1\n.temp 25\n"
    spice::unseeded_header $in $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    set text
} -result "* tt\n.include models.pm\n.option reltol=1e-4 \n.temp 25\n"

test spice-run-failure {an ngspice error in the log fails the run} -body {
    set dir [file join $scratch run]
    file mkdir $dir
    spice::write [file join $dir bad.sp] "bad\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.meas tran va find v(nonode) at=5n\n.end\n"
    spice::run $dir bad.sp
} -returnCodes error -match glob -result {ngspice *fail*}

test spice-run-measure {a clean run returns its log with the measure} -body {
    set dir [file join $scratch run]
    file mkdir $dir
    spice::write [file join $dir good.sp] "good\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.tran 1n 10n\n.meas tran vb find v(b) at=5n\n.end\n"
    spice::measure [spice::run $dir good.sp] vb
} -result 7.500000e-01

# a deck that pauses once on a condition, then runs on to its end
set paused_deck {paused
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
stop when v(b) > 0.9
tran 10p 30n 0 100p
let paused = time[length(time) - 1]
echo paused = $&paused
delete all
resume
meas tran vb find v(b) at=25n
.endc
.end
}

test spice-run-paused {a run paused by a met condition passes when the deck says so} -body {
    set dir [file join $scratch paused]
    file mkdir $dir
    spice::write [file join $dir paused.sp] $paused_deck
    set log [spice::run $dir paused.sp 60 paused]
    list [expr {[spice::measure $log paused] < 10e-9}] [expr {abs([spice::measure $log vb]) < 1}]
} -result {1 1}

test spice-run-paused-unexpected {the same pause fails a run that does not expect it} -body {
    set dir [file join $scratch paused]
    file mkdir $dir
    spice::write [file join $dir paused.sp] $paused_deck
    spice::run $dir paused.sp 60
} -returnCodes error -match glob -result {*reported a failure*}

test spice-pauses-counted {one pause request and one interruption are taken off for each met condition, in either order} -body {
    set log "1 : condition met: stop  when v(b) > 0.9\nsimulation interrupted\ndoAnalyses: pause requested\ndoAnalyses: pause requested\ntran simulation interrupted\n"
    spice::expected_pauses $log
} -result "1 : condition met: stop  when v(b) > 0.9\ndoAnalyses: pause requested\ntran simulation interrupted\n"

test spice-pauses-iterations {a pause reported as too many iterations counts as the pause of its condition} -body {
    set log "1 : condition met: stop  when v(done) > 0.35\ndoAnalyses: Too many iterations without convergence\ntran simulation interrupted\ndoAnalyses: Too many iterations without convergence\n"
    spice::expected_pauses $log
} -result "1 : condition met: stop  when v(done) > 0.35\ndoAnalyses: Too many iterations without convergence\n"

test spice-pauses-numbered {a condition numbered from 10 on, after the deck's saves, counts as well} -body {
    set log "18: condition met: stop  when v(done) > 0.35\ndoAnalyses: pause requested\nsimulation interrupted\n20: condition met: stop  when time > 1e-06\ndoAnalyses: pause requested\nsimulation interrupted\nsimulation interrupted\n"
    spice::expected_pauses $log
} -result "18: condition met: stop  when v(done) > 0.35\n20: condition met: stop  when time > 1e-06\nsimulation interrupted\n"

test spice-pauses-abort {an aborted run among expected pauses still fails} -body {
    set dir [file join $scratch paused]
    file mkdir $dir
    spice::write [file join $dir stand_in.sh] "#!/bin/sh\necho '1 : condition met: stop  when v(done) > 0.35'\necho 'doAnalyses: pause requested'\necho 'simulation interrupted'\necho 'doAnalyses: TRAN:  Timestep too small; time = 5.2e-08'\necho 'tran simulation(s) aborted'\n"
    file attributes [file join $dir stand_in.sh] -permissions 0755
    set path $::env(PATH)
    file mkdir [file join $dir bin]
    file copy -force [file join $dir stand_in.sh] [file join $dir bin ngspice]
    set ::env(PATH) "[file join $dir bin]:$path"
    set status [catch {spice::run $dir any.sp 60 paused} result]
    set ::env(PATH) $path
    list $status [string match {*Timestep too small*} $result]
} -result {1 1}

test spice-run-pauses-word {a word other than paused after the time-out is an error} -body {
    spice::run [file join $scratch paused] paused.sp 60 pause
} -returnCodes error -match glob -result {*takes paused*}

test spice-failures-order {every failure line of a log, in order} -body {
    spice::failures "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 3.14e-11\nrun simulation(s) aborted\nError: incomplete or empty netlist\nTotal analysis time (seconds) = 1\n"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 3.14e-11} {run simulation(s) aborted} {Error: incomplete or empty netlist}}

test spice-failures-clean {a clean log has no failure line} -body {
    spice::failures "Circuit: x\nNote: Transient op started\nTotal analysis time (seconds) = 1\n"
} -result {}

test spice-run-exit-cause {a run that exits with an error names the cause that lies above its statistics} -body {
    set dir [file join $scratch exit]
    file mkdir [file join $dir bin]
    set lines "#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 3.14e-11'\n"
    for {set i 0} {$i < 30} {incr i} {
        append lines "echo 'AC solve time = 0'\n"
    }
    append lines "exit 1\n"
    spice::write [file join $dir bin ngspice] $lines
    file attributes [file join $dir bin ngspice] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "[file join $dir bin]:$path"
    set status [catch {spice::run $dir any.sp 60} result]
    set ::env(PATH) $path
    list $status [string match {*Timestep too small*} $result]
} -result {1 1}

# stand-in ngspice

# A stand-in on the path: each deck's name says what it does. It notes its
# start and end in a record beside the folder, sleeps the tenths of a
# second that the digits of the name give, and then prints its name. A name with stop
# prints a time step too small, one with abort the abort of an ASAP7 run,
# one with point a failed operating point, one with fail an error and one
# with unopened an input it could not open, and each of them still exits 0;
# a name with spin works until it is stopped, and a name with exit exits 1. A copy at a 2 ps
# limit (2p_) runs through.
set stand_in [file join $scratch stand_in]
file mkdir [file join $stand_in bin]
spice::write [file join $stand_in bin ngspice] {#!/bin/sh
name=$(basename "$2" .cir)
echo "start $name" >> ../record
tenths=$(echo $name | tr -dc 0-9)
[ -n "$tenths" ] && sleep $(awk "BEGIN { print $tenths / 10 }")
case $name in *slow*) sleep 3 ;; esac
case $name in
  2p_*) ;;
  *stop*) echo 'doAnalyses: TRAN:  Timestep too small; time = 5.2e-08, timestep = 1.25e-20: trouble with node "xring.stage1"' ;;
  *abort*) echo 'Note: run simulation(s) aborted at 5.2e-08 s by the BSIM-CMG model' ;;
  *point*) echo 'Error: The operating point could not be simulated successfully.' ;;
  *fail*) echo 'Error: unknown subckt: xbad' ;;
  *unopened*) echo '/tmp/runs/kumex_cosim.vvp: Unable to open input file.' ;;
  *spin*) while :; do :; done ;;
esac
echo "end $name" >> ../record
echo "ran $name"
case $name in *exit*) exit 1 ;; esac
exit 0
}
file attributes [file join $stand_in bin ngspice] -permissions 0755

# Runs a script with the stand-in first on the path, each deck in its own
# folder below a fresh one, and returns the script's status, result, error
# code and the record of starts and ends.
proc with_stand_in {script} {
    global stand_in
    set work [file join $stand_in work]
    file delete -force $work
    file mkdir $work
    set path $::env(PATH)
    set ::env(PATH) "[file join $stand_in bin]:$path"
    set status [catch {uplevel 1 $script} result options]
    set ::env(PATH) $path
    set record {}
    if {[file exists [file join $work record]]} {
        set handle [open [file join $work record]]
        set record [split [string trim [read $handle]] \n]
        close $handle
    }
    list $status $result [expr {$status ? [dict get $options -errorcode] : ""}] $record
}

# a folder of the stand-in's work area with an empty deck of a name
proc deck {name} {
    set dir [file join $::stand_in work $name]
    file mkdir $dir
    spice::write [file join $dir $name.cir] "* $name\n"
    list $dir $name.cir
}

# the abort scan

test spice-abort-exit-zero {an aborted run that exits 0 fails with its whole line} -body {
    lassign [with_stand_in {spice::run {*}[deck abort]}] status result code
    list $status [string match "*: Note: run simulation(s) aborted at 5.2e-08 s by the BSIM-CMG model\n*" $result] \
        [lindex $code 0] [lindex $code 1] [dict get [lindex $code 2 0] line]
} -result {1 1 SPICE failed {Note: run simulation(s) aborted at 5.2e-08 s by the BSIM-CMG model}}

test spice-abort-step-line {a time step too small keeps its whole line, node and all} -body {
    lassign [with_stand_in {spice::run {*}[deck stop]}] status result code
    list $status [lindex $code 1] [string match {*trouble with node "xring.stage1"*} [dict get [lindex $code 2 0] line]] \
        [string match {*trouble with node "xring.stage1"*} $result]
} -result {1 step 1 1}

test spice-cause-kinds {each failure names its cause} -body {
    lmap name {point fail exit} {
        lassign [with_stand_in {spice::run {*}[deck $name]}] status result code
        list $status [lindex $code 1]
    }
} -result {{1 operating_point} {1 failed} {1 failed}}

test spice-cause-timeout {a run stopped by its time-out fails with the cause timeout} -body {
    set saved $spice::timeout_scale
    set spice::timeout_scale 1
    lassign [with_stand_in {spice::run {*}[deck slow] 1}] status result code
    set spice::timeout_scale $saved
    list $status [lindex $code 1] [string match {*timed out after*} $result]
} -result {1 timeout 1}

test spice-cause-cpu-limit {a run stopped at its CPU limit fails with the cause timeout} -body {
    set saved $spice::cpu_scale
    set spice::cpu_scale 1
    lassign [with_stand_in {spice::run {*}[deck spin] 1}] status result code
    set spice::cpu_scale $saved
    list $status [lindex $code 1] [string match {*limit of 1 s of CPU*} $result] [expr {[dict get [lindex $code 2 0] cpu] >= 0.9}]
} -result {1 timeout 1 1}

test spice-unopened-input {a run that could not open an input fails although it exits 0} -body {
    lassign [with_stand_in {spice::run {*}[deck unopened]}] status result code
    list $status [lindex $code 1] [dict get [lindex $code 2 0] line]
} -result {1 failed {/tmp/runs/kumex_cosim.vvp: Unable to open input file.}}

test spice-cause-order {the first cause a line names wins, and an unknown line is failed} -body {
    list [spice::cause {{Error: unknown subckt} {doAnalyses: TRAN:  Timestep too small}}] \
        [spice::cause {{Error: The operating point could not be simulated successfully.}}] \
        [spice::cause {{Error: unknown subckt}}] [spice::cause {} 124]
} -result {step operating_point failed timeout}

test spice-clean-run {a clean stand-in run returns its log} -body {
    lassign [with_stand_in {spice::run {*}[deck clean]}] status result
    list $status [string trim $result]
} -result {0 {ran clean}}

# the pool

test spice-pool-order {logs come back in the order of the decks} -body {
    lassign [with_stand_in {spice::pool [list [deck s3] [deck s1] [deck s2]] 3}] status result
    list $status [lmap log $result {string trim $log}]
} -result {0 {{ran s3} {ran s1} {ran s2}}}

test spice-pool-refill {a free place takes the next deck while a long one still runs} -body {
    lassign [with_stand_in {spice::pool [list [deck s30] [deck s1] [deck s2]] 2}] status result code record
    list $status [lsort [lrange $record 0 1]] [lrange $record 2 end]
} -result {0 {{start s1} {start s30}} {{end s1} {start s2} {end s2} {end s30}}}

test spice-pool-one {a limit of one runs the decks one after another} -body {
    lassign [with_stand_in {spice::pool [list [deck s2] [deck s1]] 1}] status result code record
    list $status $record
} -result {0 {{start s2} {end s2} {start s1} {end s1}}}

test spice-pool-jobs {the limit follows KUMEX_JOBS when none is given} -body {
    set saved [expr {[info exists ::env(KUMEX_JOBS)] ? $::env(KUMEX_JOBS) : ""}]
    set ::env(KUMEX_JOBS) 1
    set result [with_stand_in {spice::pool [list [deck s2] [deck s1]]}]
    set ::env(KUMEX_JOBS) $saved
    lindex $result 3
} -result {{start s2} {end s2} {start s1} {end s1}}

test spice-pool-failure {failures are raised once every run has ended, with each cause} -body {
    lassign [with_stand_in {spice::pool [list [deck fail] [deck stop1] [deck s20]] 3}] status result code record
    list $status [lindex $code 1] [lindex $record end] [string match {*fail.cir*stop1.cir*} $result]
} -result {1 {failed step} {end s20} 1}

test spice-pool-background {a run started outside the pool holds one of its places} -body {
    lassign [with_stand_in {
        set background [spice::start {*}[deck s30]]
        set logs [spice::pool [list [deck s1] [deck s2]] 2]
        spice::finish $background
        set logs
    }] status result code record
    list $status [lsort [lrange $record 0 1]] [lrange $record 2 3]
} -result {0 {{start s1} {start s30}} {{end s1} {start s2}}}

test spice-pool-machine {once a run of its own goes, a pool waits while the machine runs as many ngspice as it has cores} -body {
    set saved $spice::cores
    set spice::cores 1
    lassign [with_stand_in {
        set background [spice::start {*}[deck s10]]
        after 300
        set logs [spice::pool [list [deck s1] [deck s2]] 3]
        spice::finish $background
        set logs
    }] status result code record
    set spice::cores $saved
    list $status $record
} -result {0 {{start s10} {end s10} {start s1} {end s1} {start s2} {end s2}}}

test spice-pool-reserve {with a run of its own going, a pool leaves the last core free for a bench with none} -body {
    set saved $spice::cores
    set spice::cores 2
    lassign [with_stand_in {
        set background [spice::start {*}[deck s10]]
        after 300
        set logs [spice::pool [list [deck s1]] 3]
        spice::finish $background
        set logs
    }] status result code record
    set spice::cores $saved
    list $status $record
} -result {0 {{start s10} {end s10} {start s1} {end s1}}}

# The foreign run is a stand-in of another process that sleeps a second.
test spice-pool-machine-none {with no run of its own, a pool waits while the machine runs as many ngspice as it has cores} -body {
    set saved $spice::cores
    set spice::cores 1
    set folder [file join $scratch foreign_full]
    file mkdir $folder
    spice::write [file join $folder ngspice] "#!/bin/sh\nsleep 1\n"
    file attributes [file join $folder ngspice] -permissions 0755
    set foreign [exec [file join $folder ngspice] &]
    after 300
    set begun [clock milliseconds]
    lassign [with_stand_in {
        spice::pool [list [deck s1]] 2
    }] status result code record
    set waited [expr {[clock milliseconds] - $begun}]
    set spice::cores $saved
    list $status $record [expr {$waited >= 500}]
} -result {0 {{start s1} {end s1}} 1}

# Other work on the machine may start or end an ngspice between two counts,
# so the counts are taken up to three times.
test spice-other-runs {an ngspice of another process counts as another run and a run of this process does not} -body {
    set folder [file join $scratch foreign]
    file mkdir $folder
    spice::write [file join $folder ngspice] "#!/bin/sh\nsleep 1\n"
    file attributes [file join $folder ngspice] -permissions 0755
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set before [spice::other_runs]
        set foreign [exec [file join $folder ngspice] &]
        after 300
        set with_foreign [spice::other_runs]
        lassign [with_stand_in {
            set own [spice::start {*}[deck s5]]
            after 300
            set with_own [spice::other_runs]
            spice::finish $own
            set with_own
        }] status with_own
        after 800
        set counts [list [expr {$with_foreign - $before}] [expr {$with_own - $with_foreign}]]
        if {$counts eq {1 0}} {
            break
        }
    }
    set counts
} -result {1 0}

test spice-process-gone {a process that exits between the open and the read of its stat file reads as gone} -body {
    set process [exec sleep 0.2 &]
    set handle [open /proc/$process/stat]
    after 500
    exec true
    set failed [catch {read $handle}]
    close $handle
    list $failed [spice::process_status /proc/$process/stat] [spice::process_status /proc/0/stat]
} -result {1 {} {}}

test spice-cost-figures {the bench's cost counts the CPU of its finished runs} -body {
    set spice::cores 1000
    set before [spice::process_cpu]
    set saved $spice::cpu_scale
    set spice::cpu_scale 1
    with_stand_in {spice::run {*}[deck spin] 1}
    set spice::cpu_scale $saved
    expr {[spice::process_cpu] - $before >= 0.9}
} -result 1

test spice-cost-print {the cost figures print as pool, CPU and wall time} -body {
    spice::cost_figures
} -match regexp -output {^pool_runs = 1000\nbench_cpu_s = \d+\nbench_wall_s = \d+\n$}

test spice-progress {each finished run is reported with its CPU seconds} -body {
    set spice::progress 1
    lassign [with_stand_in {spice::run {*}[deck clean]}] status
    set spice::progress 0
    set status
} -result 0 -match glob -errorOutput {run: */clean/clean.cir ended after * s of CPU*}

test spice-cores {the cores come from the machine unless KUMEX_CORES sets them} -body {
    set saved $spice::cores
    set environment [expr {[info exists ::env(KUMEX_CORES)] ? $::env(KUMEX_CORES) : ""}]
    set spice::cores ""
    set ::env(KUMEX_CORES) 3
    set set [spice::cores]
    set spice::cores ""
    set ::env(KUMEX_CORES) none
    set bad [catch {spice::cores}]
    set spice::cores ""
    unset ::env(KUMEX_CORES)
    set machine [spice::cores]
    set spice::cores $saved
    if {$environment ne ""} {
        set ::env(KUMEX_CORES) $environment
    }
    list $set $bad [expr {$machine == [exec getconf _NPROCESSORS_ONLN]}]
} -result {3 1 1}

test spice-pool-bad-limit {a limit that is not a positive integer fails} -body {
    spice::pool {} 0
} -returnCodes error -match glob -result {*limit of at least 1*}

# chains of runs as tasks

proc chain {first second} {
    set log [spice::run {*}[deck $first]]
    list [string trim $log] [string trim [spice::run {*}[deck $second]]]
}

test spice-parallel-chains {each task runs its chain in order, the tasks side by side} -body {
    lassign [with_stand_in {spice::parallel {{chain a3 a1} {chain b1 b1x}} 2}] status result code record
    list $status $result [lsort [lrange $record 0 1]] \
        [expr {[lsearch $record {start a1}] > [lsearch $record {end a3}]}] \
        [expr {[lsearch $record {start b1x}] > [lsearch $record {end b1}]}]
} -result {0 {{{ran a3} {ran a1}} {{ran b1} {ran b1x}}} {{start a3} {start b1}} 1 1}

test spice-parallel-limit {tasks never have more runs going than the limit} -body {
    lassign [with_stand_in {spice::parallel {{chain a2 a1} {chain b1 b2} {chain c1 c1x}} 2}] status result code record
    set going 0
    set most 0
    foreach line $record {
        incr going [expr {[string match start* $line] ? 1 : -1}]
        set most [expr {max($most, $going)}]
    }
    list $status $most [llength $record]
} -result {0 2 12}

test spice-parallel-error {a Tcl error in a task fails the call after the others end} -body {
    lassign [with_stand_in {spice::parallel [list {error "no table"} [list spice::run {*}[deck s2]]] 2}] status result code record
    list $status $result [lindex $code 1] [lindex $record end]
} -result {1 {no table} error {end s2}}

# the retry rule

# Runs a pair of decks at a rung, named by the rung and the pair's own
# words, which say at which rungs the stand-in stops.
proc pair_at {rung first second {prefix ""}} {
    spice::pool [list [deck $prefix${first}_$rung] [deck $prefix${second}_b_$rung]] 2
}

test spice-ladder-pair {a pair retries together when one of its decks stops, and says why} -body {
    lassign [with_stand_in {
        spice::ladder "pair" step {r5 r3 r2} {pair_at $step [expr {$step eq "r5" ? "stop" : "good"}] good}
    }] status result
    list $status [lindex $result 1] [lmap log [lindex $result 0] {string trim $log}]
} -result {0 r3 {{ran good_r3} {ran good_b_r3}}} -errorOutput "pair: time step too small in */stop_r5/stop_r5.cir at r5; all its runs again at r3\n" -match glob

test spice-ladder-first {a script that runs at the first rung is not run again} -body {
    lassign [with_stand_in {spice::ladder "one" step {r5 r3} {pair_at $step good good}}] status result code record
    list $status [lindex $result 1] [llength $record]
} -result {0 r5 4}

test spice-ladder-other {a failure of another cause is raised at once} -body {
    lassign [with_stand_in {spice::ladder "other" step {r5 r3} {pair_at $step stop fail}}] status result code record
    list $status [lindex $code 1] [llength $record]
} -result {1 {step failed} 4}

test spice-ladder-exhausted {a script that stops at every rung fails with the last cause} -body {
    lassign [with_stand_in {spice::ladder "all" step {r5 r3} {pair_at $step stop good}}] status result code
    list $status [lindex $code 1] [string match {all: stopped at every rung down to r3: time step too small in *stop_r3.cir (doAnalyses: TRAN:  Timestep too small;*} $result]
} -result {1 step 1} -errorOutput {*at r5; all its runs again at r3*} -match glob

test spice-ladder-causes {a ladder of option sets retries a failed operating point} -body {
    lassign [with_stand_in {
        spice::ladder "options" set {a b} {spice::run {*}[deck [expr {$set eq "a" ? "point" : "good"}]]} {operating_point}
    }] status result
    list $status [string trim [lindex $result 0]] [lindex $result 1]
} -result {0 {ran good} b} -errorOutput {*no operating point*} -match glob

# a pair's ladder in a frame of its own, as a bench's proc runs it
proc pair_ladder {what stops} {
    spice::ladder $what step {r5 r3} {pair_at $step [expr {$step in $stops ? "stop" : "good"}] good ${what}_}
}

test spice-ladder-tasks {a task that stops at every rung fails while the other runs} -body {
    lassign [with_stand_in {spice::parallel {{pair_ladder x {r5 r3}} {pair_ladder y {}}} 2}] status result code record
    list $status [lindex $code 1] [lsort [lsearch -all -inline $record {end y_*}]]
} -result {1 step {{end y_good_b_r5} {end y_good_r5}}} -errorOutput * -match glob

test spice-ladder-tasks-mixed {one task retries while the other runs at its first rung} -body {
    lassign [with_stand_in {spice::parallel {{pair_ladder x r5} {pair_ladder y {}}} 2}] status result code record
    list $status [lmap entry $result {lindex $entry 1}]
} -result {0 {r3 r5}} -errorOutput * -match glob

# CPU account

test spice-spent {every finished run counts, failed ones too, by folder} -body {
    set before [spice::spent */work/*]
    with_stand_in {catch {spice::pool [list [deck s3] [deck stop3]] 2}}
    list [expr {[spice::spent */work/*] - $before >= 0}] [llength [lmap record $spice::finished {
        expr {[string match */work/stop3 [dict get $record dir]] && [dict get $record failed] ? 1 : [continue]}
    }]]
} -result {1 1}

test spice-children-cpu {the account of reaped children grows with a busy child} -body {
    set before [spice::children_cpu]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    expr {[spice::children_cpu] - $before > 0}
} -result 1

# the largest time step

test spice-step-limit {the largest step of the .tran line is set} -body {
    list [spice::step_limit "* deck\n.tran 1p 8.25e-08 0 3p\n.control\n" 2p] \
        [spice::step_limit "* deck\n.tran 1p 1e-08 0 5e-12 uic\n" 2e-12]
} -result [list "* deck\n.tran 1p 8.25e-08 0 2p\n.control\n" "* deck\n.tran 1p 1e-08 0 2e-12 uic\n"]

test spice-step-limit-none {a deck without a largest step is an error} -body {
    spice::step_limit "* deck\n.tran 1p 8.25e-08\n" 2p
} -returnCodes error -match glob -result {*no .tran line with a largest time step*}

# the mismatch writer's fixed offsets

test spice-hash-known {FNV-1a of known strings} -body {
    list [spice::hash ""] [spice::hash a] [spice::hash foobar]
} -result {2166136261 3826002220 3214735720}

proc offsets {text args} {
    set in [file join $::scratch offsets_in.sp]
    set out [file join $::scratch offsets_out.sp]
    spice::write $in $text
    set count [spice::mismatch $in $out {*}$args]
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    list $count [lmap line $lines {expr {[regexp {delvtrand=(\S+)} $line -> value] ? $value : [continue]}}]
}

test spice-mismatch-fixed-scaling {a fixed offset falls as the root of fins times length} -body {
    lassign [offsets ".subckt a x y\nN1 x y 0 0 nmos_rvt l=20n nfin=1 m=1\n.ends\n" -seed 3 -sigma 0.02] count one
    lassign [offsets ".subckt a x y\nN1 x y 0 0 nmos_rvt l=40n nfin=4 m=2\n.ends\n" -seed 3 -sigma 0.02] count four
    list $count [expr {abs([lindex $four 0] * 4 / [lindex $one 0] - 1) < 1e-5}]
} -result {1 1}

test spice-mismatch-fixed-seeds {a seed gives the same offsets again and another seed others} -body {
    set text ".subckt a x y\nN1 x y 0 0 nmos_rvt l=20n nfin=2 m=1\nN2 y x 0 0 nmos_rvt l=20n nfin=2 m=1\n.ends\n"
    lassign [offsets $text -seed 1 -sigma 0.02] count first
    lassign [offsets $text -seed 1 -sigma 0.02] count again
    lassign [offsets $text -seed 2 -sigma 0.02] count other
    list $count [expr {$first eq $again}] [expr {[lindex $first 0] != [lindex $other 0]}] \
        [expr {[lindex $first 0] != [lindex $first 1]}]
} -result {2 1 1 1}

test spice-mismatch-cells {only the devices of the named subcircuits draw, continued lines joined} -body {
    set text ".subckt a x y\nN1 x y 0 0 nmos_rvt l=20n\n+ nfin=2 m=1\n.ends\n.subckt b x y\nN1 x y 0 0 nmos_rvt l=20n nfin=2 m=1\n.ends\nN9 x y 0 0 nmos_rvt l=20n nfin=2 m=1\n"
    list [lindex [offsets $text -cells a -seed 1 -sigma 0.02] 0] [lindex [offsets $text -cells {a b}] 0] \
        [lindex [offsets $text] 0]
} -result {1 2 3}

test spice-mismatch-no-device {a copy with no device of the named cells is an error} -body {
    offsets ".subckt a x y\nN1 x y 0 0 nmos_rvt l=20n nfin=2 m=1\n.ends\n" -cells nocell
} -returnCodes error -match glob -result {*no device of nocell*}

test spice-mismatch-missing-size {a device without m is refused under fixed offsets too} -body {
    offsets "N1 x y 0 0 nmos_rvt l=20n nfin=2\n" -seed 1 -sigma 0.02
} -returnCodes error -match glob -result {*no m on the device line*}

test spice-mismatch-options {a seed without a sigma, or an unknown option, is an error} -body {
    set text "N1 x y 0 0 nmos_rvt l=20n nfin=2 m=1\n"
    list [catch {offsets $text -seed 1} one] $one [catch {offsets $text -fins 1} two] $two \
        [catch {offsets $text -seed 1 -sigma 0} three] $three
} -result {1 {mismatch: -seed and -sigma go together} 1 {mismatch: unknown option -fins} 1 {mismatch: sigma 0 is not a positive number}}

# decks on a ladder of largest time steps

proc written {name limit} {
    lassign [deck $name] dir deck
    spice::write [file join $dir $deck] "* $name\n.tran 1p 1e-08 0 $limit\n.end\n"
    list $dir $deck
}

test spice-stepped-first {decks that run at the first limit run once, as written} -body {
    lassign [with_stand_in {spice::stepped [list [written a1 3p] [written b1 3p]] {3p 2p}}] status result code record
    list $status [lmap log $result {string trim $log}] [llength $record]
} -result {0 {{ran a1} {ran b1}} 4}

test spice-stepped-group {one deck that stops takes the group to the next limit, each a copy named after it} -body {
    lassign [with_stand_in {
        set decks [list [written a1 3p] [written stop_b1 3p]]
        set result [spice::stepped $decks {3p 2p}]
        set handle [open [file join [lindex $decks 0 0] 2p_a1.cir]]
        set copy [read $handle]
        close $handle
        list $result $copy
    }] status result code record
    lassign $result logs copy
    list $status [lmap log $logs {string trim $log}] $copy
} -result [list 0 {{ran 2p_a1} {ran 2p_stop_b1}} "* a1\n.tran 1p 1e-08 0 2p\n.end\n"] -errorOutput {*stop_b1/stop_b1.cir*at 3p; all its runs again at 2p*} -match glob

test spice-stepped-alone {decks on ladders of their own, as tasks, retry each alone} -body {
    lassign [with_stand_in {
        spice::parallel [list [list spice::stepped [list [written a1 3p]] {3p 2p}] \
            [list spice::stepped [list [written stop_b1 3p]] {3p 2p}]]
    }] status result code record
    list $status [lmap logs $result {string trim [lindex $logs 0]}]
} -result {0 {{ran a1} {ran 2p_stop_b1}}} -errorOutput * -match glob

test spice-stepped-last {a deck that stops at the last limit fails} -body {
    lassign [with_stand_in {spice::stepped [list [written stop_c1 3p]] {3p}}] status result code
    list $status [lindex $code 1]
} -result {1 step}


# d_cosim from a checkout whose path holds capitals

proc cosim_run {folder vvp} {
    file mkdir $folder
    set handle [open [file join $::root tests rtl cosim.cir]]
    set deck [read $handle]
    close $handle
    spice::write [file join $folder cosim.cir] [string map [list {sim_args=["loop_cosim.vvp"]} "sim_args=\[\"$vvp\"\]"] $deck]
    file copy -force [file join $::root tests rtl cosim_stimulus.txt] $folder
    set saved $spice::inputs
    set spice::inputs {}
    set name [spice::input [file join $::root build rtl loop_cosim.vvp]]
    if {$vvp eq ""} {
        spice::write [file join $folder cosim.cir] [string map [list {sim_args=[""]} "sim_args=\[\"$name\"\]"] \
            [string map [list {sim_args=["loop_cosim.vvp"]} {sim_args=[""]}] $deck]]
    }
    set status [catch {spice::run $folder cosim.cir 120} result options]
    set spice::inputs $saved
    list $status [expr {$status ? [lindex [dict get $options -errorcode] 1] : ""}] \
        [expr {$status ? [dict get [lindex [dict get $options -errorcode] 2 0] line] : [file exists [file join $folder cosim.txt]]}]
}

test spice-cosim-capitals-linked {the logic linked into a run folder whose path holds capitals runs} -body {
    cosim_run [file join $scratch Checkout Linked] ""
} -result {0 {} 1}

test spice-cosim-capitals-path {the logic named by a path with capitals fails the run} -body {
    set folder [file join $scratch Checkout Absolute]
    file mkdir $folder
    file copy -force [file join $root build rtl loop_cosim.vvp] $folder
    lassign [cosim_run $folder [file join $folder loop_cosim.vvp]] status cause line
    list $status $cause [string match {*checkout/absolute/loop_cosim.vvp: Unable to open input file*} $line]
} -result {1 failed 1}

cleanupTests
