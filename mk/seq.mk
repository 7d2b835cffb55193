# SEQUENCER
SEQ_NETLIST := $(BUILD)/seq/nasic_seq.spice

seq: $(SEQ_NETLIST)

# abc can hang with a TMPDIR it can't write, so /tmp is given. A failed run
# leaves no netlist behind.
$(SEQ_NETLIST): rtl/nasic_seq.sv synth/nasic_seq.tcl tools/yosys_spice.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(dir $@)yosys.log \
	  -p 'tcl synth/nasic_seq.tcl $(PDK_ROOT) $(dir $@)' || { rm -f $@; exit 1; }
	@test -s $@
