# Spectrum and linearity tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

set scratch [file join [file dirname [info script]] .. build tests spectrum]
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] sine_codes.tcl]

source [file join [file dirname [file normalize [info script]]] scratch_file.tcl]

# SNDR
test sndr-ideal {an ideal 8-bit quantizer at -0.5 dBFS gives about 49.4 dB} -body {
    set value [spectrum::sndr [sine_codes [expr {128 * pow(10, -0.5 / 20)}]] 2007]
    expr {abs($value - 49.4) < 0.4}
} -result 1

test sndr-harmonic {a harmonic 40 dB down and no quantizer gives 40 dB} -body {
    format %.2f [spectrum::sndr [sine_codes 100.0 1.0 0] 2007]
} -result 40.00

test sndr-harmonic-doubled {a harmonic twice as large reads 6 dB lower} -body {
    format %.2f [spectrum::sndr [sine_codes 100.0 2.0 0] 2007]
} -result 33.98

test sndr-wrong-bin {the wrong bin finds no signal and fails or reads far below} -body {
    set value [spectrum::sndr [sine_codes 100.0 1.0 0] 2006]
    expr {$value < 0}
} -result 1

test sndr-short {too few samples fail} -body {
    spectrum::sndr {1 2 3} 1
} -returnCodes error -match glob -result {SNDR needs*}

test codes-read {draws are read in order} -body {
    set draws [spectrum::read_codes [write_file codes.txt "1 10\n1 12\n2 200\n"]]
    list [dict get $draws 1] [dict get $draws 2]
} -result {{10 12} 200}

test codes-garbled {a garbled line fails} -body {
    spectrum::read_codes [write_file garbled.txt "1 10\n1 x12\n"]
} -returnCodes error -match glob -result {line 2 of*}

test codes-range {a code above 255 fails} -body {
    spectrum::read_codes [write_file range.txt "1 256\n"]
} -returnCodes error -match glob -result {line 1 of*}

test codes-missing {a missing file fails} -body {
    spectrum::read_codes [file join $scratch absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

test codes-empty {an empty file fails} -body {
    spectrum::read_codes [write_file empty.txt ""]
} -returnCodes error -match glob -result {*holds no codes}

# Linearity from a ramp of 16 points a code
proc ramp {{widths {}}} {
    set pairs {}
    set edge 0.0
    set edges {}
    for {set code 1} {$code <= 255} {incr code} {
        set width 1.0
        if {[dict exists $widths $code]} { set width [dict get $widths $code] }
        set edge [expr {$edge + ($code == 1 ? 1.0 : $previous_width)}]
        set previous_width $width
        lappend edges $edge
    }
    set inputs {}
    for {set index 0} {$index < 16 * 258} {incr index} {
        set input [expr {($index + 0.5) / 16.0}]
        set code 0
        foreach edge $edges {
            if {$input >= $edge} { incr code } else { break }
        }
        lappend pairs [list $input $code]
    }
    return $pairs
}

test linearity-ideal {an ideal ramp has no DNL or INL} -body {
    set result [spectrum::linearity [ramp]]
    list [format %.3f [spectrum::worst [dict get $result dnl]]] [format %.3f [spectrum::worst [dict get $result inl]]]
} -result {0.000 0.000}

test linearity-wide {code 100 at twice the width reads DNL +1 and code 101 no longer} -body {
    set result [spectrum::linearity [ramp {100 2.0}]]
    set dnl [dict get $result dnl]
    list [format %.2f [lindex $dnl 99]] [expr {abs([lindex $dnl 100]) < 0.01}]
} -result {0.99 1}

test linearity-missing {code 100 at zero width reads DNL -1} -body {
    set result [spectrum::linearity [ramp {100 0.0}]]
    format %.2f [lindex [dict get $result dnl] 99]
} -result -1.00

test linearity-order {reversed input order reads the same} -body {
    set pairs [lreverse [ramp {100 2.0}]]
    set handle [open [file join $scratch reversed.txt] w]
    foreach pair $pairs { puts $handle [join $pair] }
    close $handle
    set result [spectrum::linearity [spectrum::read_ramp [file join $scratch reversed.txt]]]
    format %.2f [lindex [dict get $result dnl] 99]
} -result 0.99

test linearity-short {a ramp without both end codes fails} -body {
    spectrum::linearity [lrange [ramp] 0 1000]
} -returnCodes error -match glob -result {*end codes}

test ramp-garbled {a garbled ramp line fails} -body {
    spectrum::read_ramp [write_file ramp.txt "0.1 0\n0.2 one\n"]
} -returnCodes error -match glob -result {line 2 of*}

# Worst entry
test worst-sign {the worst keeps its sign, in both orders} -body {
    list [spectrum::worst {0.2 -0.7 0.5}] [spectrum::worst {0.5 -0.7 0.2}] [spectrum::worst {-0.2 0.7}]
} -result {-0.7 -0.7 0.7}

cleanupTests
