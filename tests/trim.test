# -----------------------------------------------------------------------------
# trim.test  Tests of the trim fit and batch polynomial
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim.tcl]

# known law: f = A T^B, 150 kHz at 27 C with B = -1.5
set known_b -1.5
set known_a [expr {150e3 / pow(300.15, $known_b)}]
proc law_at {temp} {
    return [expr {$::known_a * pow($temp + 273.15, $::known_b)}]
}

# power-law fit
test trim-known-law {A and B come back from the two trim points} -body {
    set law [trim::fit -27 [law_at -27] 105 [law_at 105]]
    expr {abs([dict get $law B] - $known_b) < 1e-9
          && abs([dict get $law A] / $known_a - 1.0) < 1e-9}
} -result 1

test trim-sign {a rising law gives a positive exponent} -body {
    set law [trim::fit -27 100e3 105 120e3]
    expr {[dict get $law B] > 0}
} -result 1

test trim-order {the trim points may come in either order} -body {
    set forward [trim::fit -27 [law_at -27] 105 [law_at 105]]
    set backward [trim::fit 105 [law_at 105] -27 [law_at -27]]
    expr {abs([dict get $forward B] - [dict get $backward B]) < 1e-12}
} -result 1

test trim-kelvin {temperatures are taken in Celsius and used in kelvin} -body {
    set law [trim::fit -27 [law_at -27] 105 [law_at 105]]
    expr {abs([trim::power_law $law 27] / 150e3 - 1.0) < 1e-9}
} -result 1

test trim-equal-points {equal trim temperatures fail} -body {
    trim::fit 27 150e3 27 151e3
} -returnCodes error -match glob -result {*equal*}

test trim-negative-frequency {a frequency that is not positive fails} -body {
    trim::fit -27 150e3 105 0
} -returnCodes error -match glob -result {*not positive*}

# batch polynomial
test trim-poly-recovered {a known polynomial is recovered} -body {
    set coefficients {1.0 0.002 -0.003 0.0005}
    set temps {-40 -27 0 27 55 85 105 125}
    set ratios [lmap temp $temps {trim::poly_value $coefficients $temp}]
    set fitted [trim::fit_poly $temps $ratios 3]
    set error 0.0
    foreach want $coefficients got $fitted {
        set error [expr {max($error, abs($want - $got))}]
    }
    expr {$error < 1e-9}
} -result 1

test trim-poly-value {Q is evaluated at (T - 27) / 100} -body {
    expr {abs([trim::poly_value {1.0 0.01} 127] - 1.01) < 1e-12}
} -result 1

test trim-least-squares-line {the least-squares line through scattered points} -body {
    # y = 1 + 2 x with +-0.1 about it, orthogonal to 1 and x: the fit keeps 1
    # and 2, and swapping the
    # columns swaps the coefficients
    set rows {{1 0} {1 1} {1 2} {1 3}}
    lassign [trim::least_squares $rows {1.1 2.9 4.9 7.1}] offset slope
    lassign [trim::least_squares [lmap row $rows {lreverse $row}] {1.1 2.9 4.9 7.1}] slope2 offset2
    expr {abs($offset - 1.0) < 1e-9 && abs($slope - 2.0) < 1e-9
          && abs($offset2 - 1.0) < 1e-9 && abs($slope2 - 2.0) < 1e-9}
} -result 1

test trim-least-squares-lengths {rows and targets of different counts fail} -body {
    trim::least_squares {{1 0} {1 1}} {1.0}
} -returnCodes error -match glob -result {*against*}

test trim-poly-too-few {too few points for the order fail} -body {
    trim::fit_poly {-27 105} {1.0 1.0} 4
} -returnCodes error -match glob -result {*can't fit*}

# residuals
test trim-residual-zero {the law itself leaves no residual} -body {
    set law [trim::fit -27 [law_at -27] 105 [law_at 105]]
    set temps {-40 0 27 125}
    set residuals [trim::residuals $law {1.0} $temps [lmap temp $temps {law_at $temp}]]
    expr {abs([trim::worst $residuals]) < 1e-9}
} -result 1

test trim-residual-percent {a part 0.3 % fast reads +0.3} -body {
    set law [trim::fit -27 [law_at -27] 105 [law_at 105]]
    set residual [lindex [trim::residuals $law {1.0} {55} [list [expr {1.003 * [law_at 55]}]]] 0]
    expr {abs($residual - 0.3) < 1e-9}
} -result 1

test trim-residual-poly {the polynomial divides the estimate} -body {
    set law [trim::fit -27 [law_at -27] 105 [law_at 105]]
    set residual [lindex [trim::residuals $law {1.01} {55} [list [expr {1.01 * [law_at 55]}]]] 0]
    expr {abs($residual) < 1e-9}
} -result 1

test trim-residual-mismatch {unequal lists fail} -body {
    trim::residuals [dict create A 1.0 B 0.0] {1.0} {0 27} {1.0}
} -returnCodes error -match glob -result {*against*}

# worst value
test trim-worst-negative-last {the negative value of larger magnitude wins} -body {
    trim::worst {0.2 -0.5}
} -result -0.5

test trim-worst-negative-first {the order of the values does not matter} -body {
    trim::worst {-0.5 0.2}
} -result -0.5

test trim-worst-positive {a positive value of larger magnitude wins} -body {
    list [trim::worst {0.5 -0.2}] [trim::worst {-0.2 0.5}]
} -result {0.5 0.5}

test trim-worst-empty {no residuals fail} -body {
    trim::worst {}
} -returnCodes error -match glob -result {no residuals}

cleanupTests
