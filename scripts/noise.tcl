source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] .. benches dac.tcl]

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable top_code 1023
    variable mid_code 512
    variable edge 20e-12
    variable source_ohms 200

    # Kicks: stage nodes at stage_phases phases each, the rail at
    # rail_phases, and stage1 again at twice the charge for linearity. The
    # budget runs again on every other sample of the ISF and of the noise
    # phases, which shows how far the sampling has converged.
    variable stage_nodes {stage1 xring.stage1 stage2 xring.stage2 out out}
    variable stage_phases 16
    variable rail_phases 8
    variable large_phases 4
    variable charge 2e-15
    variable large 2.0
    variable spacing 3
    variable skip 1.0
    variable settle 1.3e-9
    variable lead_cycles 2.5
    variable steps_per_cycle 200
    variable search_stop 3e-9
    variable search_from 1.2e-9

    # frozen bias points
    variable noise_phases 24
    variable noise_grid {dec 4 1k 4g}
    variable edge_window 4.5e-9
    variable edge_margin 0.3e-9

    # edge points: block, node, direction, the anchor that picks the edge,
    # side of the loop and edges a second (fref or carrier)
    variable edge_lag 10e-12
    variable edge_points {
        ref_buffer xrefbuf.middle fall up rise reference fref
        ref_buffer ref rise up rise reference fref
        pfd xpfd.up_pulse_b fall up rise reference fref
        pfd xpfd.up_first rise up rise reference fref
        pfd upb fall up rise reference fref
        pfd xpfd.up_pass fall up rise reference fref
        pfd up rise up rise reference fref
        pfd xpfd.down_pulse_b fall dn rise reference fref
        pfd xpfd.dn_first rise dn rise reference fref
        pfd dnb fall dn rise reference fref
        pfd xpfd.down_pass fall dn rise reference fref
        pfd dn rise dn rise reference fref
        divider xdivider.modulus_first rise fb rise reference fref
        divider xdivider.feedback_b fall fb rise reference fref
        divider fb rise fb rise reference fref
        ring_buffer xbuffer.gate rise clock rise ring carrier
        ring_buffer xbuffer.first fall clock rise ring carrier
        ring_buffer clock rise clock rise ring carrier
    }
    variable blocks {
        ref_buffer {xrefbuf ref_in ref vdd 0 ref_buffer}
        pfd {xpfd ref fb gate up upb dn dnb vdd 0 pfd}
        divider {xdivider clock p2 p1 p0 fb vdd 0 divider}
        ring_buffer {xbuffer out clock vdd 0 ring_buffer}
    }

    # sources of current into the rail, by instance
    variable rail_groups {
        xring tail xdac tail xsteering steering xtdc_dac vtail xbias bias
    }
    variable flash_step 15.625e-12

    # offset of the free-running phase noise in the figure of merit
    variable fom_offset 1e6
}

proc noise::log {text} {
    puts stderr "noise: $text"
}

# subcircuits of a netlist: name -> {ports {...} lines {...}}
proc noise::subcircuits {netlist} {
    set handle [open $netlist]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set cells [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
            set name [string tolower $cell]
            if {![dict exists $cells $name]} {
                dict set cells $name ports [lmap port [regexp -all -inline {\S+} $ports] {
                    if {[string match *=* $port]} continue
                    string tolower $port
                }]
                dict set cells $name lines {}
                dict set cells $name skip 0
            } else {
                dict set cells $name skip 1
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && $line ne "" && ![string match {[*.]*} $line] && ![dict get $cells $name skip]} {
            dict with cells $name {
                lappend lines [string tolower $line]
            }
        }
    }
    return $cells
}

# Value of a capacitor as the cells write it (36f, '10f*cscale',
# 'cwire*cscale' or '2*36f*cscale'), with the corner's cscale and cwire.
proc noise::capacitance {text} {
    set value 1.0
    foreach factor [split [string trim $text '] *] {
        switch -- $factor {
            cscale { set value [expr {$value * [parameter CSCALE 1.0]}] }
            cwire { set value [expr {$value * [parameter CWIRE 0.0]}] }
            default { set value [expr {$value * [spice::number $factor]}] }
        }
    }
    return $value
}

proc noise::parameter {name default} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    return $default
}

# Every node of an instance, with its top-level name, and every device with
# its drain and source. An instance is a list of its name, nets and cell.
proc noise::expand {cells instance {prefix ""}} {
    set name [lindex $instance 0]
    set cell [string tolower [lindex $instance end]]
    set nets [lrange $instance 1 end-1]
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "$name connects [llength $nets] nets to the [llength $ports] ports of $cell"
    }
    set path "$prefix[string tolower $name]"
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set nodes {}
    set devices {}
    set global {}
    foreach line [dict get $cells $cell lines] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string index [lindex $fields 0] 0]
        switch -- $kind {
            n { set count 4 }
            c - r { set count 2 }
            x { set count [expr {[llength [lmap f $fields {if {[string match *=* $f]} continue; set f}]] - 2}] }
            default { continue }
        }
        set local {}
        foreach node [lrange $fields 1 $count] {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend local 0
            } else {
                lappend local $path.$node
                lappend nodes $path.$node
            }
        }
        if {$kind eq "x"} {
            set child [list [lindex $fields 0] {*}$local [lindex $fields $count+1]]
            lassign [expand $cells $child $path.] inner_nodes inner_devices
            lappend nodes {*}$inner_nodes
            lappend devices {*}$inner_devices
        } elseif {$kind eq "n"} {
            lappend devices [list "n.$path.[lindex $fields 0]" [lindex $local 0] [lindex $local 2]]
        } elseif {$kind eq "c"} {
            lappend devices [list "c.$path.[lindex $fields 0]" [lindex $local 0] [lindex $local 1] [capacitance [lindex $fields 3]]]
        } else {
            lappend devices [list "$kind.$path.[lindex $fields 0]" [lindex $local 0] [lindex $local 1]]
        }
    }
    list [lsort -unique $nodes] $devices
}

proc noise::bus {name high} {
    set pins {}
    for {set bit $high} {$bit >= 0} {incr bit -1} {
        lappend pins $name$bit
    }
    return $pins
}

# The ring at its trim, band and dac code with steering idle, fed by bias
# and tdc_dac, from the supply that the noise analyses drive.
proc noise::ring_deck {title corner trim band code} {
    set text "* $title\n.include [dict get $corner header]\n.include [dict get $corner netlist]\n"
    append text "vsupply vdd 0 {vdd} ac 1\n"
    append text [stimulus::bias $trim]
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vband$bit band$bit 0 [stimulus::level [expr {($band >> $bit) & 1}]]\n"
    }
    append text "xring vtail ring_top rail [join [bus band 4]] out vdd 0 ring\n"
    append text "xsteering 0 upb_idle 0 dnb_idle ring_top rail vdd 0 steering\n"
    append text "vupb_idle upb_idle 0 {vdd}\nvdnb_idle dnb_idle 0 {vdd}\n"
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    dict for {name high} [stimulus::controls $code] {
        append text "v$name $name 0 [stimulus::level $high]\n"
    }
    return $text
}

# The ring at its trim, band and dac code with steering idle, its buffer and
# the divider at N, and the reference through the reference buffer into the
# pfd, whose outputs load a second steering cell held at the ring's levels.
proc noise::circuit {corner trim band code divide period sources} {
    variable blocks
    variable edge
    variable source_ohms
    set vdd [dict get $corner vdd]
    set text [ring_deck "ring sensitivity" $corner $trim $band $code]
    set program [expr {$divide - 8}]
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vp$bit p$bit 0 [stimulus::level [expr {($program >> $bit) & 1}]]\n"
    }
    set high [expr {$period / 2 - $edge}]
    append text "vreference source 0 pulse(0 {vdd} 0.5005n [format %g $edge] [format %g $edge] [format %g $high] [format %g $period])\n"
    append text "rreference source ref_in $source_ohms\n"
    # The pfd has no settled state with both inputs low and gate high, so
    # gate rises only after the operating point and ahead of the first
    # reference edge.
    append text "vgate gate 0 pwl(0 0 0.3n 0 0.32n {vdd})\n"
    dict for {block instance} $blocks {
        append text "$instance\n"
    }
    append text "xsteering_load up upb dn dnb load_top load_rail vdd 0 steering\n"
    append text "vload_top load_top 0 {0.72*vdd}\nvload_rail load_rail 0 {0.48*vdd}\n"
    append text "* the tdc, bbpd and logic on ref and fb, the clock switch on clock\n"
    append text "cref_load ref 0 '2f*cscale'\ncfb_load fb 0 '1f*cscale'\ncclock_load clock 0 '0.5f*cscale'\n"
    foreach node {ref_in ref fb clock up upb dn dnb} {
        append text "cwire_$node $node 0 'cwire*cscale'\n"
    }
    append text $sources
    append text ".ic v(xring.stage1)=0\n"
    append text ".options method=trap rshunt=1e9 abstol=1e-10\n"
    return $text
}

# Frequency of the buffered clock in a short run at one band and code. At
# the fast cold corner the bias nodes can stall the time step at a 4 ps
# limit, as in the ring bench, so a stalled run is repeated at 3 ps and then
# 2 ps.
proc noise::search_run {corner dir trim band code divide period} {
    variable search_stop
    variable search_from
    set folder [spice::folder $dir [format search_b%02d_c%04d $band $code]]
    spice::ladder "noise: band $band code $code" limit {4p 3p 2p} {
        set text [circuit $corner $trim $band $code $divide $period ""]
        append text ".tran 1p [format %g $search_stop] 0 $limit\n"
        append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\nwrdata clock.txt v(clock)\n.endc\n.end\n"
        spice::write [file join $folder search.cir] $text
        spice::run $folder search.cir 600
    }
    set table [measure::read_table [file join $folder clock.txt] replace]
    set times {}
    set values {}
    foreach time [dict get $table time] value [dict get $table v(clock)] {
        if {$time >= $search_from} {
            lappend times $time
            lappend values $value
        }
    }
    set frequency [measure::frequency $times $values [expr {[dict get $corner vdd] / 2}]]
    log [format "band %d code %d: %.4f GHz" $band $code [expr {$frequency / 1e9}]]
    return $frequency
}

# The band whose mid-code frequency lies nearest the target, found from the
# two end bands and the reciprocal of frequency, which is nearly linear in
# the band capacitance, and the code that reaches the target there.
proc noise::tune {corner dir trim divide period} {
    variable mid_code
    variable top_code
    set target [expr {$divide / $period}]
    set measured [dict create]
    set run {{band code} {
        upvar corner corner dir dir trim trim divide divide period period measured measured
        if {![dict exists $measured $band,$code]} {
            dict set measured $band,$code [noise::search_run $corner $dir $trim $band $code $divide $period]
        }
        dict get $measured $band,$code
    }}
    set fast [apply $run 0 $mid_code]
    set slow [apply $run 31 $mid_code]
    if {$target > $fast || $target < $slow} {
        error [format "%.4f GHz lies outside the bands at mid code (%.4f to %.4f GHz)" \
            [expr {$target / 1e9}] [expr {$slow / 1e9}] [expr {$fast / 1e9}]]
    }
    set band [expr {int(round(31.0 * (1.0 / $target - 1.0 / $fast) / (1.0 / $slow - 1.0 / $fast)))}]
    set band [expr {min(max($band, 0), 31)}]
    for {set trial 0} {$trial < 4} {incr trial} {
        set here [apply $run $band $mid_code]
        set next [expr {$here > $target ? $band + 1 : $band - 1}]
        if {$next < 0 || $next > 31} break
        set there [apply $run $next $mid_code]
        if {abs(log($there / $target)) < abs(log($here / $target))} {
            set band $next
        } else {
            break
        }
    }
    set here [apply $run $band $mid_code]
    set end [expr {$here > $target ? 0 : $top_code}]
    set other [apply $run $band $end]
    set code [expr {int(round($mid_code + ($end - $mid_code) * ($target - $here) / ($other - $here)))}]
    set code [expr {min(max($code, 0), $top_code)}]
    log "band $band code $code for [format %.4f [expr {$target / 1e9}]] GHz"
    list $band $code $here
}

# Kick times from the start time and the period. The kicks of one node
# follow each other, each a whole number of periods and its phase after the
# slot start, so that the small error of the period taken from the search
# run moves a node's phases together. The large kicks on stage1 repeat four
# of its phases right after its small ones.
proc noise::schedule {start period} {
    variable stage_nodes
    variable stage_phases
    variable rail_phases
    variable large_phases
    variable spacing
    variable charge
    variable large
    set kicks {}
    foreach {name node} $stage_nodes {
        for {set j 0} {$j < $stage_phases} {incr j} {
            lappend kicks [list $name $node $charge [expr {double($j) / $stage_phases}]]
        }
        if {$name eq "stage1"} {
            for {set j 0} {$j < $large_phases} {incr j} {
                lappend kicks [list large $node [expr {$charge * $large}] [expr {double($j) / $large_phases}]]
            }
        }
    }
    for {set j 0} {$j < $rail_phases} {incr j} {
        lappend kicks [list rail rail $charge [expr {double($j) / $rail_phases}]]
    }
    set timed {}
    set k 0
    foreach kick $kicks {
        lassign $kick name node size phase
        lappend timed [list $name $node $size [expr {$start + ($k * $spacing + $phase) * $period}]]
        incr k
    }
    return $timed
}

# one triangular current pulse of 2 ps for each kick, a source for each node
proc noise::kick_sources {kicks} {
    set points [dict create]
    foreach kick $kicks {
        lassign $kick name node size time
        set peak [expr {$size / 1e-12}]
        dict lappend points $node [format "%.6g 0 %.6g %.6g %.6g 0" $time [expr {$time + 1e-12}] $peak [expr {$time + 2e-12}]]
    }
    set text ""
    set index 0
    dict for {node list} $points {
        set sorted [lsort -real -index 0 [lmap entry $list {split $entry " "}]]
        append text "ikick$index 0 $node pwl(0 0 [join [lmap entry $sorted {join $entry " "}] " "])\n"
        incr index
    }
    return $text
}

# block nodes of the edge points, as the deck names them
proc noise::edge_nodes {cells} {
    variable blocks
    set all {}
    dict for {block instance} $blocks {
        lassign [expand $cells $instance] nodes devices
        set ports [lrange $instance 1 end-1]
        foreach node [concat $ports $nodes] {
            if {$node ni {vdd 0} && $node ni $all} {
                lappend all $node
            }
        }
    }
    return $all
}

# The run with every kick, writing the ring nodes over the whole run and the
# edge blocks' nodes over the last window.
proc noise::isf_deck {corner trim band code divide period kicks stop step nodes} {
    variable edge_window
    set text [circuit $corner $trim $band $code $divide $period [kick_sources $kicks]]
    append text ".tran 1p [format %.6g $stop] 0 [format %.4g $step]\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nrun\n"
    append text "wrdata ring.txt v(xring.stage1) v(xring.stage2) v(out) v(rail) v(ring_top) v(vtail)\n"

    # cut the window by bisection on the time vector
    append text "let window_start = [format %.6g [expr {$stop - $edge_window}]]\n"
    append text "let low = 0\nlet high = length(time) - 1\n"
    append text "while high - low > 1\nlet middle = floor((low + high) / 2)\nif time\[middle\] < window_start\nlet low = middle\nelse\nlet high = middle\nend\nend\n"
    append text "let first = low\nlet last = length(time) - 1\n"
    append text "let cut_time = time\[first,last\]\n"
    set index 0
    foreach node $nodes {
        append text "let cut$index = v($node)\[first,last\]\n"
        incr index
    }
    append text "setplot new\nlet window_time = tran1.cut_time\n"
    set names {}
    for {set k 0} {$k < $index} {incr k} {
        append text "let e$k = tran1.cut$k\n"
        lappend names e$k
    }
    append text "setscale window_time\n"
    foreach group [split_list $names 40] part {0 1 2 3 4 5 6 7 8 9} {
        if {$group eq ""} continue
        append text "wrdata edges$part.txt [join $group]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc noise::split_list {items size} {
    set groups {}
    for {set k 0} {$k < [llength $items]} {incr k $size} {
        lappend groups [lrange $items $k [expr {$k + $size - 1}]]
    }
    return $groups
}

# Crossings of the three stage nodes, each node and direction a type.
proc noise::crossing_types {table from} {
    set types [dict create]
    set times [dict get $table time]
    foreach name {v(xring.stage1) v(xring.stage2) v(out)} {
        set values [dict get $table $name]
        set kept_times {}
        set kept_values {}
        foreach time $times value $values {
            if {$time >= $from} {
                lappend kept_times $time
                lappend kept_values $value
            }
        }
        set level [expr {([tcl::mathfunc::max {*}$kept_values] + [tcl::mathfunc::min {*}$kept_values]) / 2}]
        foreach direction {rise fall} {
            dict set types $name,$direction [measure::crossings $kept_times $kept_values $level $direction]
        }
    }
    return $types
}

# Edge delay left by each kick, from one transient. Crossings between a kick
# plus skip periods and the next kick form an interval, and each node and
# direction is a type. Across each kick, the crossings of the interval before
# and the interval after are fitted with one local period and an offset for
# each type and side, and the kick's delay is the mean change of offset over
# the types. The local period follows the slow drift of the free-running
# ring. The phase of a kick is its centre less the last rising crossing of
# out, over the mean period.
proc noise::kick_delays {types kicks start skip} {
    set centres [lmap kick $kicks {expr {[lindex $kick 3] + 1e-12}}]
    set bounds [list $start {*}$centres]
    set count [llength $bounds]
    set guess ""
    dict for {type edges} $types {
        if {$guess eq "" && [llength $edges] > 2} {
            set guess [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
        }
    }
    if {$guess eq ""} {
        error "the ring gives too few crossings for a period"
    }

    # cycle numbers of the crossings of each interval
    set intervals [dict create]
    set period_sum 0.0
    set period_count 0
    dict for {type edges} $types {
        set origin [lindex $edges 0]
        for {set k 0} {$k < $count} {incr k} {
            set from [expr {[lindex $bounds $k] + ($k == 0 ? 0 : $skip * $guess)}]
            set to [expr {$k + 1 < $count ? [lindex $bounds $k+1] : 1e30}]
            set inside {}
            foreach edge $edges {
                if {$edge > $from && $edge < $to} {
                    lappend inside [list [expr {round(($edge - $origin) / $guess)}] $edge]
                }
            }
            if {[llength $inside] < 1} {
                error "interval $k holds no crossing of $type, too few"
            }
            dict set intervals $type $k $inside
            if {[llength $inside] > 1} {
                set period_sum [expr {$period_sum + [lindex $inside end 1] - [lindex $inside 0 1]}]
                incr period_count [expr {[lindex $inside end 0] - [lindex $inside 0 0]}]
            }
        }
    }
    if {$period_count == 0} {
        error "no interval holds two crossings of a type, so the period is unknown"
    }
    set period [expr {$period_sum / $period_count}]

    # one local period across each kick
    set delays {}
    for {set k 1} {$k < $count} {incr k} {
        set numerator 0.0
        set denominator 0.0
        set groups {}
        dict for {type by_interval} $intervals {
            foreach side [list [expr {$k - 1}] $k] {
                set points [dict get $by_interval $side]
                set mean_n 0.0
                set mean_t 0.0
                foreach point $points {
                    lassign $point n t
                    set mean_n [expr {$mean_n + $n}]
                    set mean_t [expr {$mean_t + $t}]
                }
                set mean_n [expr {$mean_n / [llength $points]}]
                set mean_t [expr {$mean_t / [llength $points]}]
                foreach point $points {
                    lassign $point n t
                    set numerator [expr {$numerator + ($n - $mean_n) * ($t - $mean_t)}]
                    set denominator [expr {$denominator + ($n - $mean_n) ** 2}]
                }
                dict set groups $type $side [list $mean_n $mean_t]
            }
        }
        set local [expr {$denominator > 0 ? $numerator / $denominator : $period}]
        set sum 0.0
        dict for {type sides} $groups {
            lassign [dict get $sides [expr {$k - 1}]] n0 t0
            lassign [dict get $sides $k] n1 t1
            set sum [expr {$sum + ($t1 - $n1 * $local) - ($t0 - $n0 * $local)}]
        }
        lappend delays [expr {$sum / [dict size $groups]}]
    }

    set rises [dict get $types v(out),rise]
    set results {}
    foreach kick $kicks centre $centres delay $delays {
        set index [lsearch -sorted -real -bisect $rises $centre]
        if {$index < 0} {
            error "no rising crossing of out before the kick at $centre"
        }
        set phase [expr {fmod(($centre - [lindex $rises $index]) / $period, 1.0)}]
        lappend results [list {*}$kick $phase $delay]
    }
    list $period $results
}

# ISF samples of each node in s/C, and the delay of the large kick that
# falls where the small kicks' ISF is largest against that ISF times its
# charge. Away from the peak the ISF changes too fast between samples for
# interpolation to stand in for a kick at the same phase.
proc noise::sensitivities {results} {
    set isf [dict create]
    foreach result $results {
        lassign $result name node size time phase delay
        if {$name eq "large"} continue
        dict lappend isf $name [list $phase [expr {$delay / $size}]]
    }
    set best 0.0
    set ratio ""
    foreach result $results {
        lassign $result name node size time phase delay
        if {$name ne "large"} continue
        set h [interpolate [dict get $isf stage1] $phase]
        if {abs($h) > $best} {
            set best [expr {abs($h)}]
            set ratio [expr {$delay / ($h * $size)}]
        }
    }
    if {$ratio eq ""} {
        error "the small kicks on stage1 leave no delay where a large kick fell"
    }
    list $isf $ratio
}

# periodic linear interpolation in a list of {phase value} pairs
proc noise::interpolate {pairs phase} {
    set pairs [lsort -real -index 0 $pairs]
    set first [lindex $pairs 0]
    set last [lindex $pairs end]
    set pairs [list [list [expr {[lindex $last 0] - 1}] [lindex $last 1]] {*}$pairs [list [expr {[lindex $first 0] + 1}] [lindex $first 1]]]
    set phase [expr {fmod($phase, 1.0)}]
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        lassign $a p0 v0
        lassign $b p1 v1
        if {$phase >= $p0 && $phase <= $p1} {
            return [expr {$p1 == $p0 ? $v1 : $v0 + ($v1 - $v0) * ($phase - $p0) / ($p1 - $p0)}]
        }
    }
    error "phase $phase lies outside the samples"
}

# node voltages of the ring at equal phases of the clean cycle before the
# first kick, each phase from the rising crossing of out
proc noise::phase_points {table types first_kick period} {
    variable noise_phases
    set rises [dict get $types v(out),rise]
    set index [lsearch -sorted -real -bisect $rises $first_kick]
    if {$index < 1} {
        error "no whole cycle of the ring before the first kick"
    }
    set start [lindex $rises $index-1]
    set times [dict get $table time]
    set points {}
    for {set j 0} {$j < $noise_phases} {incr j} {
        set time [expr {$start + $period * $j / double($noise_phases)}]
        set point [dict create phase [expr {double($j) / $noise_phases}]]
        foreach {key name} {stage1 v(xring.stage1) stage2 v(xring.stage2) out v(out) rail v(rail) ring_top v(ring_top)} {
            dict set point $key [measure::sample $times [dict get $table $name] $time]
        }
        lappend points $point
    }
    return $points
}

# Mean over whole periods of a node in the clean interval.
proc noise::mean_level {table name from to} {
    set sum 0.0
    set count 0
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples of $name in \[$from, $to\]"
    }
    expr {$sum / $count}
}

# The ring held at each phase point, with bias, tdc_dac, tail, dac and idle
# steering free. The noise current into each held stage node and into the
# rail is read device by device, through a unit transresistance.
proc noise::ring_noise_deck {corner trim band code points devices} {
    variable noise_grid
    set text [ring_deck "ring noise at held phases" $corner $trim $band $code]
    set first [lindex $points 0]
    foreach {key node} {stage1 xring.stage1 stage2 xring.stage2 out out rail rail} {
        append text "vhold_$key $node 0 [format %.6g [dict get $first $key]]\n"
        append text "hsense_$key sense_$key 0 vhold_$key 1\n"
    }
    append text ".options rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    set run 0
    set j 0
    foreach point $points {
        foreach key {stage1 stage2 out rail} {
            append text "alter vhold_$key dc = [format %.6g [dict get $point $key]]\n"
        }
        append text "op\n"
        foreach key {stage1 stage2 out rail} {
            append text "noise v(sense_$key) vsupply $noise_grid 1\n"
            incr run
            append text "setplot noise[expr {2 * $run - 1}]\n"
            set names [lmap device [dict get $devices $key] {string cat onoise_ $device}]
            foreach group [split_list $names 60] part {0 1 2 3 4 5 6 7 8 9} {
                if {$group eq ""} continue
                append text "wrdata phase${j}_${key}_$part.txt [join $group]\n"
            }
        }
        incr j
    }
    append text ".endc\n.end\n"
    return $text
}

# noise spectra in A^2/Hz of the named devices from the tables of one output
proc noise::spectra {folder prefix devices} {
    set spectra [dict create]
    set frequencies ""
    foreach path [lsort [glob -nocomplain -directory $folder ${prefix}_*.txt]] {
        set table [measure::read_table $path replace]
        set frequencies [dict get $table frequency]
        dict for {name values} $table {
            if {$name eq "frequency"} continue
            dict set spectra [string range $name 7 end] [lmap v $values {expr {$v * $v}}]
        }
    }
    foreach device $devices {
        if {![dict exists $spectra $device]} {
            error "no noise of $device in the tables $folder/${prefix}_*"
        }
    }
    list $frequencies $spectra
}

# white level at the top of the grid, and what lies above it at each
# frequency, never below zero
proc noise::split_spectrum {values} {
    set white [lindex $values end]
    list $white [lmap v $values {expr {max($v - $white, 0.0)}}]
}

# Edge points in the window: crossing time, level, swing, slope, and every
# block node's voltage at that time.
proc noise::edge_crossings {folder nodes vdd} {
    variable edge_points
    variable edge_margin
    variable edge_lag
    set table [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder edges*.txt]] {
        set part [measure::read_table $path replace]
        dict for {name values} $part {
            dict set table $name $values
        }
    }
    if {![dict exists $table window_time]} {
        error "no window table in $folder"
    }
    set times [dict get $table window_time]
    set start [expr {[lindex $times 0] + $edge_margin}]
    set waves [dict create]
    set index 0
    foreach node $nodes {
        if {![dict exists $table e$index]} {
            error "node $node is missing from the window tables"
        }
        dict set waves $node [dict get $table e$index]
        incr index
    }
    set level_of {{waves node} {
        set values [dict get $waves $node]
        expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2}
    }}
    set points {}
    foreach {block node direction anchor anchor_direction side rate} $edge_points {
        set anchor_edges [measure::crossings $times [dict get $waves $anchor] [apply $level_of $waves $anchor] $anchor_direction]
        set anchor_time ""
        foreach time $anchor_edges {
            if {$time > $start} {
                set anchor_time $time
                break
            }
        }
        if {$anchor_time eq ""} {
            error "no $anchor_direction crossing of $anchor in the window"
        }
        set values [dict get $waves $node]
        set level [apply $level_of $waves $node]
        set crossing ""
        # A complementary output may follow its anchor by a few picoseconds,
        # as upb follows up when the steering load moves.
        foreach time [measure::crossings $times $values $level $direction] {
            if {$time <= $anchor_time + $edge_lag && $time > $anchor_time - 1e-9} {
                set crossing $time
            }
        }
        if {$crossing eq ""} {
            error "no $direction crossing of $node from 1 ns before to [expr {$edge_lag * 1e12}] ps after the $anchor edge"
        }
        set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        set slope [expr {abs([measure::sample $times $values [expr {$crossing + 1e-12}]] - [measure::sample $times $values [expr {$crossing - 1e-12}]]) / 2e-12}]
        if {$slope <= 0 || $swing < 0.1 * $vdd} {
            error "$node has no edge at $crossing (swing $swing V)"
        }
        set voltages [dict create]
        foreach other $nodes {
            dict set voltages $other [measure::sample $times [dict get $waves $other] $crossing]
        }
        lappend points [dict create block $block node $node side $side rate $rate time $crossing \
            window [expr {$swing / $slope}] slope $slope voltages $voltages]
    }
    return $points
}

# Each block alone with every node held at an edge point's voltages. The
# held node's device current is its charging current, and its noise current
# is read through a unit transresistance.
proc noise::edge_noise_deck {corner cells block points} {
    variable blocks
    variable noise_grid
    set instance [dict get $blocks $block]
    lassign [expand $cells $instance] nodes devices
    set held {}
    foreach node [concat [lrange $instance 1 end-1] $nodes] {
        if {$node ni {vdd 0} && $node ni $held} {
            lappend held $node
        }
    }
    set text "* $block held at its edges\n.include [dict get $corner header]\n.include [dict get $corner netlist]\n"
    append text "vsupply vdd 0 {vdd} ac 1\n$instance\n"
    set first [dict get [lindex $points 0] voltages]
    set index 0
    set names [dict create]
    foreach node $held {
        append text "vhold$index $node 0 [format %.6g [dict get $first $node]]\n"
        dict set names $node $index
        incr index
    }
    set k 0
    foreach point $points {
        set node [dict get $point node]
        append text "hsense$k sense$k 0 vhold[dict get $names $node] 1\n"
        incr k
    }
    append text ".options rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    set k 0
    set run 0
    foreach point $points {
        dict for {node value} [dict get $point voltages] {
            if {[dict exists $names $node]} {
                append text "alter vhold[dict get $names $node] dc = [format %.6g $value]\n"
            }
        }
        append text "op\nlet charging$k = i(vhold[dict get $names [dict get $point node]])\necho charging $k \$&charging$k\n"
        append text "noise v(sense$k) vsupply $noise_grid\n"
        incr run
        append text "setplot noise[expr {2 * $run - 1}]\nwrdata edge$k.txt onoise_spectrum\n"
        incr k
    }
    append text ".endc\n.end\n"
    return $text
}

# every other item from the first, the samples of half the density
proc noise::every_other {items} {
    set kept {}
    for {set k 0} {$k < [llength $items]} {incr k 2} {
        lappend kept [lindex $items $k]
    }
    return $kept
}

proc noise::json_list {values} {
    return "\[[join [lmap v $values {format %.8g $v}] ,]\]"
}

proc noise::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Runs the budget script and returns its figures.
proc noise::budget {input table} {
    variable root
    set script [file join $root scripts jitter.py]
    if {[catch {exec python3 $script $input --table $table 2>@1} output]} {
        error "the budget failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![regexp "^$measure::number\$" $value]} {
                error "the budget printed $name = $value, not a finite number"
            }
            dict set figures $name $value
        } elseif {![string match "#*" $line] && [string trim $line] ne ""} {
            error "the budget printed a line that is not a figure: $line"
        }
    }
    if {![dict exists $figures jitter_ps]} {
        error "the budget printed no total"
    }
    return $figures
}

# Integrated jitter by source at one corner, an estimate from the ring's
# ISF and the device noise at the cycle's bias points.
proc noise::estimate {corner dir loop} {
    variable stage_nodes
    variable steps_per_cycle
    variable settle
    variable lead_cycles
    variable spacing
    variable skip
    variable rail_groups
    variable flash_step
    variable edge_points
    variable blocks
    variable fom_offset
    foreach key {beta rho latency divide fref gamma dac_gain} {
        if {![dict exists $loop $key]} {
            error "the loop has no $key"
        }
        measure::check_number $key [dict get $loop $key]
    }
    set divide [dict get $loop divide]
    set period [expr {1.0 / [dict get $loop fref]}]
    set vdd [dict get $corner vdd]
    file mkdir $dir
    set cells [subcircuits [dict get $corner netlist]]

    # trim by the calibration
    if {[dict exists $loop trim]} {
        set trim [dict get $loop trim]
    } elseif {[llength [info procs ::trim::calibrate]]} {
        set trim [dict get [trim::calibrate [file join $dir trim]] code]
    } else {
        set trim [trim::search [file join $dir trim]]
    }
    log "trim code $trim"

    # band and code nearest N fref, unless the caller found them at this trim
    if {[dict exists $loop band] && [dict exists $loop code]} {
        set band [dict get $loop band]
        set code [dict get $loop code]
        set frequency [search_run $corner $dir $trim $band $code $divide $period]
    } else {
        lassign [tune $corner $dir $trim $divide $period] band code frequency
    }
    set ring_period [expr {1.0 / $frequency}]

    # the kicked run
    # the ring settles from the operating point within 1.3 ns, and a whole
    # clean cycle lies ahead of the first kick for the phase points
    set kicks [schedule [expr {$settle + $lead_cycles * $ring_period}] $ring_period]
    set stop [expr {[lindex $kicks end 3] + ($spacing + 0.5) * $ring_period}]
    set nodes [edge_nodes $cells]
    set folder [spice::folder $dir isf]
    # With the held-off p capacitor on vtail the kicked run at tt stopped once
    # on a time step too small at 24.5 ns, so a stalled run is repeated at
    # half the largest step.
    spice::ladder "noise: kicked run" share {1 0.5} {
        set step [expr {$share * $ring_period / $steps_per_cycle}]
        spice::write [file join $folder isf.cir] [isf_deck $corner $trim $band $code $divide $period $kicks $stop $step $nodes]
        spice::run $folder isf.cir 3000
    }
    set table [measure::read_table [file join $folder ring.txt] replace]
    set types [crossing_types $table $settle]
    set ordered [lsort -real -index 3 $kicks]
    lassign [kick_delays $types $ordered $settle $skip] ring_period results
    lassign [sensitivities $results] isf linearity
    set first_kick [lindex $ordered 0 3]
    log [format "ring %.4f GHz over the kicked run, %d kicks, large kicks give %.3f of the small ISF" \
        [expr {1e-9 / $ring_period}] [llength $results] $linearity]
    set phase_points [phase_points $table $types $first_kick $ring_period]
    set ring_top [mean_level $table v(ring_top) [expr {$first_kick - 4 * $ring_period}] $first_kick]

    # devices read at each held node
    lassign [expand $cells [list xring vtail ring_top rail band4 band3 band2 band1 band0 out vdd 0 ring]] ring_nodes ring_devices
    set devices [dict create stage1 {} stage2 {} out {} rail {}]
    set returns [dict create]
    foreach device $ring_devices {
        lassign $device name drain source
        foreach {key node bank} {stage1 xring.stage1 xring.x1.* stage2 xring.stage2 xring.x2.* out out xring.x3.*} {
            if {[string match c.* $name]} continue
            if {$drain eq $node || [string match $bank $drain]} {
                dict lappend devices $key $name
                dict set returns $name [expr {$source eq "rail" ? "rail" : ""}]
            }
        }
    }
    set rail_sources [dict create]
    foreach {instance group} $rail_groups {
        set line [dict get {
            xring {xring vtail ring_top rail band4 band3 band2 band1 band0 out vdd 0 ring}
            xdac {}
            xsteering {xsteering 0 upb_idle 0 dnb_idle ring_top rail vdd 0 steering}
            xtdc_dac {}
            xbias {xbias ibias vdd 0 bias}
        } $instance]
        if {$instance eq "xdac"} {
            set line [list xdac {*}[stimulus::pins] vtail ring_top vdd 0 integral_dac]
        } elseif {$instance eq "xtdc_dac"} {
            set line [list xtdc_dac {*}[bus trim 6] ibias bias_tdc vtail fast vdd 0 tdc_dac]
        }
        lassign [expand $cells $line] inner members
        foreach member $members {
            set name [lindex $member 0]
            if {$instance eq "xring" && $name ne "n.xring.n1"} continue
            if {[string match c.* $name]} continue
            dict lappend devices rail $name
            dict set rail_sources $name $group
        }
    }

    # noise of the held ring at each phase
    set folder [spice::folder $dir ring_noise]
    spice::write [file join $folder noise.cir] [ring_noise_deck $corner $trim $band $code $phase_points $devices]
    spice::run $folder noise.cir 1200
    set cyclic {}
    set cyclic_coarse {}
    set phases [lmap point $phase_points {dict get $point phase}]
    foreach key {stage1 stage2 out rail} {
        set whites [dict create]
        set lows [dict create]
        for {set j 0} {$j < [llength $phase_points]} {incr j} {
            lassign [spectra $folder phase${j}_$key [dict get $devices $key]] frequencies spectra
            foreach device [dict get $devices $key] {
                lassign [split_spectrum [dict get $spectra $device]] white low
                dict lappend whites $device $white
                dict lappend lows $device [json_list $low]
            }
        }
        foreach device [dict get $devices $key] {
            if {$key eq "rail"} {
                set source [dict get $rail_sources $device]
                set split false
                set return ""
            } else {
                set source ring
                set split true
                set return [dict get $returns $device]
            }
            set head "\"source\": [json_string $source], \"device\": [json_string $device], \"node\": [json_string $key], \"return\": [json_string $return], \"split\": $split, \"frequency\": [json_list $frequencies]"
            lappend cyclic "\{$head, \"phase\": [json_list $phases], \"white\": [json_list [dict get $whites $device]], \"low\": \[[join [dict get $lows $device] ,]\]\}"
            lappend cyclic_coarse "\{$head, \"phase\": [json_list [every_other $phases]], \"white\": [json_list [every_other [dict get $whites $device]]], \"low\": \[[join [every_other [dict get $lows $device]] ,]\]\}"
        }
    }

    # edges of the reference buffer, pfd, divider and ring buffer
    set points [edge_crossings [file join $dir isf] $nodes $vdd]
    set capacitors [dict create]
    foreach point $points {
        dict set capacitors [dict get $point node] 0.0
    }
    dict for {block instance} $blocks {
        lassign [expand $cells $instance] inner members
        foreach member $members {
            lassign $member name first second value
            if {![string match c.* $name]} continue
            foreach node [list $first $second] {
                if {[dict exists $capacitors $node]} {
                    dict set capacitors $node [expr {[dict get $capacitors $node] + $value}]
                }
            }
        }
    }
    set edges {}
    set decks {}
    set groups {}
    foreach block [lsort -unique [lmap point $points {dict get $point block}]] {
        set chosen {}
        foreach point $points {
            if {[dict get $point block] eq $block} {
                lappend chosen $point
            }
        }
        set folder [spice::folder $dir edge_$block]
        spice::write [file join $folder noise.cir] [edge_noise_deck $corner $cells $block $chosen]
        lappend decks [list $folder noise.cir 600]
        lappend groups [list $block $folder $chosen]
    }
    foreach group $groups log [spice::pool $decks] {
        lassign $group block folder chosen
        set k 0
        foreach point $chosen {
            if {![regexp "(?n)^charging $k (\\S+)" $log -> current] || ![string is double -strict $current]} {
                error "no charging current for edge $k of $block"
            }
            set table [measure::read_table [file join $folder edge$k.txt] replace]
            lassign [split_spectrum [lmap v [dict get $table onoise_spectrum] {expr {$v * $v}}]] white low
            set rate [expr {[dict get $point rate] eq "fref" ? [dict get $loop fref] : $frequency}]

            # With every node held, a capacitor between two moving nodes
            # carries none of the edge's current, so the charging current is
            # at least the node's own capacitors times its slope. The ring
            # buffer's input is driven through its coupling capacitor alone.
            set current [expr {max(abs($current), [dict get $capacitors [dict get $point node]] * [dict get $point slope])}]
            log [format "%s %s: window %.1f ps, charging %.3g A, white %.3g A/rtHz" $block [dict get $point node] \
                [expr {[dict get $point window] * 1e12}] $current [expr {sqrt($white)}]]
            lappend edges "\{\"source\": [json_string $block], \"node\": [json_string [dict get $point node]], \"side\": [json_string [dict get $point side]], \"rate\": [format %.8g $rate], \"current\": [format %.8g [expr {abs($current)}]], \"window\": [format %.8g [dict get $point window]], \"white\": [format %.8g $white], \"frequency\": [json_list [dict get $table frequency]], \"low\": [json_list $low]\}"
            incr k
        }
    }

    # integral dac carry steps over the fixed seeds, at the ring_top of the run
    if {[dict exists $loop carry_step_lsb]} {
        set carry [dict get $loop carry_step_lsb]
    } else {
        set carry [carry_steps $corner $dir $trim $ring_top]
    }

    # the budget
    set isf_entries {}
    set isf_coarse {}
    dict for {name pairs} $isf {
        foreach list {isf_entries isf_coarse} chosen [list $pairs [every_other $pairs]] {
            set chosen [lsort -real -index 0 $chosen]
            lappend $list "[json_string $name]: \{\"phase\": [json_list [lmap p $chosen {lindex $p 0}]], \"h\": [json_list [lmap p $chosen {lindex $p 1}]]\}"
        }
    }
    set loop_entries {}
    foreach key {beta rho latency divide fref gamma dac_gain} {
        lappend loop_entries "\"$key\": [format %.8g [dict get $loop $key]]"
    }
    # the ring's power for its figure of merit, where the caller knows its current
    set oscillator ""
    if {[dict exists $loop ring_current]} {
        set power [expr {$vdd * [dict get $loop ring_current]}]
        set oscillator [format ", \"oscillator\": \{\"power\": %.8g, \"frequency\": %.8g, \"offset\": %.8g\}" \
            $power [expr {1.0 / $ring_period}] $fom_offset]
    }
    set input [file join $dir budget.json]
    set coarse_input [file join $dir budget_coarse.json]
    foreach path [list $input $coarse_input] isf_list [list $isf_entries $isf_coarse] cyclic_list [list $cyclic $cyclic_coarse] {
        spice::write $path "\{\"corner\": [json_string [dict get $corner name]], \"loop\": \{[join $loop_entries {, }]\}, \"band\": \[1e5, 1.25e8\], \"isf\": \{[join $isf_list {, }]\}, \"cyclic\": \[[join $cyclic_list {, }]\], \"edges\": \[[join $edges {, }]\], \"quantisation\": \{\"step\": $flash_step\}, \"dac\": \{\"step_lsb\": [format %.6g $carry]\}$oscillator\}\n"
    }
    set figures [budget $input [file join $dir phase_noise.dat]]
    set coarse [budget $coarse_input [file join $dir phase_noise_coarse.dat]]
    dict set figures coarse_jitter_ps [dict get $coarse jitter_ps]
    if {[dict exists $coarse oscillator_fom_dbc]} {
        dict set figures coarse_oscillator_fom_dbc [dict get $coarse oscillator_fom_dbc]
    }
    dict set figures trim_code $trim
    dict set figures band $band
    dict set figures dac_code $code
    dict set figures ring_ghz [expr {1e-9 / $ring_period}]
    dict set figures isf_linearity $linearity
    dict set figures carry_step_lsb $carry
    dict for {name pairs} $isf {
        set values [lmap p $pairs {lindex $p 1}]
        dict set figures isf_${name}_peak [tcl::mathfunc::max {*}[lmap v $values {expr {abs($v)}}]]
    }
    return $figures
}

# One seed of the dac bench's carry measurement as a single dc sweep. Every
# dac control follows an index source through its level at each of the dac
# bench's codes, so each point starts from the one before. A separate
# operating point for each code costs about six times as much.
proc noise::carry_deck {corner netlist trim voltage} {
    set codes [dac::codes]
    set vdd [dict get $corner vdd]
    set text "* dac carries\n.include [dict get $corner header]\n.include $netlist\n"
    append text "vsupply vdd 0 {vdd}\n"
    append text [stimulus::bias $trim]
    append text "xdac [join [stimulus::pins]] vtail ring_top vdd 0 integral_dac\n"
    append text "vtop ring_top 0 $voltage\n"
    append text "xring vtail tail_top 0 0 0 0 0 0 ring_out vdd 0 ring\n"
    append text "vtail_top tail_top 0 $voltage\n"
    append text "vindex index 0 0\n"
    set levels [dict create]
    foreach code $codes {
        dict for {name high} [stimulus::controls $code] {
            dict lappend levels $name [expr {$high * $vdd}]
        }
    }
    dict for {name list} $levels {
        set points {}
        set index 0
        foreach level $list {
            lappend points $index $level
            incr index
        }
        append text "b$name $name 0 v = pwl(v(index), [join $points {, }])\n"
    }
    append text ".options rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append text "dc vindex 0 [expr {[llength $codes] - 1}] 1\nwrdata carry.txt i(vtop) i(vtail_top)\n.endc\n.end\n"
    return $text
}

# points of a carry sweep in the form the dac bench reads them
proc noise::carry_points {path voltage} {
    set table [measure::read_table $path replace]
    set codes [dac::codes]
    set sweep [dict get $table v-sweep]
    if {[llength $sweep] != [llength $codes]} {
        error "the carry sweep has [llength $sweep] points, [llength $codes] codes were asked for"
    }
    set points [dict create]
    foreach index $sweep dac [dict get $table i(vtop)] tail [dict get $table i(vtail_top)] {
        set code [lindex $codes [expr {int(round($index))}]]
        dict set points $voltage $code [list $dac $tail]
    }
    return $points
}

# Worst integral dac step at a unary carry over the dac bench's fixed
# seeds and offsets, by its step reader, at the ring_top of the kicked run.
proc noise::carry_steps {corner dir trim ring_top} {
    if {![info exists ::env(SIGNOFF_SIGMA_VT)]} {
        error "SIGNOFF_SIGMA_VT is not set"
    }
    set voltage [format %.3f $ring_top]
    set decks {}
    foreach seed $dac::seeds {
        set folder [spice::folder $dir carry_seed$seed]
        set netlist [file join $folder cells.spice]
        spice::mismatch [dict get $corner netlist] $netlist -cells integral_dac -seed $seed -sigma $::env(SIGNOFF_SIGMA_VT)
        spice::write [file join $folder carry.cir] [carry_deck $corner $netlist $trim $voltage]
        lappend decks [list $folder carry.cir 600]
    }
    spice::pool $decks
    set results {}
    foreach seed $dac::seeds deck $decks {
        lappend results {*}[dac::steps [carry_points [file join [lindex $deck 0] carry.txt] $voltage] [list $voltage] "seed $seed"]
    }
    lindex [dac::worst $results] 0
}
