package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set benches [file join $root tests rtl]

# tcltest's temporary directory is the working directory unless a runner sets it
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $scratch rtl-test-[pid]]
file mkdir $work

proc sources {{top loop_logic}} {
    set handle [open [file join $::root rtl files.txt]]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    set paths {}
    foreach name $names {
        if {$top eq "loop_logic" && $name eq "loop_cosim.sv"} {
            continue
        }
        lappend paths [file join $::root rtl $name]
    }
    return $paths
}

# Compiles and runs one bench. The result is "passed" when it exits cleanly and
# its last line counts no failure, or its whole output otherwise.
proc bench {name args} {
    set vvp [file join $::work $name.vvp]
    exec iverilog -g2012 -I $::benches -o $vvp -s $name \
        [file join $::benches $name.sv] {*}$args 2>@1
    set status [catch {exec vvp -n $vvp 2>@1} output]
    set last [lindex [split [string trimright $output] "\n"] end]
    if {$status || ![regexp {^([0-9]+) passed, 0 failed$} $last -> passed] || $passed == 0} {
        return $output
    }
    return "passed"
}

test rtl-decoder {flash and extension decode table} -body {
    bench tdc_decoder_tb [file join $root rtl tdc_decoder.sv]
} -result passed

test rtl-extension {extension switched by runs of four} -body {
    bench extension_enable_tb [file join $root rtl extension_enable.sv]
} -result passed

test rtl-accumulator {gain, load and saturation at both ends} -body {
    bench integral_accumulator_tb [file join $root rtl integral_accumulator.sv]
} -result passed

test rtl-sigma-delta {average over 64 cycles equals the fraction} -body {
    bench sigma_delta_tb [file join $root rtl sigma_delta.sv]
} -result passed

test rtl-encoder {segmented codes 0, 31, 32, 511, 512 and 1023} -body {
    bench dac_encoder_tb [file join $root rtl dac_encoder.sv]
} -result passed

test rtl-trim-calibration {steps on fresh decisions, 16 reversals, fail at either end, reset} -body {
    bench trim_calibration_tb [file join $root rtl trim_calibration.sv]
} -result passed

test rtl-trim-lint {verilator lint of the calibration and its wrapper} -body {
    exec verilator --lint-only -Wall --quiet --top-module trim_cosim \
        [file join $root rtl trim_calibration.sv] [file join $root rtl trim_cosim.sv] 2>@1
} -result {}

test rtl-trim-synthesis {yosys synthesises trim_calibration with flip-flops and no latch} -body {
    exec yosys -q -p "read_slang [file join $root rtl trim_calibration.sv] --top trim_calibration;\
        synth -top trim_calibration; select -assert-min 1 t:\$_DFF*; select -assert-none t:\$_DLATCH*" 2>@1
} -result {}

test rtl-reset {no unknown output in or after reset} -body {
    bench loop_logic_reset_tb {*}[sources]
} -result passed

test rtl-loop-logic {load, latency and extension through the whole path} -body {
    bench loop_logic_tb {*}[sources]
} -result passed

test rtl-lint {verilator lint with every warning} -body {
    exec verilator --lint-only -Wall --quiet --top-module loop_cosim {*}[sources loop_cosim] 2>@1
} -result {}

test rtl-synthesis {yosys synthesises loop_logic with flip-flops and no latch} -body {
    exec yosys -q -p "read_slang [join [sources]] --top loop_logic; synth -top loop_logic;\
        select -assert-min 1 t:\$_DFF*; select -assert-none t:\$_DLATCH*" 2>@1
} -result {}

# Runs the reference deck through d_cosim and reads the outputs in the middle
# of chosen clock cycles. Verilator takes the same node lists as Icarus.
proc cosim_codes {simulator} {
    set dir [file join $::work cosim_$simulator]
    file delete -force $dir
    file mkdir $dir
    foreach name {cosim.cir cosim_stimulus.txt} {
        file copy [file join $::benches $name] $dir
    }
    if {$simulator eq "icarus"} {
        exec iverilog -g2012 -o [file join $dir loop_cosim.vvp] {*}[sources loop_cosim] 2>@1
    } else {
        # vlnggen names the library after one source file ending in .v
        set handle [open [file join $dir loop_cosim.v] w]
        foreach path [sources loop_cosim] {
            set source [open $path]
            puts $handle [read $source]
            close $source
        }
        close $handle
        set vlnggen [file join [file dirname [file dirname [auto_execok ngspice]]] \
                         share ngspice scripts vlnggen]
        exec sh -c "cd '$dir' && timeout 600 ngspice '$vlnggen' loop_cosim.v 2>&1"
        if {![file exists [file join $dir loop_cosim.so]]} {
            error "vlnggen built no loop_cosim.so"
        }
        set deck [file join $dir cosim.cir]
        set handle [open $deck]
        set text [read $handle]
        close $handle
        set card {.model loop d_cosim simulation="./loop_cosim.so" delay=10p}
        if {![regsub {(?n)^\.model loop d_cosim .*$} $text $card text]} {
            error "no d_cosim card in the deck"
        }
        set handle [open $deck w]
        puts -nonewline $handle $text
        close $handle
    }
    set log [exec sh -c "cd '$dir' && timeout 120 ngspice -b cosim.cir 2>&1"]
    if {[regexp -nocase {(?n)^.*(mismatched|unable to open|error).*$} $log line]} {
        error "ngspice: $line"
    }
    set handle [open [file join $dir cosim.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    set result {}
    foreach time {19e-9 27e-9 43e-9 83e-9 99e-9 139e-9 155e-9} {
        foreach row $rows {
            if {[lindex $row 0] >= $time} {
                break
            }
        }
        set code 0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {[lindex $row [lsearch -exact $names v(integral_code$bit)]] > 0.35} {
                incr code [expr {1 << $bit}]
            }
        }
        set ext_on [expr {[lindex $row [lsearch -exact $names v(ext_on)]] > 0.35}]
        lappend result $code $ext_on
    }
    return $result
}

test rtl-cosim {loop_cosim runs in ngspice through d_cosim and icarus} -body {
    cosim_codes icarus
} -result {512 1 300 1 304 1 345 1 346 0 343 1 334 1}

test rtl-cosim-verilator {the same deck through vlnggen and verilator} -body {
    cosim_codes verilator
} -result {512 1 300 1 304 1 345 1 346 0 343 1 334 1}

file delete -force $work
cleanupTests
