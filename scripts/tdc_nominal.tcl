source [file join [file dirname [info script]] lock_across_n.tcl]

namespace eval tdc_nominal {
    variable corners {tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c}

    # figures without which the study has not run
    variable required {trim_code_nominal flash_error_nominal_steps zero_code_nominal code_plus_0p4_nominal
        code_minus_0p4_nominal tdc_cpu_s}
}

# The tdc bench's own log under a signoff sim folder.
proc tdc_nominal::command_log {folder} {
    set logs [glob -nocomplain -directory [file join $folder spec tdc] -- */command.log]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] tdc bench logs, not one"
    }
    lindex $logs 0
}

# {figures failure} of one corner's run from its folder. The run has failed
# when its log is missing, or lacks a figure that the study prints, and the
# failure then quotes the end of the log.
proc tdc_nominal::outcome {folder} {
    variable required
    if {[catch {lock_across_n::read_file [command_log $folder]} text]} {
        return [list {} $text]
    }
    if {[catch {lock_across_n::figures $text} figures]} {
        set figures {}
    }
    set missing [lmap name $required {expr {[dict exists $figures $name] ? [continue] : $name}}]
    if {[llength $missing] == 0} {
        return [list $figures ""]
    }
    set tail [lrange [split [string trimright $text] \n] end-4 end]
    list $figures "no [join $missing {, }]; the log ends: [join $tail { / }]"
}

proc tdc_nominal::report {results} {
    set lines {}
    lappend lines "# TDC bench, nominal devices: calibration and flash run"
    lappend lines ""
    lappend lines "The study runs only the nominal devices, so signoff sim reports the rows of the seeds and of the extension as not measured and exits with status 1. A corner has failed when the bench's log lacks a figure of the study."
    lappend lines ""
    foreach {corner result} $results {
        lassign $result status figures failure
        lappend lines "## $corner" ""
        lappend lines "signoff sim exit status $status, [expr {$failure eq "" ? "every figure printed" : "failed: $failure"}]"
        lappend lines ""
        if {[dict size $figures]} {
            lappend lines "| Figure | Value |" "|---|---|"
            dict for {name values} $figures {
                lappend lines "| $name | [join $values {, }] |"
            }
            lappend lines ""
        }
    }
    join $lines \n
}

# Runs the study at each corner in turn, the three unless others are given,
# writes results.md after each, and returns the number of corners that
# failed.
proc tdc_nominal::main {config out args} {
    variable corners
    if {[llength $args]} {
        set corners $args
    }
    file mkdir $out
    set results {}
    set failed 0
    foreach corner $corners {
        set folder [file join $out $corner]
        puts "tdc-nominal: $corner, started [clock format [clock seconds] -format %H:%M:%S -gmt 1]"
        set status [catch {exec env KUMEX_TDC_STUDY=nominal signoff sim $config tdc --corner $corner --out $folder \
            >& [file join $out $corner.log]}]
        lassign [outcome $folder] figures failure
        if {$failure ne ""} {
            incr failed
        }
        lappend results $corner [list $status $figures $failure]
        set handle [open [file join $out results.md] w]
        puts $handle [report $results]
        close $handle
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/tdc_nominal.tcl CONFIG OUT ?CORNER ...?"
        exit 2
    }
    if {[catch {tdc_nominal::main {*}$argv} failed]} {
        puts stderr "tdc-nominal: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
