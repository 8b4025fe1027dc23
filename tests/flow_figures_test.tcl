# Flow figure tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_figures.tcl]

proc case {name} {
    flow_figures::read_report [file join $::here cases flow_$name]
}

# routing violations
test route-clean {an empty report with a last count of 0 gives 0} -body {
    flow_figures::route_violations [case route_clean.rpt] [case route_clean.log]
} -result 0

test route-dirty {three markers and a last count of 3 give 3} -body {
    flow_figures::route_violations [case route_dirty.rpt] [case route_dirty.log]
} -result 3

test route-disagree {a report that the log's last count contradicts fails} -body {
    flow_figures::route_violations [case route_dirty.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {the routing log ends with 0 violations and its report lists 3}

test route-missing {a missing report fails} -body {
    case route_absent.rpt
} -returnCodes error -match glob -result {no report at *}

test route-garbled {an unknown line in the report fails} -body {
    flow_figures::route_violations [case route_garbled.rpt] [case route_dirty.log]
} -returnCodes error -match glob -result {garbled line in the routing report*}

test route-no-count {a log without a count fails} -body {
    flow_figures::route_violations [case route_clean.rpt] "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {the routing log gives no count of violations}

test route-garbled-count {a count that is not a number fails} -body {
    flow_figures::route_violations [case route_clean.rpt] "Number of violations = x.\n"
} -returnCodes error -match glob -result {garbled count*}

# slack
test slack-worst {the smaller of two slacks is taken} -body {
    flow_figures::worst_slack [case slack_two_paths.rpt]
} -result 19.216

test slack-order {the same two paths in the other order give the same worst} -body {
    flow_figures::worst_slack [case slack_two_paths_swapped.rpt]
} -result 19.216

test slack-negative {a violated slack is read as negative} -body {
    flow_figures::worst_slack [case slack_violated.rpt]
} -result -0.040

test slack-garbled {a garbled slack line fails} -body {
    flow_figures::worst_slack [case slack_garbled.rpt]
} -returnCodes error -match glob -result {garbled slack line*}

test slack-none {a report without paths fails} -body {
    flow_figures::worst_slack [case slack_none.rpt]
} -returnCodes error -result {no path in the timing report}

test slack-sign {a positive slack marked violated fails} -body {
    flow_figures::worst_slack "          0.040   slack (VIOLATED)\n"
} -returnCodes error -result {slack 0.040 marked VIOLATED}

# cell usage
test cells-counted {fill and tap cells are left out of count and area} -body {
    lassign [flow_figures::cell_usage [case cell_usage.log]] cells area
    list $cells [format %.2f $area]
} -result {303 4780.51}

test cells-total {rows that miss the total fail} -body {
    flow_figures::cell_usage [case cell_usage_short.log]
} -returnCodes error -match glob -result {cell type rows add up to 1419 cells*}

test cells-garbled {a garbled row fails} -body {
    flow_figures::cell_usage [case cell_usage_garbled.log]
} -returnCodes error -match glob -result {garbled line in the cell type table*}

test cells-missing {a log without the table fails} -body {
    flow_figures::cell_usage [case route_clean.log]
} -returnCodes error -result {no cell type table in the final report}

# parasitic annotation
test annotation-skip {the dummy loads, inverters and buffers, are skipped and other drivers kept} -body {
    flow_figures::unannotated [case annotation.rpt] {clkload*/[XY]}
} -result {_214_/Y}

test annotation-buffer {a pattern for inverter loads keeps a buffer load} -body {
    flow_figures::unannotated [case annotation.rpt] clkload*/Y
} -result {clkload2/X _214_/Y}

test annotation-all {without a pattern every listed driver is kept} -body {
    llength [flow_figures::unannotated [case annotation.rpt]]
} -result 4

test annotation-missing {a log without the summary fails} -body {
    flow_figures::unannotated [case slack_none.rpt] clkload*/Y
} -returnCodes error -result {no annotation summary in the timing log}

cleanupTests
