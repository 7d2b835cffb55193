namespace eval bitstream {
    namespace export read_text read_bits sinc2_mean rect_mean fit_line inl worst is_number as_double
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# NUMBERS

# Decimal text only, so Inf, NaN, hex and octal forms are refused rather than
# taken by expr, which reads 010 as eight.
proc bitstream::is_number {text} {
    variable number_pattern
    return [regexp -- $number_pattern $text]
}

proc bitstream::as_double {text} {
    if {![is_number $text]} {
        error "\"$text\" is not a number"
    }
    scan $text %g value
    return $value
}

proc bitstream::doubles {caller values} {
    set result {}
    foreach value $values {
        if {![is_number $value]} {
            error "$caller: \"$value\" is not a number"
        }
        scan $value %g converted
        lappend result $converted
    }
    return $result
}

proc bitstream::last_values {caller bits length} {
    set count [llength $bits]
    if {$count == 0} {
        error "$caller: no values"
    }
    if {$length eq ""} {
        set length $count
    }
    if {![regexp {^\+?[0-9]+$} $length]} {
        error "$caller: length \"$length\" is not a positive integer"
    }
    scan $length %d length
    if {$length < 1} {
        error "$caller: length $length is not a positive integer"
    }
    if {$length > $count} {
        error "$caller: length $length exceeds the $count values given"
    }

    set values [doubles $caller $bits]
    return [lrange $values end-[expr {$length - 1}] end]
}

# BITSTREAM FILES

# The message names the file and the system's reason, without Tcl's prefix.
proc bitstream::read_text {caller path} {
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        error "${caller}cannot read $path: $message"
    }
    return $text
}

proc bitstream::read_bits {path} {
    set text [read_text "read_bits: " $path]

    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "read_bits: $path:$line_number: expected \"index value\", read \"[string trim $line]\""
        }
        lassign $fields index value
        if {![is_number $index]} {
            error "read_bits: $path:$line_number: index \"$index\" is not a number"
        }
        if {![is_number $value] || abs([as_double $value]) != 1.0} {
            error "read_bits: $path:$line_number: value \"$value\" is not +1 or -1"
        }
        lappend values [as_double $value]
    }

    if {[llength $values] == 0} {
        error "read_bits: $path holds no conversions"
    }
    return $values
}

# MEANS

# The triangle spans all N values (boxcars of N/2 and N/2 + 1 for even N), so
# no sample is dropped and an alternating stream of even length gives exactly 0.
proc bitstream::sinc2_mean {bits {length ""}} {
    set values [last_values sinc2_mean $bits $length]
    set count [llength $values]
    set sum 0.0
    set total 0
    set k 0
    foreach value $values {
        set weight [expr {min($k + 1, $count - $k)}]
        set sum [expr {$sum + $weight * $value}]
        incr total $weight
        incr k
    }
    return [expr {$sum / $total}]
}

proc bitstream::rect_mean {bits {length ""}} {
    set values [last_values rect_mean $bits $length]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# LINE FIT AND INL

proc bitstream::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit_line: $count x values but [llength $ys] y values"
    }
    if {$count < 2} {
        error "fit_line: needs at least 2 points, got $count"
    }
    set xs [doubles fit_line $xs]
    set ys [doubles fit_line $ys]
    set first [lindex $xs 0]
    if {[lsearch -exact -real -not $xs $first] < 0} {
        error "fit_line: every x equals $first, so the slope is undefined"
    }

    set x_sum 0.0
    set y_sum 0.0
    foreach x $xs y $ys {
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_mean [expr {$x_sum / $count}]
    set y_mean [expr {$y_sum / $count}]

    set xx 0.0
    set xy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $x_mean}]
        set xx [expr {$xx + $dx * $dx}]
        set xy [expr {$xy + $dx * ($y - $y_mean)}]
    }
    set slope [expr {$xy / $xx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

proc bitstream::inl {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    set largest -1.0
    set worst_index -1
    set index 0
    foreach x [doubles inl $xs] y [doubles inl $ys] {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $largest} {
            set largest $deviation
            set worst_index $index
        }
        incr index
    }
    return [list $largest $worst_index]
}

# FIGURES

proc bitstream::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set values [doubles worst $values]
    set chosen [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}
