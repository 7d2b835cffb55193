package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post_script [file join $here .. benches post_seq_check.tcl]

# SCRATCH FOLDER

set channel [file tempfile scratch nasic_seq_post]
close $channel
file delete $scratch
file mkdir $scratch

# RUN FOLDERS

set outputs {
    COMA_N COMB_N TCOMA_N TCOMB_N HOLD_N TCOMH_N CDSA_N INTA_N CDSB_N INTB_N TOPA_N PH4_N
    PH1_N PH3_N C4A0S_N C4A1S_N C4A0T_N C4A1T_N P1A_N C4BP_N C4BN_N C3BR_N STROBE_N
    CSAH CSAL_N CSBH CSBL_N EA_N EB_N TA_N TB_N Y_N
}
set supply 0.5

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Samples for two edges a phase. phases holds the phases shown after each
# rising edge ({} or 0 for idle), low on PH1_N, TOPA_N, PH3_N and PH4_N and
# the same in both halves unless second maps a falling edge to other phases.
# Every other output is high. levels maps {edge kind net} to {kit event}
# volts in place of the usual ones.
proc sample_lines {phases {levels {}} {second {}}} {
    set phase_nets {PH1_N TOPA_N PH3_N PH4_N}
    set lines {}
    set edge 0
    foreach phase $phases {
        foreach direction {rise fall} {
            set shown $phase
            if {$direction eq "fall" && [dict exists $second $edge]} {
                set shown [dict get $second $edge]
            }
            set time [format %.3f [expr {20.0 + 39.0625 * $edge + 0.15}]]
            foreach kind {after_clk after_clkd1 settled} {
                foreach net $::outputs {
                    set kit [format %.9e $::supply]
                    if {[lsearch -exact $phase_nets $net] + 1 in $shown} {
                        set kit 0.000000000e+00
                    }
                    set event $kit
                    if {[dict exists $levels [list $edge $kind $net]]} {
                        lassign [dict get $levels [list $edge $kind $net]] kit event
                    }
                    lappend lines "$edge $direction $kind $time $net $kit $event"
                }
            }
            incr edge
        }
    }
    return $lines
}

# Crossings that give sum gaps of 285, 270 and 300 ns, plate gaps of 650 and
# 600 ns and a gap after the strobe of 2440 ns. The _N nets turn at the 75 %
# time, the others at the 25 % time, so a swapped level moves every gap.
set known_crossings {
    "0 rise COMA down 100 90"
    "0 rise CDSA_N up 95 105"
    "0 rise INTA up 400 395"
    "0 rise PH1_N down 410 390"
    "0 rise CSAL down 50 40"
    "0 rise EA up 700 690"
    "0 rise EB down 30 20"
    "1 fall P1A down 80 70"
    "1 fall C3BR up 350 340"
    "1 fall CSAH_N up 50 60"
    "1 fall CSBL up 2500 2490"
    "2 rise INTA down 60 50"
    "2 rise PH3 up 360 350"
    "2 rise TA_N up 50 70"
    "2 rise TA down 60 40"
    "2 rise TB up 670 660"
    "2 rise TB_N down 680 680"
}

# log "" takes the standard run.log. A run.log without sample_lines or
# crossing_lines gets the counts of the files written.
proc run_folder {name samples crossings {log ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {$log eq ""} {
        set log "[read_case seq_check_run.log]supply_v = $::supply\nedges_in_order = 12\n"
    }
    if {$samples ne "none"} {
        write_file [file join $folder samples.txt] "[join $samples \n]\n"
        if {$log ne "none" && ![string match *sample_lines* $log]} {
            append log "sample_lines = [llength $samples]\n"
        }
    }
    if {$crossings ne "none"} {
        write_file [file join $folder crossings.txt] "[join $crossings \n]\n"
        if {$log ne "none" && ![string match *crossing_lines* $log]} {
            append log "crossing_lines = [llength $crossings]\n"
        }
    }
    if {$log ne "none"} {
        write_file [file join $folder run.log] $log
    }
    return $folder
}

# Returns {exit_code stdout stderr}. Without a folder SIGNOFF_DIR is unset.
proc run_post {args} {
    set had_dir [info exists ::env(SIGNOFF_DIR)]
    if {$had_dir} {
        set saved $::env(SIGNOFF_DIR)
    }
    if {[llength $args] == 0} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) [lindex $args 0]
    }

    set error_path [file join $::scratch stderr.txt]
    try {
        set status [catch {exec [info nameofexecutable] $::post_script 2> $error_path} output options]
    } finally {
        if {$had_dir} {
            set ::env(SIGNOFF_DIR) $saved
        } else {
            unset -nocomplain ::env(SIGNOFF_DIR)
        }
    }

    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "post_seq_check.tcl did not run: $output"
        }
        set code [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_path r]
    set errors [read $channel]
    close $channel
    return [list $code $output $errors]
}

# The printed figures as a dict, less the lines that report single events
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc pick {output names} {
    set values {}
    set printed [figures $output]
    foreach name $names {
        if {![dict exists $printed $name]} {
            lappend values missing
        } else {
            lappend values [expr {round([dict get $printed $name] * 1000) / 1000.0}]
        }
    }
    return $values
}

proc failure {result} {
    lassign $result code output errors
    return [list [expr {$code != 0}] [string trim $errors]]
}

set gap_names {gap_min_ns gap_max_ns sum_gap_min_ns sum_gap_max_ns plate_gap_min_ns plate_gap_max_ns
    done_gap_min_ns done_gap_max_ns gaps_measured}
set clean_phases {0 1 2 3 4 0}

# FIGURES

test seqpost-1.1 {clean run: no difference, phases in order, known gaps} -body {
    set folder [run_folder clean [sample_lines $clean_phases] $known_crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {differing_samples samples_compared phase_order_errors phases_seen crossing_glitches}] \
        [pick $output $gap_names] [pick $output cpu_seconds] $errors
} -result {0 {0.0 1152.0 0.0 4.0 0.0} {270.0 650.0 270.0 300.0 600.0 650.0 2440.0 2440.0 6.0} 812.345 {}}

test seqpost-1.2 {same crossings in reverse order} -body {
    set folder [run_folder reverse [sample_lines $clean_phases] [lreverse $known_crossings]]
    lassign [run_post $folder] code output errors
    list $code [pick $output $gap_names] $errors
} -result {0 {270.0 650.0 270.0 300.0 600.0 650.0 2440.0 2440.0 6.0} {}}

test seqpost-1.3 {differing samples: a flipped level, a mid level in either copy, two just inside} -body {
    set levels [dict create \
        {1 settled COMA_N} {0.5 0.0} \
        {3 after_clk CSAH} {0.0 0.25} \
        {4 after_clkd1 Y_N} {0.3 0.5} \
        {5 settled EA_N} {0.49 0.376} \
        {6 settled HOLD_N} {0.124 0.0}]
    set folder [run_folder differ [sample_lines $clean_phases $levels] $known_crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {differing_samples phase_order_errors}] \
        [llength [regexp -all -inline {(?n)^differs at} $output]] $errors
} -result {0 {3.0 0.0} 3 {}}

test seqpost-1.4 {phase 3 after phase 1, and idle after phase 2} -body {
    set folder [run_folder skipped [sample_lines {1 3 4 1 2 0}] $known_crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {phase_order_errors phases_seen}] $errors
} -result {0 {2.0 5.0} {}}

test seqpost-1.5 {phase 2 after idle, and phase 1 after phase 1} -body {
    set folder [run_folder late_start [sample_lines {0 2 3 4 1 1}] $known_crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {phase_order_errors phases_seen}] $errors
} -result {0 {2.0 5.0} {}}

test seqpost-1.6 {halves that disagree, and two phase outputs on} -body {
    set folder [run_folder torn [sample_lines {1 2 3 {3 4} 1 2} {} {3 4}] $known_crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {phase_order_errors phases_seen}] $errors
} -result {0 {2.0 4.0} {}}

test seqpost-1.7 {an overlap gives a negative gap, a glitch is counted and left out} -body {
    set crossings [concat $known_crossings {
        "4 rise HOLD down 300 290"
        "4 rise COMB up 280 270"
        "4 rise TCOMH glitch 0 0"
    }]
    set folder [run_folder overlap [sample_lines $clean_phases] $crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {crossing_glitches gap_min_ns sum_gap_min_ns sum_gap_max_ns gaps_measured}] $errors
} -result {0 {1.0 -20.0 -20.0 300.0 7.0} {}}

test seqpost-1.8 {a plate switch off and on again makes a gap, a pulse on is a glitch} -body {
    set crossings [concat $known_crossings {
        "4 rise CSBL down 20 10"
        "4 rise CSAL down 25 15"
        "4 rise CSBL up 720 710"
        "4 rise COMB down 30 20"
        "4 rise HOLD up 100 110"
        "4 rise TCOMA up 400 390"
        "4 rise HOLD down 300 290"
    }]
    set folder [run_folder dip [sample_lines $clean_phases] $crossings]
    lassign [run_post $folder] code output errors
    list $code [pick $output {crossing_glitches gap_max_ns sum_gap_min_ns sum_gap_max_ns plate_gap_max_ns gaps_measured}] \
        [regexp -all {(?n)^glitch on HOLD after edge 4$} $output] $errors
} -result {0 {1.0 695.0 270.0 370.0 695.0 8.0} 1 {}}

# FAILURES

test seqpost-2.1 {SIGNOFF_DIR unset} -body {
    failure [run_post]
} -match glob -result {1 {*SIGNOFF_DIR is not set}}

test seqpost-2.2 {missing samples.txt} -body {
    set log "supply_v = 0.5\nedges_in_order = 12\nsample_lines = 1152\nTotal analysis time (seconds) = 1\n"
    failure [run_post [run_folder no_samples none $known_crossings $log]]
} -match glob -result {1 {*/no_samples/samples.txt: no such file or directory}}

test seqpost-2.3 {missing crossings.txt} -body {
    set log "[read_case seq_check_run.log]supply_v = 0.5\nedges_in_order = 12\ncrossing_lines = 17\n"
    failure [run_post [run_folder no_crossings [sample_lines $clean_phases] none $log]]
} -match glob -result {1 {*/no_crossings/crossings.txt: no such file or directory}}

test seqpost-2.4 {no crossing_lines in run.log} -body {
    set log "[read_case seq_check_run.log]supply_v = 0.5\nedges_in_order = 12\n"
    failure [run_post [run_folder no_count [sample_lines $clean_phases] none $log]]
} -match glob -result {1 {*/no_count/run.log: no "crossing_lines = number" line}}

test seqpost-2.5 {missing run.log} -body {
    failure [run_post [run_folder no_log [sample_lines $clean_phases] $known_crossings none]]
} -match glob -result {1 {*/no_log/run.log: no such file or directory}}

test seqpost-2.6 {sample line with a field missing} -body {
    set samples [lreplace [sample_lines $clean_phases] 40 40 "1 fall settled 100.000 COMA_N 0.5"]
    failure [run_post [run_folder short_line $samples $known_crossings]]
} -match glob -result {1 {*/short_line/samples.txt:41: expected "edge direction kind time net kit event"*}}

test seqpost-2.7 {sample level that is not a number} -body {
    set samples [lreplace [sample_lines $clean_phases] 0 0 "0 rise after_clk 20.150 COMA_N nan 0.5"]
    failure [run_post [run_folder nan_level $samples $known_crossings]]
} -match glob -result {1 {*/nan_level/samples.txt:1: kit level "nan" is not a number}}

test seqpost-2.8 {samples missing at the end} -body {
    set samples [lrange [sample_lines $clean_phases] 0 end-32]
    failure [run_post [run_folder cut_samples $samples $known_crossings]]
} -match glob -result {1 {*/cut_samples/samples.txt holds 1120 samples where 12 edges give 1152}}

test seqpost-2.9 {a sample written twice} -body {
    set samples [sample_lines $clean_phases]
    set samples [lreplace $samples 1 1 [lindex $samples 0]]
    failure [run_post [run_folder twice $samples $known_crossings]]
} -match glob -result {1 {*/twice/samples.txt:2: second sample of COMA_N, after_clk, edge 0}}

test seqpost-2.10 {rising edge with an odd index} -body {
    set crossings [linsert $known_crossings 0 "3 rise COMA up 100 100"]
    failure [run_post [run_folder odd_rise [sample_lines $clean_phases] $crossings]]
} -match glob -result {1 {*/odd_rise/crossings.txt:1: edge 3 cannot be a rise}}

test seqpost-2.11 {unknown way of crossing} -body {
    set crossings [linsert $known_crossings end "5 fall COMA sideways 100 100"]
    failure [run_post [run_folder sideways [sample_lines $clean_phases] $crossings]]
} -match glob -result {1 {*/sideways/crossings.txt:18: "sideways" is not up, down or glitch}}

test seqpost-2.12 {a net that moves the same way twice} -body {
    set crossings [linsert $known_crossings end "0 rise COMA down 200 190"]
    failure [run_post [run_folder same_way [sample_lines $clean_phases] $crossings]]
} -match glob -result {1 {*/same_way/crossings.txt:18: COMA cannot move down at edge 0 after moving down}}

test seqpost-2.13 {a net that moves three times} -body {
    set crossings [concat $known_crossings {"0 rise COMA up 200 210" "0 rise COMA down 300 290"}]
    failure [run_post [run_folder three_moves [sample_lines $clean_phases] $crossings]]
} -match glob -result {1 {*/three_moves/crossings.txt:19: COMA cannot move down at edge 0 after moving down then up}}

test seqpost-2.14 {crossings file shorter than the deck wrote} -body {
    set log "[read_case seq_check_run.log]supply_v = 0.5\nedges_in_order = 12\ncrossing_lines = 18\n"
    failure [run_post [run_folder cut_crossings [sample_lines $clean_phases] $known_crossings $log]]
} -match glob -result {1 {*crossings.txt holds 17 lines where the deck wrote 18}}

test seqpost-2.15 {deck stopped on edges out of order} -body {
    set log "[read_case seq_check_run.log]supply_v = 0.5\nedges_in_order = 0\n"
    failure [run_post [run_folder out_of_order [sample_lines $clean_phases] $known_crossings $log]]
} -match glob -result {1 {*edges_in_order = 0.0 is not a count of two edges or more}}

test seqpost-2.16 {failed measure in place of supply_v} -body {
    set log "supply_v = failed\nedges_in_order = 12\nTotal analysis time (seconds) = 1\n"
    failure [run_post [run_folder no_supply [sample_lines $clean_phases] $known_crossings $log]]
} -match glob -result {1 {*run.log:1: supply_v line is garbled: "supply_v = failed"}}

test seqpost-2.17 {no rusage line} -body {
    set log "supply_v = 0.5\nedges_in_order = 12\n"
    failure [run_post [run_folder no_rusage [sample_lines $clean_phases] $known_crossings $log]]
} -match glob -result {1 {*run.log: expected one "Total analysis time (seconds)" line, found 0}}

test seqpost-2.18 {no gap after the strobe} -body {
    set crossings [lsearch -all -inline -not -glob $known_crossings "1 fall CS*"]
    failure [run_post [run_folder no_done [sample_lines $clean_phases] $crossings]]
} -match glob -result {1 {*no done gap was found}}

test seqpost-2.19 {unknown output in the samples} -body {
    set samples [lreplace [sample_lines $clean_phases] 5 5 "0 rise after_clk 20.150 TOPB_N 0.5 0.5"]
    failure [run_post [run_folder unknown_net $samples $known_crossings]]
} -match glob -result {1 {*/unknown_net/samples.txt:6: unknown output "TOPB_N"}}

# SUMMARY

file delete -force $scratch

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
