# Model bench tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]

set scratch [file join $here .. build tests model_bench]
file delete -force $scratch
file mkdir [file join $scratch draws]

# Copy the ideal parameters as four short draws
set handle [open [file join $here cases model_ideal.txt] r]
set ideal [read $handle]
close $handle
for {set draw 1} {$draw <= 4} {incr draw} {
    set handle [open [file join $scratch draws [format draw_%03d.txt $draw]] w]
    puts -nonewline $handle $ideal
    close $handle
}
set model::draws 4
set model::slices 2
set model::samples 64
set model::cycles 5
puts "model bench test: compiling sndr_tb"
set image [model::compile $scratch sndr_tb]

test slices-order {two slices of two draws join in draw order, 64 codes each} -body {
    set codes [file join $scratch codes.txt]
    model::simulate_slices $image $scratch [file join $scratch draws] $codes
    set found [spectrum::read_codes $codes]
    list [dict keys $found] [llength [dict get $found 3]]
} -result {{1 2 3 4} 64}

test slices-missing {a missing draw in one slice fails the run} -body {
    file delete [file join $scratch draws draw_004.txt]
    model::simulate_slices $image $scratch [file join $scratch draws] [file join $scratch codes_missing.txt]
} -returnCodes error -match glob -result {sndr_tb.vvp failed in sndr_3.log*}

test convert-order {the nominal model's codes come back in input order} -body {
    model::convert $scratch [file join $here cases model_ideal.txt] {0.0036 -0.0036 0.7186 -0.7186}
} -result {128 127 228 27}

cleanupTests
