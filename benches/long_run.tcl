# usage: tclsh benches/long_run.tcl DECK POST
#
# Runs a long whole-modulator deck at the corner and sample that signoff sets,
# with the step limit and XSPICE trtol below, and fails when ngspice stops
# with a NaN solution (design notes, whole-modulator transient). Prints the
# deck's figures, the post-script's figures and the attempt that gave them.

# ATTEMPTS
# Step limit and XSPICE trtol of each attempt, the deck's own setting. signoff
# takes a run whose output reports a stop as giving no value, so a retry with
# other settings could not give a row its figure; in the CI run of 2026-12-22
# every retried run was counted as giving none (design notes). Each deck runs
# once, and a stop fails the run.
namespace eval long_run {
    variable attempts {{10u 30}}
}

proc long_run::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc long_run::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK
# The title line is dropped, the top assembly and $ROOT are made absolute, the
# step limit of the one tran line and the one xtrtol setting are replaced, and
# the corner's parameters are stated again after the deck's own, as signoff
# does for a plain deck.
proc long_run::compose {deck_text header_path netlist_path root step_limit trtol parameters} {
    set lines [split $deck_text \n]
    set body [join [lrange $lines 1 end] \n]
    set pattern {(?n)^tran 1u (\S+) 0 \S+ uic$}
    set count [regexp -all $pattern $body]
    if {$count != 1} {
        error "the deck has $count lines 'tran 1u STOP 0 STEP uic', not one"
    }
    regsub $pattern $body "tran 1u \\1 0 $step_limit uic" body
    set pattern {(?n)^set xtrtol=\d+$}
    set count [regexp -all $pattern $body]
    if {$count != 1} {
        error "the deck has $count lines 'set xtrtol=N', not one"
    }
    regsub $pattern $body "set xtrtol=$trtol" body
    set body [string map [list \
        {.include cells/nasic.spice} ".include [file join $root cells nasic.spice]" \
        {$ROOT} $root] $body]

    set header [read_text $header_path]
    set text "* long run, step limit $step_limit, trtol $trtol\n$header\n.include $netlist_path\n$body\n"
    foreach line [split $header \n] {
        if {[string match -nocase {.param *} $line]} {
            append text $line\n
        }
    }
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    return $text
}

# NGSPICE
# One thread and the kit's compiled models, in the run's own folder.
proc long_run::spiceinit {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append init "osdi [file join $models osdi $model.osdi]\n"
    }
    return $init
}

proc long_run::simulate {folder text} {
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spiceinit]
    write_text [file join $folder run.sp] $text
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
    return [read_text [file join $folder run.log]]
}

# A run has failed when ngspice stopped, printed an error line or wrote no
# record.
proc long_run::failure {log_text bits_path} {
    foreach line [split $log_text \n] {
        if {[string match -nocase {*timestep too small*} $line]} {
            return [string trim $line]
        }
        if {[string match {Error*} $line]} {
            return [string trim $line]
        }
    }
    if {![file exists $bits_path] || [file size $bits_path] == 0} {
        return "no record written"
    }
    return {}
}

# FIGURES
# Every "name = number" line, with meas's trailing "at=" or "from=" dropped.
proc long_run::figures {log_text} {
    set found {}
    foreach line [split $log_text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|targ|trig)=.*)?\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                lappend found $name $value
            }
        }
    }
    return $found
}

proc long_run::main {argv} {
    variable attempts
    if {[llength $argv] != 2} {
        error "usage: tclsh benches/long_run.tcl DECK POST"
    }
    lassign $argv deck post
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set run_dir $::env(SIGNOFF_DIR)
    set deck_text [read_text [file join $root $deck]]

    set parameters [dict create]
    if {[info exists ::env(SIGNOFF_DELTA_FF)]} {
        dict set parameters delta_ff $::env(SIGNOFF_DELTA_FF)
    }

    set attempt 0
    foreach setting $attempts {
        lassign $setting step_limit trtol
        incr attempt
        set folder [file join $run_dir attempt$attempt]
        set log_text [simulate $folder [compose $deck_text $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $root $step_limit $trtol $parameters]]
        set reason [failure $log_text [file join $folder bits.txt]]
        if {$reason eq {}} {
            break
        }
        puts stderr "long_run: attempt $attempt (step limit $step_limit, trtol $trtol) failed: $reason"
        if {$attempt == [llength $attempts]} {
            error "every attempt failed"
        }
    }

    # RESULT
    file copy -force [file join $folder run.log] [file join $run_dir run.log]
    file copy -force [file join $folder bits.txt] [file join $run_dir bits.txt]
    foreach {name value} [figures $log_text] {
        puts "$name = $value"
    }
    puts "attempt = $attempt"
    set output [exec tclsh [file join $root $post] 2>@ stderr]
    puts $output
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {long_run::main $argv} message]} {
        puts stderr "long_run: $message"
        exit 1
    }
}
