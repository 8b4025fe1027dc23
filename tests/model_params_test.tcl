# Model parameter tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_params.tcl]
source [file join $here .. scripts converter_bench.tcl]

set scratch [file join $here .. build tests model_params]
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] scratch_file.tcl]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# Write a settling log whose steps halve, with one residue per direction
proc settling_log {{sign 1}} {
    set lines {}
    foreach direction {up down} move {-1 1} {
        set level [expr {$direction eq "up" ? 0.9 : -0.9}]
        lappend lines "base_$direction = $level"
        for {set step 1} {$step <= 8} {incr step} {
            set size [expr {0.4 / (1 << ($step - 1))}]
            set level [expr {$level + $sign * $move * $size}]
            set strobe [expr {$step == 3 ? $level + 0.001 * $move : $level}]
            lappend lines "strobe_$direction$step = $strobe" "final_$direction$step = $level"
        }
    }
    return [join $lines \n]\n
}

# Settling
test settling-sizes {d = 1 and d = 0 sizes come out positive, step 1 is 0.4 V and step 8 is 0.4/128} -body {
    set found [params::settling [write_file settling.log [settling_log]]]
    list [near [dict get $found step1_d1_v] 0.4] [near [dict get $found step8_d0_v] [expr {0.4 / 128}]] \
        [near [dict get $found step2_d1_v] 0.2]
} -result {1 1 1}

test settling-residue-sign {a late strobe reads on the side the step came from, in both directions} -body {
    set found [params::settling [write_file settling.log [settling_log]]]
    list [near [dict get $found residue3_d1_v] -0.001] [near [dict get $found residue3_d0_v] 0.001] \
        [near [dict get $found residue2_d1_v] 0]
} -result {1 1 1}

test settling-wrong-way {steps that move the wrong way keep their minus sign} -body {
    set found [params::settling [write_file settling.log [settling_log -1]]]
    near [dict get $found step1_d1_v] -0.4
} -result 1

test settling-missing {a log without a final value fails} -body {
    params::settling [write_file settling.log [string map {final_down5 other} [settling_log]]]
} -returnCodes error -match glob -result {no value for final_down5}

# Conversion path
test settling-held {given held levels, each direction's sizes and residues scale by held over base} -body {
    set found [params::settling [write_file settling.log [settling_log]] {up 0.905 down -0.903}]
    list [near [dict get $found step1_d1_v] [expr {0.4 * 0.905 / 0.9}]] \
        [near [dict get $found step1_d0_v] [expr {0.4 * 0.903 / 0.9}]] \
        [near [dict get $found step8_d1_v] [expr {0.4 / 128 * 0.905 / 0.9}]] \
        [near [dict get $found residue3_d1_v] [expr {-0.001 * 0.905 / 0.9}]]
} -result {1 1 1 1}

test settling-held-zero {a zero base can't be scaled to a held level} -body {
    params::settling [write_file settling.log [string map {"base_up = 0.9" "base_up = 0"} [settling_log]]] {up 0.905 down -0.903}
} -returnCodes error -match glob -result {*base_up is zero*}

test pedestal-points {the pedestal passes through its three levels and between them on a line} -body {
    set values {pedestal_low_v -0.001 pedestal_mid_v -0.002 pedestal_high_v -0.004}
    list [near [params::pedestal $values 0.04] -0.001] [near [params::pedestal $values 0.5] -0.002] \
        [near [params::pedestal $values 0.73] -0.003] [near [params::pedestal $values 0.27] -0.0015]
} -result {1 1 1 1}

test pedestal-flat {beyond its end levels the pedestal is held flat} -body {
    set values {pedestal_low_v -0.001 pedestal_mid_v -0.002 pedestal_high_v -0.004}
    list [near [params::pedestal $values 0.0] -0.001] [near [params::pedestal $values 1.2] -0.004]
} -result {1 1}

test held-levels {the held levels add the two sides' pedestals with opposite signs} -body {
    set values {pedestal_low_v -0.001 pedestal_mid_v -0.002 pedestal_high_v -0.004}
    set held [params::held_levels $values 0.92 0.5]
    list [near [dict get $held up] [expr {0.92 - 0.004 + 0.001}]] [near [dict get $held down] [expr {-0.92 - 0.001 + 0.004}]]
} -result {1 1}

test held-levels-missing {held levels without a pedestal fail} -body {
    params::held_levels {pedestal_low_v -0.001 pedestal_high_v -0.004} 0.85 0.5
} -returnCodes error -match glob -result {*pedestal_mid_v*}

test path-deck-span {the settling deck's span line takes the path span, and nothing else changes} -body {
    set text "title\n.param tclk=833n\n.param span=0\nVINPS a 0 {vref/2+span/2}\n"
    expr {[params::path_deck $text 0.85] eq [string map {"span=0\n" "span=0.85\n"} $text]}
} -result 1

test path-deck-negative {a negative span passes with its sign} -body {
    regexp -line {^\.param span=-0\.5$} [params::path_deck ".param span=0\n" -0.5]
} -result 1

test path-deck-missing {a deck without the span line fails} -body {
    params::path_deck "title\n.param tclk=833n\n" 0.85
} -returnCodes error -match glob -result {*0 lines*}

test path-deck-twice {a deck with two span lines fails} -body {
    params::path_deck ".param span=0\n.param span=0\n" 0.85
} -returnCodes error -match glob -result {*2 lines*}

test path-deck-set {a span already set is not taken for the line} -body {
    params::path_deck ".param span=0.3\n" 0.85
} -returnCodes error -match glob -result {*0 lines*}

# Switch
proc switch_log {} {
    return "ron_ohm = 1500\nron_ohm = 1520\nron_ohm = 1540\nron_ohm = 1560\nron_ohm = 1580\n\
vheld_low = 0.040\nvlate_low = 0.041\nvheld_high = 0.960\nvlate_high = 0.958\n\
vheld_mid_low = 0.5\nvlate_mid_low = 0.4999\nvheld_mid_high = 0.5\nvlate_mid_high = 0.5002\n"
}

test switch-ron {Ron keeps the bench's level order} -body {
    set found [params::switch [write_file switch.log [switch_log]] 10e-6]
    list [dict get $found ron1_ohm] [dict get $found ron_level1_v] [dict get $found ron5_ohm] [dict get $found ron_level5_v]
} -result {1500 0.04 1580 0.96}

test switch-droop {droop rates carry their sign and scale by the hold} -body {
    set found [params::switch [write_file switch.log [switch_log]] 10e-6]
    list [near [dict get $found droop_low_vps] 100 1e-6] [near [dict get $found droop_high_vps] -200 1e-6] \
        [near [dict get $found droop_mid_low_vps] -10 1e-6] [near [dict get $found droop_mid_high_vps] 20 1e-6]
} -result {1 1 1 1}

test switch-pedestal {pedestals are the held levels less the sampled inputs, the mid one the mean of two} -body {
    set found [params::switch [write_file switch.log [switch_log]] 10e-6]
    list [near [dict get $found pedestal_low_v] 0 1e-12] [near [dict get $found pedestal_high_v] 0 1e-12] \
        [near [dict get $found pedestal_mid_v] 0 1e-12]
} -result {1 1 1}

test switch-pedestal-sign {a held level below its input reads negative} -body {
    set found [params::switch [write_file switch.log [string map {{vheld_high = 0.960} {vheld_high = 0.957}} [switch_log]]] 10e-6]
    format %.4f [dict get $found pedestal_high_v]
} -result -0.0030

test switch-short {four Ron values fail} -body {
    params::switch [write_file switch.log [regsub {ron_ohm = 1580\n} [switch_log] {}]] 10e-6
} -returnCodes error -match glob -result {*no five Ron*}

test switch-hold {the hold is read from the deck} -body {
    params::switch_hold [file join $here .. benches switch.sp]
} -result 8.3e-6

test switch-hold-missing {a deck without a hold fails} -body {
    params::switch_hold [write_file deck.sp "title\n.param other=1u\n"]
} -returnCodes error -match glob -result {no hold time*}

# Array shares
# Write the currents of copies whose plates carry 400 fF and whose lines carry
# their index in fF on the P side and twice that on the N side.
proc array_log {copies} {
    set omega [expr {2 * acos(-1) * 1e6}]
    set lines {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines [format "vtopp_%d#branch = 0,%.10e" $copy [expr {-$omega * 400e-15}]]
        lappend lines [format "vtopn_%d#branch = %.10e,0" $copy [expr {$omega * 400e-15}]]
        set index 0
        foreach port [params::array_ports] {
            incr index
            if {[string index $port 1] eq "p"} {
                lappend lines [format "v%s_%d#branch = 0,%.10e" $port $copy [expr {$omega * $index * 1e-15}]]
            } else {
                lappend lines [format "v%s_%d#branch = %.10e,0" $port $copy [expr {-$omega * 2 * $index * 1e-15}]]
            }
        }
    }
    return [join $lines \n]\n
}

test array-shares {a line's share is its coupling over its plate's total} -body {
    set share [lindex [params::array_shares [write_file array.log [array_log 2]] 2] 1]
    list [near [dict get $share ctop_p_f] 400e-15 1e-20] [near [dict get $share bpa1] [expr {1 / 400.0}] 1e-9] \
        [near [dict get $share bna1] [expr {34 / 400.0}] 1e-9]
} -result {1 1 1}

test array-missing-copy {a missing copy fails} -body {
    params::array_shares [write_file array.log [array_log 1]] 2
} -returnCodes error -match glob -result {no currents of array copy 2*}

test array-sign {a plate total of the wrong sign fails} -body {
    params::array_shares [write_file array.log [regsub {vtopp_1#branch = 0,-} [array_log 1] {vtopp_1#branch = 0,}]] 1
} -returnCodes error -match glob -result {*plate total*}

test drawn-steps {a draw with a larger pa share scales the d = 1 step only} -body {
    set nominal [dict create]
    set shares [dict create]
    for {set step 1} {$step <= 8} {incr step} {
        dict set nominal step${step}_d1_v 0.1
        dict set nominal step${step}_d0_v 0.1
        foreach half {pa pb na nb} { dict set shares b$half$step 0.01 }
    }
    set drawn [dict replace $shares bpa2 0.012]
    set steps [params::drawn_steps $nominal $shares $drawn]
    list [near [dict get $steps step2_d1_v] 0.11 1e-12] [near [dict get $steps step2_d0_v] 0.1 1e-12] \
        [near [dict get $steps step1_d1_v] 0.1 1e-12]
} -result {1 1 1}

# Block decks
test mismatch-header {every library but the diodes' turns to its mismatch section, with the seed} -body {
    set header [write_file header.spice ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_wcs\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-4\n.temp 27\n"]
    set text [blocks::mismatch_header $header 7]
    list [string match "*mos_tt_mismatch*" $text] [string match "*cap_wcs_mismatch*" $text] \
        [string match "*dio_tt_mismatch*" $text] [string match "*.option seed=7 reltol=1e-4*" $text]
} -result {1 1 0 1}

test mismatch-header-empty {a header without libraries fails} -body {
    blocks::mismatch_header [write_file header.spice ".temp 27\n"] 3
} -returnCodes error -match glob -result {*loads no device library}

test deck-includes {a netlist's cells replace the deck's own, other project files keep a full path} -body {
    set netlist [write_file cells.spice ".subckt comparator a b\n.ends\n"]
    set deck [blocks::deck benches/offset.sp /header.spice $netlist]
    list [string match "*circuits/comparator.spice*" $deck] [regexp -line {^\.include /header.spice$} $deck] \
        [regexp -all -line {^\.include .*sg13g2_stdcell\.spice$} $deck]
} -result {0 1 1}

test deck-root {the project root replaces $ROOT} -body {
    set netlist [write_file cells.spice ".subckt comparator a b\n.ends\n"]
    set deck [blocks::deck benches/converter.sp /header.spice $netlist]
    list [string match {*$ROOT*} $deck] [string match "*$blocks::root/build/cosim/sar_cosim.vvp*" $deck] \
        [string match "*.include $blocks::root/circuits/arecto_core.spice*" $deck] \
        [regexp -line "^\\.include $blocks::root/benches/converter_control\\.sp\$" $deck]
} -result {0 1 1 1}

test errors-found {error lines are found, a figure named error is not} -body {
    list [llength [blocks::errors "Error: unknown subckt\nerror_sum = 1\nTimestep too small at 1e-9\nmeas tran x find v(a) at=1 failed!\nok"]] \
        [llength [blocks::errors "fine\nerror_sum = 2\n"]]
} -result {3 0}

# Shared block runs
# Write a bench folder, a header and a netlist for a shared run
proc shared_case {bench {parameter 1}} {
    set folder [file join $::scratch shared spec $bench typ]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* typ\n.param a=$parameter"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    puts $handle "* The cells of bench $bench\n.subckt part a\nR1 a 0 1k\n.ends"
    close $handle
    set text "shared test\n.include $header\n.include $netlist\nX1 n part\nV1 n 0 1\n.control\nop\necho value = 1\nquit\n.endc\n.end"
    return [list $folder $header $netlist $text]
}

test shared-once {two benches with the same deck, header and netlist run ngspice once} -setup {
    file delete -force [file join $scratch shared]
} -body {
    lassign [shared_case first] folder header netlist text
    blocks::shared $folder probe $text $header $netlist
    lassign [shared_case second] other header netlist text
    set log [blocks::shared $other probe $text $header $netlist]
    list [file exists [file join $folder probe.sp]] [file exists [file join $other probe.sp]] \
        [measure::pick [measure::read_values $log] value]
} -result {1 0 1}

test shared-header {a header of other content runs its own deck} -setup {
    file delete -force [file join $scratch shared]
} -body {
    lassign [shared_case first] folder header netlist text
    blocks::shared $folder probe $text $header $netlist
    lassign [shared_case second 2] other header netlist text
    blocks::shared $other probe $text $header $netlist
    file exists [file join $other probe.sp]
} -result 1

test shared-failed {a run that failed in one bench fails in the next} -setup {
    file delete -force [file join $scratch shared]
} -body {
    lassign [shared_case first] folder header netlist text
    set text [string map {"op\n" "nosuchcommand\n"} $text]
    catch {blocks::shared $folder probe $text $header $netlist}
    lassign [shared_case second] other header netlist text
    set text [string map {"op\n" "nosuchcommand\n"} $text]
    blocks::shared $other probe $text $header $netlist
} -returnCodes error -match glob -result {probe failed in another bench: *}

test shared-no-log {a taken run that never ends fails after its polls} -setup {
    file delete -force [file join $scratch shared]
    set saved $blocks::polls
    set blocks::polls 2
} -body {
    lassign [shared_case first] folder header netlist text
    set key [blocks::digest [string map [list $header [blocks::content $header] $netlist [blocks::content $netlist]] $text]]
    file mkdir [file join $scratch shared spec shared_blocks]
    close [open [file join $scratch shared spec shared_blocks $key.lock] w]
    blocks::shared $folder probe $text $header $netlist
} -cleanup {
    set blocks::polls $saved
} -returnCodes error -match glob -result {probe: no log from the bench that took its run after 2 polls}

# Agreement
test agreement-differences {differences are absolute, code by code} -body {
    agreement::differences {10 20 30} {11 20 28}
} -result {1 0 2}

test agreement-count {unequal counts fail} -body {
    agreement::differences {10 20} {10}
} -returnCodes error -match glob -result {2 transistor codes against 1*}

test agreement-exact {only zero differences count as exact} -body {
    list [agreement::exact {1 0 2 0 0}] [agreement::exact {1 1}] [agreement::exact {0 0 0 0 0 0 0 0}]
} -result {3 0 8}

test agreement-exact-empty {no differences at all fail} -body {
    agreement::exact {}
} -returnCodes error -match glob -result {no code differences*}

test agreement-inputs {the converter deck's eight inputs are read in order} -body {
    set inputs [agreement::inputs [file join $here .. benches converter.sp]]
    list [llength $inputs] [lindex $inputs 0] [lindex $inputs 7]
} -result {8 -0.8187 0.8207}

test agreement-inputs-missing {a deck without the inputs fails} -body {
    agreement::inputs [write_file deck.sp "title\n.param vd1=0.1\n"]
} -returnCodes error -match glob -result {no input vd2*}

cleanupTests
