source [file join [file dirname [file normalize [info script]]] .. tools bitstream.tcl]

proc fail {message} {
    puts stderr "post_seq_check: $message"
    exit 1
}

# NETS

set sequencer_outputs {
    COMA_N COMB_N TCOMA_N TCOMB_N HOLD_N TCOMH_N CDSA_N INTA_N CDSB_N INTB_N TOPA_N PH4_N
    PH1_N PH3_N C4A0S_N C4A1S_N C4A0T_N C4A1T_N P1A_N C4BP_N C4BN_N C3BR_N STROBE_N
    CSAH CSAL_N CSBH CSBL_N EA_N EB_N TA_N TB_N Y_N
}

# Buffered switch nets by group. A net named with _N closes its switch when
# low, every other one when high.
set switch_groups {
    sum {
        COMA COMB TCOMA TCOMB HOLD TCOMH CDSA CDSA_N INTA CDSB CDSB_N INTB TOPA PH4
        PH1 PH1_N PH3 PH3_N C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T
        P1A P1A_N C4BP C4BP_N C4BN C4BN_N C3BR STROBE
    }
    plate {CSAH_N CSAL CSBH_N CSBL EA EA_N EB EB_N TA TA_N TB TB_N}
}

# Active-low sequencer outputs that show phases 1 to 4
set phase_outputs {PH1_N TOPA_N PH3_N PH4_N}

set sample_kinds {after_clk after_clkd1 settled}

# LOG VALUES

# Each name must stand on its own line as "name = number", as meas and echo
# write it. A repeat of the same value is allowed, a different one is not.
proc log_values {path names} {
    set text [bitstream::read_text "" $path]

    set found [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name token rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![bitstream::is_number $token] || [string trim $rest] ne ""} {
            error "$path:$line_number: $name line is garbled: \"[string trim $line]\""
        }
        dict lappend found $name [bitstream::as_double $token]
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no \"$name = number\" line"
        }
        set distinct [lsort -real -unique [dict get $found $name]]
        if {[llength $distinct] > 1} {
            error "$path: $name has different values ([join $distinct {, }])"
        }
        dict set result $name [lindex $distinct 0]
    }
    return $result
}

# The analysis time that "rusage time" prints, which ngspice takes from the
# process's CPU time.
proc cpu_seconds {path} {
    set text [bitstream::read_text "" $path]
    set seconds {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> token]} {
            if {![bitstream::is_number $token]} {
                error "$path: analysis time \"$token\" is not a number"
            }
            lappend seconds [bitstream::as_double $token]
        }
    }
    if {[llength $seconds] != 1} {
        error "$path: expected one \"Total analysis time (seconds)\" line, found [llength $seconds]"
    }
    return [lindex $seconds 0]
}

# TABLES

proc edge_index {path line_number token} {
    if {![regexp {^[0-9]+$} $token]} {
        error "$path:$line_number: edge \"$token\" is not an index"
    }
    scan $token %d value
    return $value
}

proc number_field {path line_number what token} {
    if {![bitstream::is_number $token]} {
        error "$path:$line_number: $what \"$token\" is not a number"
    }
    return [bitstream::as_double $token]
}

# One line per edge, kind and output, with the time in us and the levels in
# volts: edge rise|fall kind time net kit event.
# Every edge up to edge_count must hold each kind of every output once. Net
# names are compared in capitals, since ngspice writes them in lower case.
proc read_samples {path edge_count} {
    set text [bitstream::read_text "" $path]

    set samples {}
    set seen [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 7} {
            error "$path:$line_number: expected \"edge direction kind time net kit event\", read \"[string trim $line]\""
        }
        lassign $fields edge direction kind time net kit event
        set net [string toupper $net]
        set edge [edge_index $path $line_number $edge]
        if {$direction ne [expr {$edge % 2 ? "fall" : "rise"}]} {
            error "$path:$line_number: edge $edge cannot be a $direction"
        }
        if {$kind ni $::sample_kinds} {
            error "$path:$line_number: unknown sample kind \"$kind\""
        }
        if {$net ni $::sequencer_outputs} {
            error "$path:$line_number: unknown output \"$net\""
        }
        if {$edge >= $edge_count} {
            error "$path:$line_number: edge $edge is past the $edge_count edges checked"
        }
        set key [list $edge $kind $net]
        if {[dict exists $seen $key]} {
            error "$path:$line_number: second sample of $net, $kind, edge $edge"
        }
        dict set seen $key 1
        lappend samples [list $edge $kind [number_field $path $line_number time $time] $net \
            [number_field $path $line_number "kit level" $kit] [number_field $path $line_number "event level" $event]]
    }

    set expected [expr {$edge_count * [llength $::sample_kinds] * [llength $::sequencer_outputs]}]
    if {[llength $samples] != $expected} {
        error "$path holds [llength $samples] samples where $edge_count edges give $expected"
    }
    return $samples
}

# One line per move of a switch net after an edge, with the times in ns
# after CLK at which it crossed 25 % and 75 % of the supply:
# edge rise|fall net up|down|glitch time_25 time_75. A net may move twice,
# the second time back.
proc read_crossings {path edge_count} {
    set text [bitstream::read_text "" $path]

    set nets [concat {*}[dict values $::switch_groups]]
    set crossings {}
    set seen [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 6} {
            error "$path:$line_number: expected \"edge direction net way time time\", read \"[string trim $line]\""
        }
        lassign $fields edge direction net way low high
        set net [string toupper $net]
        set edge [edge_index $path $line_number $edge]
        if {$direction ne [expr {$edge % 2 ? "fall" : "rise"}]} {
            error "$path:$line_number: edge $edge cannot be a $direction"
        }
        if {$edge >= $edge_count} {
            error "$path:$line_number: edge $edge is past the $edge_count edges checked"
        }
        if {$net ni $nets} {
            error "$path:$line_number: unknown switch net \"$net\""
        }
        if {$way ni {up down glitch}} {
            error "$path:$line_number: \"$way\" is not up, down or glitch"
        }
        set before {}
        if {[dict exists $seen [list $edge $net]]} {
            set before [dict get $seen [list $edge $net]]
        }
        if {[llength $before] > 1 || [llength $before] == 1 && ($way eq $before || "glitch" in [list $way $before])} {
            error "$path:$line_number: $net cannot move $way at edge $edge after moving [join $before { then }]"
        }
        dict lappend seen [list $edge $net] $way
        lappend crossings [list $edge $net $way [number_field $path $line_number time $low] \
            [number_field $path $line_number time $high]]
    }
    return $crossings
}

# CHECKS

proc logic_level {volts supply} {
    if {$volts < 0.25 * $supply} {
        return 0
    }
    if {$volts > 0.75 * $supply} {
        return 1
    }
    return x
}

# A sample differs where the two copies are at other levels or either sits
# between 25 % and 75 % of the supply.
proc differing_samples {samples supply} {
    set count 0
    foreach sample $samples {
        lassign $sample edge kind time net kit event
        set kit_level [logic_level $kit $supply]
        set event_level [logic_level $event $supply]
        if {$kit_level eq "x" || $event_level eq "x" || $kit_level != $event_level} {
            incr count
            if {$count <= 20} {
                puts "differs at [format %.3f $time] us ($kind, edge $edge) on $net: kit [format %.3f $kit] V, event [format %.3f $event] V"
            }
        }
    }
    return $count
}

# The phase after rising edge e is read from the kit copy's settled samples
# after e and after the falling edge e + 1, which must agree. A phase must
# follow the one before it, phase 1 must follow an idle phase, and an idle
# phase may only follow phase 4 or another idle one. More than one phase
# output on is an error, after which the next phase is taken as it comes.
proc phase_order {samples supply} {
    set shown [dict create]
    foreach sample $samples {
        lassign $sample edge kind time net kit
        set phase [lsearch -exact $::phase_outputs $net]
        if {$kind ne "settled" || $phase < 0} {
            continue
        }
        dict set shown $edge $phase [expr {[logic_level $kit $supply] eq "0"}]
    }

    set errors 0
    set seen 0
    set previous 0
    foreach edge [lsort -integer [dict keys $shown]] {
        if {$edge % 2} {
            continue
        }
        set halves [list [dict get $shown $edge]]
        if {[dict exists $shown [expr {$edge + 1}]]} {
            lappend halves [dict get $shown [expr {$edge + 1}]]
        }
        set decoded {}
        foreach half $halves {
            set on {}
            dict for {phase active} $half {
                if {$active} {
                    lappend on [expr {$phase + 1}]
                }
            }
            lappend decoded [lsort -integer $on]
        }
        set phase [lindex $decoded 0]
        if {[llength [lsort -unique $decoded]] > 1 || [llength $phase] > 1} {
            incr errors
            set texts {}
            foreach on $decoded {
                lappend texts [expr {[llength $on] ? [join $on +] : "none"}]
            }
            puts "phase error after edge $edge: phase outputs on [join $texts {, then }]"
            set previous -1
            continue
        }
        if {$phase eq ""} {
            set phase 0
        }
        if {$previous < 0} {
            set good 1
        } elseif {$phase == 0} {
            set good [expr {$previous == 0 || $previous == 4}]
        } elseif {$previous == 0} {
            set good [expr {$phase == 1}]
        } else {
            set good [expr {$phase == $previous % 4 + 1}]
        }
        if {!$good} {
            incr errors
            puts "phase error after edge $edge: phase $phase follows phase $previous"
        }
        if {$phase > 0} {
            incr seen
        }
        set previous $phase
    }
    return [list $errors $seen]
}

# At every edge and in each group the gap runs from the last switch turning
# off to the first one turning on. A switch closed by a high gate is taken as
# on above 25 % of the supply, one closed by a low gate below 75 %. A switch
# may turn off and on again, as the plate switches do when their level holds,
# but one that turns on and off again is a glitch. The plate gap after a
# falling edge is the one after the strobe, which ends when the comparator is done.
proc gaps {crossings} {
    set groups [dict create]
    dict for {group nets} $::switch_groups {
        foreach net $nets {
            dict set groups $net $group
        }
    }

    set moves [dict create]
    foreach crossing $crossings {
        lassign $crossing edge net way low high
        if {$way eq "glitch"} {
            dict set moves [list $edge $net] glitch
            continue
        }
        set gate_low [string match *_N $net]
        set time [expr {$gate_low ? $high : $low}]
        set turning_on [expr {($way eq "down") == $gate_low}]
        dict lappend moves [list $edge $net] [list $turning_on $time]
    }

    set glitches 0
    set events [dict create]
    dict for {key list} $moves {
        lassign $key edge net
        if {$list eq "glitch" || [llength $list] == 2 && [lindex $list 0 0]} {
            incr glitches
            puts "glitch on $net after edge $edge"
            continue
        }
        dict lappend events [list $edge [dict get $groups $net]] {*}$list
    }

    set result [dict create sum {} plate {} done {}]
    dict for {key list} $events {
        lassign $key edge group
        set last_off ""
        set first_on ""
        foreach move $list {
            lassign $move turning_on time
            if {$turning_on} {
                if {$first_on eq "" || $time < $first_on} {
                    set first_on $time
                }
            } elseif {$last_off eq "" || $time > $last_off} {
                set last_off $time
            }
        }
        if {$first_on eq "" || $last_off eq ""} {
            continue
        }
        if {$group eq "plate" && $edge % 2} {
            set group done
        }
        dict lappend result $group [expr {$first_on - $last_off}]
    }
    return [list $result $glitches]
}

# INPUTS

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $env(SIGNOFF_DIR)

if {[catch {
    set log_path [file join $run_dir run.log]
    set found [log_values $log_path {supply_v edges_in_order sample_lines crossing_lines}]
    set cpu [cpu_seconds $log_path]
    set supply [dict get $found supply_v]
    set edge_count [dict get $found edges_in_order]
    if {$supply <= 0.0} {
        error "supply_v = $supply must be positive"
    }
    if {$edge_count < 2 || $edge_count != int($edge_count)} {
        error "edges_in_order = $edge_count is not a count of two edges or more"
    }
    set edge_count [expr {int($edge_count)}]
    set samples [read_samples [file join $run_dir samples.txt] $edge_count]
    set crossings [read_crossings [file join $run_dir crossings.txt] $edge_count]
    if {[llength $samples] != [dict get $found sample_lines]} {
        error "samples.txt holds [llength $samples] lines where the deck wrote [format %g [dict get $found sample_lines]]"
    }
    if {[llength $crossings] != [dict get $found crossing_lines]} {
        error "crossings.txt holds [llength $crossings] lines where the deck wrote [format %g [dict get $found crossing_lines]]"
    }
} message]} {
    fail $message
}

# FIGURES

set differing [differing_samples $samples $supply]
lassign [phase_order $samples $supply] order_errors phases_seen
lassign [gaps $crossings] gap_lists glitches
dict for {group list} $gap_lists {
    if {[llength $list] == 0} {
        fail "no $group gap was found"
    }
}
set sum_gaps [dict get $gap_lists sum]
set plate_gaps [dict get $gap_lists plate]
set done_gaps [dict get $gap_lists done]

puts "differing_samples = $differing"
puts "samples_compared = [llength $samples]"
puts "phase_order_errors = $order_errors"
puts "phases_seen = $phases_seen"
puts "crossing_glitches = $glitches"
puts [format "gap_min_ns = %.6g" [tcl::mathfunc::min {*}$sum_gaps {*}$plate_gaps {*}$done_gaps]]
puts [format "gap_max_ns = %.6g" [tcl::mathfunc::max {*}$sum_gaps {*}$plate_gaps]]
puts [format "sum_gap_min_ns = %.6g" [tcl::mathfunc::min {*}$sum_gaps]]
puts [format "sum_gap_max_ns = %.6g" [tcl::mathfunc::max {*}$sum_gaps]]
puts [format "plate_gap_min_ns = %.6g" [tcl::mathfunc::min {*}$plate_gaps]]
puts [format "plate_gap_max_ns = %.6g" [tcl::mathfunc::max {*}$plate_gaps]]
puts [format "done_gap_min_ns = %.6g" [tcl::mathfunc::min {*}$done_gaps]]
puts [format "done_gap_max_ns = %.6g" [tcl::mathfunc::max {*}$done_gaps]]
puts "gaps_measured = [expr {[llength $sum_gaps] + [llength $plate_gaps] + [llength $done_gaps]}]"
puts [format "cpu_seconds = %.6g" $cpu]
