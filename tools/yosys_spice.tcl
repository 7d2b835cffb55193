# KIT SUBCIRCUITS

proc kit_cells {spice} {
    set f [open $spice]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set cells [dict create]
    set name {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name ports [lrange $words 2 end]
            dict set cells $name devices 0
        } elseif {$key eq ".ends"} {
            set name {}
        } elseif {$name ne {} && [string match -nocase {[xm]*} $key]} {
            dict with cells $name { incr devices }
        }
    }
    if {[dict size $cells] == 0} {
        error "no .subckt found in $spice"
    }
    return $cells
}

# Blackbox modules whose port order is the kit's SPICE order, so that
# write_spice lists nodes the way the kit subcircuits expect them.
proc write_stubs {cells file} {
    set out [open $file w]
    dict for {name cell} $cells {
        set decl {}
        foreach pin [dict get $cell ports] {
            if {$pin in {VDD VSS}} {
                lappend decl "inout $pin"
            } elseif {$pin in {X Y Z Q Q_N GCLK L_HI L_LO}} {
                lappend decl "output $pin"
            } elseif {$pin eq "CLK"} {
                lappend decl "(* clkbuf_sink *) input $pin"
            } else {
                lappend decl "input $pin"
            }
        }
        puts $out "(* blackbox *)"
        puts $out "module $name ([join $decl {, }]);"
        puts $out "endmodule"
    }
    close $out
}

# NETLIST CHECK

# Every instance must name a kit cell, give it exactly its number of nodes
# and put the supplies where the kit has them.
proc check_netlist {netlist top cells} {
    set f [open $netlist]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set header {}
    set count 0
    set devices 0
    set flops 0
    set errors {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $top} {
            set header [lrange $words 2 end]
        } elseif {$key in {.ends .end}} {
            continue
        } elseif {[string index $key 0] eq "x"} {
            set type [lindex $words end]
            set nodes [lrange $words 1 end-1]
            if {![dict exists $cells $type]} {
                lappend errors "[lindex $words 0]: $type is not a kit cell"
                continue
            }
            set ports [dict get $cells $type ports]
            if {[llength $nodes] != [llength $ports]} {
                lappend errors "[lindex $words 0]: $type has [llength $ports] ports, [llength $nodes] nodes given"
                continue
            }
            foreach port $ports node $nodes {
                if {($port in {VDD VSS}) && $node ne $port} {
                    lappend errors "[lindex $words 0]: $type pin $port is on $node"
                }
            }
            incr count
            incr devices [dict get $cells $type devices]
            if {[string match sg13g2_df* $type]} {
                incr flops
            }
        } else {
            lappend errors "unexpected line: $line"
        }
    }
    if {[lrange $header end-1 end] ne {VDD VSS}} {
        lappend errors "subckt $top does not end with VDD VSS: $header"
    }
    if {$count == 0} {
        lappend errors "no cell instances in $netlist"
    }
    if {[llength $errors]} {
        error [join $errors "\n"]
    }
    return [list cells $count flops $flops transistors $devices ports $header]
}
