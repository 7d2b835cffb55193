set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv pdk outdir
if {$pdk eq {} || $outdir eq {}} {
    error "usage: tcl synth/nasic_seq.tcl PDK_ROOT OUTDIR"
}
set stdcell [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice [file join $stdcell spice sg13g2_stdcell.spice]
set top nasic_seq
foreach path [list $liberty $kit_spice] {
    if {![file readable $path]} {
        error "missing $path"
    }
}

source [file join $root tools yosys_spice.tcl]
set cells [kit_cells $kit_spice]
file mkdir $outdir
set stubs [file join $outdir kit_stubs.v]
write_stubs $cells $stubs

# READ
yosys read_verilog -lib $stubs
# read_slang lists registered ports first, so the Verilog frontend is used
# to keep the declared port order.
yosys read_verilog -sv [file join $root rtl $top.sv]
yosys hierarchy -check -top $top
set declared {}
foreach line [split [yosys tee -q -s result.string portlist $top] "\n"] {
    if {[regexp {^(input|output|inout) \S+ (\S+)$} [string trim $line] -> dir name]} {
        lappend declared $name
    }
}

# MAP
# Only the low-drive cells are offered to the mapper. Transistor count sets
# the simulation time of the whole modulator, and the area script of abc
# gave the fewest transistors.
set dont_use {
    *_2 *_4 *_8 *_16 sg13g2_dfrbp_* sg13g2_sdf* sg13g2_lgcp*
    sg13g2_slgcp* sg13g2_dlygate* sg13g2_dlhq* sg13g2_dlhr_* sg13g2_dllr_* sg13g2_ebufn* sg13g2_einvn* sg13g2_sighold sg13g2_antennanp
    sg13g2_decap* sg13g2_fill* sg13g2_tie* sg13g2_buf_1 sg13g2_mux4*
}
set exclude {}
foreach pattern $dont_use {
    lappend exclude -dont_use $pattern
}
yosys synth -top $top
yosys dfflibmap -liberty $liberty {*}$exclude

# The bench CLK has 50 ns edges, which at 0.5 V is many gate delays. A slow
# edge at the flops lets count[0] race through to count[1], so CLK enters
# through one buffer, which feeds the gap block, and a second buffer clocks
# the flops. The second buffer also holds the state back behind the gap.
yosys clkbufmap -buf sg13g2_buf_1 X:A
yosys cd $top
set flop_buffer [lindex [split [string trim [yosys tee -q -s result.string select -list t:sg13g2_buf_1]] /] end]
yosys add -wire clk_in 1
yosys connect -set clk_in CLK
yosys connect -nomap -port gap CLK clk_in
yosys connect -nomap -port $flop_buffer A clk_in
yosys insbuf -buf sg13g2_buf_1 A X w:clk_in
yosys cd
yosys abc -liberty $liberty {*}$exclude -script {+strash;ifraig;dc2;dch,-f;map,-a;topo}

# The gap and window blocks are mapped on their own and only then merged
# into the top.
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys hierarchy -top $top
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Two ports of the same function would share one net, which write_spice joins
# with a voltage source. A buffer drives the second port instead.
yosys insbuf -buf sg13g2_buf_1 A X o:*
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert -mapped

# SUPPLIES
yosys cd $top
yosys add -inout VDD 1
yosys add -inout VSS 1
foreach cell [yosys tee -q -s result.string select -list t:sg13g2_*] {
    set name [lindex [split $cell /] end]
    yosys connect -port $name VDD VDD
    yosys connect -port $name VSS VSS
}
yosys cd

# WRITE
# write_spice prints the top module bare, without .subckt lines.
set netlist [file join $outdir $top.spice]
yosys setattr -mod -unset top $top
yosys write_spice -pos VDD -neg VSS $netlist
yosys write_verilog -noattr [file join $outdir $top.v]

set result [check_netlist $netlist $top $cells]
if {[dict get $result ports] ne [concat $declared VDD VSS]} {
    error "port order of $netlist differs from the RTL: [dict get $result ports]"
}
puts "nasic_seq: [dict get $result cells] cells, [dict get $result flops] flops,\
    [dict get $result transistors] transistors"
