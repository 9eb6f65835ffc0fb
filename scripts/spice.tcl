namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A whole signoff run shares the cores among every bench and corner, at
    # about twice as many ngspice runs as cores, so each run's wall-clock
    # time-out is four times what the run needs on a quiet machine. The
    # bench's own limit in the configuration still bounds the whole.
    variable timeout_scale 4

    # lines of a log that report a failure
    variable failure_patterns {
        {^Error[ :]} {simulation interrupted} {Timestep too small}
        {doAnalyses: } {run simulation\(s\) aborted} {^\s*fatal}
    }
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
proc spice::run {dir deck {timeout_seconds 1800} {pauses ""}} {
    finish [start $dir $deck $timeout_seconds] $pauses
}

# Starts one deck in the background; finish waits for it and returns its log,
# so that two runs can go side by side.
proc spice::start {dir deck {timeout_seconds 1800}} {
    variable timeout_scale
    set log [file join $dir [file rootname $deck].log]
    set limit [expr {round($timeout_seconds * $timeout_scale)}]
    set channel [open "|sh -c {cd '$dir' && exec timeout $limit ngspice -b '$deck' > '$log' 2>&1}"]
    dict create channel $channel dir $dir deck $deck log $log
}

# Whether every process of a started run has exited. The run writes its log
# to a file, so the pipe shows no end of file when it stops; the process
# table does, where an exited process waits as a zombie until finish closes
# its channel.
proc spice::ended {run} {
    foreach process [pid [dict get $run channel]] {
        if {[catch {open /proc/$process/stat} file]} {
            continue
        }
        set status [read $file]
        close $file
        if {[regexp {.*\)\s+(\S)} $status -> state] && $state ne "Z"} {
            return 0
        }
    }
    return 1
}

proc spice::finish {run {pauses ""}} {
    dict with run {}
    set status [catch {close $channel} message]
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        set found [failures $text]
        error "ngspice failed on $dir/$deck: $message[expr {[llength $found] ? "\n[join $found \n]" : ""}]\n[tail $text]"
    }
    set scanned $text
    if {$pauses eq "paused"} {
        set scanned [expected_pauses $text]
    } elseif {$pauses ne ""} {
        error "spice::run takes paused or nothing after the time-out, not $pauses"
    }
    variable failure_patterns
    foreach pattern $failure_patterns {
        if {[regexp -nocase "(?n)$pattern" $scanned line]} {
            error "ngspice reported a failure in $dir/$deck: $line\n[tail $text]"
        }
    }
    return $text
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
# (delvtrand) by agauss, once for each instance, with sigma_vt scaled by the
# root of the instance's fins times its length over 20 nm.
proc spice::mismatch {netlist copy} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^N\S*\s} $line]} {
            set area 1.0
            foreach key {l nfin m} {
                if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                    error "mismatch: no $key on the device line: $line"
                }
                set area [expr {$area * ($key eq "l" ? [number $value] / 20e-9 : [number $value])}]
            }
            append line [format " delvtrand={agauss(0, sigma_vt / %.6g, 1)}" [expr {sqrt($area)}]]
        }
        lappend lines $line
    }
    write $copy [join $lines "\n"]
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

# Decks a bench may run at once. KUMEX_JOBS lowers it on a shared machine.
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
