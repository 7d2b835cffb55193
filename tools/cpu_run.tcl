#!/usr/bin/env tclsh
# usage: tclsh tools/cpu_run.tcl CONVERSIONS ...
#
# Runs benches/modulator.sp at tt and 21 fF for each given conversion count
# (10 of them before the measured record) with ngspice directly, and appends
# CPU seconds and time points from ngspice's rusage to build/cpu/results.txt.
# A run that stops is recorded with the error line.

set root [file normalize [file join [file dirname [info script]] ..]]
set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
if {[info exists ::env(PDK_ROOT)]} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# The options of signoff/nasic.toml; the deck sets its own chgtol.
set options "method=gear reltol=1e-4"

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/cpu_run.tcl CONVERSIONS ..."
    exit 2
}

set deck [read_file [file join $root benches modulator.sp]]
set results [file join $root build cpu results.txt]
file mkdir [file dirname $results]
set status 0

foreach conversions $argv {
    if {![string is integer -strict $conversions] || $conversions < 11} {
        puts stderr "cpu_run: conversion count must be an integer over 10, got '$conversions'"
        exit 2
    }
    set folder [file join $root build cpu run$conversions]
    file mkdir $folder
    set measured [expr {$conversions - 10}]
    set stop [format %.6g [expr {$conversions * 312.5e-6}]]

    # RUN DECK
    set body [join [lrange [split $deck \n] 1 end] \n]
    # A deck line that is no longer there would leave the run at full length,
    # so each one must be found.
    set edits [list \
        ".include cells/nasic.spice" ".include [file join $root cells nasic.spice]" \
        ".include \$ROOT/build/seq/nasic_seq_event.spice" ".include [file join $root build seq nasic_seq_event.spice]" \
        ".include \$ROOT/benches/step_pacer.spice" ".include [file join $root benches step_pacer.spice]" \
        "tran 1u 83.125m 0 10u uic" "tran 1u $stop 0 10u uic" \
        "let records = 256" "let records = $measured" \
        ".endc" "rusage all\n.endc"]
    foreach {from to} $edits {
        if {[string first $from $body] < 0} {
            puts stderr "cpu_run: benches/modulator.sp has no line '$from'"
            exit 2
        }
    }
    set body [string map $edits $body]
    set header "* modulator CPU benchmark, $conversions conversions at tt\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerCAP.lib cap_typ cornerRES.lib res_typ} {
        append header ".lib [file join $models $lib] $section\n"
    }
    append header ".temp 37\n.options $options\n"
    foreach cell {nasic_int1 nasic_int2 nasic_comp nasic_exc nasic_tmcap nasic_clkgen} {
        append header ".include [file join $root build cells $cell.spice]\n"
    }
    write_file [file join $folder run.sp] "$header$body\n.param vdd=0.55 iref_scale=1.0 delta_ff=21\n"
    write_file [file join $folder .spiceinit] [string cat \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" \
        "osdi [file join [file dirname $models] osdi psp103.osdi]\n" \
        "osdi [file join [file dirname $models] osdi psp103_nqs.osdi]\n" \
        "osdi [file join [file dirname $models] osdi r3_cmc.osdi]\n" \
        "osdi [file join [file dirname $models] osdi mosvar.osdi]\n"]

    # SIMULATION
    set start [clock seconds]
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
    set log [read_file [file join $folder run.log]]
    set wall [expr {[clock seconds] - $start}]

    # RECORD
    set cpu "?"
    set points "?"
    regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu
    regexp {Transient timepoints = ([0-9]+)} $log -> points
    set outcome completed
    if {[regexp {(Timestep too small[^\n]*)} $log -> line]} {
        set outcome "stopped: $line"
        set status 1
    } elseif {$cpu eq "?" || $points eq "?"} {
        set outcome "no rusage figures in run.log"
        set status 1
    }
    set line "[clock format [clock seconds] -format %Y-%m-%d] conversions=$conversions cpu_s=$cpu time_points=$points wall_s=$wall options=\"$options\" $outcome"
    set channel [open $results a]
    puts $channel $line
    close $channel
    puts $line
}
exit $status
