# SEQUENCER
SEQ_NETLIST := $(BUILD)/seq/nasic_seq.spice
SEQ_EVENT := $(BUILD)/seq/nasic_seq_event.spice
SEQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

seq: $(SEQ_NETLIST) $(SEQ_EVENT)

# abc can hang with a TMPDIR it can't write, so /tmp is given. A failed run
# leaves no netlist behind.
$(SEQ_NETLIST): rtl/nasic_seq.sv synth/nasic_seq.tcl tools/yosys_spice.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(dir $@)yosys.log \
	  -p 'tcl synth/nasic_seq.tcl $(PDK_ROOT) $(dir $@)' || { rm -f $@; exit 1; }
	@test -s $@

# The event netlist loads its inputs like the kit netlist, so it is built
# after it, from its Verilog.
$(SEQ_EVENT): rtl/nasic_seq.sv synth/nasic_seq_event.tcl tools/xspice_netlist.tcl $(SEQ_NETLIST)
	@mkdir -p $(dir $@)
	@rm -f $@ $(dir $@)nasic_seq_event.blif
	TMPDIR=/tmp yosys -q -l $(dir $@)yosys_event.log \
	  -p 'tcl synth/nasic_seq_event.tcl $(dir $@)' || { rm -f $@; exit 1; }
	tclsh tools/xspice_netlist.tcl $(dir $@)nasic_seq_event.blif $(dir $@)nasic_seq.v \
	  $(SEQ_LIBERTY) $@ || { rm -f $@; exit 1; }
	@test -s $@
