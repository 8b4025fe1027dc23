# Crossed-corner script tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossed.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

puts "crossed test: reading figures and verdicts from tests/cases"

test figures-known {every 'name = value' line is taken in order, as signoff takes it} -body {
    crossed::figures [case crossed_run_log.txt]
} -result {supply 1.200000e+00 share 0.25 input_mv {-900 900} bend_lsb {0.0303 -0.0303} broken nan nothing nan vbase 1.234000e-01}

test figures-none {a log with no figure gives none} -body {
    dict size [crossed::figures "Circuit: empty\nNo. of Data Rows : 10\n"]
} -result 0

test verdict-missed {a missed row is kept with its status and detail} -body {
    crossed::verdicts [case crossed_noise_output.txt] comparator_noise slow_hot
} -result {{} {comparator_noise {{missed on the schematic} {801.5 uV (at most 715) at slow_hot}}}}

test verdict-met {met rows in the order printed, no fault} -body {
    lassign [crossed::verdicts [case crossed_switch_output.txt] switch fast_cold] fault rows
    list $fault [dict keys $rows] [lindex [dict get $rows switch_droop] 0]
} -result {{} {switch_ron switch_droop} {met on the schematic}}

test verdict-fault {a run that ngspice stopped is a fault, not a verdict} -body {
    lassign [crossed::verdicts [case crossed_fault_output.txt] settling sf] fault rows
    list [string match "ngspice: Error: no such vector*" $fault] [lindex [dict get $rows settling] 0]
} -result {1 {not measured}}

test verdict-other-corner {output for another corner is no result for this one} -body {
    lindex [crossed::verdicts [case crossed_switch_output.txt] switch slow_hot] 0
} -result {signoff printed no result for switch at slow_hot}

test verdict-empty {no output at all is a fault} -body {
    lindex [crossed::verdicts "" offset fast_slow] 0
} -result {signoff printed no result for offset at fast_slow}

test tables-corners {corners and rows are read with their keys, in order} -body {
    set text "include = \"x.toml\"\n\n\[\[corner\]\]\nname = \"a\"\nvdd = 1.08\n\n\[\[spec\]\]\nname = \"r\"\nfigure = \"b.f\"\nmax = 0.1\n\n\[\[corner\]\]\nname = \"c\"\ntemp = -40 # cold\n\[library\]\ncells = \[\"x\"\]\n"
    list [crossed::tables [list $text] corner] [crossed::tables [list $text] spec]
} -result {{{name a vdd 1.08} {name c temp -40}} {{name r figure b.f max 0.1}}}

test config-missing {a configuration that is not there stops the script} -body {
    crossed::read_config [file join $cases no_such_config.toml]
} -returnCodes error -match glob -result {cannot read the configuration *}

cleanupTests
