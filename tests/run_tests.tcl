# Project tests

set here [file dirname [file normalize [info script]]]
set misses_file [file join $here known_misses.txt]

# Read the listed misses, one test name a line
set misses {}
if {[file exists $misses_file]} {
    set handle [open $misses_file r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# Start each test file in its own interpreter, all side by side
# Each file writes only its own scratch folders, and its output is read
# whole and reported in file order.
set files [lsort [glob -directory $here *_test.tcl]]
set channels {}
foreach file $files {
    lappend channels [open |[list [info nameofexecutable] $file 2>@1] r]
}

# Read each file's output in turn
set passed 0
set failed 0
set missed {}
set unexpected {}
foreach file $files channel $channels {
    puts "running [file tail $file]"
    set output [string trimright [read $channel] \n]
    if {[catch {close $channel}]} {
        # tcltest exits 0 even on failures; a non-zero exit is a crash
        if {![regexp {Total\s+\d+} $output]} {
            puts $output
            puts "[file tail $file] did not finish"
            incr failed
            lappend unexpected [file tail $file]
            continue
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "[file tail $file] printed no summary"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts $output
        puts "[file tail $file] skipped $skip tests"
        incr failed $skip
        lappend unexpected [file tail $file]
    }
    incr passed $pass
    foreach name [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[string match "====*" $name]} { continue }
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend unexpected $name
        }
    }
    incr failed $fail
    puts "  [format {%d passed, %d failed} $pass $fail]"
    if {$fail > 0} { puts $output }
}

# Report the listed misses apart from real failures
foreach name $missed {
    puts "listed miss: $name"
}
foreach name $misses {
    if {$name ni $missed} {
        puts "listed miss now passes: $name (take it off tests/known_misses.txt)"
    }
}
puts "$passed passed, $failed failed"
if {[llength $unexpected] > 0} {
    puts "unexpected failures: $unexpected"
    exit 1
}
