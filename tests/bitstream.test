package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tools bitstream.tcl]

# STREAMS

proc alternating {count first} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [expr {$i % 2 ? -$first : $first}]
    }
    return $bits
}

# First-order loop with its state bounded by 2, so the plain mean is within 2/count of level.
proc delta_sigma {level count} {
    set state 0.0
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {$state >= 0.0 ? 1.0 : -1.0}]
        lappend bits $bit
        set state [expr {$state + $level - $bit}]
    }
    return $bits
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc near_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values wanted $expected {
        if {![near $value $wanted $tolerance]} {
            return 0
        }
    }
    return 1
}

# SINC2 MEAN

test sinc2-1.1 {constant +1 stream} {
    bitstream::sinc2_mean [lrepeat 256 1]
} 1.0

test sinc2-1.2 {constant -1 stream} {
    bitstream::sinc2_mean [lrepeat 256 -1]
} -1.0

test sinc2-1.3 {alternating stream of even length, starting at +1} {
    bitstream::sinc2_mean [alternating 256 1]
} 0.0

test sinc2-1.4 {alternating stream of even length, starting at -1} {
    bitstream::sinc2_mean [alternating 128 -1]
} 0.0

test sinc2-2.1 {weights for N = 4 are 1 2 2 1 over 6} {
    set weights {}
    foreach position {0 1 2 3} {
        set impulse [lrepeat 4 0]
        lset impulse $position 1
        lappend weights [bitstream::sinc2_mean $impulse]
    }
    near_list $weights [list [expr {1/6.0}] [expr {2/6.0}] [expr {2/6.0}] [expr {1/6.0}]] 1e-15
} 1

test sinc2-2.2 {weights for N = 5 are 1 2 3 2 1 over 9} {
    set weights {}
    foreach position {0 1 2 3 4} {
        set impulse [lrepeat 5 0]
        lset impulse $position 1
        lappend weights [bitstream::sinc2_mean $impulse]
    }
    near_list $weights [list [expr {1/9.0}] [expr {2/9.0}] [expr {3/9.0}] [expr {2/9.0}] [expr {1/9.0}]] 1e-15
} 1

test sinc2-2.3 {short streams by hand} {
    list [near [bitstream::sinc2_mean {1 1 1 -1}] [expr {4/6.0}] 1e-15] \
        [near [bitstream::sinc2_mean {1 -1 1 1}] [expr {2/6.0}] 1e-15] \
        [near [bitstream::sinc2_mean {-1 -1 1 -1 -1}] [expr {-3/9.0}] 1e-15]
} {1 1 1}

test sinc2-3.1 {delta-sigma stream at 0.25 over 256} -body {
    set mean [bitstream::sinc2_mean [delta_sigma 0.25 256]]
    list [near $mean 0.25 0.01] $mean
} -match glob -result {1 *}

test sinc2-3.2 {delta-sigma stream at -0.3 over 256} -body {
    set mean [bitstream::sinc2_mean [delta_sigma -0.3 256]]
    list [near $mean -0.3 0.01] $mean
} -match glob -result {1 *}

test sinc2-3.3 {delta-sigma stream at 0.25 over 128} -body {
    set mean [bitstream::sinc2_mean [delta_sigma 0.25 128]]
    list [near $mean 0.25 0.01] $mean
} -match glob -result {1 *}

test sinc2-3.4 {a stream that is mostly -1 gives a negative mean} {
    set mean [bitstream::sinc2_mean [delta_sigma -0.8 256]]
    list [expr {$mean < 0.0}] [near $mean -0.8 0.01]
} {1 1}

test sinc2-4.1 {length takes the last values} {
    set bits [concat [lrepeat 10 -1] {1 1 1 -1}]
    list [near [bitstream::sinc2_mean $bits 4] [expr {4/6.0}] 1e-15] \
        [bitstream::sinc2_mean $bits 3]
} {1 0.5}

test sinc2-5.1 {empty list fails} -body {
    bitstream::sinc2_mean {}
} -returnCodes error -result {sinc2_mean: no values}

test sinc2-5.2 {length beyond the list fails} -body {
    bitstream::sinc2_mean {1 -1 1} 4
} -returnCodes error -result {sinc2_mean: length 4 exceeds the 3 values given}

test sinc2-5.3 {zero length fails} -body {
    bitstream::sinc2_mean {1 -1 1} 0
} -returnCodes error -match glob -result {sinc2_mean: length 0 *}

test sinc2-5.4 {negative length fails} -body {
    bitstream::sinc2_mean {1 -1 1} -2
} -returnCodes error -match glob -result {sinc2_mean: length "-2" *}

test sinc2-5.5 {a value that is not a number fails} -body {
    bitstream::sinc2_mean {1 -1 x 1}
} -returnCodes error -result {sinc2_mean: "x" is not a number}

# RECTANGULAR MEAN

test rect-1.1 {constant streams} {
    list [bitstream::rect_mean [lrepeat 256 1]] [bitstream::rect_mean [lrepeat 256 -1]]
} {1.0 -1.0}

test rect-1.2 {weights are equal, unlike sinc2} {
    list [bitstream::rect_mean {1 1 1 -1}] [bitstream::rect_mean {-1 1 1 1}]
} {0.5 0.5}

test rect-1.3 {delta-sigma streams at 0.25 and -0.3} {
    list [near [bitstream::rect_mean [delta_sigma 0.25 256]] 0.25 0.01] \
        [near [bitstream::rect_mean [delta_sigma -0.3 256]] -0.3 0.01]
} {1 1}

test rect-1.4 {length takes the last values} {
    set bits [concat [lrepeat 10 -1] {1 1 1 -1}]
    list [bitstream::rect_mean $bits 4] [near [bitstream::rect_mean $bits 3] [expr {1/3.0}] 1e-15] \
        [near [bitstream::rect_mean $bits] [expr {-8/14.0}] 1e-15]
} {0.5 1 1}

test rect-2.1 {length beyond the list fails} -body {
    bitstream::rect_mean {1 1} 3
} -returnCodes error -result {rect_mean: length 3 exceeds the 2 values given}

test rect-2.2 {empty list fails} -body {
    bitstream::rect_mean {}
} -returnCodes error -result {rect_mean: no values}

# LINE FIT

test fit-1.1 {y = 2x - 3 on integer x} {
    near_list [bitstream::fit_line {0 1 2 3 4} {-3 -1 1 3 5}] {2.0 -3.0} 1e-12
} 1

test fit-1.2 {y = 2x - 3 on uneven x given out of order} {
    set xs {7 -1.5 2 0 21}
    set ys {}
    foreach x $xs {
        lappend ys [expr {2.0 * $x - 3.0}]
    }
    near_list [bitstream::fit_line $xs $ys] {2.0 -3.0} 1e-12
} 1

test fit-1.3 {falling line} {
    near_list [bitstream::fit_line {0 21 42} {10 -11 -32}] {-1.0 10.0} 1e-12
} 1

test fit-2.1 {one point fails} -body {
    bitstream::fit_line {1} {2}
} -returnCodes error -result {fit_line: needs at least 2 points, got 1}

test fit-2.2 {unequal lengths fail} -body {
    bitstream::fit_line {0 1 2} {0 1}
} -returnCodes error -result {fit_line: 3 x values but 2 y values}

test fit-2.3 {equal x values fail} -body {
    bitstream::fit_line {0.1 0.1 0.1} {1 2 3}
} -returnCodes error -match glob -result {fit_line: every x equals 0.1*}

test fit-2.4 {a value that is not a number fails} -body {
    bitstream::fit_line {0 1 2} {0 nan 2}
} -returnCodes error -result {fit_line: "nan" is not a number}

# INL

test inl-1.1 {symmetric bump} {
    lassign [bitstream::inl {0 1 2 3 4} {0 0 1 0 0}] value index
    list [near $value 0.8 1e-12] $index
} {1 2}

test inl-1.2 {symmetric dip gives the same magnitude} {
    lassign [bitstream::inl {0 1 2 3 4} {0 0 -1 0 0}] value index
    list [near $value 0.8 1e-12] $index
} {1 2}

test inl-1.3 {bump on a sloped line} {
    set ys {}
    foreach x {0 1 2 3 4} bump {0 0 1 0 0} {
        lappend ys [expr {3.0 * $x + 1.0 + $bump}]
    }
    lassign [bitstream::inl {0 1 2 3 4} $ys] value index
    list [near $value 0.8 1e-12] $index
} {1 2}

test inl-1.4 {a straight line has no INL} {
    lassign [bitstream::inl {0 21 42} {-5 16 37}] value index
    near $value 0.0 1e-12
} 1

# Residuals below are orthogonal to 1 and x, so the fit returns the line itself.
test inl-2.1 {larger deviation first} {
    set ys {}
    foreach x {0 1 2 3 4} residual {1.0 -2.0 1.75 -1.5 0.75} {
        lappend ys [expr {2.0 * $x - 3.0 + $residual}]
    }
    lassign [bitstream::inl {0 1 2 3 4} $ys] value index
    list [near $value 2.0 1e-12] $index
} {1 1}

test inl-2.2 {larger deviation last} {
    set ys {}
    foreach x {0 1 2 3 4} residual {0.75 -1.5 1.75 -2.0 1.0} {
        lappend ys [expr {2.0 * $x - 3.0 + $residual}]
    }
    lassign [bitstream::inl {0 1 2 3 4} $ys] value index
    list [near $value 2.0 1e-12] $index
} {1 3}

test inl-2.3 {a tie gives the first index} {
    lassign [bitstream::inl {0 1 2 3} {0 1 1 0}] value index
    list [near $value 0.5 1e-12] $index
} {1 0}

test inl-3.1 {one point fails} -body {
    bitstream::inl {0} {1}
} -returnCodes error -result {fit_line: needs at least 2 points, got 1}

# WORST

test worst-1.1 {negative value is the larger, given last} {
    bitstream::worst {1.5 -2.0}
} -2.0

test worst-1.2 {negative value is the larger, given first} {
    bitstream::worst {-2.0 1.5}
} -2.0

test worst-1.3 {positive value is the larger, given last} {
    bitstream::worst {-1.5 2.0}
} 2.0

test worst-1.4 {positive value is the larger, given first} {
    bitstream::worst {2.0 -1.5}
} 2.0

test worst-1.5 {one value} {
    bitstream::worst {-0.25}
} -0.25

test worst-2.1 {empty list fails} -body {
    bitstream::worst {}
} -returnCodes error -result {worst: no values}

test worst-2.2 {a value that is not a number fails} -body {
    bitstream::worst {1.0 2,0}
} -returnCodes error -result {worst: "2,0" is not a number}

# BITSTREAM FILES

test read-1.1 {every accepted form, with blank lines} {
    bitstream::read_bits [file join $cases bits_good.txt]
} {1.0 -1.0 1.0 -1.0 1.0 -1.0}

test read-2.1 {missing file fails} -body {
    bitstream::read_bits [file join $cases no_such_bits.txt]
} -returnCodes error -match glob -result {read_bits: cannot read */no_such_bits.txt: no such file or directory}

test read-2.2 {empty file fails} -body {
    bitstream::read_bits [file join $cases bits_empty.txt]
} -returnCodes error -match glob -result {read_bits: */bits_empty.txt holds no conversions}

test read-2.3 {file of blank lines fails} -body {
    bitstream::read_bits [file join $cases bits_blank.txt]
} -returnCodes error -match glob -result {read_bits: */bits_blank.txt holds no conversions}

test read-2.4 {line with three fields fails} -body {
    bitstream::read_bits [file join $cases bits_three_fields.txt]
} -returnCodes error -match glob -result {read_bits: */bits_three_fields.txt:3: expected "index value", read "2 1 -1"}

test read-2.5 {line with one field fails} -body {
    bitstream::read_bits [file join $cases bits_one_field.txt]
} -returnCodes error -match glob -result {read_bits: */bits_one_field.txt:2: expected "index value", read "1"}

test read-2.6 {value that is not a number fails} -body {
    bitstream::read_bits [file join $cases bits_not_number.txt]
} -returnCodes error -match glob -result {read_bits: */bits_not_number.txt:3: value "one" is not +1 or -1}

test read-2.7 {value other than +1 or -1 fails} -body {
    bitstream::read_bits [file join $cases bits_not_unit.txt]
} -returnCodes error -match glob -result {read_bits: */bits_not_unit.txt:4: value "0.5" is not +1 or -1}

test read-2.8 {index that is not a number fails} -body {
    bitstream::read_bits [file join $cases bits_bad_index.txt]
} -returnCodes error -match glob -result {read_bits: */bits_bad_index.txt:2: index "x" is not a number}

# SUMMARY

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set total $::tcltest::numTests(Total)
tcltest::cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
