# Array capacitance reader tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set array [file join $root tests cases cdac_caps_array.spice]
set scratch [makeDirectory caps_scratch]

# Run the reader on the ideal array with the given parameters
proc caps_run {name {extra_p 0} {extra_n 0} {pa8_units 1} {cross 0} {netlist ""}} {
    global root array scratch
    if {$netlist eq ""} { set netlist $array }
    set folder [file join $scratch $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".param extra_p=$extra_p extra_n=$extra_n pa8_units=$pa8_units cross=$cross"
    close $handle
    puts "cdac_caps: case $name"
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root scripts cdac_caps.tcl] 2>@1
}

# Pick every value printed under one name
proc values {output name} {
    lmap {- value} [regexp -all -inline "\n$name = (\\S+)" "\n$output"] {set value}
}

test caps-ideal-shares {an ideal array gives each half-cap half its step} -body {
    set output [caps_run ideal]
    list [values $output halfcap_pa1_lsb] [values $output halfcap_nb7_lsb] [values $output halfcap_na8_lsb] \
        [format %.4f [tcl::mathfunc::max {*}[lmap v [values $output halfcap_error_lsb] {expr {abs($v)}}]]]
} -result {32.0000 1.0000 0.5000 0.0000}

test caps-ideal-count {32 half-caps and 32 line differences, twins paired by decision} -body {
    set output [caps_run count]
    set differences [values $output line_difference_ff]
    list [llength [values $output halfcap_error_lsb]] [llength $differences] [lsort -unique $differences]
} -result {32 32 0.0000}

test caps-plate-total {a plate's total is its 66 units, ground and couplings} -body {
    values [caps_run total] top_total_p_ff
} -result {429.321}

test caps-r3-case {15 fF more on TOPP reads +15 fF} -body {
    values [caps_run r3p 15f] ground_difference_ff
} -result {15.0000}

test caps-r3-other-side {15 fF more on TOPN reads -15 fF} -body {
    values [caps_run r3n 0 15f] ground_difference_ff
} -result {-15.0000}

test caps-unequal-both-orders {3 fF on P and 5 fF on N read -2 fF, 5 and 3 read +2} -body {
    list [values [caps_run order1 3f 5f] ground_difference_ff] [values [caps_run order2 5f 3f] ground_difference_ff]
} -result {-2.0000 2.0000}

test caps-enlarged-halfcap {pa8 at 1.5 units moves pa8 up and pa1 down by its share} -body {
    set output [caps_run pa8 0 0 1.5]
    set errors [values $output halfcap_error_lsb]
    # expected from the shares by hand: +0.2465 and -0.1486 LSB
    list [expr {abs([lindex $errors 7] - 0.2465) < 0.002}] [expr {abs([lindex $errors 0] + 0.1486) < 0.002}]
} -result {1 1}

test caps-cross-coupling {0.5 fF from TOPP to bna1 shows on the na1 line, with its sign} -body {
    set differences [values [caps_run cross 0 0 1 0.5f] line_difference_ff]
    list [lindex $differences 16] [lindex $differences 0]
} -result {0.5000 0.0000}

test caps-missing-netlist {no netlist fails} -body {
    caps_run missing 0 0 1 0 [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {*no netlist*}

test caps-garbled-netlist {a netlist that ngspice can't read fails} -body {
    set garbled [file join $scratch garbled.spice]
    set handle [open $garbled w]
    puts $handle ".subckt cdac_array TOPP TOPN\nC1 TOPP\n.ends cdac_array"
    close $handle
    caps_run garbled 0 0 1 0 $garbled
} -returnCodes error -match glob -result {*cdac_caps:*}

test caps-missing-current {a log without one port's current fails} -body {
    source [file join $root scripts cdac_caps.tcl]
    set log [file join $scratch short.log]
    set handle [open $log w]
    puts $handle "current_topp_topp = -1e-9"
    close $handle
    caps::read_log $log
} -returnCodes error -match glob -result {no current for*}

cleanupTests
