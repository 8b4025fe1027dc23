# Switch bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_deck.tcl]
set folder [file join $root build tests switch]
kit_deck::prepare $folder

source [file join $root tests text_file.tcl]

# Stand-in for the switch with known waveforms on its inner nodes
# The plate follows the input through 1.5 kOhm. In the first hold the gate
# goes to 1.95 V over low terminals (inverted), to 1.7 V with the tie gate
# and bottom plate at 1.2 V (not inverted), and to 2.4 V over low terminals.
# The input stands at 0.96 V through these pulses. Entries of changed replace
# a node's waveform, and skip leaves a node out.
proc stub_cell {{skip ""} {changed {}}} {
    set nodes {
        sample_n 0
        gate {0 3u 0 3.01u 1.95 4u 1.95 4.01u 0 5u 0 5.01u 1.7 6u 1.7 6.01u 0 7u 0 7.01u 2.4 8u 2.4 8.01u 0}
        boost_top 0
        boost_bottom {0 5u 0 5.01u 1.2 6u 1.2 6.01u 0}
        pgate {0 5u 0 5.01u 1.2 6u 1.2 6.01u 0}
        cascode 0
        gate_outer 0
        well 0
        tee 0
        mid_tie 0
        charge 0
        pulldown 0
        bottom_n 0
        mid_n 0
    }
    set nodes [dict merge $nodes $changed]
    set lines [list ".subckt sample_switch VIN VOUT SAMPLE VMID VDDA VSS" "RON VIN VOUT 1.5k"]
    foreach {node wave} $nodes {
        if {$node eq $skip} {
            continue
        }
        lappend lines "V$node $node 0 pwl(0 $wave)"
    }
    lappend lines ".ends sample_switch"
    return [join $lines \n]
}

# Run the bench at typical on a stand-in switch and return its figures
proc bench_run {name cell} {
    global root folder
    write_text [file join $folder $name.cell.spice] $cell
    set deck [read_text [file join $root benches switch.sp]]
    set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set mapped [list ".include circuits/sample_switch.spice" \
        ".include [file join $folder $name.cell.spice]\n.include $stdcell" \
        ".include circuits/" ".include $root/circuits/"]
    set deck [kit_deck::at_typical [string map $mapped $deck] "switch bench test $name" "reltol=1e-4 method=gear"]
    set path [file join $folder $name.sp]
    write_text $path $deck

    puts "switch bench test: running $name"
    catch {kit_deck::run $folder $path} output
    write_text [file join $folder $name.log] $output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(ron_ohm|droop_mid_vdda_lsb|peak_vgb_v|peak_vgb_off_v|stressed_gate_drive_v) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [list [regexp -nocase {error} $output] $figures]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

lassign [bench_run known [stub_cell]] known_error known
puts "switch bench test: known figures $known"

test known-gate-bulk {the raw gate-bulk peak is the 2.4 V pulse, and only the 1.7 V one counts as not inverted} -body {
    list $known_error [near [dict get $known peak_vgb_v] 2.4 1e-3] [near [dict get $known peak_vgb_off_v] 1.7 1e-3]
} -result {0 1 1}

test known-ron {a 1.5 kOhm stand-in reads 1.5 kOhm at each of the five levels} -body {
    set values [dict get $known ron_ohm]
    list [llength $values] [llength [lmap value $values {if {[near $value 1500 15]} {set value} continue}]]
} -result {5 5}

test known-droop-vdda {a plate that follows the input moves from 0.5 V to VDDA over the last hold} -body {
    # 1.2 V less 0.5 V over the bench's 7.1 mV LSB
    near [dict get $known droop_mid_vdda_lsb] [expr {0.7 / 7.1e-3}] 0.5
} -result 1

test known-stressed-drive {over gate-bulk above 1.65 V the least gate drive is 1.7 V over the 1.2 V tie gate} -body {
    # the 2.4 V pulse comes later with 1.44 V over the 0.96 V input, and the inverted 1.95 V pulse earlier
    list $known_error [near [dict get $known stressed_gate_drive_v] 0.5 0.02]
} -result {0 1}

test late-stressed-drive {the least drive is found when it comes last, 2.4 V over 1.2 V terminals} -body {
    # the terminals rise after the gate and fall before it, so the least drive is on the plateau
    set late {
        boost_bottom {0 7.1u 0 7.11u 1.2 7.9u 1.2 7.91u 0}
        pgate {0 7.1u 0 7.11u 1.2 7.9u 1.2 7.91u 0}
    }
    lassign [bench_run late [stub_cell "" $late]] failed figures
    list $failed [near [dict get $figures stressed_gate_drive_v] 1.2 0.02]
} -result {0 1}

test missing-tie-gate {a stand-in without the tie gate stops the bench with an error} -body {
    lassign [bench_run garbled [stub_cell pgate]] failed figures
    set failed
} -result 1

test missing-node {a stand-in without the well stops the bench with an error} -body {
    lassign [bench_run missing [stub_cell well]] failed figures
    set failed
} -result 1

cleanupTests
