source [file join [file dirname [file normalize [info script]]] .. tools bitstream.tcl]

proc fail {message} {
    puts stderr "post_modulator: $message"
    exit 1
}

# Each name must stand on its own line as "name = number", as meas and print
# write it. A repeat of the same value is allowed, a different one is not.
proc log_values {path names} {
    set text [bitstream::read_text "" $path]

    set found [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name token rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![bitstream::is_number $token] || ![regexp {^(\s+\w+\s*=.*)?\s*$} $rest]} {
            error "$path:$line_number: $name line is garbled: \"[string trim $line]\""
        }
        dict lappend found $name [bitstream::as_double $token]
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no \"$name = number\" line"
        }
        set distinct [lsort -real -unique [dict get $found $name]]
        if {[llength $distinct] > 1} {
            error "$path: $name has different values ([join $distinct {, }])"
        }
        dict set result $name [lindex $distinct 0]
    }
    return $result
}

# INPUTS

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $env(SIGNOFF_DIR)

if {[catch {
    set bits [bitstream::read_bits [file join $run_dir bits.txt]]
    set found [log_values [file join $run_dir run.log] {cs_ff delta_ff_set record_length}]
} message]} {
    fail $message
}
set record_length [dict get $found record_length]
if {[llength $bits] != $record_length} {
    fail "bits.txt holds [llength $bits] conversions where the deck asked for [format %g $record_length]"
}
set cs_ff [dict get $found cs_ff]
set delta_ff_set [dict get $found delta_ff_set]
if {$cs_ff <= 0.0} {
    fail "cs_ff = $cs_ff fF must be positive"
}

# FIGURES

set mean_y [bitstream::sinc2_mean $bits [llength $bits]]
set mean_ff [expr {$mean_y * $cs_ff}]
set mean_error_ff [expr {abs($mean_ff - $delta_ff_set)}]

puts [format "mean_y = %.10g" $mean_y]
puts [format "mean_ff = %.10g" $mean_ff]
puts [format "mean_error_ff = %.10g" $mean_error_ff]
