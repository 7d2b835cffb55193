package require Tcl 8.6

namespace eval xspice {
    # Gate delay and the 10-90 % output edges of sg13g2_inv_1 into 5 fF at
    # tt, 0.55 V and 37 C (1.85 ns rising, 1.69 ns falling). The dac_bridge
    # ramps linearly over its whole swing, so its times are those over 0.8.
    # Every event forces an analog time point, and the step regrows from the
    # spacing of the events. With 1 ps a gate the step restarted from a
    # fraction of a picosecond after each edge; 100 ps a gate cut the time
    # points of a conversion by 8 % (design notes, cost of a conversion,
    # second round) and keeps the logic's own delay to a few nanoseconds,
    # against gaps of 50 ns or more.
    variable gate_delay 1e-10
    variable clk_delay 9e-10   ;# plus the 100 ps output delay
    variable edge_rise 2.32e-9
    variable edge_fall 2.11e-9

    # Yosys cell, XSPICE model, inputs, inverted inputs
    variable gates {
        $_BUF_    {d_buffer   A     {}}
        $_NOT_    {d_inverter A     {}}
        $_AND_    {d_and      {A B} {}}
        $_NAND_   {d_nand     {A B} {}}
        $_OR_     {d_or       {A B} {}}
        $_NOR_    {d_nor      {A B} {}}
        $_XOR_    {d_xor      {A B} {}}
        $_XNOR_   {d_xnor     {A B} {}}
        $_ANDNOT_ {d_and      {A B} B}
        $_ORNOT_  {d_or       {A B} B}
    }
}

proc xspice::read_text {who path} {
    if {[catch {open $path} f]} {
        error "$who: cannot read $path: [string trim [lindex [split $f :] end]]"
    }
    set text [read $f]
    close $f
    return $text
}

# BLIF

# Only the forms written by synth/nasic_seq_event.tcl are accepted: one model
# whose every line is a .subckt of a Yosys internal cell.
proc xspice::read_blif {path} {
    set text [string map {"\\\n" " "} [read_text read_blif $path]]
    set model {}
    set inputs {}
    set outputs {}
    set cells {}
    set ended 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq {}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set where "read_blif: $path:$number"
        if {$ended} {
            error "$where: text after .end"
        }
        switch -- [lindex $words 0] {
            .model {
                if {$model ne {} || [llength $words] != 2} {
                    error "$where: expected one \".model NAME\", read \"$line\""
                }
                set model [lindex $words 1]
            }
            .inputs {
                lappend inputs {*}[lrange $words 1 end]
            }
            .outputs {
                lappend outputs {*}[lrange $words 1 end]
            }
            .subckt {
                if {[llength $words] < 3} {
                    error "$where: .subckt without connections: \"$line\""
                }
                set pins [dict create]
                foreach word [lrange $words 2 end] {
                    if {![regexp {^([^=]+)=([^=]+)$} $word -> pin net] || [dict exists $pins $pin]} {
                        error "$where: bad connection \"$word\""
                    }
                    dict set pins $pin $net
                }
                lappend cells [list [lindex $words 1] $pins $number]
            }
            .end {
                set ended 1
            }
            default {
                error "$where: cannot map \"$line\""
            }
        }
        if {$model eq {}} {
            error "$where: \"$line\" before .model"
        }
    }
    if {$model eq {}} {
        error "read_blif: $path holds no model"
    }
    if {!$ended} {
        error "read_blif: $path has no .end"
    }
    if {[llength $outputs] == 0} {
        error "read_blif: $path has no outputs"
    }
    return [dict create model $model inputs $inputs outputs $outputs cells $cells]
}

# LIBERTY

# Pin capacitance in pF of every input pin, keyed by cell and pin.
proc xspice::read_liberty {path} {
    set text [regsub -all {/\*.*?\*/} [read_text read_liberty $path] {}]
    set text [string map {"\\\n" " "} $text]
    set stack {}
    set cell {}
    set pin {}
    set caps [dict create]
    foreach line [split $text "\n"] {
        set opens [regexp -all {\{} $line]
        if {$opens > 0 && [regexp {^\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{} $line -> group name]} {
            lappend stack $group
            incr opens -1
            if {$group eq "cell" && [llength $stack] == 2} {
                set cell $name
            } elseif {$group eq "pin" && [llength $stack] == 3} {
                set pin $name
            }
        } elseif {[llength $stack] == 3 && [lindex $stack end] eq "pin"
                && [regexp {^\s*capacitance\s*:\s*([^;\s]+)\s*;} $line -> value]} {
            if {![string is double -strict $value]} {
                error "read_liberty: $path: capacitance of $cell/$pin is \"$value\""
            }
            dict set caps $cell $pin $value
        }
        for {} {$opens > 0} {incr opens -1} {
            lappend stack {}
        }
        foreach - [regexp -all -inline {\}} $line] {
            if {[llength $stack] == 0} {
                error "read_liberty: $path: unbalanced \"\}\""
            }
            set stack [lrange $stack 0 end-1]
        }
    }
    if {[llength $stack] != 0} {
        error "read_liberty: $path ends inside a group"
    }
    if {[dict size $caps] == 0} {
        error "read_liberty: $path gives no pin capacitance"
    }
    return $caps
}

# KIT NETLIST

# Port order and instances of the kit-mapped Verilog netlist of the top.
proc xspice::read_kit_verilog {path top} {
    set text [read_text read_kit_verilog $path]
    set text [regsub -all {/\*.*?\*/} $text {}]
    set text [regsub -all -line {//.*$} $text {}]
    if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule" $text -> header body]} {
        error "read_kit_verilog: $path has no module $top"
    }
    set ports [regexp -all -inline {[^\s,]+} $header]
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq {} || [regexp {^(input|output|inout|wire)\M} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            if {$right in $ports} {
                error "read_kit_verilog: $path: port $right is assigned to $left"
            }
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> type name connections]} {
            error "read_kit_verilog: $path: cannot read \"$statement\""
        }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            dict set pins $pin $net
        }
        if {[dict size $pins] == 0} {
            error "read_kit_verilog: $path: $name has no named connections"
        }
        lappend instances [list $type $name $pins]
    }
    if {[llength $instances] == 0} {
        error "read_kit_verilog: $path: module $top has no instances"
    }
    return [dict create ports $ports instances $instances]
}

# Kit pins on every input port and their summed capacitance in pF.
proc xspice::input_loads {kit caps inputs} {
    set loads [dict create]
    foreach input $inputs {
        dict set loads $input {0.0 0}
    }
    foreach instance [dict get $kit instances] {
        lassign $instance type name pins
        dict for {pin net} $pins {
            if {![dict exists $loads $net]} {
                continue
            }
            if {![dict exists $caps $type $pin]} {
                error "input_loads: no capacitance for $type pin $pin ($name on $net)"
            }
            lassign [dict get $loads $net] total count
            dict set loads $net [list [expr {$total + [dict get $caps $type $pin]}] [incr count]]
        }
    }
    return $loads
}

# PORT ORDER

# The kit netlist gives the declared order. BLIF lists inputs and outputs
# apart, each in the declared order, which is checked against it.
proc xspice::port_order {blif kit} {
    set ports [dict get $kit ports]
    if {[lrange $ports end-1 end] ne {VDD VSS}} {
        error "port_order: kit netlist ports do not end with VDD VSS: $ports"
    }
    set ports [lrange $ports 0 end-2]
    set inputs [dict get $blif inputs]
    set outputs [dict get $blif outputs]
    foreach port [concat $inputs $outputs] {
        if {$port ni $ports} {
            error "port_order: port $port is missing from the kit netlist"
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs} {
            error "port_order: port $port is missing from the BLIF model"
        }
    }
    if {[llength $ports] != [llength [concat $inputs $outputs]]} {
        error "port_order: a port is listed twice"
    }
    set kit_inputs [lmap port $ports {expr {$port in $inputs ? $port : [continue]}}]
    set kit_outputs [lmap port $ports {expr {$port in $outputs ? $port : [continue]}}]
    if {$kit_inputs ne $inputs || $kit_outputs ne $outputs} {
        error "port_order: BLIF order \"$inputs\" / \"$outputs\" differs from the kit netlist \"$ports\""
    }
    return [concat $ports VDD VSS]
}

# NETLIST

proc xspice::node_name {net used} {
    set node [regsub -all {[^A-Za-z0-9_]} [regsub -all {\[(\d+)\]} $net {_\1}] _]
    set base $node
    set suffix 1
    while {[dict exists $used $node]} {
        set node ${base}_[incr suffix]
    }
    return $node
}

proc xspice::format_farad {picofarad} {
    return [format %.4gf [expr {$picofarad * 1000.0}]]
}

# One flop or latch name, such as $_DFF_PN0_ or $_DLATCH_NN0_: the clock or
# enable polarity, then optional set and reset.
proc xspice::storage_cell {type} {
    if {[regexp {^\$_DFF_([PN])_$} $type -> clock]} {
        return [list d_dff C $clock {} {} {} {} 0]
    }
    if {[regexp {^\$_DFF_([PN])([PN])([01])_$} $type -> clock level value]} {
        if {$value} {
            return [list d_dff C $clock R $level {} {} 1]
        }
        return [list d_dff C $clock {} {} R $level 0]
    }
    if {[regexp {^\$_DFFSR_([PN])([PN])([PN])_$} $type -> clock set reset]} {
        return [list d_dff C $clock S $set R $reset 0]
    }
    if {[regexp {^\$_DLATCH_([PN])_$} $type -> enable]} {
        return [list d_dlatch E $enable {} {} {} {} 0]
    }
    if {[regexp {^\$_DLATCH_([PN])([PN])([01])_$} $type -> enable level value]} {
        if {$value} {
            return [list d_dlatch E $enable R $level {} {} 1]
        }
        return [list d_dlatch E $enable {} {} R $level 0]
    }
    if {[regexp {^\$_DLATCHSR_([PN])([PN])([PN])_$} $type -> enable set reset]} {
        return [list d_dlatch E $enable S $set R $reset 0]
    }
    return {}
}

proc xspice::netlist {blif kit caps {source {}}} {
    variable gates
    variable gate_delay
    variable clk_delay
    variable edge_rise
    variable edge_fall

    set ports [port_order $blif $kit]
    set inputs [dict get $blif inputs]
    set outputs [dict get $blif outputs]
    set loads [input_loads $kit $caps $inputs]

    # Digital nodes. Port nets get their own names because the analog pins
    # keep the port names.
    set used [dict create VDD 1 VSS 1]
    foreach port $ports {
        dict set used $port 1
    }
    set nodes [dict create]
    foreach port [concat $inputs $outputs] {
        set node [node_name dig_$port $used]
        dict set used $node 1
        dict set nodes $port $node
    }
    set drivers [dict create]
    foreach input $inputs {
        dict set drivers $input "input $input"
    }

    # Cells
    set lines {}
    set models [dict create]
    set undefined {}
    set count 0
    foreach cell [dict get $blif cells] {
        lassign $cell type pins number
        set where "netlist: BLIF line $number, $type"
        set reads {}
        set writes {}
        set storage [storage_cell $type]
        if {[dict exists $gates $type]} {
            lassign [dict get $gates $type] model needed inverted
            set expected [concat $needed Y]
        } elseif {$storage ne {}} {
            lassign $storage model
            set expected [lsearch -all -inline -not [list D Q {*}[lmap {port level} [lrange $storage 1 6] {set port}]] {}]
        } elseif {$type in {$_TIEHI_ $_TIELO_ $_UNDEF_}} {
            set expected Y
        } else {
            error "$where: unknown cell type"
        }
        if {[lsort [dict keys $pins]] ne [lsort $expected]} {
            error "$where: pins [lsort [dict keys $pins]], expected [lsort $expected]"
        }
        dict for {pin net} $pins {
            if {$net ni [dict keys $nodes]} {
                dict set nodes $net [node_name $net $used]
                dict set used [dict get $nodes $net] 1
            }
        }
        set output [dict get $pins [expr {$type in {$_TIEHI_ $_TIELO_ $_UNDEF_} || $storage eq {} ? "Y" : "Q"}]]
        if {[dict exists $drivers $output]} {
            error "$where: net $output is also driven by [dict get $drivers $output]"
        }
        dict set drivers $output "BLIF line $number"
        set out [dict get $nodes $output]
        incr count

        switch -- $type {
            $_TIEHI_ {
                dict set models seq_one "d_pullup"
                lappend lines "a_one_$count $out seq_one"
                continue
            }
            $_TIELO_ {
                dict set models seq_zero "d_pulldown"
                lappend lines "a_zero_$count $out seq_zero"
                continue
            }
            $_UNDEF_ {
                lappend undefined $output
                continue
            }
        }

        if {[dict exists $gates $type]} {
            set terms {}
            foreach pin $needed {
                set term [dict get $nodes [dict get $pins $pin]]
                lappend terms [expr {$pin in $inverted ? "~$term" : $term}]
            }
            set name seq_[string range $model 2 end]
            dict set models $name "${model}(rise_delay=$gate_delay fall_delay=$gate_delay)"
            if {[llength $terms] > 1} {
                set terms "\[[join $terms]\]"
            }
            lappend lines "a_gate_$count $terms $out $name"
            continue
        }

        lassign $storage model clock_pin clock set_pin set_level reset_pin reset_level value
        set terms [list [dict get $nodes [dict get $pins D]]]
        lappend terms [expr {$clock eq "N" ? "~" : ""}][dict get $nodes [dict get $pins $clock_pin]]
        foreach pin [list $set_pin $reset_pin] level [list $set_level $reset_level] {
            if {$pin eq {}} {
                lappend terms NULL
            } else {
                lappend terms [expr {$level eq "N" ? "~" : ""}][dict get $nodes [dict get $pins $pin]]
            }
        }
        lappend terms $out NULL
        if {$model eq "d_dff"} {
            set name seq_flop$value
            dict set models $name "d_dff(clk_delay=$clk_delay set_delay=$gate_delay\
                reset_delay=$gate_delay rise_delay=$gate_delay fall_delay=$gate_delay ic=$value)"
            lappend lines "a_flop_$count [join $terms] $name"
        } else {
            set name seq_latch$value
            dict set models $name "d_dlatch(data_delay=$gate_delay enable_delay=$gate_delay\
                set_delay=$gate_delay reset_delay=$gate_delay rise_delay=$gate_delay\
                fall_delay=$gate_delay ic=$value)"
            lappend lines "a_latch_$count [join $terms] $name"
        }
    }

    # Every net read must have exactly one driver, and undefined ones none.
    foreach cell [dict get $blif cells] {
        lassign $cell type pins number
        dict for {pin net} $pins {
            if {$pin in {Y Q}} {
                continue
            }
            if {$net in $undefined} {
                error "netlist: BLIF line $number, $type reads an undefined value on $net"
            }
            if {![dict exists $drivers $net]} {
                error "netlist: BLIF line $number, $type reads $net, which nothing drives"
            }
        }
    }
    foreach output $outputs {
        if {$output in $undefined} {
            error "netlist: output $output is undefined"
        }
        if {![dict exists $drivers $output]} {
            error "netlist: output $output has no driver"
        }
    }

    # SUBCIRCUIT
    set text "* XSPICE event-driven netlist of [dict get $blif model], generated by tools/xspice_netlist.tcl"
    if {$source ne {}} {
        append text " from $source"
    }
    set subckt [dict get $blif model]_event
    append text "\n\n.subckt $subckt [join $ports]\n"

    append text "\n* INPUT BRIDGES\n"
    append text "* The threshold is VDD/2 with no undefined band. The capacitor loads each\n"
    append text "* pin like the kit gates it stands for (Liberty typ 1.20 V pin capacitance).\n"
    append text ".model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}\
        rise_delay=$gate_delay fall_delay=$gate_delay)\n"
    foreach input $inputs {
        lassign [dict get $loads $input] total pins
        set farad [format_farad $total]
        append text "* $input: $pins kit [expr {$pins == 1 ? "pin" : "pins"}], $farad\n"
        append text "a_in_$input \[$input\] \[[dict get $nodes $input]\] seq_adc\n"
        if {$pins > 0} {
            append text "c_in_$input $input VSS $farad\n"
        }
    }

    append text "\n* OUTPUT BRIDGES\n"
    append text "* Edges of sg13g2_inv_1 into 5 fF at tt 0.55 V, 1.85 ns rising and 1.69 ns\n"
    append text "* falling from 10 to 90 %, spread over the whole ramp. An unknown state\n"
    append text "* goes to VDD/2, which leaves every switch it reaches half on and shows in\n"
    append text "* the checks, where 0 would silently turn the active-low switches on.\n"
    append text ".model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}\
        t_rise=$edge_rise t_fall=$edge_fall)\n"
    foreach output $outputs {
        append text "a_out_$output \[[dict get $nodes $output]\] \[$output\] seq_dac\n"
    }

    append text "\n* LOGIC\n"
    append text "* Gates and latches switch after 0.1 ns, the flops 1 ns after CLK rises, so\n"
    append text "* the latches have closed before the state moves.\n"
    dict for {name model} [lsort -stride 2 $models] {
        append text ".model $name $model\n"
    }
    append text [join $lines "\n"]\n
    append text "\n.ends $subckt\n"
    return $text
}

# Written beside the target and renamed, so a failed run leaves no netlist.
proc xspice::write_netlist {blif_path kit_path liberty_path output} {
    set blif [read_blif $blif_path]
    set kit [read_kit_verilog $kit_path [dict get $blif model]]
    set caps [read_liberty $liberty_path]
    set text [netlist $blif $kit $caps [file tail $blif_path]]
    set partial $output.partial
    set f [open $partial w]
    if {[catch {puts -nonewline $f $text; close $f} message]} {
        catch {close $f}
        file delete -force $partial
        error "write_netlist: cannot write $output: $message"
    }
    file rename -force $partial $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/xspice_netlist.tcl BLIF KIT_VERILOG LIBERTY OUTPUT"
        exit 2
    }
    lassign $argv blif_path kit_path liberty_path output
    file delete -force $output
    if {[catch {xspice::write_netlist $blif_path $kit_path $liberty_path $output} message]} {
        puts stderr $message
        exit 1
    }
}
