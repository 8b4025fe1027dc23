# Offset bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_deck.tcl]
set folder [file join $root build tests offset]
kit_deck::prepare $folder

# Run the offset bench at typical, no mismatch, with a known offset in series with INN
proc offset_run {name inserted} {
    global root folder
    set handle [open [file join $root benches offset.sp] r]
    set deck [read $handle]
    close $handle
    if {![regsub {RSN srcn inn 100k} $deck "VKNOWN srcq srcn DC $inserted\nRSN srcq inn 100k" deck]} {
        error "the offset bench has no RSN line to insert the offset at"
    }
    set deck [kit_deck::at_typical $deck "offset bench test $name"]
    set deck [string map [list ".include circuits/" ".include $root/circuits/"] $deck]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "offset bench test: running $name with $inserted V inserted"
    set output [kit_deck::run $folder $path]
    foreach figure {offset_mv decision_ok} {
        if {![regexp "\n$figure = (\\S+)" "\n$output" -> value($figure)]} {
            error "$name printed no $figure"
        }
    }
    return [list $value(offset_mv) $value(decision_ok)]
}

test offset-positive {a 10 mV offset reads back within 0.5 mV} -body {
    lassign [offset_run plus10 0.010] offset ok
    list [expr {abs($offset - 10.0) < 0.5}] $ok
} -result {1 1}

test offset-negative {a -23 mV offset reads back with its sign} -body {
    lassign [offset_run minus23 -0.023] offset ok
    list [expr {abs($offset + 23.0) < 0.5}] $ok
} -result {1 1}

test offset-beyond {an offset past the span is flagged, not read as a value inside it} -body {
    lassign [offset_run plus60 0.060] offset ok
    list [expr {$offset > 40}] $ok
} -result {1 0}

cleanupTests
