# Measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# best-fit line
test fit-exact {a straight line fits with zero distance} -body {
    lassign [measure::best_fit {-1 0 1 2} {1 3 5 7}] slope intercept distances
    list [near $slope 2] [near $intercept 3] [near [tcl::mathfunc::max {*}$distances] 0]
} -result {1 1 1}

test fit-outlier {one code off by one LSB lands near 0.7 LSB from the fit} -body {
    lassign [measure::best_fit {0 1 2 3} {0 1 3 3}] slope intercept distances
    list [format %.3f $slope] [format %.3f [lindex $distances 2]]
} -result {1.100 0.700}

test fit-sign {swapped inputs give a negative slope} -body {
    lassign [measure::best_fit {0 1 2 3} {3 2 1 0}] slope
    near $slope -1
} -result 1

test fit-scale {a doubled gain shows as slope 2, not 1} -body {
    lassign [measure::best_fit {0 1 2 3} {0 2 4 6}] slope
    near $slope 2
} -result 1

test fit-short {too few pairs fail} -body {
    measure::best_fit {0 1} {0 1}
} -returnCodes error -match glob -result {best fit needs*}

test fit-unequal {unequal lists fail} -body {
    measure::best_fit {0 1 2} {0 1}
} -returnCodes error -match glob -result {best fit needs*}

# window excursion
test excursion-peak {the largest minus the smallest, window end included} -body {
    format %.4f [measure::excursion {0 1 2 3 4} {0.5 0.51 0.49 0.5 0.6} 0.5 3.5]
} -result 0.0600

test excursion-order-low-first {low before high gives the same span} -body {
    format %.4f [measure::excursion {0 1 2 3} {0.5 0.48 0.53 0.5} 0 3]
} -result 0.0500

test excursion-order-high-first {high before low gives the same span} -body {
    format %.4f [measure::excursion {0 1 2 3} {0.5 0.53 0.48 0.5} 0 3]
} -result 0.0500

test excursion-window {points outside the window are left out} -body {
    format %.4f [measure::excursion {0 1 2 3 4} {0.9 0.5 0.52 0.5 0.1} 1 3]
} -result 0.0200

test excursion-ends {window ends are interpolated} -body {
    format %.4f [measure::excursion {0 2} {0 1} 0.5 1.5]
} -result 0.5000

test excursion-empty {an empty window fails} -body {
    measure::excursion {0 1 2} {0 0 0} 2 1
} -returnCodes error -match glob -result {empty window*}

test excursion-outside {a window beyond the record fails} -body {
    measure::excursion {0 1 2} {0 0 0} 1 5
} -returnCodes error -match glob -result {*outside the record}

# edges
test crossings-rise {rising crossings only} -body {
    lmap t [measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] {format %.2f $t}
} -result {0.50 2.50}

test crossings-fall {falling crossings only} -body {
    lmap t [measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall] {format %.2f $t}
} -result {1.50 3.50}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

# peak difference
test peak-difference {the largest of upper minus lower} -body {
    format %.2f [measure::peak_difference {1.0 2.0 1.5} {0.5 0.2 1.4}]
} -result 1.80

test peak-difference-order {a peak early or late is found alike} -body {
    list [format %.2f [measure::peak_difference {3 1 1} {0 0 0}]] [format %.2f [measure::peak_difference {1 1 3} {0 0 0}]]
} -result {3.00 3.00}

test peak-difference-length {signals of unequal length fail} -body {
    measure::peak_difference {1 2} {1}
} -returnCodes error -match glob -result {peak difference needs*}

# steps
test steps-size {sizes follow the settled values, signed} -body {
    lassign [measure::steps 0.0 {-0.462 -0.664} {-0.460 -0.662} -1] sizes errors
    list [lmap s $sizes {format %.3f $s}] [lmap e $errors {format %.3f $e}]
} -result {{0.460 0.202} {0.002 0.002}}

test steps-wrong-way {a step in the wrong direction comes out negative} -body {
    lassign [measure::steps 0.0 {0.1} {0.1} -1] sizes
    format %.2f [lindex $sizes 0]
} -result -0.10

test steps-mismatch {unequal strobe and final lists fail} -body {
    measure::steps 0 {1 2} {1} 1
} -returnCodes error -match glob -result {steps need*}

test lsb-zero {a zero LSB fails} -body {
    measure::in_lsb {1 2} 0
} -returnCodes error -match glob -result {LSB must be positive*}

# codes
test code-order {the first level is the most significant bit} -body {
    list [measure::code {1.2 0 0 0 0 0 0 0} 0.6] [measure::code {0 0 0 0 0 0 0 1.2} 0.6]
} -result {128 1}

# log and table readers
set scratch [makeDirectory measure_scratch]

test values-read {name = number lines are read, others left} -body {
    set path [makeFile "Circuit: x\nbase_up = -2.0e-07\nstrobe_up1 = -4.62e-01 \nnoise text = here\n" log1.txt $scratch]
    set values [measure::read_values $path]
    measure::pick $values {base_up strobe_up1}
} -result {-2.0e-07 -4.62e-01}

test values-missing {a missing name fails} -body {
    set path [makeFile "base_up = 1\n" log2.txt $scratch]
    measure::pick [measure::read_values $path] {base_up final_up1}
} -returnCodes error -result {no value for final_up1}

test values-garbled {a garbled value is not read, so the name is missing} -body {
    set path [makeFile "final_up1 = 1.2.3\n" log3.txt $scratch]
    measure::pick [measure::read_values $path] {final_up1}
} -returnCodes error -result {no value for final_up1}

test values-no-file {a missing log fails} -body {
    measure::read_values [file join $scratch absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

test table-read {columns are read after a header} -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 2\n" table1.txt $scratch]
    measure::read_table $path 2
} -result {{0 1e-9} {1 2}}

test table-garbled {a garbled row fails} -body {
    set path [makeFile "0 1\n1e-9 2\nx y\n" table2.txt $scratch]
    measure::read_table $path 2
} -returnCodes error -match glob -result {garbled line*}

test table-columns {a short row fails} -body {
    set path [makeFile "0 1\n1e-9\n" table3.txt $scratch]
    measure::read_table $path 2
} -returnCodes error -match glob -result {*columns*}

cleanupTests
