package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches long_run.tcl]

# SCRATCH FOLDER

set channel [file tempfile scratch nasic_long_run]
close $channel
file delete $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set header [file join $scratch header.spice]
write_file $header "* tt\n.temp 37\n.param vdd=0.55\n.param iref_scale=1.0\n"
set deck "Title line\n.param vdd=0.55 delta_ff=21\n.include cells/nasic.spice\n.include \$ROOT/build/seq/x.spice\n.control\nset xtrtol=7\ntran 1u 83.125m 0 5u uic\n.endc\n"

# DECK

test compose-step {the step limit of the tran line is replaced, once} -body {
    set text [long_run::compose $deck $header /n.spice /root 3u 7 {delta_ff 42.0}]
    list [regexp -all {(?n)^tran 1u 83.125m 0 3u uic$} $text] [regexp -all {5u} $text]
} -result {1 0}

test compose-trtol {the xtrtol setting is replaced, once} -body {
    set text [long_run::compose $deck $header /n.spice /root 5u 1 {}]
    list [regexp -all {(?n)^set xtrtol=1$} $text] [regexp -all {xtrtol=7} $text]
} -result {1 0}

test compose-no-trtol {a deck without the xtrtol setting fails} -body {
    long_run::compose "Title\ntran 1u 1m 0 5u uic\n" $header /n.spice /root 5u 7 {}
} -returnCodes error -match glob -result {*has 0 lines 'set xtrtol*}

test compose-title {the title line is dropped and the paths are absolute} -body {
    set text [long_run::compose $deck $header /n.spice /root 5u 7 {}]
    list [string first "Title line" $text] [string match "*.include /root/cells/nasic.spice*" $text] \
        [string match "*.include /root/build/seq/x.spice*" $text]
} -result {-1 1 1}

test compose-parameters {the corner and point parameters come after the deck's own} -body {
    set text [long_run::compose $deck $header /n.spice /root 5u 7 {delta_ff 42.0}]
    set deck_line [string first ".param vdd=0.55 delta_ff=21" $text]
    set corner_line [string last ".param vdd=0.55\n" $text]
    set point_line [string last ".param delta_ff=42.0" $text]
    list [expr {$corner_line > $deck_line}] [expr {$point_line > $deck_line}]
} -result {1 1}

test compose-no-tran {a deck without the tran line fails} -body {
    long_run::compose "Title\n.control\n.endc\n" $header /n.spice /root 5u 7 {}
} -returnCodes error -match glob -result {*has 0 lines*}

test compose-two-tran {a deck with two tran lines fails} -body {
    long_run::compose "Title\ntran 1u 1m 0 5u uic\ntran 1u 2m 0 5u uic\n" $header /n.spice /root 5u 7 {}
} -returnCodes error -match glob -result {*has 2 lines*}

# FAILURE

set bits [file join $scratch bits.txt]
write_file $bits "0 1\n1 -1\n"

test failure-none {a clean log with a record passes} -body {
    long_run::failure "Circuit: x\nNo. of Data Rows : 10\n" $bits
} -result {}

test failure-timestep {a stopped transient fails} -body {
    long_run::failure "doAnalyses: TRAN:  Timestep too small; time = 7.5e-03\n" $bits
} -match glob -result {*Timestep too small*}

test failure-error {an error line fails} -body {
    long_run::failure "Error: measure yk find(AT) : out of interval\n" $bits
} -match glob -result {Error: measure*}

test failure-no-record {a log without a record fails} -body {
    long_run::failure "No. of Data Rows : 10\n" [file join $scratch missing.txt]
} -result {no record written}

# FIGURES

test figures-meas {meas lines lose their trailing positions} -body {
    long_run::figures "v1a_min             =  2.5e-02 at=  4.3e-02\navg_vdd = 8.7e-08 from= 1e-3 to= 2e-3\ncs_ff = 249.94\n"
} -result {v1a_min 2.5e-02 avg_vdd 8.7e-08 cs_ff 249.94}

test figures-garbled {lines that are not name = number are skipped} -body {
    long_run::figures "strobe_delay_us = \nnote = not a number\nx = 1.0 junk\n"
} -result {}

# MAIN

test main-no-env {a run without SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    long_run::main {benches/modulator.sp benches/post_modulator.tcl}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

# SUMMARY

file delete -force $scratch

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
