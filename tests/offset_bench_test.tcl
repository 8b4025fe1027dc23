# Offset bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set folder [file join $root build tests offset]
file mkdir $folder

# Write the start-up file that loads the kit's compiled device models
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1"
foreach model [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $handle "osdi $model"
}
close $handle

# Run the offset bench at typical, no mismatch, with a known offset in series with INN
proc offset_run {name inserted} {
    global root kit folder
    set handle [open [file join $root benches offset.sp] r]
    set deck [read $handle]
    close $handle
    if {![regsub {RSN srcn inn 100k} $deck "VKNOWN srcq srcn DC $inserted\nRSN srcq inn 100k" deck]} {
        error "the offset bench has no RSN line to insert the offset at"
    }
    set models [file join $kit libs.tech ngspice models]
    set header "* offset bench test $name\n"
    foreach {file section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        append header ".lib [file join $models corner$file.lib] $section\n"
    }
    append header ".temp 27\n.param vdd=1.2 vref=1.0\n"
    regsub {^[^\n]*\n} $deck $header deck
    set deck [string map [list ".include circuits/" ".include $root/circuits/"] $deck]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "offset bench test: running $name with $inserted V inserted"
    set output [exec env SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b $path 2>@1]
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
