# usage: tclsh benches/power_run.tcl

source [file join [file dirname [file normalize [info script]]] long_run.tcl]

namespace eval power {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable inputs {CLK RST_N TM Q SP SN CLKD1 CLKD2}
    variable played {CLK TM Q SP SN CLKD1 CLKD2}
    variable supplies {VDD VSS}
    variable tolerance 0.5e-3              ;# V, largest error of a thinned record
    variable output_load 5f                ;# switch gate and wire on each buffer
    variable core_figures {
        core_power_nw vdd_power_nw iref_power_nw vcm_power_nw clk_power_nw control_power_nw
        window_start_us window_stop_us playback_start_us reset_release_us sample_step_us
    }
}

# LOG FIGURES

# Decimal text only, so NaN, Inf and hex forms are refused.
proc power::is_number {text} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

# Each name must stand on its own line as "name = number". A repeat of the
# same value is allowed, a different one is not.
proc power::log_figures {log_text names} {
    set found [dict create]
    foreach line [split $log_text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name token rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![is_number $token] || [string trim $rest] ne ""} {
            error "$name line is garbled: \"[string trim $line]\""
        }
        dict lappend found $name [expr {double($token)}]
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no \"$name = number\" line"
        }
        set distinct [lsort -real -unique [dict get $found $name]]
        if {[llength $distinct] > 1} {
            error "$name has different values ([join $distinct {, }])"
        }
        dict set result $name [lindex $distinct 0]
    }
    return $result
}

# The analysis time that "rusage time" prints, which ngspice takes from the
# process's CPU time. One transient, one line.
proc power::cpu_seconds {log_text} {
    set seconds {}
    foreach line [split $log_text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> token]} {
            if {![is_number $token]} {
                error "analysis time is garbled: \"[string trim $line]\""
            }
            lappend seconds $token
        }
    }
    if {[llength $seconds] != 1} {
        error "[llength $seconds] lines of total analysis time, not one"
    }
    return [lindex $seconds 0]
}

# RECORD

# The file that wrdata writes with a single time scale and a header of vector
# names: time, then one column for each v(NAME). Returns the times and a dict
# of values by name.
proc power::read_record {path names} {
    set text [long_run::read_text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path: [llength $lines] lines, not a header and two points"
    }
    set header [string tolower [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path: the header does not begin with time"
    }
    set columns {}
    foreach name $names {
        set column [lsearch -exact $header "v([string tolower $name])"]
        if {$column < 1} {
            error "$path: no column v($name) in the header"
        }
        lappend columns $column
    }
    set width [llength $header]

    set times {}
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[llength $line] != $width} {
            error "$path:$line_number: [llength $line] fields where the header has $width"
        }
        foreach field $line {
            if {![is_number $field]} {
                error "$path:$line_number: \"$field\" is not a number"
            }
        }
        set time [expr {double([lindex $line 0])}]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path:$line_number: time $time does not follow [lindex $times end]"
        }
        lappend times $time
        foreach name $names column $columns {
            dict lappend values $name [expr {double([lindex $line $column])}]
        }
    }
    return [list $times $values]
}

# The part of a record from start to stop as time and value pairs, with the
# time counted from start. Both ends are interpolated, so the first pair is
# at time 0 and the last at stop - start.
proc power::window {times values start stop} {
    if {$stop <= $start} {
        error "window from $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the record from [lindex $times 0] to [lindex $times end] does not cover $start to $stop"
    }
    set pairs {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$time >= $start && [llength $pairs] == 0} {
            if {$time == $start} {
                lappend pairs 0.0 $value
            } else {
                set fraction [expr {($start - $previous_time) / ($time - $previous_time)}]
                lappend pairs 0.0 [expr {$previous_value + $fraction * ($value - $previous_value)}]
            }
        }
        if {$time > $start && $time < $stop} {
            lappend pairs [expr {$time - $start}] $value
        }
        if {$time >= $stop} {
            if {$time == $stop} {
                lappend pairs [expr {$stop - $start}] $value
            } else {
                set fraction [expr {($stop - $previous_time) / ($time - $previous_time)}]
                lappend pairs [expr {$stop - $start}] [expr {$previous_value + $fraction * ($value - $previous_value)}]
            }
            break
        }
        set previous_time $time
        set previous_value $value
    }
    return $pairs
}

# The sequencer run makes its own reset, so the recorded RST_N must stay high
# from the release to the end.
proc power::check_high {times values start stop level} {
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && $value < $level} {
            error "RST_N is [format %.4g $value] V at [format %.6g $time] s, below $level V"
        }
    }
}

# OUTPUT CHECK

proc power::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the record from [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($time - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

proc power::logic_level {volts supply} {
    if {$volts < 0.25 * $supply} {
        return 0
    }
    if {$volts > 0.75 * $supply} {
        return 1
    }
    return x
}

# The kit-cell sequencer must show the event-driven one's outputs at every
# sample, or its power is that of another state sequence. Samples are given
# in modulator time, and the sequencer record starts at offset.
proc power::differing_outputs {core_record sequencer_record outputs samples offset supply} {
    lassign $core_record core_times core_values
    lassign $sequencer_record sequencer_times sequencer_values
    set count 0
    foreach time $samples {
        foreach net $outputs {
            set event [value_at $core_times [dict get $core_values SEQ_$net] $time]
            set kit [value_at $sequencer_times [dict get $sequencer_values $net] [expr {$time - $offset}]]
            set event_level [logic_level $event $supply]
            set kit_level [logic_level $kit $supply]
            if {$event_level eq "x" || $kit_level eq "x" || $event_level != $kit_level} {
                incr count
                if {$count <= 10} {
                    puts stderr [format "power: %s at %.4f us, kit %.3f V, event %.3f V" \
                        $net [expr {$time * 1e6}] $kit $event]
                }
            }
        }
    }
    return $count
}

# Drops the pairs that a straight line through the kept ones passes within
# tolerance of. A segment from the last kept pair is extended while its slope
# stays inside the band that every pair passed over allows.
proc power::thin {pairs tolerance} {
    set count [expr {[llength $pairs] / 2}]
    if {$count < 2} {
        return $pairs
    }
    lassign $pairs anchor_time anchor_value
    set kept [list $anchor_time $anchor_value]
    set low -Inf
    set high Inf
    set last_time {}
    set last_value {}
    set index 1
    while {$index < $count} {
        set time [lindex $pairs [expr {2 * $index}]]
        set value [lindex $pairs [expr {2 * $index + 1}]]
        set span [expr {$time - $anchor_time}]
        set slope [expr {($value - $anchor_value) / $span}]
        if {$last_time ne "" && ($slope < $low || $slope > $high)} {
            lappend kept $last_time $last_value
            set anchor_time $last_time
            set anchor_value $last_value
            set low -Inf
            set high Inf
            set last_time {}
            continue
        }
        set low [expr {max($low, ($value - $tolerance - $anchor_value) / $span)}]
        set high [expr {min($high, ($value + $tolerance - $anchor_value) / $span)}]
        set last_time $time
        set last_value $value
        incr index
    }
    lappend kept $last_time $last_value
    return $kept
}

# Cuts every piece that moves more than step into equal pieces that do not.
# A kit gate driven through a whole edge in one time step has stopped on a
# NaN solution, and the corners are breakpoints that put time points along it.
proc power::split_edges {pairs step} {
    if {$step <= 0} {
        error "edge step $step is not positive"
    }
    set result [lrange $pairs 0 1]
    foreach {time value} [lrange $pairs 2 end] {
        lassign [lrange $result end-1 end] previous_time previous_value
        set pieces [expr {int(ceil(abs($value - $previous_value) / $step))}]
        for {set piece 1} {$piece < $pieces} {incr piece} {
            set fraction [expr {double($piece) / $pieces}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}] \
                [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        lappend result $time $value
    }
    return $result
}

proc power::pwl_source {node pairs} {
    set text "vrec_[string tolower $node] $node 0 pwl("
    set count 0
    foreach {time value} $pairs {
        if {$count % 6 == 0} {
            append text "\n+"
        }
        append text [format " %.12g %.6g" $time $value]
        incr count
    }
    append text ")\n"
    return $text
}

# NETLIST

# The netlist with continuation lines joined.
proc power::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc power::subckt {lines name} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
            set ports [lrange [regexp -all -inline {\S+} $line] 2 end]
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        }
        if {$inside} {
            lappend body $line
        }
    }
    error "no subckt $name in the netlist"
}

# The sequencer's outputs are its ports other than inputs and supplies.
proc power::sequencer_outputs {lines} {
    variable inputs
    variable supplies
    lassign [subckt $lines nasic_seq] ports
    foreach name [concat $inputs $supplies] {
        if {$name ni $ports} {
            error "nasic_seq has no port $name"
        }
    }
    set outputs {}
    foreach port $ports {
        if {$port ni $inputs && $port ni $supplies} {
            lappend outputs $port
        }
    }
    if {[llength $outputs] == 0} {
        error "nasic_seq has no outputs"
    }
    return $outputs
}

# One copy of each nasic_clkgen switch buffer that a sequencer output drives,
# on its own supply. Inside nasic_clkgen that buffer's input is the port
# named SEQ_ and the output's name.
proc power::loads {lines outputs} {
    variable output_load
    lassign [subckt $lines nasic_clkgen] ports body
    set text ""
    set found [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] != 6} {
            continue
        }
        lassign $words instance positive negative input output cell
        if {![string match SEQ_* $input] || $input ni $ports || ![string match nasic_swbuf_* $cell]} {
            continue
        }
        set net [string range $input 4 end]
        if {$net ni $outputs} {
            error "nasic_clkgen buffers $input, which is no output of nasic_seq"
        }
        set name load_[string tolower [string range $instance 1 end]]
        append text "x$name VDD_LOAD 0 $net $name $cell\n"
        append text "c$name $name 0 $output_load\n"
        dict incr found $net
    }
    foreach net $outputs {
        if {![dict exists $found $net]} {
            error "no switch buffer in nasic_clkgen takes SEQ_$net"
        }
    }
    return $text
}

# The sequencer deck with the title line dropped, after signoff's header and
# netlist, with the corner's parameters stated again after the deck's own.
proc power::compose_sequencer {deck_text header_path netlist_path root} {
    set lines [split $deck_text \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set header [long_run::read_text $header_path]
    set text "* sequencer on recorded inputs\n$header\n.include $netlist_path\n$body\n"
    foreach line [split $header \n] {
        if {[string match -nocase {.param *} $line]} {
            append text $line\n
        }
    }
    return $text
}

proc power::main {argv} {
    variable root
    variable inputs
    variable played
    variable tolerance
    variable core_figures
    if {[llength $argv] != 0} {
        error "usage: tclsh benches/power_run.tcl"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run_dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    if {![is_number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD = $vdd is not a supply voltage"
    }
    set parameters [dict create]
    if {[info exists ::env(SIGNOFF_DELTA_FF)]} {
        dict set parameters delta_ff $::env(SIGNOFF_DELTA_FF)
    }

    # MODULATOR
    set deck_text [long_run::read_text [file join $root benches power.sp]]
    set attempt 0
    foreach setting $long_run::attempts {
        lassign $setting step_limit trtol
        incr attempt
        set folder [file join $run_dir core attempt$attempt]
        set log_text [long_run::simulate $folder [long_run::compose $deck_text $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $root $step_limit $trtol $parameters]]
        set reason [long_run::failure $log_text [file join $folder seq_inputs.txt]]
        if {$reason eq {}} {
            break
        }
        puts stderr "power: modulator attempt $attempt (step limit $step_limit, trtol $trtol) failed: $reason"
        if {$attempt == [llength $long_run::attempts]} {
            error "every modulator attempt failed"
        }
    }
    file copy -force [file join $folder run.log] [file join $run_dir core.log]
    set core_folder $folder
    set core [log_figures $log_text $core_figures]
    set core_cpu [cpu_seconds $log_text]

    # PLAYBACK
    set times_us {}
    foreach name {playback_start_us reset_release_us window_start_us window_stop_us} {
        lappend times_us [dict get $core $name]
    }
    if {$times_us ne [lsort -real $times_us] || [llength [lsort -unique -real $times_us]] != 4} {
        error "playback start, reset release, window start and stop are out of order ($times_us us)"
    }
    lassign [lmap time $times_us {expr {$time * 1e-6}}] playback_start reset_release window_start window_stop
    lassign [read_record [file join $folder seq_inputs.txt] $inputs] times values
    check_high $times [dict get $values RST_N] $reset_release $window_stop [expr {0.9 * $vdd}]
    set sources [format ".param reset_release=%.12g window_start=%.12g window_stop=%.12g\n" \
        [expr {$reset_release - $playback_start}] [expr {$window_start - $playback_start}] \
        [expr {$window_stop - $playback_start}]]
    set corners 0
    foreach name $played {
        set pairs [window $times [dict get $values $name] $playback_start $window_stop]
        set pairs [split_edges [thin $pairs $tolerance] [expr {$vdd / 4}]]
        incr corners [expr {[llength $pairs] / 2}]
        append sources [pwl_source $name $pairs]
    }

    # SEQUENCER
    set folder [file join $run_dir sequencer]
    file mkdir $folder
    set netlist [netlist_lines [long_run::read_text $::env(SIGNOFF_NETLIST)]]
    long_run::write_text [file join $folder inputs.spice] $sources
    set outputs [sequencer_outputs $netlist]
    long_run::write_text [file join $folder loads.spice] [loads $netlist $outputs]
    set deck_text [long_run::read_text [file join $root benches power_seq.sp]]
    set log_text [long_run::simulate $folder [compose_sequencer $deck_text $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $root]]
    file copy -force [file join $folder run.log] [file join $run_dir sequencer.log]
    foreach line [split $log_text \n] {
        if {[string match -nocase {*timestep too small*} $line] || [string match {Error*} $line]} {
            error "sequencer run failed: [string trim $line]"
        }
    }
    set sequencer [log_figures $log_text {seq_power_nw load_power_nw}]
    set sequencer_cpu [cpu_seconds $log_text]

    # OUTPUT CHECK
    set core_record [read_record [file join $core_folder seq_outputs.txt] \
        [lmap net $outputs {string cat SEQ_ $net}]]
    set sequencer_record [read_record [file join $folder seq_outputs.txt] $outputs]
    set step [expr {[dict get $core sample_step_us] * 1e-6}]
    set samples {}
    for {set index 0} {$window_start + ($index + 0.5) * $step < $window_stop} {incr index} {
        lappend samples [expr {$window_start + $index * $step}]
    }
    set differing [differing_outputs $core_record $sequencer_record $outputs $samples \
        $playback_start $vdd]
    if {$differing > 0} {
        error "$differing of [expr {[llength $samples] * [llength $outputs]}] output samples differ between the kit-cell and event-driven sequencers"
    }

    # FIGURES
    set core_power [dict get $core core_power_nw]
    set sequencer_power [dict get $sequencer seq_power_nw]
    foreach name $core_figures {
        puts "$name = [dict get $core $name]"
    }
    puts "seq_power_nw = $sequencer_power"
    puts "seq_load_power_nw = [dict get $sequencer load_power_nw]"
    puts [format "power_nw = %.6g" [expr {$core_power + $sequencer_power}]]
    puts "playback_corners = $corners"
    puts "output_samples = [expr {[llength $samples] * [llength $outputs]}]"
    puts "core_attempt = $attempt"
    puts "core_cpu_s = $core_cpu"
    puts "seq_cpu_s = $sequencer_cpu"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {power::main $argv} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
