source [file join [file dirname [info script]] spice.tcl]

namespace eval lock_across_n {
    variable divides {8 15}
    variable corners {tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c}

    # the slow and fast corners first, since they take longest
    variable order {
        {8 ss_0p665v_125c} {8 ff_0p735v_m40c} {15 ss_0p665v_125c}
        {15 ff_0p735v_m40c} {15 tt_0p70v_25c} {8 tt_0p70v_25c}
    }
}

# Figures of a bench log in the order printed, {name {value ...}} with every
# value of a name printed more than once. A log with none fails.
proc lock_across_n::figures {text} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp "^(\[A-Za-z_\]\\w*) = ($number)\\s*\$" $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "the bench printed no figure"
    }
    return $figures
}

# signoff's verdict on each row, {name status}
proc lock_across_n::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+):} $line -> name status]} {
            lappend rows [list $name $status]
        }
    }
    return $rows
}

# The loop bench's own log under a signoff sim folder, for one corner.
proc lock_across_n::command_log {folder} {
    set logs [glob -nocomplain -directory [file join $folder spec loop] -- */command.log]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] loop bench logs, not one"
    }
    lindex $logs 0
}

proc lock_across_n::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Starts one run of the loop bench through signoff sim, with its decks one
# at a time, and its output kept beside its folder.
proc lock_across_n::start {config out divide corner} {
    set folder [file join $out n${divide}_$corner]
    set command [list env KUMEX_JOBS=1 signoff sim $config loop --corner $corner --out $folder]
    if {$divide != 15} {
        lappend command --at divide=$divide
    }
    file mkdir $out
    set log [file join $out n${divide}_$corner.log]
    set channel [open |[concat $command [list >& $log]] w]
    dict create channel $channel folder $folder log $log
}

# {status rows figures failure} of a run that has ended
proc lock_across_n::finish {run} {
    set status [catch {close [dict get $run channel]}]
    set rows [rows [read_file [dict get $run log]]]
    set figures {}
    set failure ""
    if {[catch {figures [read_file [command_log [dict get $run folder]]]} figures]} {
        set failure $figures
        set figures {}
    }
    if {$failure eq "" && [llength $rows] == 0} {
        set failure "signoff printed no row"
    }
    list $status $rows $figures $failure
}

# A run already in its folder, read again: {status rows figures failure
# collected}, with the status that signoff sim gives, 1 when a row is missed
# or not measured or the log does not end, taken from its rows.
proc lock_across_n::collect_run {out divide corner} {
    set folder [file join $out n${divide}_$corner]
    set text [read_file [file join $out n${divide}_$corner.log]]
    set rows [rows $text]
    set status [expr {![regexp {(?n)^Not a sign-off} $text]}]
    foreach row $rows {
        if {[regexp {^(missed|not measured)} [lindex $row 1]]} {
            set status 1
        }
    }
    set figures {}
    set failure ""
    if {[catch {figures [read_file [command_log $folder]]} figures]} {
        set failure $figures
        set figures {}
    }
    if {$failure eq "" && [llength $rows] == 0} {
        set failure "signoff printed no row"
    }
    list $status $rows $figures $failure collected
}

# results.md again from every run whose log is in the output folder
proc lock_across_n::collect {out} {
    variable divides
    variable corners
    set results [dict create]
    foreach divide $divides {
        foreach corner $corners {
            if {[file exists [file join $out n${divide}_$corner.log]]} {
                dict set results [list $divide $corner] [collect_run $out $divide $corner]
            }
        }
    }
    set handle [open [file join $out results.md] w]
    puts $handle [report [ordered $results]]
    close $handle
}

proc lock_across_n::report {results} {
    set lines {}
    lappend lines "# Loop bench at N = 8 and 15"
    lappend lines ""
    foreach {key result} $results {
        lassign $key divide corner
        lassign $result status rows figures failure collected
        lappend lines "## N = $divide, $corner"
        lappend lines ""
        set source [expr {$collected eq "" ? "signoff sim exit status" : "status from its rows and log"}]
        lappend lines "$source $status[expr {$failure eq "" ? "" : ", $failure"}]"
        lappend lines ""
        if {[llength $rows]} {
            lappend lines "| Row | Status |" "|---|---|"
            foreach row $rows {
                lappend lines "| [lindex $row 0] | [lindex $row 1] |"
            }
            lappend lines ""
        }
        if {[llength $figures]} {
            lappend lines "| Figure | Values |" "|---|---|"
            dict for {name values} $figures {
                lappend lines "| $name | [join $values {, }] |"
            }
            lappend lines ""
        }
    }
    join $lines \n
}

# Benches at once, each with its decks one at a time. A number written to
# the file runs_at_once in the output folder takes the place of the given
# one from the next start on, so that the study can follow the load of a
# shared machine while it runs.
proc lock_across_n::runs_at_once {out given} {
    set path [file join $out runs_at_once]
    if {![file exists $path]} {
        return $given
    }
    set value [string trim [read_file $path]]
    if {![string is entier -strict $value] || $value < 1} {
        error "$path holds \"$value\", not a positive whole number"
    }
    return $value
}

proc lock_across_n::main {config out {at_once 1}} {
    variable divides
    variable corners
    variable order
    set waiting {}
    foreach key $order {
        lappend waiting $key
    }
    set running {}
    set results [dict create]
    set failed 0
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < [runs_at_once $out $at_once]} {
            set waiting [lassign $waiting key]
            lassign $key divide corner
            puts "lock-across-n: N = $divide at $corner, started [clock format [clock seconds] -format %H:%M:%S -gmt 1]"
            lappend running [list $key [start $config $out $divide $corner]]
        }
        set still {}
        foreach entry $running {
            lassign $entry key run
            if {![spice::ended $run]} {
                lappend still $entry
                continue
            }
            set result [finish $run]
            dict set results $key $result
            lassign $result status rows figures failure
            if {$status || $failure ne ""} {
                set failed 1
            }
            set handle [open [file join $out results.md] w]
            puts $handle [report [ordered $results]]
            close $handle
            lassign $key divide corner
            puts "lock-across-n: N = $divide at $corner, ended [clock format [clock seconds] -format %H:%M:%S -gmt 1], exit status $status[expr {$failure eq "" ? "" : ", $failure"}]"
        }
        if {[llength $still] == [llength $running]} {
            after 5000
        }
        set running $still
    }
    return $failed
}

# results in the order of N and corner
proc lock_across_n::ordered {results} {
    variable divides
    variable corners
    set list {}
    foreach divide $divides {
        foreach corner $corners {
            if {[dict exists $results [list $divide $corner]]} {
                lappend list [list $divide $corner] [dict get $results [list $divide $corner]]
            }
        }
    }
    return $list
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--collect" && [llength $argv] == 2} {
        if {[catch {lock_across_n::collect [lindex $argv 1]} message]} {
            puts stderr "lock-across-n: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/lock_across_n.tcl CONFIG OUT ?RUNS_AT_ONCE?"
        exit 2
    }
    if {[catch {lock_across_n::main {*}$argv} failed]} {
        puts stderr "lock-across-n: $failed"
        exit 1
    }
    exit $failed
}
