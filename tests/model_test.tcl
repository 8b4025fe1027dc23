# Core model tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests model]
set ideal [file join $root tests cases model_ideal.txt]
set bench [file join $folder dc_tb.vvp]
set lsb 7.15e-3
file mkdir $folder

source [file join $root tests text_file.tcl]

# Compile the DC testbench with the controller and the model
proc compile_bench {} {
    global root bench
    file delete $bench
    puts "model test: compiling dc_tb"
    exec iverilog -g2012 -Wall -Wno-timescale -o $bench -s dc_tb \
        [file join $root benches model dc_tb.sv] [file join $root benches model model_converter.sv] \
        [file join $root model arecto_model.sv] [file join $root rtl sar_control.sv] 2>@1
    return [file exists $bench]
}

# Write a scratch copy of the ideal parameters with some values replaced
proc parameters_with {name changes} {
    global folder ideal
    set lines [split [string trimright [read_text $ideal] \n] \n]
    foreach {key value} $changes {
        set index [lsearch -regexp $lines "^$key\\s"]
        if {$index < 0} {
            error "the ideal parameters set no $key"
        }
        lset lines $index "$key $value"
    }
    set path [file join $folder $name.txt]
    write_text $path "[join $lines \n]\n"
    return $path
}

# Convert differential inputs in LSB of 7.15 mV and return the codes
proc convert {name parameters inputs} {
    global folder bench lsb
    set text ""
    foreach value $inputs {
        append text [format "%.9g\n" [expr {$value * $lsb}]]
    }
    write_text [file join $folder $name.inputs] $text
    set codes_path [file join $folder $name.codes]
    file delete $codes_path
    puts "model test: running $name"
    set ::output [exec vvp -n $bench +parameters=$parameters +inputs=[file join $folder $name.inputs] \
        +codes=$codes_path]
    set codes {}
    foreach line [split [string trim [read_text $codes_path]] \n] {
        if {![regexp {^(\S+) (\d+)$} $line -> input code]} {
            error "unreadable code line '$line'"
        }
        lappend codes $code
    }
    if {[llength $codes] != [llength $inputs]} {
        error "[llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# Run the bench where it must stop, and return its message
proc refused {name parameters} {
    global folder bench
    write_text [file join $folder $name.inputs] "0\n"
    puts "model test: running $name"
    set failed [catch {exec vvp -n $bench +parameters=$parameters +inputs=[file join $folder $name.inputs] \
        +codes=[file join $folder $name.codes] 2>@1} output]
    return [list $failed [lindex [lsearch -inline -all -glob [split $output \n] *arecto_model:*] 0]]
}

# Root mean square of the codes' distance from one code
proc spread {codes centre} {
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + ($code - $centre) ** 2}]
    }
    return [expr {sqrt($sum / [llength $codes])}]
}

test model-compile {the DC testbench compiles with the model and the controller} -body {
    compile_bench
} -result 1

# Ideal parameters
test model-edges {half an LSB each side of a code edge gives the codes on either side} -body {
    set inputs {}
    foreach code {1 37 100 127 128 129 200 255} {
        lappend inputs [expr {$code - 128 - 0.5}] [expr {$code - 128 + 0.5}]
    }
    convert edges $ideal $inputs
} -result {0 1 36 37 99 100 126 127 127 128 128 129 199 200 254 255}

test model-large {large inputs give the ideal quantizer's codes} -body {
    convert large $ideal {34.965 -34.965 69.93 -69.93 132.867 -132.867 209.79 -209.79}
} -result {162 93 197 58 255 0 255 0}

test model-repeat {the same input twice gives the same code} -body {
    convert repeat $ideal {-90.5 -90.5 45.5 45.5}
} -result {37 37 173 173}

# Step sizes
test model-scale {the LSB is the sum of the 16 step sizes over 254, and full scale 128 LSB} -body {
    convert scale_ideal $ideal {0}
    regexp {LSB (\S+) mV, full scale (\S+) mV} $output -> ideal_lsb ideal_full_scale
    convert scale_doubled [parameters_with scale_doubled {step2_d1_v 0.4004 step2_d0_v 0.4004}] {0}
    regexp {LSB (\S+) mV, full scale (\S+) mV} $output -> doubled_lsb doubled_full_scale
    list $ideal_lsb $ideal_full_scale $doubled_lsb $doubled_full_scale
} -result {7.1500 915.20 8.7264 1116.98}

test model-step-doubled {step 2 at twice its size moves the codes by the decoded weight} -body {
    set parameters [parameters_with step2_doubled {step2_d1_v 0.4004 step2_d0_v 0.4004}]
    convert step2_doubled $parameters {10.3 -10.3 40.5 -40.5 90.5 -90.5}
} -result {166 89 196 59 190 65}

test model-step-d0-short {a short d = 0 step 1 lowers the codes of negative inputs only} -body {
    set parameters [parameters_with step1_d0_short {step1_d0_v 0.429}]
    convert step1_d0_short $parameters {20.5 -20.5 60.5 -60.5}
} -result {148 103 188 63}

test model-step-d1-short {a short d = 1 step 1 raises the codes of positive inputs only} -body {
    set parameters [parameters_with step1_d1_short {step1_d1_v 0.429}]
    convert step1_d1_short $parameters {20.5 -20.5 60.5 -60.5}
} -result {152 107 192 67}

test model-step-reversed {a step 8 that moves the wrong way is simulated and turns the finest code} -body {
    set parameters [parameters_with step8_reversed {step8_d1_v -0.00715 step8_d0_v -0.00715}]
    list [convert step8_ideal $ideal {1.5 2.5}] [convert step8_reversed $parameters {1.5 2.5}]
} -result {{129 130} {128 131}}

test model-full-scale {steps that add up to no full scale stop the run} -body {
    set changes {}
    foreach step {1 2 3 4 5 6 7 8} { lappend changes step${step}_d1_v 0 step${step}_d0_v 0 }
    refused no_full_scale [parameters_with no_full_scale $changes]
} -match glob -result {1 *no positive full scale*}

test model-pedestal {a pedestal rising by 2 LSB from the low to the high input widens the codes} -body {
    set parameters [parameters_with pedestal {pedestal_low_v -0.00715 pedestal_mid_v 0 pedestal_high_v 0.00715}]
    list [convert pedestal_ideal $ideal {-100.5 100.5}] [convert pedestal $parameters {-100.5 100.5}]
} -result {{27 228} {25 230}}

# Settling, offset and droop
test model-residue {a step 1 residue beyond the redundancy turns decision 2} -body {
    set high [parameters_with residue_high {residue1_d1_v 0.0858}]
    set low [parameters_with residue_low {residue1_d1_v -0.0858}]
    list [convert residue_high $high {52.5}] [convert residue_low $low {52.5}]
} -result {184 180}

test model-offset {a comparator offset of 3 LSB shifts the codes by 3} -body {
    set high [parameters_with offset_high {offset_v 0.02145}]
    set low [parameters_with offset_low {offset_v -0.02145}]
    list [convert offset_high $high {20.5}] [convert offset_low $low {20.5}]
} -result {145 151}

test model-droop-common {the same droop on both plates leaves the codes} -body {
    set parameters [parameters_with droop_common \
        {droop_low_vps 4500 droop_high_vps 4500 droop_mid_low_vps 4500 droop_mid_high_vps 4500}]
    convert droop_common $parameters {125.5 -125.5 10.5}
} -result {253 2 138}

test model-droop-high {upward droop near the high rail raises the plate nearest it} -body {
    set parameters [parameters_with droop_high {droop_high_vps 4500}]
    convert droop_high $parameters {125.5 -125.5}
} -result {254 1}

test model-droop-low {downward droop near the low rail lowers the plate nearest it} -body {
    set parameters [parameters_with droop_low {droop_low_vps -4500}]
    convert droop_low $parameters {125.5 -125.5}
} -result {254 1}

# The plates rest at each valid, so every sampling starts from the previous held
# difference: 31 % of 100.5 after reset, then 0.69 x 31.2 + 0.31 x 100.5, and so on.
test model-tracking {a 10 MOhm switch leaves 69 % of the previous plate value} -body {
    set parameters [parameters_with slow_switch \
        {ron1_ohm 1e7 ron2_ohm 1e7 ron3_ohm 1e7 ron4_ohm 1e7 ron5_ohm 1e7}]
    convert slow_switch $parameters {100.5 100.5 -50.5 -50.5}
} -result {159 181 148 126}

# Noise
set centres [lrepeat 400 0.5]

test model-comparator-noise {1 LSB rms of comparator noise spreads the codes by 0.88 LSB rms} -body {
    set parameters [parameters_with comparator_noise {noise_on 1 noise_v_rms 0.00715 seed 11}]
    set value [spread [convert comparator_noise $parameters $centres] 128]
    expr {$value > 0.75 && $value < 1.05}
} -result 1

test model-ktc-noise {kT/C of 2 LSB rms on the difference spreads the codes by 2 LSB rms} -body {
    set parameters [parameters_with ktc_noise {noise_on 1 ctop_p_f 4.053e-17 ctop_n_f 4.053e-17 seed 12}]
    set value [spread [convert ktc_noise $parameters $centres] 128]
    expr {$value > 1.75 && $value < 2.3}
} -result 1

test model-noise-seed {the same seed repeats the codes and another seed does not} -body {
    set first [parameters_with seed_first {noise_on 1 noise_v_rms 0.00715 seed 21}]
    set again [parameters_with seed_again {noise_on 1 noise_v_rms 0.00715 seed 21}]
    set other [parameters_with seed_other {noise_on 1 noise_v_rms 0.00715 seed 22}]
    set codes [convert seed_first $first [lrange $centres 0 99]]
    list [expr {$codes eq [convert seed_again $again [lrange $centres 0 99]]}] \
        [expr {$codes eq [convert seed_other $other [lrange $centres 0 99]]}]
} -result {1 0}

test model-noise-off {noise_on 0 leaves the codes at the centre} -body {
    set parameters [parameters_with noise_off {noise_on 0 noise_v_rms 0.00715 ctop_p_f 4.053e-17 ctop_n_f 4.053e-17}]
    lsort -unique [convert noise_off $parameters [lrange $centres 0 49]]
} -result 128

# Parameter files that must stop the run
test model-missing-file {a missing parameter file stops the run} -body {
    refused missing_file [file join $folder no_such_parameters.txt]
} -match glob -result {1 *cannot open parameter file*}

test model-unknown-name {an unknown name stops the run} -body {
    set path [file join $folder unknown_name.txt]
    write_text $path "[read_text $ideal]step9_d1_v 0.001\n"
    refused unknown_name $path
} -match glob -result {1 *unknown name step9_d1_v*}

test model-garbled-value {a value that is not a number stops the run} -body {
    refused garbled_value [parameters_with garbled_value {step3_d0_v 0.11x4}]
} -match glob -result {1 *'0.11x4' of step3_d0_v is not a number*}

test model-duplicate {a name set twice stops the run} -body {
    set path [file join $folder duplicate.txt]
    write_text $path "[read_text $ideal]offset_v 0.001\n"
    refused duplicate $path
} -match glob -result {1 *offset_v is set twice*}

test model-unset {a name left unset stops the run} -body {
    set path [file join $folder unset.txt]
    set lines [lsearch -all -inline -not -regexp [split [read_text $ideal] \n] {^droop_mid_high_vps\s}]
    write_text $path [join $lines \n]
    refused unset $path
} -match glob -result {1 *does not set droop_mid_high_vps*}

test model-garbled-input {an input line that is not one number stops the run} -body {
    write_text [file join $folder garbled_input.inputs] "0.1\n0.2 volts\n"
    catch {exec vvp -n $bench +parameters=$ideal +inputs=[file join $folder garbled_input.inputs] \
        +codes=[file join $folder garbled_input.codes] 2>@1} output
    regexp {line 2 is not one number} $output
} -result 1

cleanupTests
