# -----------------------------------------------------------------------------
# trim.tcl  Two-point power-law trim and batch polynomial
# -----------------------------------------------------------------------------

namespace eval trim {
    variable zero_celsius 273.15
    variable poly_center  27.0
    variable poly_scale   100.0
}

# power law
# f = A * T^B with T in kelvin, through the two trim points.
proc trim::fit {temp_1 freq_1 temp_2 freq_2} {
    variable zero_celsius
    if {$temp_1 == $temp_2} {
        error "the trim temperatures are equal"
    }
    if {$freq_1 <= 0 || $freq_2 <= 0} {
        error "a trim frequency is not positive"
    }
    set kelvin_1 [expr {$temp_1 + $zero_celsius}]
    set kelvin_2 [expr {$temp_2 + $zero_celsius}]
    set exponent [expr {log($freq_2 / $freq_1) / log($kelvin_2 / $kelvin_1)}]
    set scale [expr {$freq_1 / pow($kelvin_1, $exponent)}]
    return [dict create A $scale B $exponent]
}

proc trim::power_law {law temp} {
    variable zero_celsius
    return [expr {[dict get $law A] * pow($temp + $zero_celsius, [dict get $law B])}]
}

# batch polynomial
# Q(x) = c0 + c1 x + c2 x^2 + ... with x = (T - 27 C) / 100 C.
proc trim::poly_value {coefficients temp} {
    variable poly_center
    variable poly_scale
    set x [expr {($temp - $poly_center) / $poly_scale}]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Least-squares fit of Q to the ratios of measured to power-law frequency.
proc trim::fit_poly {temps ratios order} {
    variable poly_center
    variable poly_scale
    set size [expr {$order + 1}]
    if {[llength $temps] != [llength $ratios]} {
        error "[llength $temps] temperatures against [llength $ratios] ratios"
    }
    if {[llength $temps] < $size} {
        error "[llength $temps] points can't fit a polynomial of order $order"
    }

    set rows {}
    foreach temp $temps {
        set x [expr {($temp - $poly_center) / $poly_scale}]
        set row {}
        for {set power 0} {$power < $size} {incr power} {
            lappend row [expr {pow($x, $power)}]
        }
        lappend rows $row
    }
    return [least_squares $rows $ratios]
}

# Least squares: the coefficients c that minimise the sum over the rows of
# (row . c - target)^2, through the normal equations.
proc trim::least_squares {rows targets} {
    if {[llength $rows] != [llength $targets]} {
        error "[llength $rows] rows against [llength $targets] targets"
    }
    set size [llength [lindex $rows 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# Gaussian elimination with partial pivoting.
proc trim::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12} {
            error "the fit is singular"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# trimmed frequency and residual
proc trim::estimate {law coefficients temp} {
    return [expr {[power_law $law $temp] * [poly_value $coefficients $temp]}]
}

# Residual in percent of the trimmed estimate, at each temperature.
proc trim::residuals {law coefficients temps freqs} {
    if {[llength $temps] != [llength $freqs] || [llength $temps] == 0} {
        error "[llength $temps] temperatures against [llength $freqs] frequencies"
    }
    set found {}
    foreach temp $temps freq $freqs {
        lappend found [expr {100.0 * ($freq / [estimate $law $coefficients $temp] - 1.0)}]
    }
    return $found
}

# The residual of largest magnitude, with its sign.
proc trim::worst {values} {
    if {[llength $values] == 0} {
        error "no residuals"
    }
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}
