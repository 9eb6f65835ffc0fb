# shared by the command benches: run folders, ngspice runs and figures

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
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
# aborted run, so the log is searched for the usual failure lines as well.
proc spice::run {dir deck {timeout_seconds 1800}} {
    set log [file join $dir [file rootname $deck].log]
    set status [catch {
        exec sh -c "cd '$dir' && exec timeout $timeout_seconds ngspice -b '$deck' > '$log' 2>&1"
    } message]
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        error "ngspice failed on $dir/$deck: $message\n[tail $text]"
    }
    foreach pattern {
        {(?n)^Error[ :]} {(?n)simulation interrupted} {(?n)Timestep too small}
        {(?n)doAnalyses: } {(?n)run simulation\(s\) aborted} {(?n)^\s*fatal}
    } {
        if {[regexp -nocase $pattern $text line]} {
            error "ngspice reported a failure in $dir/$deck: $line\n[tail $text]"
        }
    }
    return $text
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
