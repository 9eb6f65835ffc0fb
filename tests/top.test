package require tcltest
namespace import ::tcltest::*
configure {*}$argv
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases top]
set scratch [makeDirectory top]

# The inputs that kumex_logic takes under another name at the top level, and
# those of the IP's register port, which comes from outside kumex
set renamed {ref_clock ref ack_pll ack}
set register_port {reg_we reg_addr reg_wdata}

# name and width of each input of kumex_logic, as yosys reads the RTL
proc logic_inputs {} {
    set handle [open [file join $::root rtl files.txt]]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    set sources [lmap name $names {
        expr {[string match *_cosim.sv $name] ? [continue] : [file join $::root rtl $name]}
    }]
    set path [file join $::scratch kumex_logic.json]
    exec yosys -q -p "read_slang [join $sources] --top kumex_logic; write_json $path" 2>@1
    set handle [open $path]
    set design [json::json2dict [read $handle]]
    close $handle
    set inputs {}
    dict for {name port} [dict get $design modules kumex_logic ports] {
        if {[dict get $port direction] eq "input"} {
            lappend inputs $name [llength [dict get $port bits]]
        }
    }
    if {[llength $inputs] == 0} {
        error "yosys gives kumex_logic no input"
    }
    return $inputs
}

# ports of a subcircuit, continuation lines joined
proc subcircuit_ports {path name} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} {
            return [lmap port $ports {expr {[string match *=* $port] ? [continue] : $port}}]
        }
    }
    error "$path holds no subcircuit $name"
}

# Each bit of a logic input that reaches neither a port of kumex nor the
# register port, a bus bit named as the top level names it (code[7] as code7)
proc unmet_inputs {path} {
    set ports [subcircuit_ports $path kumex]
    set unmet {}
    foreach {name width} [logic_inputs] {
        if {$name in $::register_port} {
            continue
        }
        set net [expr {[dict exists $::renamed $name] ? [dict get $::renamed $name] : $name}]
        if {$width == 1} {
            set bits [list $net]
        } else {
            set bits {}
            for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
                lappend bits $net$k
            }
        }
        foreach bit $bits {
            if {$bit ni $ports} {
                lappend unmet $bit
            }
        }
    }
    return $unmet
}

test top-logic-inputs {every input of kumex_logic meets a port of kumex or the register port} -body {
    unmet_inputs [file join $root spice kumex.sp]
} -result {}

test top-logic-inputs-unmet {a top level without the detector's port and a code bit names both} -body {
    unmet_inputs [file join $cases kumex_unmet.sp]
} -result {early code3}

test top-ports-missing {a file without the subcircuit fails} -body {
    subcircuit_ports [file join $cases kumex_unmet.sp] loop
} -returnCodes error -match glob -result {*holds no subcircuit loop}

cleanupTests
