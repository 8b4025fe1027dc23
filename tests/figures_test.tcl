# Bench figure tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts converter_figures.tcl]

set scratch [makeDirectory figures_scratch]

# Write a settling log with known steps: 64, 28, 16, 8, 4, 4, 2, 1 LSB of 7 mV
proc settling_log {path {skip ""} {late 0.0}} {
    set lsb 0.007
    set steps {64 28 16 8 4 4 2 1}
    set handle [open $path w]
    puts $handle "Circuit: settling"
    foreach direction {up down} sign {-1 1} {
        set level 0.0
        puts $handle "base_$direction = $level"
        set k 0
        foreach step $steps {
            incr k
            set level [expr {$level + $sign * $step * $lsb}]
            if {"final_$direction$k" ne $skip} {
                puts $handle "final_$direction$k = $level"
            }
            set strobe [expr {$k == 1 && $direction eq "up" ? $level + $late : $level}]
            puts $handle "strobe_$direction$k = $strobe"
        }
    }
    close $handle
}

# Run the settling script on a folder and return its output
proc settling_run {folder} {
    global root
    exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root scripts settling_figures.tcl] 2>@1
}

test settling-sizes {known steps come out in LSB, in order} -body {
    file mkdir [file join $scratch s1]
    settling_log [file join $scratch s1 run.log]
    set output [settling_run [file join $scratch s1]]
    lmap {- value} [regexp -all -inline {\nstep_size_lsb = (\S+)} "\n$output"] {format %.2f $value}
} -result {64.00 28.00 16.00 8.00 4.00 4.00 2.00 1.00 64.00 28.00 16.00 8.00 4.00 4.00 2.00 1.00}

test settling-lsb {the LSB is the sum of the settled steps over 254} -body {
    file mkdir [file join $scratch s2]
    settling_log [file join $scratch s2 run.log]
    regexp {lsb_mv = (\S+)} [settling_run [file join $scratch s2]] -> lsb
    set lsb
} -result 7.00000

test settling-error {a stage 0.1 LSB short at its strobe shows 0.1 LSB of error} -body {
    file mkdir [file join $scratch s3]
    settling_log [file join $scratch s3 run.log] "" 0.0007
    regexp {step_error_lsb = (\S+)} [settling_run [file join $scratch s3]] -> first
    set first
} -result 0.10000

test settling-missing {a missing settled value fails} -body {
    file mkdir [file join $scratch s4]
    settling_log [file join $scratch s4 run.log] final_down3
    settling_run [file join $scratch s4]
} -returnCodes error -match glob -result {*no value for final_down3*}

test settling-no-log {a missing log fails} -body {
    file mkdir [file join $scratch s5]
    settling_run [file join $scratch s5]
} -returnCodes error -match glob -result {*couldn't open*}

# Write a converter record: one conversion a 12-cycle frame, codes set by hand
proc converter_record {path codes inputs {kick 0.0} {missing_valid -1} {kick_at {5 2}} {early_valid 0}} {
    set period 1.0
    set handle [open $path w]
    puts $handle "time topp topn vinp vinn sample strobe valid d7 d6 d5 d4 d3 d2 d1 d0 gatep gaten"
    set conversion 0
    foreach code $codes input $inputs {
        set base [expr {$conversion * 12 * $period}]
        for {set step 0} {$step < 48} {incr step} {
            set time [expr {$base + $step * $period / 4.0}]
            set cycle [expr {int($step / 4)}]
            set quarter [expr {$step % 4}]
            set sample [expr {$cycle < 2 ? 1.2 : 0.0}]
            set strobe [expr {$cycle >= 2 && $cycle <= 10 && $quarter >= 2 ? 1.2 : 0.0}]
            set valid_on [expr {$cycle == 11 && $quarter >= 1 && $quarter <= 2}]
            if {$early_valid} {
                set valid_on [expr {($cycle == 10 && $quarter == 3) || ($cycle == 11 && $quarter <= 1)}]
            }
            set valid [expr {$valid_on && $conversion != $missing_valid ? 1.2 : 0.0}]
            set common [expr {[list $cycle $quarter] eq $kick_at ? 0.5 + $kick : 0.5}]
            set line [list $time [expr {$common + 0.1}] [expr {$common - 0.1}] [expr {0.5 + $input / 2}] [expr {0.5 - $input / 2}] $sample $strobe $valid]
            for {set bit 7} {$bit >= 0} {incr bit -1} {
                lappend line [expr {$cycle == 11 && ($code >> $bit) & 1 ? 1.2 : 0.0}]
            }
            set boost [expr {$sample > 0 ? 1.0 + 0.1 * $conversion : 0.0}]
            lappend line [expr {0.5 + $input / 2 + $boost}] [expr {0.5 - $input / 2 + $boost / 2}]
            puts $handle $line
        }
        incr conversion
    }
    close $handle
}

test converter-codes {codes are read most significant bit first} -body {
    set path [file join $scratch c1.dat]
    converter_record $path {3 128 250} {-0.9 0.0 0.87}
    dict get [converter::figures $path 1.2] codes
} -result {3 128 250}

test converter-fit {an ideal ramp fits within half an LSB, gain near 1} -body {
    set inputs {-0.8 -0.6 -0.4 -0.2 0.2 0.4 0.6 0.8}
    set codes [lmap v $inputs {expr {int(floor($v / 0.00715)) + 128}}]
    set path [file join $scratch c2.dat]
    converter_record $path $codes $inputs
    set result [converter::figures $path 1.2]
    list [expr {[tcl::mathfunc::max {*}[dict get $result fit_error_lsb]] < 0.5}] [format %.2f [dict get $result gain]]
} -result {1 1.00}

test converter-swapped {swapped inputs give a negative gain} -body {
    set inputs {-0.8 -0.4 0.4 0.8}
    set codes [lmap v $inputs {expr {128 - int(floor($v / 0.00715))}}]
    set path [file join $scratch c3.dat]
    converter_record $path $codes $inputs
    expr {[dict get [converter::figures $path 1.2] gain] < 0}
} -result 1

test converter-kick {a 12 mV common-mode kick inside the window is seen} -body {
    set path [file join $scratch c4.dat]
    converter_record $path {10 128 240} {-0.8 0.0 0.8} 0.012
    lmap e [dict get [converter::figures $path 1.2] cm_excursion_mv] {format %.1f $e}
} -result {12.0 12.0 12.0}

test converter-last-strobe {a kick in the last strobe counts when valid rises before that strobe ends} -body {
    set path [file join $scratch c8.dat]
    converter_record $path {10 128 240} {-0.8 0.0 0.8} 0.009 -1 {10 3} 1
    lmap e [dict get [converter::figures $path 1.2] cm_excursion_mv] {format %.1f $e}
} -result {9.0 9.0 9.0}

test converter-count {a conversion with no valid pulse is dropped and the count fails} -body {
    set path [file join $scratch c5.dat]
    converter_record $path {10 128 240 250} {-0.8 0.0 0.8 0.87} 0.0 1
    converter::report [converter::figures $path 1.2] 4
} -returnCodes error -result {found 3 conversions, not 4}

test converter-peaks {each side's peak gate-source voltage is its own} -body {
    set path [file join $scratch c7.dat]
    converter_record $path {10 128 240} {-0.8 0.0 0.8}
    lmap v [dict get [converter::figures $path 1.2] peak_vgs_v] {format %.2f $v}
} -result {1.20 0.60}

test converter-garbled {a garbled record fails} -body {
    set path [file join $scratch c6.dat]
    converter_record $path {10 128 240} {-0.8 0.0 0.8}
    set handle [open $path a]
    puts $handle "1e-3 nan"
    close $handle
    converter::figures $path 1.2
} -returnCodes error -match glob -result {*columns*}

cleanupTests
