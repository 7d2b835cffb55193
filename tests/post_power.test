package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches power_run.tcl]

# SCRATCH FOLDER

set channel [file tempfile scratch nasic_power]
close $channel
file delete $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Lists of numbers that agree to a part in 1e9, or the first list itself.
proc same {values expected} {
    if {[llength $values] != [llength $expected]} {
        return $values
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > 1e-9 * max(abs($reference), 1e-12)} {
            return $values
        }
    }
    return ok
}

# LOG FIGURES

test figures-good {every figure of a modulator log is read} -body {
    set found [power::log_figures [read_file [file join $cases power_core.log]] \
        {core_power_nw control_power_nw window_start_us}]
    list [dict get $found core_power_nw] [dict get $found control_power_nw] [dict get $found window_start_us]
} -result {50.793 4.66564e-13 1350.0}

test figures-missing {a missing figure fails} -body {
    power::log_figures [read_file [file join $cases power_core_missing.log]] {core_power_nw}
} -returnCodes error -result {no "core_power_nw = number" line}

test figures-garbled {a figure that is not a number fails} -body {
    power::log_figures [read_file [file join $cases power_core_garbled.log]] {clk_power_nw}
} -returnCodes error -match glob -result {clk_power_nw line is garbled*}

test figures-twice {two different values of one figure fail} -body {
    power::log_figures [read_file [file join $cases power_core_twice.log]] {core_power_nw}
} -returnCodes error -match glob -result {core_power_nw has different values*}

test figures-trailing {a figure with text after its number fails} -body {
    power::log_figures "seq_power_nw = 8.1 nW\n" {seq_power_nw}
} -returnCodes error -match glob -result {seq_power_nw line is garbled*}

test cpu-good {the analysis time is read} -body {
    power::cpu_seconds [read_file [file join $cases power_core.log]]
} -result 24.5071

test cpu-missing {a log without the analysis time fails} -body {
    power::cpu_seconds "No. of Data Rows : 10\n"
} -returnCodes error -match glob -result {0 lines of total analysis time*}

# RECORD

test record-good {times and values are read by column name} -body {
    lassign [power::read_record [file join $cases power_record.txt] {Q CLK}] times values
    list [same $times {0 1e-6 3e-6 4e-6}] [same [dict get $values Q] {0 0 0.2 0.4}] \
        [same [dict get $values CLK] {0 0.55 0.55 0}]
} -result {ok ok ok}

test record-missing-file {a missing record fails} -body {
    power::read_record [file join $cases power_no_such_record.txt] {CLK}
} -returnCodes error -match glob -result {*power_no_such_record.txt*}

test record-no-column {a record without an input's column fails} -body {
    power::read_record [file join $cases power_record_no_column.txt] {CLK RST_N}
} -returnCodes error -match glob -result {*no column v(RST_N)*}

test record-short-line {a line with a missing field fails} -body {
    power::read_record [file join $cases power_record_short_line.txt] {CLK}
} -returnCodes error -match glob -result {*:3: 3 fields where the header has 4}

test record-not-number {a field that is not a number fails} -body {
    power::read_record [file join $cases power_record_not_number.txt] {CLK}
} -returnCodes error -match glob -result {*:3: "nan" is not a number}

test record-time-back {a time that does not increase fails} -body {
    power::read_record [file join $cases power_record_time_back.txt] {CLK}
} -returnCodes error -match regexp -result {:4: time 1e-0?6 does not follow 3e-0?6$}

test record-empty {an empty record fails} -body {
    write_file [file join $scratch empty.txt] ""
    power::read_record [file join $scratch empty.txt] {CLK}
} -returnCodes error -match glob -result {*not a header and two points}

# WINDOW

test window-ends {both ends are interpolated and time starts at 0} -body {
    same [power::window {0.0 1e-6 3e-6 4e-6} {0.0 0.0 0.2 0.4} 2e-6 3.5e-6] {0 0.1 1e-6 0.2 1.5e-6 0.3}
} -result ok

test window-exact {ends on recorded points are taken as they are} -body {
    same [power::window {0.0 1e-6 3e-6 4e-6} {0.0 0.0 0.2 0.4} 1e-6 3e-6] {0 0 2e-6 0.2}
} -result ok

test window-outside {a window beyond the record fails} -body {
    power::window {0.0 1e-6 3e-6} {0.0 0.0 0.2} 1e-6 4e-6
} -returnCodes error -match glob -result {the record from 0.0 to 3e-*6 does not cover*}

test window-empty {an empty window fails} -body {
    power::window {0.0 1e-6 3e-6} {0.0 0.0 0.2} 2e-6 2e-6
} -returnCodes error -match glob -result {window from*is empty}

# THINNING

test thin-flat {a flat record with small noise keeps its ends} -body {
    set pairs {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend pairs [expr {$index * 1e-6}] [expr {0.55 + 0.2e-3 * (($index % 3) - 1)}]
    }
    set kept [power::thin $pairs 0.5e-3]
    list [llength $kept] [same [lindex $kept 0] 0] [same [lindex $kept end-1] 100e-6]
} -result {4 ok ok}

test thin-edge {the corners of a pulse are kept} -body {
    power::thin {0 0 1 0 2 0 3 0.55 4 0.55 5 0.55 6 0 7 0} 0.5e-3
} -result {0 0 2 0 3 0.55 5 0.55 6 0 7 0}

test thin-bound {a thinned sine stays within tolerance of every point} -body {
    set pairs {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend pairs $time [expr {0.275 + 0.275 * sin(2 * 3.141592653589793 * $time / 5e-6)}]
    }
    set kept [power::thin $pairs 0.5e-3]
    set worst 0
    set segment 0
    foreach {time value} $pairs {
        while {[lindex $kept [expr {2 * $segment + 2}]] < $time} {
            incr segment
        }
        lassign [lrange $kept [expr {2 * $segment}] [expr {2 * $segment + 3}]] t0 v0 t1 v1
        set line [expr {$v0 + ($time - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        set worst [expr {max($worst, abs($line - $value))}]
    }
    list [expr {$worst <= 0.5e-3}] [expr {[llength $kept] < [llength $pairs] / 4}]
} -result {1 1}

# EDGES

test edges-rise {a full rise is cut into quarters} -body {
    same [power::split_edges {0 0 1e-6 0 1.05e-6 0.55} 0.1375] \
        {0 0 1e-6 0 1.0125e-6 0.1375 1.025e-6 0.275 1.0375e-6 0.4125 1.05e-6 0.55}
} -result ok

test edges-fall {a fall is cut the same way} -body {
    llength [power::split_edges {0 0.55 1e-6 0} 0.1375]
} -result 10

test edges-small {a small move stays one piece} -body {
    power::split_edges {0 0.2 1e-6 0.3} 0.1375
} -result {0 0.2 1e-6 0.3}

test pwl-source {a source lists every pair in order} -body {
    power::pwl_source CLKD1 {0 0 1e-06 0.55}
} -result "vrec_clkd1 CLKD1 0 pwl(\n+ 0 0 1e-06 0.55)\n"

# NETLIST

set outputs_text "COMA_N Y_N"
set netlist_text {* cells
.subckt nasic_swbuf_small VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
.ends nasic_swbuf_small
.subckt nasic_clkgen VDD VSS VBN CLK CLKD1 CLKD2 SEQ_COMA_N
+ SEQ_Y_N COMA Y
XM3 CLK_N CLK VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
xcoma VDD VSS SEQ_COMA_N COMA nasic_swbuf_medium
xy VDD VSS SEQ_Y_N Y nasic_swbuf_small
xcoma_n VDD VSS COMA COMA_N nasic_swbuf_small
.ends nasic_clkgen
.subckt nasic_seq CLK RST_N TM Q SP SN CLKD1 CLKD2 COMA_N Y_N VDD VSS
X1 a b c VDD VSS sg13g2_and2_1
.ends
}

test outputs-good {the outputs are the sequencer's other ports} -body {
    power::sequencer_outputs [power::netlist_lines $netlist_text]
} -result {COMA_N Y_N}

test outputs-no-port {a sequencer without an input port fails} -body {
    power::sequencer_outputs [power::netlist_lines [string map {{ SP SN } { SP }} $netlist_text]]
} -returnCodes error -result {nasic_seq has no port SN}

test loads-good {each output gets a copy of the buffer it drives} -body {
    power::loads [power::netlist_lines $netlist_text] {COMA_N Y_N}
} -result "xload_coma VDD_LOAD 0 COMA_N load_coma nasic_swbuf_medium\ncload_coma load_coma 0 5f\nxload_y VDD_LOAD 0 Y_N load_y nasic_swbuf_small\ncload_y load_y 0 5f\n"

test loads-unbuffered {an output without a buffer fails} -body {
    power::loads [power::netlist_lines $netlist_text] {COMA_N Y_N EA_N}
} -returnCodes error -result {no switch buffer in nasic_clkgen takes SEQ_EA_N}

test loads-stranger {a buffered net that is no output fails} -body {
    power::loads [power::netlist_lines $netlist_text] {COMA_N}
} -returnCodes error -result {nasic_clkgen buffers SEQ_Y_N, which is no output of nasic_seq}

test loads-no-clkgen {a netlist without nasic_clkgen fails} -body {
    power::loads [power::netlist_lines "* nothing\n"] {COMA_N}
} -returnCodes error -result {no subckt nasic_clkgen in the netlist}

test check-high {a reset that falls inside the playback fails} -body {
    power::check_high {0 1 2 3} {0.55 0.55 0.1 0.55} 1 3 0.495
} -returnCodes error -match glob -result {RST_N is 0.1 V at 2 s*}

# OUTPUT CHECK

test value-at {a value between points is interpolated} -body {
    same [power::value_at {0 1e-6 2e-6} {0 0.5 0.1} 1.5e-6] 0.3
} -result ok

test value-outside {a time outside the record fails} -body {
    power::value_at {0 1e-6 2e-6} {0 0.5 0.1} 3e-6
} -returnCodes error -match glob -result {time 3e-*6 is outside the record*}

set core_record {{0 1e-6 2e-6 3e-6} {SEQ_A_N {0.55 0.55 0 0} SEQ_B {0 0 0 0.3}}}
set kit_record {{0 1e-6 2e-6} {A_N {0.55 0 0} B {0 0 0.3}}}

test outputs-agree {equal levels with the record offset give no difference} -body {
    power::differing_outputs $core_record $kit_record {A_N B} {1e-6 2e-6} 1e-6 0.55
} -result 0

test outputs-differ {a level that differs or sits between the thresholds counts} -body {
    power::differing_outputs $core_record $kit_record {A_N B} {0.5e-6 1e-6 2e-6} 0 0.55
} -result 3

# WHOLE BENCH ON STAND-IN CELLS
# The decks run in ngspice on resistors and sources with known currents in
# place of the cells, so every figure has a value worked out by hand. Without
# ngspice these tests are skipped, which counts as a failure below.

tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set seq_outputs {
    COMA_N COMB_N TCOMA_N TCOMB_N HOLD_N TCOMH_N CDSA_N INTA_N CDSB_N INTB_N TOPA_N PH4_N
    PH1_N PH3_N C4A0S_N C4A1S_N C4A0T_N C4A1T_N P1A_N C4BP_N C4BN_N C3BR_N STROBE_N
    CSAH CSAL_N CSBH CSBL_N EA_N EB_N TA_N TB_N Y_N
}
set seq_outputs [lrange $seq_outputs 0 end]
set inputs {CLK RST_N TM Q SP SN CLKD1 CLKD2}
set seq_nets [lmap net $seq_outputs {string cat SEQ_ $net}]

# Core: 5.5 MOhm on VDD, the 5 nA of IREF from VDD, 2.75 MOhm on VCM, 1 MOhm
# on CLK. Q steps up inside the window.
set stub_core ".subckt nasic_core VDD VSS VCM IREF CLK ER EX COM Y Q SP SN CLKD1 CLKD2 $seq_nets
rload VDD VSS 5.5meg
rref VDD IREF 10meg
rcm VCM VSS 2.75meg
rclk CLK VSS 1meg
eclkd1 CLKD1 VSS CLK VSS 1
eclkd2 CLKD2 VSS CLK VSS 1
vq Q VSS pwl(0 0 1660u 0 1660.05u 0.55)
rsp SP VSS 1meg
rsn SN VSS 1meg
rer ER VSS 1meg
rex EX VSS 1meg
rcom COM VSS 1meg
ry Y VSS 1meg
.ends
"
set stub_event ".subckt nasic_seq_event $inputs $seq_nets VDD VSS\n"
foreach net $seq_nets {
    append stub_event "r_[string tolower $net] $net VSS 1meg\n"
}
append stub_event ".ends\n"

# Sequencer: 100 nA from VDD and 200 nA/V times Q. Buffers: 10 nA each.
set stub_netlist "* stand-in cells\n"
foreach size {small medium} {
    append stub_netlist ".subckt nasic_swbuf_$size VDD VSS IN OUT\nr1 VDD VSS 55meg\nr2 OUT VSS 1meg\n.ends\n"
}
append stub_netlist ".subckt nasic_clkgen VDD VSS VBN CLK CLKD1 CLKD2 $seq_nets\n"
foreach net $seq_outputs {
    set size [expr {[string match E* $net] ? "medium" : "small"}]
    append stub_netlist "x[string tolower $net] VDD VSS SEQ_$net [string tolower $net]_out nasic_swbuf_$size\n"
}
append stub_netlist ".ends\n.subckt nasic_seq $inputs $seq_outputs VDD VSS\nrsupply VDD VSS 5.5meg\ngq VDD VSS Q VSS 200n\n"
foreach net $seq_outputs {
    append stub_netlist "r_[string tolower $net] $net VSS 1meg\n"
}
append stub_netlist ".ends\n"

proc run_stub {name core_text} {
    global scratch stub_event stub_netlist here
    set root [file join $scratch $name root]
    write_file [file join $root cells nasic.spice] $core_text
    write_file [file join $root build seq nasic_seq_event.spice] $stub_event
    foreach deck {power.sp power_seq.sp} {
        file mkdir [file join $root benches]
        file copy -force [file join $here .. benches $deck] [file join $root benches $deck]
    }
    write_file [file join $scratch $name cells.spice] $stub_netlist
    write_file [file join $scratch $name header.spice] "* tt\n.temp 37\n.param vdd=0.55\n.param iref_scale=1.0\n.param delta_ff=21.0\n"
    set run_dir [file join $scratch $name run]
    file mkdir $run_dir
    write_file [file join $scratch $name main.tcl] [string cat \
        "source [list [file join $here .. benches power_run.tcl]]\n" \
        "set power::root [list $root]\n" \
        "if {\[catch {power::main {}} message\]} { puts stderr \$message; exit 1 }\n"]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run_dir
    set ::env(SIGNOFF_HEADER) [file join $scratch $name header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $scratch $name cells.spice]
    set ::env(SIGNOFF_VDD) 0.55
    set ::env(SIGNOFF_DELTA_FF) 21.0
    try {
        set output [exec tclsh [file join $scratch $name main.tcl] 2>@1]
    } finally {
        foreach variable [array names ::env SIGNOFF_*] {
            unset ::env($variable)
        }
        array set ::env $saved
    }
    return [power::log_figures $output {
        vdd_power_nw iref_power_nw vcm_power_nw clk_power_nw control_power_nw core_power_nw
        seq_power_nw seq_load_power_nw power_nw window_start_us window_stop_us
    }]
}

# VDD settles at 0.55 V less 2 kOhm times its current. CLK is high for half
# of each period and the window holds 8 periods. Q is high from 1660.025 us
# to the end of the window at 1975 us.
set vdd_node [expr {(0.55 - 2e3 * 5e-9) / (1 + 2e3 / 5.5e6)}]
set expected_vdd [expr {0.55 * ($vdd_node / 5.5e6 + 5e-9) * 1e9}]
set expected_vcm [expr {0.55 * 0.275 / 2.76e6 * 1e9}]
set expected_clk [expr {0.55 * 0.5 * 0.55 / 1.01e6 * 1e9}]
set expected_core [expr {$expected_vdd + 2.75 + $expected_vcm + $expected_clk}]
set q_high [expr {(1975 - 1660.025) / 625.0}]
set expected_seq [expr {0.55 * (100e-9 + 200e-9 * 0.55 * $q_high) * 1e9}]

test stub-bench {both runs and the sum give the worked figures} -constraints ngspice -body {
    set found [run_stub sourcing $stub_core]
    list [near [dict get $found vdd_power_nw] $expected_vdd 0.05] \
        [near [dict get $found iref_power_nw] 2.75 0.01] \
        [near [dict get $found vcm_power_nw] $expected_vcm 0.05] \
        [near [dict get $found clk_power_nw] $expected_clk 0.3] \
        [near [dict get $found control_power_nw] 0 0.001] \
        [near [dict get $found core_power_nw] $expected_core 0.4] \
        [near [dict get $found seq_power_nw] $expected_seq 0.1] \
        [near [dict get $found seq_load_power_nw] [expr {32 * 0.55 * 10}] 0.2] \
        [near [dict get $found power_nw] [expr {$expected_core + $expected_seq}] 0.5] \
        [dict get $found window_start_us] [dict get $found window_stop_us]
} -result {1 1 1 1 1 1 1 1 1 1350.0 1975.0}

test stub-outputs-differ {a sequencer whose output differs from the event view fails} -constraints ngspice -body {
    set saved_netlist $stub_netlist
    set stub_netlist [string map {{r_y_n Y_N VSS 1meg} {r_y_n Y_N VDD 1k}} $stub_netlist]
    try {
        run_stub differing $stub_core
    } finally {
        set stub_netlist $saved_netlist
    }
} -returnCodes error -match glob -result {*16 of 512 output samples differ*}

test stub-vcm-returned {current returned into VCM counts nothing} -constraints ngspice -body {
    set found [run_stub returning [string map {{rcm VCM VSS 2.75meg} {rcm VDD VCM 2.75meg}} $stub_core]]
    set vdd_node [expr {(0.55 - 2e3 * 5e-9 + 2e3 * 0.275 / 2.76e6) / (1 + 2e3 / 5.5e6 + 2e3 / 2.76e6)}]
    list [near [dict get $found vcm_power_nw] 0 1e-9] \
        [near [dict get $found vdd_power_nw] [expr {0.55 * ($vdd_node / 5.5e6 + 5e-9 + ($vdd_node - 0.275) / 2.76e6) * 1e9}] 0.1]
} -result {1 1}

# SUMMARY

if {![info exists ::env(POWER_TEST_KEEP)]} {
    file delete -force $scratch
}

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
