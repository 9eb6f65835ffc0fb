source [file join [file dirname [info script]] dac.tcl]

if {[catch {dac::nominal_main} message]} {
    puts stderr "dac_nominal: $message"
    exit 1
}
