# Converter spectrum and linearity

namespace eval spectrum {}

# Read 'draw code' lines into a dict of code lists, one a draw
proc spectrum::read_codes {path} {
    set handle [open $path r]
    set draws [dict create]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\d+)\s+(\d+)\s*$} $line -> draw code] || $code > 255} {
            close $handle
            error "line $number of $path is no 'draw code' pair: $line"
        }
        dict lappend draws [scan $draw %d] [scan $code %d]
    }
    close $handle
    if {[dict size $draws] == 0} {
        error "$path holds no codes"
    }
    return $draws
}

# Work out SNDR in dB of a coherently sampled sine
# The sine sits exactly in bin 'cycles', so its power is that bin's and the rest,
# less DC, is noise and distortion.
proc spectrum::sndr {codes cycles} {
    set count [llength $codes]
    if {$count < 16 || $cycles <= 0 || 2 * $cycles >= $count} {
        error "SNDR needs more than 16 samples and 0 < cycles < samples/2, got $count and $cycles"
    }

    # Remove the mean
    set sum 0.0
    foreach code $codes { set sum [expr {$sum + $code}] }
    set mean [expr {$sum / $count}]

    # Correlate with the input bin
    set step [expr {2 * acos(-1) * $cycles / $count}]
    set real 0.0
    set imaginary 0.0
    set total 0.0
    set index 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set real [expr {$real + $value * cos($step * $index)}]
        set imaginary [expr {$imaginary - $value * sin($step * $index)}]
        set total [expr {$total + $value * $value}]
        incr index
    }

    # Compare the bin's power with the rest
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / ($count * double($count))}]
    set rest [expr {$total / $count - $signal}]
    if {$signal <= 0} {
        error "no signal in bin $cycles"
    }
    if {$rest <= 0} {
        return 200.0
    }
    return [expr {10 * log10($signal / $rest)}]
}

# Read 'input code' lines of a DC ramp, in input order
proc spectrum::read_ramp {path} {
    set handle [open $path r]
    set pairs {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]] || [lindex $line 1] < 0 || [lindex $line 1] > 255} {
            close $handle
            error "line $number of $path is no 'input code' pair: $line"
        }
        lappend pairs [list [expr {double([lindex $line 0])}] [lindex $line 1]]
    }
    close $handle
    return [lsort -real -index 0 $pairs]
}

# Work out DNL and INL of every code from a DC ramp
# A transition lies midway between the last input below a code and the first at
# or above it. INL is against the line through the first and last transitions.
proc spectrum::linearity {pairs} {
    if {[llength $pairs] < 512} {
        error "a ramp needs at least 512 points, got [llength $pairs]"
    }
    if {[lindex $pairs 0 1] != 0 || [lindex $pairs end 1] != 255} {
        error "the ramp does not reach both end codes"
    }

    # Find each code's transition
    set previous [lindex $pairs 0]
    for {set code 1} {$code <= 255} {incr code} {
        set transition($code) ""
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair input code
        for {set level [expr {[lindex $previous 1] + 1}]} {$level <= $code} {incr level} {
            if {$transition($level) eq ""} {
                set transition($level) [expr {([lindex $previous 0] + $input) / 2.0}]
            }
        }
        if {$code > [lindex $previous 1]} {
            set previous $pair
        } else {
            set previous [list $input [lindex $previous 1]]
        }
    }
    for {set code 1} {$code <= 255} {incr code} {
        if {$transition($code) eq ""} {
            error "code $code never reached"
        }
    }

    # Scale by the mean width
    set lsb [expr {($transition(255) - $transition(1)) / 254.0}]
    if {$lsb <= 0} {
        error "the ramp's codes fall as the input rises"
    }
    set dnl {}
    set inl {}
    for {set code 1} {$code <= 254} {incr code} {
        lappend dnl [expr {($transition([expr {$code + 1}]) - $transition($code)) / $lsb - 1}]
    }
    for {set code 1} {$code <= 255} {incr code} {
        lappend inl [expr {($transition($code) - $transition(1)) / $lsb - ($code - 1)}]
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

# Return the entry of largest magnitude, with its sign
proc spectrum::worst {values} {
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}
