package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set benches [file join $root tests rtl]

# tcltest's temporary directory is the working directory unless a runner sets it
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $scratch rtl-test-[pid]]
file mkdir $work

# Source files in compile order for one top. The loop datapath comes first in
# the list and ends with loop_logic.
proc sources {{top loop_logic}} {
    set handle [open [file join $::root rtl files.txt]]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    set end [lsearch -exact $names loop_logic.sv]
    switch -- $top {
        loop_logic { set names [lrange $names 0 $end] }
        loop_cosim { set names [concat [lrange $names 0 $end] loop_cosim.sv] }
        kumex_logic { set names [lsearch -all -inline -not -regexp $names {_cosim\.sv$}] }
        kumex_cosim { set names [lsearch -all -inline -not -exact $names loop_cosim.sv] }
        default { error "no source list for $top" }
    }
    set paths {}
    foreach name $names {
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

test rtl-trim-calibration {from 64, steps on fresh decisions, 16 reversals, fail at either end, reset} -body {
    bench trim_calibration_tb [file join $root rtl trim_calibration.sv]
} -result passed

test rtl-trim-start-code {reset loads the start code, and the calibration runs from it down to the threshold} -body {
    bench trim_calibration_tb [file join $root rtl trim_calibration.sv] -Ptrim_calibration_tb.START=90
} -result passed

test rtl-trim-cosim-start-code {the wrapper passes its start code to the calibration, 64 unless given} -body {
    set codes {}
    foreach option {{} -Ptrim_cosim.START_CODE=90} {
        set vvp [file join $::work trim_cosim.vvp]
        exec iverilog -g2012 -o $vvp -s trim_cosim {*}$option \
            [file join $root rtl trim_calibration.sv] [file join $root rtl trim_cosim.sv] 2>@1
        set handle [open $vvp]
        set text [read $handle]
        close $handle
        lappend codes [regexp -all {\.param/l "START_CODE" [^\n]*C4<1000000>;} $text] \
            [regexp -all {\.param/l "START_CODE" [^\n]*C4<1011010>;} $text]
    }
    return $codes
} -result {2 0 0 2}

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

proc unit {name args} {
    set paths {}
    foreach file $args {
        lappend paths [file join $::root rtl $file]
    }
    bench $name {*}$paths
}

test rtl-lock-detector {lock after 64 samples within two steps, loss after 4 saturated} -body {
    unit lock_detector_tb lock_detector.sv
} -result passed

test rtl-registers {reset values, refused N, writes and reads of every register} -body {
    unit registers_tb registers.sv
} -result passed

test rtl-band-search {search, neighbour choice and trial timing against a counted fb} -body {
    unit band_search_tb synchroniser.sv band_counter.sv band_search.sv
} -result passed

test rtl-loss-detector {flag timing at N = 8 and 15, ring range, change of limit, arming, reset} -body {
    unit loss_detector_tb loss_detector.sv
} -result passed

test rtl-clock-handshake {a move is seen only when both enables match} -body {
    unit clock_handshake_tb synchroniser.sv clock_handshake.sv
} -result passed

test rtl-dac-hold {the code of four edges back, the loaded code, no clock needed} -body {
    unit dac_hold_tb dac_encoder.sv dac_hold.sv
} -result passed

test rtl-kumex-reset {no unknown output of kumex_logic in or after reset} -body {
    bench kumex_logic_reset_tb {*}[sources kumex_logic]
} -result passed

test rtl-kumex-logic {cold starts, changes of N, loss, failed calibration and backstop around a behavioural plant} -body {
    bench kumex_logic_tb [file join $benches kumex_plant.sv] {*}[sources kumex_logic]
} -result passed

test rtl-kumex-lint {verilator lint of kumex_cosim with every warning} -body {
    exec verilator --lint-only -Wall --quiet --top-module kumex_cosim {*}[sources kumex_cosim] 2>@1
} -result {}

test rtl-kumex-synthesis {yosys synthesises kumex_logic with flip-flops and no latch} -body {
    exec yosys -q -p "read_slang [join [sources kumex_logic]] --top kumex_logic; synth -top kumex_logic;\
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
        exec iverilog -g2012 -s loop_cosim -o [file join $dir loop_cosim.vvp] {*}[sources loop_cosim] 2>@1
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
        set value [list]
        foreach {name width} {accumulator 16 dac_code 10 residue 6} {
            set number 0
            for {set bit 0} {$bit < $width} {incr bit} {
                if {[lindex $row [lsearch -exact $names v($name$bit)]] > 0.35} {
                    incr number [expr {1 << $bit}]
                }
            }
            lappend value $number
        }
        lassign $value accumulator dac_code residue
        set ext_on [expr {[lindex $row [lsearch -exact $names v(ext_on)]] > 0.35}]
        lappend result [expr {$accumulator >> 6}] [expr {$accumulator & 63}] $dac_code $residue $ext_on
    }
    return $result
}

test rtl-cosim {loop_cosim runs in ngspice through d_cosim and icarus} -body {
    cosim_codes icarus
} -result {512 0 512 0 1 300 40 301 30 1 305 8 305 22 1 345 58 346 6 1 347 2 347 26 0 343 60 344 60 1 334 60 335 12 1}

test rtl-cosim-verilator {the same deck through vlnggen and verilator} -body {
    cosim_codes verilator
} -result {512 0 512 0 1 300 40 301 30 1 305 8 305 22 1 345 58 346 6 1 347 2 347 26 0 343 60 344 60 1 334 60 335 12 1}

file delete -force $work
cleanupTests
