# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet_plots.tcl]

set scratch [file join $here .. build tests datasheet_plots]
file mkdir $scratch

proc case {name} {
    file join $::here cases datasheet_$name
}

# Round to some decimals, so a tiny negative does not print as -0.000
proc rounded {value {digits 6}} {
    set scale [expr {10 ** $digits}]
    format "%.${digits}f" [expr {round($value * $scale) / double($scale)}]
}

# Make a tone of some amplitude, bin, phase and offset
proc tone {count bin amplitude {phase 0.0} {offset 0.0}} {
    set step [expr {2 * acos(-1) * $bin / $count}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$offset + $amplitude * cos($step * $index + $phase)}]
    }
    return $values
}

source [file join [file dirname [file normalize [info script]]] sine_codes.tcl]

source [file join [file dirname [file normalize [info script]]] scratch_file.tcl]

# FFT
test fft-cosine {a cosine of amplitude 3 gives 3 N/2 in its bin, real} -body {
    lassign [datasheet::fft [tone 64 5 3.0]] re im
    list [rounded [lindex $re 5]] [rounded [lindex $im 5]] [rounded [lindex $re 59]]
} -result {96.000000 0.000000 96.000000}

test fft-sine-sign {a sine shows a negative imaginary part in its bin} -body {
    lassign [datasheet::fft [tone 64 5 3.0 [expr {-acos(-1) / 2}]]] re im
    list [rounded [lindex $re 5]] [rounded [lindex $im 5]] [rounded [lindex $im 59]]
} -result {0.000000 -96.000000 96.000000}

test fft-direct {eight complex values agree with the direct sum} -body {
    set real {0.5 -1.0 2.0 0.25 3.0 -0.75 1.5 0.0}
    set imaginary {1.0 0.0 -0.5 2.0 0.0 0.3 -1.2 0.7}
    lassign [datasheet::fft $real $imaginary] re im
    set worst 0.0
    for {set bin 0} {$bin < 8} {incr bin} {
        set sum_re 0.0
        set sum_im 0.0
        for {set index 0} {$index < 8} {incr index} {
            set angle [expr {-2 * acos(-1) * $bin * $index / 8.0}]
            set x [lindex $real $index]
            set y [lindex $imaginary $index]
            set sum_re [expr {$sum_re + $x * cos($angle) - $y * sin($angle)}]
            set sum_im [expr {$sum_im + $x * sin($angle) + $y * cos($angle)}]
        }
        set worst [expr {max($worst, abs($sum_re - [lindex $re $bin]), abs($sum_im - [lindex $im $bin]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test fft-length {a length that is no power of two fails} -body {
    datasheet::fft {1 2 3 4 5 6}
} -returnCodes error -match glob -result {FFT length must be a power of two*}

test fft-unequal {real and imaginary parts of unequal length fail} -body {
    datasheet::fft {1 2 3 4} {0 0}
} -returnCodes error -match glob -result {real and imaginary*}

# amplitudes and dBFS
test amplitude-tone {a tone of amplitude 3 reads 3 in its bin, offset and other bins near 0} -body {
    set found [datasheet::amplitudes [tone 64 5 3.0 0.4 10.0]]
    set others [lreplace $found 5 5]
    list [llength $found] [format %.6f [lindex $found 5]] [expr {[tcl::mathfunc::max {*}$others] < 1e-9}]
} -result {33 3.000000 1}

test amplitude-nyquist {a Nyquist tone of amplitude 2 reads 2, not 4} -body {
    set found [datasheet::amplitudes [tone 64 32 2.0]]
    format %.6f [lindex $found 32]
} -result 2.000000

test dbfs-full-scale {a sine of 128 codes peak reads 0 dBFS in bin 2007} -body {
    set levels [datasheet::dbfs [datasheet::amplitudes [sine_codes 128.0 0.0 0]]]
    list [lsearch -exact $levels [tcl::mathfunc::max {*}$levels]] [rounded [lindex $levels 2007] 3]
} -result {2007 0.000}

test dbfs-half-scale {a sine of 64 codes peak reads -6.02 dBFS} -body {
    format %.2f [lindex [datasheet::dbfs [datasheet::amplitudes [sine_codes 64.0 0.0 0]]] 2007]
} -result -6.02

test dbfs-quantized {a quantized sine at -0.5 dBFS reads within 0.05 dB of it} -body {
    set level [lindex [datasheet::dbfs [datasheet::amplitudes [sine_codes [expr {128 * pow(10, -0.5 / 20)}]]]] 2007]
    expr {abs($level + 0.5) < 0.05}
} -result 1

# histogram
test histogram-bins {values fall in bins of 0.1 dB, edge values 48.9 and 49.1 in the bin above} -body {
    lmap pair [datasheet::histogram {49.05 49.14 48.62 48.9 49.1 49.15} 0.1] {
        format "%.1f %d" {*}$pair
    }
} -result {{48.6 1} {48.7 0} {48.8 0} {48.9 1} {49.0 1} {49.1 3}}

test histogram-order {the order of the values changes nothing} -body {
    lmap pair [datasheet::histogram {49.15 49.1 48.9 48.62 49.14 49.05} 0.1] {
        format "%.1f %d" {*}$pair
    }
} -result {{48.6 1} {48.7 0} {48.8 0} {48.9 1} {49.0 1} {49.1 3}}

test histogram-empty {no values fail} -body {
    datasheet::histogram {} 0.1
} -returnCodes error -result {no values to count}

# median and lowest
test median-odd {the middle value, in both orders} -body {
    list [datasheet::median {49.3 47.1 48.2}] [datasheet::median {48.2 47.1 49.3}]
} -result {48.2 48.2}

test median-even {the mean of the middle two, in both orders} -body {
    list [datasheet::median {4.0 1.0 3.0 2.0}] [datasheet::median {2.0 3.0 1.0 4.0}]
} -result {2.5 2.5}

test lowest-order {the lowest SNDR and its draw, first or last} -body {
    list [datasheet::lowest {47.1 49.2 48.5}] [datasheet::lowest {48.5 49.2 47.1}]
} -result {{1 47.1} {3 47.1}}

test enob-value {49.92 dB is 8 bits} -body {
    format %.2f [datasheet::enob 49.92]
} -result 8.00

# draws
test draws-count {a draw short of codes fails} -body {
    datasheet::check_draws [dict create 1 {1 2 3} 2 {1 2}] 2 3
} -returnCodes error -result {draw 2 has 2 codes, not 3}

test draws-missing {a missing draw fails} -body {
    datasheet::check_draws [dict create 1 {1 2} 3 {1 2}] 2 2
} -returnCodes error -result {draw 2 is missing}

# bench log
test log-read {SNDR in draw order and the noise estimate, other lines left} -body {
    set found [datasheet::read_log [case command.log]]
    list [dict get $found sndr] [dict get $found noise_uv]
} -result {{49.123 48.702 49.31} 211.55}

test log-garbled {a garbled SNDR line fails} -body {
    datasheet::read_log [case command_garbled.log]
} -returnCodes error -match glob -result {line 4 of * is garbled*}

test log-no-noise {a log without the noise estimate fails} -body {
    datasheet::read_log [case command_no_noise.log]
} -returnCodes error -match glob -result {*0 values of noise_estimate_uv_rms*}

test log-missing {a missing log fails} -body {
    datasheet::read_log [file join $scratch absent.log]
} -returnCodes error -match glob -result {couldn't open*}

# ramp and linearity
test linearity-read {rows of code, DNL and INL} -body {
    lindex [datasheet::read_linearity [case linearity.txt] 4] 2
} -result {3 0.3 -0.11}

test linearity-gap {a skipped code fails} -body {
    datasheet::read_linearity [case linearity_gap.txt] 3
} -returnCodes error -match glob -result {line 3 of * holds code 4, not 3}

test linearity-garbled {a row short of a column fails} -body {
    datasheet::read_linearity [case linearity_garbled.txt] 4
} -returnCodes error -match glob -result {line 2 of*}

test linearity-short {fewer codes than asked for fail} -body {
    datasheet::read_linearity [case linearity.txt] 254
} -returnCodes error -match glob -result {*holds 4 codes, not codes 1 to 254}

test linearity-missing {a missing file fails} -body {
    datasheet::read_linearity [file join $scratch absent.txt] 254
} -returnCodes error -match glob -result {couldn't open*}

# corner figures
# Write one corner of a run with SNDR falling from draw 1 and one large DNL
proc write_corner {root corner draws} {
    set folder [file join $root sndr spec model_sndr $corner]
    file mkdir $folder
    set handle [open [file join $folder command.log] w]
    puts $handle "noise_estimate_uv_rms = 211.55"
    for {set draw 1} {$draw <= $draws} {incr draw} {
        puts $handle [format "sndr_db = %.3f" [expr {50.0 - 0.01 * $draw}]]
    }
    close $handle
    set folder [file join $root ramp spec model_ramp $corner]
    file mkdir $folder
    set handle [open [file join $folder linearity.txt] w]
    for {set code 1} {$code <= 254} {incr code} {
        set dnl [expr {$code == 100 ? -0.4 : 0.05}]
        set inl [expr {$code == 7 ? 0.6 : -0.1}]
        puts $handle "$code $dnl $inl"
    }
    close $handle
}

test corner-figures {worst, median and best SNDR, worst DNL and INL} -body {
    set root [file join $scratch run_full]
    file delete -force $root
    write_corner $root typ 200
    set found [datasheet::corner_figures $root typ]
    list [dict get $found worst] [dict get $found worst_draw] [format %.3f [dict get $found median]] \
        [dict get $found best] [dict get $found dnl] [dict get $found inl]
} -result {48.0 200 48.995 49.99 -0.4 0.6}

test corner-short {a log with 199 SNDR values fails} -body {
    set root [file join $scratch run_short]
    file delete -force $root
    write_corner $root typ 199
    datasheet::corner_figures $root typ
} -returnCodes error -result {typ: 199 SNDR values, not 200}

test corner-missing {a corner without its files fails} -body {
    datasheet::corner_figures [file join $scratch run_full] fast_hot
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
