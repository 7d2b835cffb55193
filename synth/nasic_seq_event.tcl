set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv outdir
if {$outdir eq {}} {
    error "usage: tcl synth/nasic_seq_event.tcl OUTDIR"
}
set top nasic_seq
file mkdir $outdir

# READ
yosys read_verilog -sv [file join $root rtl $top.sv]
yosys hierarchy -check -top $top

# MAP
# The gap and window blocks are mapped on their own and only then merged, as
# in the kit netlist. Mapped together, abc turned the phase-1 start window
# into a product of sums whose clock paths differ by one gate, which gave
# C3BR_N a 1 ps pulse at the end of phase 1.
yosys synth -top $top
yosys dffunmap
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys hierarchy -top $top
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

# WRITE
# Connections, constants and undefined bits become cells of their own, so that
# every line of the BLIF file is a .subckt the netlist tool can map.
yosys write_blif -icells -buf {$_BUF_} A Y -true {$_TIEHI_} Y -false {$_TIELO_} Y \
    -undef {$_UNDEF_} Y [file join $outdir nasic_seq_event.blif]
