proc symbol_parameters {symbol} {
    if {![file exists $symbol]} {return ""}
    set handle [open $symbol]
    set text [read $handle]
    close $handle
    if {![regexp {template="([^"]*)"} $text -> template]} {return ""}
    set parameters {}
    foreach word $template {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value] && $key ne "name"} {
            lappend parameters "$key=$value"
        }
    }
    return [join $parameters " "]
}

lassign $argv schematic outdir
set cell [file rootname [file tail $schematic]]
set rawdir [file join $outdir raw]
file mkdir $rawdir

set rcfile [file join [file dirname [file normalize [info script]]] .. xschemrc]
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $rawdir $schematic 2>@1} message]} {
    puts stderr "netlist: xschem failed on $schematic: $message"
    exit 1
}
set raw [file join $rawdir $cell.spice]
if {![file exists $raw]} {
    puts stderr "netlist: xschem wrote no netlist for $schematic"
    exit 1
}

set handle [open $raw]
set lines [split [read $handle] "\n"]
close $handle

# xschem writes a leaf's children after its own subcircuit and leaves the
# parameters of its own symbol off the .subckt line. Children are cells of
# their own, so only the first subcircuit is kept, and the symbol's template
# parameters go on its .subckt line as xschem writes them for a child.
set parameters [symbol_parameters [file rootname $schematic].sym]
set kept {}
set inside 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set inside 1
        if {$parameters ne ""} {append line " $parameters"}
    }
    if {$inside} {lappend kept $line}
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 2
        break
    }
}
if {$inside != 2} {
    puts stderr "netlist: no complete subcircuit in $raw"
    exit 1
}

set handle [open [file join $outdir $cell.spice] w]
puts $handle "* $cell, netlisted by xschem from [file tail $schematic] through scripts/netlist.tcl"
puts $handle [join $kept "\n"]
close $handle
