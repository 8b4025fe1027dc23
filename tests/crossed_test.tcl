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

test cell-met {a met row gives its worst value with its unit} -body {
    crossed::verdict_cell {{met on the schematic} {1602.54 Ohm (at most 3000) at typ; 5 values from 1513.5 to 1602.5}}
} -result {1602.54 Ohm, met}

test cell-missed {a missed row says so} -body {
    crossed::verdict_cell {{missed on the schematic} {801.5 uV (at most 715) at slow_hot}}
} -result {801.5 uV, missed}

test cell-no-unit {a figure without a unit keeps its value alone} -body {
    crossed::verdict_cell {{met on the schematic} {0.845567 (at most 0.87) at typ}}
} -result {0.845567, met}

test cell-percent {a percentage keeps its sign} -body {
    crossed::verdict_cell {{met on the schematic} {11.4 % (at most 20) at slow_hot}}
} -result {11.4 %, met}

test cell-garbled {a detail with no value gives the status alone} -body {
    crossed::verdict_cell {{not measured} {no figure}}
} -result {not measured}

test write-table {one table, a row a judged row and a column a crossing, with empty cells where a bench did not run} -body {
    set crossed::document [file join $root build tests crossed_page.rst]
    file mkdir [file dirname $crossed::document]
    set crossed::results [dict create \
        a [dict create switch [dict create fault "" rows [dict create switch_ron {{met on the schematic} {1500 Ohm (at most 3000) at a}}]] \
            converter [dict create fault "" rows [dict create linearity {{missed on the schematic} {1.6 LSB (at most 1.5) at a}}]]] \
        b [dict create switch [dict create fault "ngspice stopped" rows [dict create]]]]
    crossed::write {{name a process ss vdd 1.08 temp 85} {name b process ff vdd 1.32 temp -40}} {{name switch_ron figure switch.ron_ohm}}
    set handle [open $crossed::document r]
    set text [read $handle]
    close $handle
    set at [string first "   * - Row (figure)" $text]
    set end [string first "\n\nRuns" $text]
    list [string range $text $at [expr {$end - 1}]] [regexp {switch at b could not run: ngspice stopped} $text]
} -result [list "   * - Row (figure)\n     - a\n     - b\n   * - switch_ron (switch.ron_ohm)\n     - 1500 Ohm, met\n     - \n   * - linearity\n     - 1.6 LSB, missed\n     - " 1]

cleanupTests
