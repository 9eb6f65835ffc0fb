source [file join [file dirname [info script]] ring.tcl]

if {[catch {ring::settle_main} message]} {
    puts stderr "ring_settling: $message"
    exit 1
}
