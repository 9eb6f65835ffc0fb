namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A run's limit is given in CPU seconds on a quiet machine. The run is
    # stopped at twice that much CPU, which the machine's load does not
    # move, or at twenty times that much wall time, which only a run that
    # hangs without working reaches.
    variable cpu_scale 2
    variable timeout_scale 20

    # Lines of a log that report a failure. An input that a run cannot open
    # is one, although ngspice goes on without it: d_cosim then runs no logic
    # and d_source gives its first state only.
    variable input_patterns {{unable to open} {cannot open} {could not (open|find)}}
    variable failure_patterns [list {^Error[ :]} {simulation interrupted} {Timestep too small} \
        {doAnalyses: } {run simulation\(s\) aborted} {^\s*fatal} {mismatched XSPICE/co-simulator} {*}$input_patterns]

    # The cause of a failed run, by the first of these that a line of its log
    # matches, for the retry rule to choose on. Any other failure is failed.
    variable causes {
        step {Timestep too small}
        operating_point {operating point could not be simulated}
    }

    # runs started and not yet finished, and every finished run's record
    variable started {}
    variable finished {}

    # the limit of runs at once while spice::parallel runs its tasks
    variable slots ""
    variable depth 0

    # the machine's cores, which every bench of a whole run shares
    variable cores ""

    # whether each finished run is reported on stderr
    variable progress 1

    # when the bench began, for its wall time
    variable began
    if {![info exists began]} {
        set began [clock milliseconds]
    }

    # files that every run links into its folder, by their names there
    variable inputs
    if {![info exists inputs]} {
        set inputs {}
    }
    variable serial 0
    variable ticks ""
}

# corner settings from the environment signoff gives a command bench
proc spice::corner {} {
    foreach key {CORNER HEADER NETLIST DIR VDD TEMP} {
        if {![info exists ::env(SIGNOFF_$key)] || $::env(SIGNOFF_$key) eq ""} {
            error "SIGNOFF_$key is not set; run this bench through signoff"
        }
    }
    dict create name $::env(SIGNOFF_CORNER) header $::env(SIGNOFF_HEADER) \
        netlist $::env(SIGNOFF_NETLIST) dir $::env(SIGNOFF_DIR) \
        vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)
}

# a folder for one ngspice run, with its own .spiceinit
proc spice::folder {parent name {osdi {}}} {
    variable root
    set dir [file join $parent $name]
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    foreach library $osdi {
        puts $handle "osdi [file normalize [file join $root $library]]"
    }
    close $handle
    return $dir
}

proc spice::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs one deck in its folder and returns the log. ngspice can exit 0 after an
# aborted run, so the log is searched for the usual failure lines as well. A
# deck that pauses its transient by `stop when` passes paused, so that the two
# lines of each pause that a met condition explains are not taken for a failure.
# A failure is an error whose code is SPICE, the list of causes and the list
# of details (see spice::fail).
proc spice::run {dir deck {timeout_seconds 1800} {pauses ""}} {
    finish [start $dir $deck $timeout_seconds] $pauses
}

# Links a file that decks name by its lower-case file name, such as the
# compiled logic of a d_cosim instance, into the folder of every run from now
# on, and returns that name. ngspice lowercases the arguments of a d_cosim
# instance, so an absolute path from a checkout with capitals opens nothing.
proc spice::input {path} {
    variable inputs
    set name [string tolower [file tail $path]]
    dict set inputs $name [file normalize $path]
    return $name
}

proc spice::link_inputs {dir} {
    variable inputs
    dict for {name path} $inputs {
        set link [file join $dir $name]
        if {[file exists $link] || ![catch {file readlink $link}]} {
            continue
        }
        file link -symbolic $link $path
    }
}

# Starts one deck in the background; finish waits for it and returns its log,
# so that two runs can go side by side. Inside a task of spice::parallel the
# start waits, yielding, until fewer runs than its limit are going and until
# the machine has a core free for it, so that benches side by side share the
# cores. The last free core is kept for a bench with no run going, which
# would otherwise wait behind benches that start run after run while its
# chain stands still. With more ngspice processes than cores every run
# costs about a quarter more CPU (note on runs beyond the cores), so no bench
# starts a run beyond them.
proc spice::start {dir deck {timeout_seconds 1800}} {
    variable cpu_scale
    variable timeout_scale
    variable started
    variable slots
    if {$slots ne "" && [info coroutine] ne ""} {
        while {[busy] >= $slots || [busy] + [other_runs_seen] >= [cores] - ([busy] > 0)} {
            yield
        }
    }
    link_inputs $dir
    set log [file join $dir [file rootname $deck].log]
    set cpu_limit [expr {round($timeout_seconds * $cpu_scale)}]
    set limit [expr {round($timeout_seconds * $timeout_scale)}]
    set channel [open "|sh -c {cd '$dir' && ulimit -S -t $cpu_limit && exec timeout $limit ngspice -b '$deck' > '$log' 2>&1}"]
    set run [dict create channel $channel dir $dir deck $deck log $log limit $limit cpu_limit $cpu_limit]
    dict set started $channel $run
    return $run
}

# runs of this process that are still going
proc spice::busy {} {
    variable started
    set count 0
    dict for {channel run} $started {
        if {![ended $run]} {
            incr count
        }
    }
    return $count
}

# ngspice processes on the machine that have not exited and are not runs of
# this process, whose ngspice runs under a time-out that this process started
proc spice::other_runs {} {
    set count 0
    foreach path [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        set status [process_status [file join $path stat]]
        if {![regexp {^\d+ \(ngspice\) (\S) (\d+)} $status -> state parent] || $state eq "Z"} {
            continue
        }
        set status [process_status /proc/$parent/stat]
        if {[regexp {^\d+ \(.*\) \S (\d+)} $status -> grandparent] && $grandparent == [pid]} {
            continue
        }
        incr count
    }
    return $count
}

# The text of a process's stat file, or nothing for a process that has gone.
# A process can exit between the open and the read, and the read then fails
# with no such process.
proc spice::process_status {path} {
    if {[catch {open $path} handle]} {
        return ""
    }
    set failed [catch {read $handle} status]
    catch {close $handle}
    expr {$failed ? "" : $status}
}

# The count of other_runs, read again at most every half second, since a
# pool with many tasks waiting would otherwise scan the process table at
# every turn of its loop.
proc spice::other_runs_seen {} {
    variable seen
    set now [clock milliseconds]
    if {![info exists seen] || $now - [lindex $seen 0] >= 500} {
        set seen [list $now [other_runs]]
    }
    lindex $seen 1
}

# The machine's cores. KUMEX_CORES sets another count, such as the share of
# a machine that other work uses too.
proc spice::cores {} {
    variable cores
    if {$cores ne ""} {
        return $cores
    }
    if {[info exists ::env(KUMEX_CORES)] && $::env(KUMEX_CORES) ne ""} {
        set count $::env(KUMEX_CORES)
    } else {
        set count [exec getconf _NPROCESSORS_ONLN]
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "the machine's cores are $count, not a positive integer"
    }
    set cores $count
}

# CPU seconds of this process's own account, by the fields of its stat file
# after the command name: user and system time of the process itself
# (11 and 12) and of its reaped children (13 and 14)
proc spice::account {fields} {
    variable ticks
    if {$ticks eq ""} {
        set ticks [exec getconf CLK_TCK]
    }
    set handle [open /proc/[pid]/stat]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    set total 0
    foreach field $fields {
        incr total [lindex $values $field]
    }
    expr {double($total) / $ticks}
}

# CPU seconds of this process and its reaped children, which is the whole
# bench once every run has been finished
proc spice::process_cpu {} {
    account {11 12 13 14}
}

# The bench's pool, CPU seconds by process accounting and wall time, printed
# as its last figures
proc spice::cost_figures {} {
    variable began
    figure pool_runs [jobs [cores]] %d
    figure bench_cpu_s [process_cpu] %.0f
    figure bench_wall_s [expr {([clock milliseconds] - $began) / 1000.0}] %.0f
}

# Whether every process of a started run has exited. The run writes its log
# to a file, so the pipe shows no end of file when it stops; the process
# table does, where an exited process waits as a zombie until finish closes
# its channel.
proc spice::ended {run} {
    foreach process [pid [dict get $run channel]] {
        set status [process_status /proc/$process/stat]
        if {[regexp {.*\)\s+(\S)} $status -> state] && $state ne "Z"} {
            return 0
        }
    }
    return 1
}

# Whether the log of a run that is still going, read on from the offset in
# the named variable, reports an input that could not be opened
proc spice::unopened {run name} {
    variable input_patterns
    upvar 1 $name offset
    if {[catch {open [dict get $run log]} handle]} {
        return 0
    }
    seek $handle $offset
    set text [read $handle]
    close $handle
    set end [string last "\n" $text]
    if {$end < 0} {
        return 0
    }
    incr offset [string bytelength [string range $text 0 $end]]
    regexp -nocase -- [join $input_patterns |] [string range $text 0 $end]
}

# CPU seconds of the finished child processes of this one
proc spice::children_cpu {} {
    account {13 14}
}

# Waits for a started run and returns its log. Its CPU seconds, taken from
# this process's account of its reaped children, go into the record of
# finished runs whether it failed or not. The log of a failed run is read
# here once and never again: the error carries its cause, its failing line
# and its CPU seconds.
proc spice::finish {run {pauses ""}} {
    variable started
    variable finished
    variable progress
    if {$pauses ni {"" paused}} {
        catch {close [dict get $run channel]}
        dict unset started [dict get $run channel]
        error "spice::run takes paused or nothing after the time-out, not $pauses"
    }
    # A run that could not open an input may hang, so it is stopped at once.
    set offset 0
    while {![ended $run]} {
        if {[unopened $run offset]} {
            catch {exec kill {*}[pid [dict get $run channel]]}
            break
        }
        if {[info coroutine] ne ""} {
            yield
        } else {
            after 250
        }
    }
    set channel [dict get $run channel]
    set dir [dict get $run dir]
    set deck [dict get $run deck]
    set before [children_cpu]
    set status [catch {close $channel} message options]
    set cpu [expr {[children_cpu] - $before}]
    dict unset started $channel
    if {$progress} {
        puts stderr [format "run: %s ended after %.1f s of CPU" [file join $dir $deck] $cpu]
    }
    set text ""
    if {[file exists [dict get $run log]]} {
        set handle [open [dict get $run log]]
        set text [read $handle]
        close $handle
    }
    set scanned [expr {$pauses eq "paused" ? [expected_pauses $text] : $text}]
    set found [failures $scanned]
    lappend finished [dict create dir $dir deck $deck cpu $cpu failed [expr {$status || [llength $found] > 0}]]
    if {$status} {
        lassign [dict get $options -errorcode] kind - exit
        if {$kind eq "CHILDSTATUS" && $exit == 124} {
            set message "timed out after [dict get $run limit] s"
        } elseif {($kind eq "CHILDSTATUS" && $exit == 152) || ($kind eq "CHILDKILLED" && $exit eq "SIGXCPU")} {
            set message "stopped at its limit of [dict get $run cpu_limit] s of CPU"
            set exit 124
        } elseif {$kind ne "CHILDSTATUS"} {
            set exit ""
        }
        set all [failures $text]
        fail $run [cause $all $exit] [lindex $all 0] $cpu \
            "ngspice failed on $dir/$deck: $message[expr {[llength $all] ? "\n[join $all \n]" : ""}]\n[tail $text]"
    }
    if {[llength $found]} {
        fail $run [cause $found] [lindex $found 0] $cpu \
            "ngspice reported a failure in $dir/$deck: [lindex $found 0]\n[tail $text]"
    }
    return $text
}

# The cause of a failure from its failure lines and, for a run that exited
# with an error, its exit status (124 is the time-out's).
proc spice::cause {lines {exit ""}} {
    variable causes
    if {$exit == 124} {
        return timeout
    }
    foreach line $lines {
        foreach {cause pattern} $causes {
            if {[regexp -nocase $pattern $line]} {
                return $cause
            }
        }
    }
    return failed
}

# Raises the error of a failed run. Its code is SPICE, the list of causes and
# the list of details, one of each for every failed run, so that an error of
# several runs carries them all.
proc spice::fail {run cause line cpu message} {
    set detail [dict create dir [dict get $run dir] deck [dict get $run deck] line $line cpu $cpu]
    return -code error -errorcode [list SPICE [list $cause] [list $detail]] $message
}

# Runs commands as tasks side by side and returns their results in order.
# Each task runs as a coroutine, and inside it spice::start waits for a free
# place and spice::finish for its run, yielding, so that at most jobs ngspice
# runs of this process go at once, runs started outside the tasks included,
# and no more than the machine's cores while the process has one going.
# The limit defaults to the cores, or to KUMEX_JOBS.
# A task can be a chain of runs, such as a calibration and the runs at its
# code, or a retry ladder. A nested call runs inside its task with the limit
# of the outermost. Failed tasks are raised together, in the order of the
# tasks, once every task has ended, with the causes and details of every
# failed run in the error code.
proc spice::parallel {commands {jobs ""}} {
    variable slots
    variable depth
    variable serial
    if {$jobs eq ""} {
        set jobs [jobs [cores]]
    }
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "parallel runs need a limit of at least 1, not $jobs"
    }
    if {$depth == 0} {
        set slots $jobs
    }
    incr depth
    set results [lrepeat [llength $commands] ""]
    set errors [dict create]
    set live {}
    set index 0
    foreach command $commands {
        set name ::spice::task[incr serial]
        lappend live [list $index $name $command]
        incr index
    }
    set first 1
    while {[llength $live]} {
        set still {}
        foreach entry $live {
            lassign $entry index name command
            if {$first} {
                set status [catch {coroutine $name {*}$command} result options]
            } else {
                set status [catch {$name} result options]
            }
            if {[llength [info commands $name]]} {
                lappend still $entry
            } elseif {$status == 1} {
                dict set errors $index [list $result [dict get $options -errorcode] $command]
            } else {
                lset results $index $result
            }
        }
        set first 0
        set live $still
        if {[llength $live]} {
            if {[info coroutine] ne ""} {
                yield
            } else {
                after 250
            }
        }
    }
    incr depth -1
    if {$depth == 0} {
        set slots ""
    }
    if {[dict size $errors] == 0} {
        return $results
    }
    set messages {}
    set causes {}
    set details {}
    foreach index [lsort -integer [dict keys $errors]] {
        lassign [dict get $errors $index] message code command
        lappend messages $message
        if {[lindex $code 0] eq "SPICE"} {
            lappend causes {*}[lindex $code 1]
            lappend details {*}[lindex $code 2]
        } else {
            lappend causes error
            lappend details [dict create command $command line $message]
        }
    }
    return -code error -errorcode [list SPICE $causes $details] [join $messages \n]
}

# Runs decks side by side, each a list of folder, deck and optionally the
# time-out and paused, and returns their logs in order.
proc spice::pool {decks {jobs ""}} {
    parallel [lmap deck $decks {list spice::run {*}$deck}] $jobs
}

# The one retry rule. The script writes and runs its decks at a rung of a
# ladder, such as a largest time step, held in the named variable. When it
# fails and every run that failed in it stopped for a cause the ladder
# retries (a time step too small unless others are named), the whole script
# runs again at the next rung, so that every deck of a pair shares one
# rung. Each retry is printed with its cause and deck. The result
# is the script's and the rung it ran at.
proc spice::ladder {what name rungs script {retried step}} {
    upvar 1 $name rung
    set count [llength $rungs]
    for {set index 0} {$index < $count} {incr index} {
        set rung [lindex $rungs $index]
        set status [catch {uplevel 1 $script} result options]
        if {$status != 1} {
            return [list $result $rung]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "SPICE" || [llength [lindex $code 1]] == 0} {
            return -options $options $result
        }
        foreach cause [lindex $code 1] {
            if {$cause ni $retried} {
                return -options $options $result
            }
        }
        set causes [lmap cause [lindex $code 1] detail [lindex $code 2] {
            format "%s in %s" [string map {step "time step too small" operating_point "no operating point"} $cause] \
                [file join [dict get $detail dir] [dict get $detail deck]]
        }]
        if {$index == $count - 1} {
            set lines [lmap text $causes detail [lindex $code 2] {format "%s (%s)" $text [dict get $detail line]}]
            return -code error -errorcode $code "$what: stopped at every rung down to [lindex $rungs end]: [join $lines {; }]\n$result"
        }
        # The failing line stays in the run's log. Quoted here, ngspice's own
        # words would make signoff take the retried bench's output as failed.
        puts stderr "$what: [join $causes {; }] at [lindex $rungs $index]; all its runs again at [lindex $rungs $index+1]"
    }
}

# Runs written decks, each a list of folder, deck and optionally the
# time-out, as one group on a ladder of largest time steps, and returns their
# logs. The first rung runs the decks as they stand, and each later rung runs
# copies named after its limit (2p_bands.cir), so that every deck of the
# group shares one step. Decks that are not compared go each on its own
# ladder, as tasks of spice::parallel.
proc spice::stepped {decks limits} {
    set texts {}
    foreach entry $decks {
        lassign $entry dir deck
        set handle [open [file join $dir $deck]]
        lappend texts [read $handle]
        close $handle
    }
    set names [lmap entry $decks {file join [file tail [lindex $entry 0]] [lindex $entry 1]}]
    lindex [ladder [join $names {, }] limit $limits {
        set runs {}
        foreach entry $decks text $texts {
            lassign $entry dir deck timeout
            if {$limit ne [lindex $limits 0]} {
                set deck ${limit}_$deck
                write [file join $dir $deck] [step_limit $text $limit]
            }
            lappend runs [list $dir $deck {*}[expr {$timeout eq "" ? "" : [list $timeout]}]]
        }
        pool $runs
    }] 0
}

# CPU seconds of the finished runs, failed ones included, whose folder
# matches a glob pattern
proc spice::spent {{pattern *}} {
    variable finished
    set total 0.0
    foreach record $finished {
        if {[string match $pattern [dict get $record dir]]} {
            set total [expr {$total + [dict get $record cpu]}]
        }
    }
    return $total
}

# A deck with the largest time step of its .tran line set to a limit
proc spice::step_limit {text limit} {
    if {![regsub -line {^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+} $text "\\1$limit" limited]} {
        error "the deck has no .tran line with a largest time step to set"
    }
    return $limited
}

# The log without one pause request and one interruption for each met stop
# condition. ngspice writes them to both streams, so their order can vary, and
# numbers each condition among the deck's saves, with no space before the
# colon from 10 on. A
# pause that meets a time point still in iteration is reported as too many
# iterations in place of the request, and the run then resumes; the deck's
# own measures after the pause show whether it did.
proc spice::expected_pauses {text} {
    set lines [split $text "\n"]
    set met [llength [lsearch -all -regexp $lines {^\s*\d+\s*: condition met: stop\M}]]
    set requests $met
    set interruptions $met
    set kept {}
    foreach line $lines {
        if {$requests > 0 && [regexp {^doAnalyses: (pause requested|Too many iterations without convergence)\s*$} $line]} {
            incr requests -1
        } elseif {$interruptions > 0 && [regexp {^(tran )?simulation interrupted\s*$} $line]} {
            incr interruptions -1
        } else {
            lappend kept $line
        }
    }
    join $kept "\n"
}

# Every line of a log that reports a failure, in order. A run that exits
# with an error prints its statistics last, so the line that names the
# cause, such as a time step too small, is seldom in the log's tail.
proc spice::failures {text} {
    variable failure_patterns
    set found {}
    foreach line [split $text "\n"] {
        foreach pattern $failure_patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

proc spice::tail {text {count 15}} {
    join [lrange [split [string trimright $text] "\n"] end-[expr {$count - 1}] end] "\n"
}

# value of a .meas result in a log; a missing or failed measure is an error
proc spice::measure {log name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -nocase "(?n)^\\s*${name}\\s*=\\s*($number)" $log -> value]} {
        error "measure $name is missing from the log"
    }
    return $value
}

# prints one figure for signoff; anything but a finite number is an error
proc spice::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}

# a number with an optional scale suffix, such as 40n, 4 or 2meg
proc spice::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "cannot read the number $text, which is not a plain number"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# Writes a copy of a netlist in which every FinFET draws a threshold offset
# (delvtrand) with sigma_vt scaled by the root of the instance's fins times
# its length over 20 nm, and returns the count of devices. By default each
# instance draws by agauss from the deck's own seed. Options:
#   -cells LIST   only the devices inside these subcircuits
#   -seed S -sigma V   fixed offsets drawn here from S, the subcircuit and
#                 the device name, so that a change in another cell leaves
#                 them as they were; every instance of a subcircuit then
#                 shares them
# A device line without l, nfin or m, or a copy with no device, is an error.
proc spice::mismatch {netlist copy args} {
    set options [dict create -cells "" -seed "" -sigma ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "mismatch: unknown option $key"
        }
        dict set options $key $value
    }
    if {[llength $args] % 2} {
        error "mismatch: option [lindex $args end] has no value"
    }
    set seed [dict get $options -seed]
    set sigma_vt [dict get $options -sigma]
    set cells [dict get $options -cells]
    if {($seed eq "") != ($sigma_vt eq "")} {
        error "mismatch: -seed and -sigma go together"
    }
    if {$sigma_vt ne "" && (![string is double -strict $sigma_vt] || $sigma_vt <= 0)} {
        error "mismatch: sigma $sigma_vt is not a positive number"
    }
    set handle [open $netlist]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set lines {}
    set count 0
    set cell ""
    foreach line [split $text "\n"] {
        regexp -nocase {^\.subckt\s+(\S+)} $line -> cell
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        }
        if {[regexp -nocase {^(N\S*)\s} $line -> instance] && ([llength $cells] == 0 || $cell in $cells)} {
            set area 1.0
            foreach key {l nfin m} {
                if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                    error "mismatch: no $key on the device line: $line"
                }
                set area [expr {$area * ($key eq "l" ? [number $value] / 20e-9 : [number $value])}]
            }
            if {$seed eq ""} {
                append line [format " delvtrand={agauss(0, sigma_vt / %.6g, 1)}" [expr {sqrt($area)}]]
            } else {
                expr {srand([hash $seed/$cell/$instance] % 2147483646 + 1)}
                expr {rand()}
                set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
                append line [format " delvtrand=%.6g" [expr {$sigma_vt / sqrt($area) * $gauss}]]
            }
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "mismatch: no device[expr {[llength $cells] ? " of [join $cells {, }]" : ""}] in $netlist"
    }
    write $copy [join $lines "\n"]
    return $count
}

# 32-bit FNV-1a hash of a string
proc spice::hash {text} {
    set value 2166136261
    foreach character [split $text ""] {
        set value [expr {(($value ^ [scan $character %c]) * 16777619) & 0xffffffff}]
    }
    return $value
}

# The corner header sets a seed, and ngspice keeps the first seed it reads, so
# a mismatch deck includes this copy without it after its own .options seed.
proc spice::unseeded_header {header copy} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.options?\s} $line]} {
            regsub -nocase -all {\mseed\s*=\s*\S+} $line {} line
            if {[llength $line] < 2} continue
        }
        lappend lines $line
    }
    write $copy [join $lines "\n"]
}

# Decks a bench may run at once. KUMEX_JOBS sets another count, such as one
# run at a time beside other work.
proc spice::jobs {default} {
    if {![info exists ::env(KUMEX_JOBS)] || $::env(KUMEX_JOBS) eq ""} {
        return $default
    }
    set jobs $::env(KUMEX_JOBS)
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "KUMEX_JOBS is $jobs, not a positive integer"
    }
    return $jobs
}
