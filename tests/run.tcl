set root [file normalize [file join [file dirname [info script]] ..]]
set tests [file join $root tests]

# Child mode runs one test file and records each test's outcome, one Tcl list
# a line, in the result file. The test file sees an empty argv.
proc run_child {path results tmpdir} {
    package require tcltest
    set ::argv {}
    set ::argc 0
    tcltest::configure -testdir [file dirname $path] -tmpdir $tmpdir
    set ::runner_results [open $results w]
    fconfigure $::runner_results -buffering line

    rename ::tcltest::test ::tcltest::runner_test
    proc ::tcltest::test {name args} {
        variable numTests
        set before [array get numTests]
        catch {uplevel 1 [list ::tcltest::runner_test $name {*}$args]} message options
        foreach outcome {Failed Skipped Passed} {
            if {$numTests($outcome) > [dict get $before $outcome]} {
                puts $::runner_results [list [string tolower $outcome] $name]
                break
            }
        }
        return -options $options $message
    }

    # a test file may end with exit
    rename ::exit ::runner_exit
    proc ::exit {{status 0}} {
        puts $::runner_results [list exit $status]
        close $::runner_results
        ::runner_exit $status
    }

    cd $::root
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts stderr "error sourcing $path: $message\n$::errorInfo"
        puts $::runner_results [list error $message]
        close $::runner_results
        ::runner_exit 2
    }
    puts $::runner_results [list exit 0]
    close $::runner_results
    ::runner_exit 0
}

if {[lindex $argv 0] eq "--child"} {
    run_child {*}[lrange $argv 1 end]
}

proc plural {count one many} {
    expr {$count == 1 ? $one : $many}
}

# listed misses
set listed [dict create]
set list_path [file join $tests known_misses.txt]
if {[file exists $list_path]} {
    set handle [open $list_path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set listed $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set misses {}
set listed_passes {}
set seen [dict create]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kumex-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

foreach path [lsort [glob -nocomplain -directory $tests *.test]] {
    set file [file tail $path]
    set results [file join $scratch $file.results]
    set tmpdir [file join $scratch $file.tmp]
    file mkdir $tmpdir
    set status [catch {
        exec timeout 3600 [info nameofexecutable] [file join $tests run.tcl] --child $path $results $tmpdir 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS" && [lindex [dict get $options -errorcode] 2] == 124} {
            set output "timed out after 3600 s\n$output"
        }
    }
    set records {}
    if {[file exists $results]} {
        set handle [open $results]
        set records [split [string trim [read $handle]] "\n"]
        close $handle
    }

    set counts [dict create passed 0 failed 0 skipped 0 misses 0]
    set finished 0
    foreach record $records {
        lassign $record outcome name
        switch -- $outcome {
            passed - skipped {
                dict incr counts $outcome
                dict set seen $name 1
                if {$outcome eq "passed" && [dict exists $listed $name]} {
                    lappend listed_passes $name
                }
            }
            failed {
                dict set seen $name 1
                if {[dict exists $listed $name]} {
                    dict incr counts misses
                    lappend misses $name
                } else {
                    dict incr counts failed
                }
            }
            exit {
                set finished [expr {$name == 0}]
            }
        }
    }
    set runnable [expr {!$status && $finished}]
    incr passed [dict get $counts passed]
    incr failed [dict get $counts failed]
    incr skipped [dict get $counts skipped]

    set summary "$file: [dict get $counts passed] passed, [dict get $counts failed] failed"
    if {[dict get $counts skipped]} {
        append summary ", [dict get $counts skipped] skipped"
    }
    if {[dict get $counts misses]} {
        append summary ", [dict get $counts misses] listed [plural [dict get $counts misses] miss misses]"
    }
    if {!$runnable} {
        incr failed
        append summary ", could not be run (one failure)"
    }
    if {!$runnable || [dict get $counts failed]} {
        puts [string trimright $output]
    }
    puts $summary
}
file delete -force $scratch

foreach name $misses {
    puts "listed miss: $name ([dict get $listed $name])"
}
foreach name $listed_passes {
    puts "listed test passes, trim it from tests/known_misses.txt: $name"
}
foreach name [dict keys $listed] {
    if {![dict exists $seen $name]} {
        puts "listed test was not run, trim it from tests/known_misses.txt: $name"
    }
}
if {[llength $misses]} {
    puts "[llength $misses] listed [plural [llength $misses] miss misses]"
}
set closing "$passed passed, $failed failed"
if {$skipped} {
    append closing ", $skipped skipped"
}
puts $closing
exit [expr {$failed > 0}]
