package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plot_tuning.tcl]

proc log_file {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test tuning-spans-read {band spans in order, other lines passed over} -body {
    tuning::spans [log_file a.log "ring: trim 67\nring: band  0  4.7843 to 5.4875 GHz\nring: band 5 code 766 for 3.75 GHz\nring: band 12  2.5320 to 2.9487 GHz\n"]
} -result {0 {4.7843 5.4875} 12 {2.5320 2.9487}}

test tuning-spans-leading-zero {a band number with a leading zero is read as decimal} -body {
    dict keys [tuning::spans [log_file b.log "ring: band 08  3.0 to 3.5 GHz\nring: band 09  2.9 to 3.4 GHz\n"]]
} -result {8 9}

test tuning-spans-low-high {the low end stays first whatever the band order} -body {
    set spans [tuning::spans [log_file c.log "ring: band 1  4.4821 to 5.1601 GHz\nring: band 0  4.7843 to 5.4875 GHz\n"]]
    list [dict get $spans 0] [dict get $spans 1]
} -result {{4.7843 5.4875} {4.4821 5.1601}}

test tuning-spans-missing {a missing log is an error} -body {
    tuning::spans /nonexistent/command.log
} -returnCodes error -match glob -result {*missing*}

test tuning-spans-empty {a log without band lines is an error} -body {
    tuning::spans [log_file d.log "ring: trim 67\n"]
} -returnCodes error -match glob -result {*no band line*}

test tuning-spans-garbled {a band line with a bad number is an error} -body {
    tuning::spans [log_file e.log "ring: band 3  4.x to 4.5 GHz\n"]
} -returnCodes error -match glob -result {*cannot read*}

test tuning-spans-repeated {a band that appears twice is an error} -body {
    tuning::spans [log_file f.log "ring: band 3  4.0 to 4.5 GHz\nring: band 3  4.1 to 4.6 GHz\n"]
} -returnCodes error -match glob -result {*twice*}

cleanupTests
