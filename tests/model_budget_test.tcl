# Model budget tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_budget.tcl]

set scratch [file join $here .. build tests model_budget]
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] scratch_file.tcl]

test error-known {a sine of 100 LSB at an SNDR that leaves 0.5 LSB rms reads 0.5 LSB} -body {
    set sndr [expr {20 * log10(100 / sqrt(2.0) / 0.5)}]
    format %.4f [budget::error_lsb $sndr 100]
} -result 0.5000

test error-ideal {an ideal 8-bit quantizer's 49.5 dB at -0.5 dBFS reads about 0.29 LSB} -body {
    set value [budget::error_lsb 49.49 [expr {128 * pow(10.0, -0.5 / 20)}]]
    expr {abs($value - 0.2887) < 0.003}
} -result 1

test term-power {terms add in power: 0.5 with and 0.3 without leave 0.4} -body {
    format %.4f [budget::term_lsb 0.5 0.3]
} -result 0.4000

test term-order {a term whose removal raises the error reads zero} -body {
    budget::term_lsb 0.3 0.5
} -result 0.0

test parameters-read {names and values are read, comments left out} -body {
    set values [budget::read_parameters [write_file good.txt "# draw\nstep1_d1_v 0.43\nseed 7\n"]]
    list [dict get $values step1_d1_v] [dict get $values seed] [dict size $values]
} -result {0.43 7 2}

test parameters-garbled {a line without a number fails} -body {
    budget::read_parameters [write_file garbled.txt "step1_d1_v 0.43\nseed seven\n"]
} -returnCodes error -match glob -result {line 2 of*}

test parameters-missing {a missing file fails} -body {
    budget::read_parameters [file join $scratch absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

test draws-changes {a term's changes replace only its own values} -body {
    set source [file join $scratch source]
    file mkdir $source
    set budget::draws 1
    write_file source/draw_001.txt "droop_low_vps 5\nresidue1_d1_v 1e-3\nstep1_d1_v 0.44\noffset_v 2e-3\n"
    budget::write_draws $source [file join $scratch droop] {droop_low_vps 0} {}
    budget::write_draws $source [file join $scratch settling] zero_residues {}
    budget::write_draws $source [file join $scratch mismatch] nominal_steps {step1_d1_v 0.43 residue1_d1_v 9}
    list [budget::read_parameters [file join $scratch droop draw_001.txt]] \
        [dict get [budget::read_parameters [file join $scratch settling draw_001.txt]] residue1_d1_v] \
        [dict get [budget::read_parameters [file join $scratch mismatch draw_001.txt]] step1_d1_v] \
        [dict get [budget::read_parameters [file join $scratch mismatch draw_001.txt]] residue1_d1_v]
} -result {{droop_low_vps 0 offset_v 2e-3 residue1_d1_v 1e-3 step1_d1_v 0.44} 0 0.43 1e-3}

cleanupTests
