namespace eval lock_across_n {
    variable divides {8 15}
    variable corners {tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c}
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

# One run of the loop bench through signoff sim, its output kept beside its
# folder. Returns {status rows figures failure}.
proc lock_across_n::run {config out divide corner} {
    set folder [file join $out n${divide}_$corner]
    set command [list signoff sim $config loop --corner $corner --out $folder]
    if {$divide != 15} {
        lappend command --at divide=$divide
    }
    file mkdir $out
    set log [file join $out n${divide}_$corner.log]
    set status [catch {exec {*}$command >& $log}]
    set text [read_file $log]
    set rows [rows $text]
    set figures {}
    set failure ""
    if {[catch {figures [read_file [command_log $folder]]} figures]} {
        set failure $figures
        set figures {}
    }
    if {$failure eq "" && [llength $rows] == 0} {
        set failure "signoff printed no row"
    }
    list $status $rows $figures $failure
}

proc lock_across_n::report {results} {
    set lines {}
    lappend lines "# Loop bench at N = 8 and 15"
    lappend lines ""
    foreach {key result} $results {
        lassign $key divide corner
        lassign $result status rows figures failure
        lappend lines "## N = $divide, $corner"
        lappend lines ""
        lappend lines "signoff sim exit status $status[expr {$failure eq "" ? "" : ", $failure"}]"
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

proc lock_across_n::main {config out} {
    variable divides
    variable corners
    set results {}
    set failed 0
    foreach divide $divides {
        foreach corner $corners {
            puts "lock-across-n: N = $divide at $corner, started [clock format [clock seconds] -format %H:%M:%S -gmt 1]"
            set result [run $config $out $divide $corner]
            lappend results [list $divide $corner] $result
            lassign $result status rows figures failure
            if {$status || $failure ne ""} {
                set failed 1
            }
            set handle [open [file join $out results.md] w]
            puts $handle [report $results]
            close $handle
            puts "lock-across-n: N = $divide at $corner, exit status $status[expr {$failure eq "" ? "" : ", $failure"}]"
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/lock_across_n.tcl CONFIG OUT"
        exit 2
    }
    if {[catch {lock_across_n::main {*}$argv} failed]} {
        puts stderr "lock-across-n: $failed"
        exit 1
    }
    exit $failed
}
