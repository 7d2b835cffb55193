package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post_script [file join $here .. benches post_modulator.tcl]

# SCRATCH FOLDER

set channel [file tempfile scratch nasic_post]
close $channel
file delete $scratch
file mkdir $scratch

# RUN FOLDERS

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bits_text {bits} {
    set lines {}
    set index 0
    foreach bit $bits {
        lappend lines "$index $bit"
        incr index
    }
    return "[join $lines \n]\n"
}

# A bits or log argument of "none" leaves that file out. A log without a
# record_length line gets one that matches the bits.
proc run_folder {name bits log} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {$bits ne "none"} {
        write_file [file join $folder bits.txt] [bits_text $bits]
    }
    if {$log ne "none"} {
        if {$bits ne "none" && ![string match *record_length* $log]} {
            append log "record_length = [llength $bits]\n"
        }
        write_file [file join $folder run.log] $log
    }
    return $folder
}

proc delta_sigma {level count} {
    set state 0.0
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {$state >= 0.0 ? 1 : -1}]
        lappend bits $bit
        set state [expr {$state + $level - $bit}]
    }
    return $bits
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
            error "post_modulator.tcl did not run: $output"
        }
        set code [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_path r]
    set errors [read $channel]
    close $channel
    return [list $code $output $errors]
}

# Compares the printed figures, in order, with {name value tolerance} triples.
proc figures_match {output expected} {
    set lines [split [string trimright $output \n] \n]
    if {[llength $lines] * 3 != [llength $expected]} {
        return "printed [llength $lines] lines: $output"
    }
    foreach line $lines {name value tolerance} $expected {
        if {![regexp {^(\w+) = (\S+)$} $line -> printed number]} {
            return "unparsed line \"$line\""
        }
        if {$printed ne $name || ![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return "\"$line\" where $name = $value was expected"
        }
    }
    return ok
}

proc failure {result} {
    lassign $result code output errors
    return [list [expr {$code != 0}] [string length $output] [string trim $errors]]
}

# FIGURES

test post-1.1 {short record with a known sinc2 mean} -body {
    set folder [run_folder known {1 1 1 -1} "cs_ff = 30\ndelta_ff_set = 21\n"]
    lassign [run_post $folder] code output errors
    list $code [figures_match $output {mean_y 0.6666666667 1e-9 mean_ff 20 1e-9 mean_error_ff 1 1e-9}] $errors
} -result {0 ok {}}

test post-1.2 {negative mean} -body {
    set folder [run_folder negative {-1 -1 -1 1} "cs_ff = 30\ndelta_ff_set = 0\n"]
    lassign [run_post $folder] code output errors
    list $code [figures_match $output {mean_y -0.6666666667 1e-9 mean_ff -20 1e-9 mean_error_ff 20 1e-9}] $errors
} -result {0 ok {}}

test post-1.3 {test-mode record of 128 conversions} -body {
    set folder [run_folder testmode [lrepeat 128 1] "cs_ff = 4.0e+01\ndelta_ff_set = 4.2e+01\n"]
    lassign [run_post $folder] code output errors
    list $code [figures_match $output {mean_y 1 1e-9 mean_ff 40 1e-9 mean_error_ff 2 1e-9}] $errors
} -result {0 ok {}}

test post-1.4 {ngspice log with other figures and a repeated value} -body {
    set channel [open [file join $cases modulator_run.log] r]
    set log [read $channel]
    close $channel
    set folder [run_folder chatter [delta_sigma 0.5 256] $log]
    lassign [run_post $folder] code output errors
    list $code [figures_match $output {mean_y 0.5 0.01 mean_ff 21 0.42 mean_error_ff 0 0.42}] $errors
} -result {0 ok {}}

# FAILURES

test post-2.1 {SIGNOFF_DIR unset} -body {
    failure [run_post]
} -match glob -result {1 0 {*SIGNOFF_DIR is not set}}

test post-2.2 {missing bits.txt} -body {
    failure [run_post [run_folder no_bits none "cs_ff = 30\ndelta_ff_set = 21\n"]]
} -match glob -result {1 0 {*/no_bits/bits.txt: no such file or directory}}

test post-2.3 {garbled bits.txt} -body {
    set folder [run_folder bad_bits {1 0 -1} "cs_ff = 30\ndelta_ff_set = 21\n"]
    failure [run_post $folder]
} -match glob -result {1 0 {*/bad_bits/bits.txt:2: value "0" is not +1 or -1}}

test post-2.4 {missing run.log} -body {
    failure [run_post [run_folder no_log {1 -1} none]]
} -match glob -result {1 0 {*/no_log/run.log: no such file or directory}}

test post-2.5 {missing cs_ff} -body {
    failure [run_post [run_folder no_cs {1 -1} "delta_ff_set = 21\npower_nw = 60\n"]]
} -match glob -result {1 0 {*run.log: no "cs_ff = number" line}}

test post-2.6 {missing delta_ff_set} -body {
    failure [run_post [run_folder no_delta {1 -1} "cs_ff = 30\n"]]
} -match glob -result {1 0 {*run.log: no "delta_ff_set = number" line}}

test post-2.7 {failed measure in place of cs_ff} -body {
    failure [run_post [run_folder cs_failed {1 -1} "cs_ff = failed\ndelta_ff_set = 21\n"]]
} -match glob -result {1 0 {*run.log:1: cs_ff line is garbled: "cs_ff = failed"}}

test post-2.8 {trailing unit after delta_ff_set} -body {
    failure [run_post [run_folder delta_unit {1 -1} "cs_ff = 30\n delta_ff_set = 21 fF\n"]]
} -match glob -result {1 0 {*run.log:2: delta_ff_set line is garbled: "delta_ff_set = 21 fF"}}

test post-2.9 {two different values of cs_ff} -body {
    failure [run_post [run_folder cs_twice {1 -1} "cs_ff = 30\ndelta_ff_set = 21\ncs_ff = 31\n"]]
} -match glob -result {1 0 {*run.log: cs_ff has different values (30.0, 31.0)}}

test post-2.10 {two different values of delta_ff_set} -body {
    failure [run_post [run_folder delta_twice {1 -1} "delta_ff_set = 0\ncs_ff = 30\ndelta_ff_set = 21\n"]]
} -match glob -result {1 0 {*run.log: delta_ff_set has different values (0.0, 21.0)}}

test post-2.11 {zero cs_ff} -body {
    failure [run_post [run_folder cs_zero {1 -1} "cs_ff = 0\ndelta_ff_set = 21\n"]]
} -match glob -result {1 0 {*cs_ff = 0.0 fF must be positive}}

test post-2.12 {SIGNOFF_DIR empty} -body {
    failure [run_post ""]
} -match glob -result {1 0 {*SIGNOFF_DIR is not set}}

test post-2.13 {record shorter than the deck asked for} -body {
    failure [run_post [run_folder short {1 -1 1} "cs_ff = 30\ndelta_ff_set = 21\nrecord_length = 256\n"]]
} -match glob -result {1 0 {*bits.txt holds 3 conversions where the deck asked for 256}}

test post-2.14 {garbled record_length} -body {
    failure [run_post [run_folder no_length {1 -1} "cs_ff = 30\ndelta_ff_set = 21\nrecord_length = x\n"]]
} -match glob -result {1 0 {*run.log:3: record_length line is garbled: "record_length = x"}}

# SUMMARY

file delete -force $scratch

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
