# Preamplifier memory bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_deck.tcl]
set folder [file join $root build tests preamp_memory]
kit_deck::prepare $folder

# Run the bench at typical, each edit a pair of regsub pattern and replacement
proc memory_run {name {edits {}}} {
    global root folder
    set handle [open [file join $root benches preamp_memory.sp] r]
    set deck [read $handle]
    close $handle
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $deck $replacement deck]} {
            error "the memory bench has no line matching '$pattern'"
        }
    }
    set deck [kit_deck::at_typical $deck "preamp memory bench test $name" "reltol=1e-4 method=gear"]
    set deck [string map [list ".include circuits/" ".include $root/circuits/"] $deck]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    puts "preamp memory bench test: running $name"
    set failed [catch {kit_deck::run $folder $path} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(memory_lsb|preamp_gain|step_lsb) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [list $failed $figures]
}

lassign [memory_run base] base_failed base
puts "preamp memory bench test: base memory [dict get $base memory_lsb]"

test base-run {the bench prints two small memories, a 4 LSB step and a gain above 1} -body {
    lassign [dict get $base memory_lsb] down up
    list $base_failed [llength [dict get $base memory_lsb]] \
        [expr {abs($down) < 0.05 && abs($up) < 0.05}] \
        [expr {abs([dict get $base step_lsb] - 4) < 0.2}] \
        [expr {[dict get $base preamp_gain] > 1}]
} -result {0 2 1 1 1}

test known-late-step {one LSB of each step held back past its strobe reads +1 LSB down and -1 LSB up} -body {
    lassign [memory_run late {{late=0} {late=1}}] failed planted
    lassign [dict get $base memory_lsb] base_down base_up
    lassign [dict get $planted memory_lsb] down up
    puts "preamp memory bench test: late step reads $down and $up LSB"
    list $failed [expr {abs($down - $base_down - 1) < 0.1}] [expr {abs($up - $base_up + 1) < 0.1}]
} -result {0 1 1}

test no-strobe {a clock gate held off stops the bench with no figures} -body {
    lassign [memory_run no_strobe {{XGATE strobe clkb vdd vdd 0} {XGATE strobe clkb 0 vdd 0}}] failed planted
    list $failed [dict size $planted]
} -result {1 0}

test short-run {a transient that ends before the last strobe gives no figures} -body {
    lassign [memory_run short {{tran 1n \$&tstop 0 10n} {tran 1n 10u 0 10n}}] failed planted
    list $failed [dict size $planted]
} -result {1 0}

test no-step {plates left in place stop the bench with no figures} -body {
    lassign [memory_run no_step {{half=\{scale\*lsb/2\}} {half=0} {hp=\{lsb/2\}} {hp=0}}] failed planted
    list $failed [dict size $planted]
} -result {1 0}

cleanupTests
