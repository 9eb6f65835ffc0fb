package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
set scratch [makeDirectory spice_runs]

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

cleanupTests
