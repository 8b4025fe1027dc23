# Conversion control flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_figures.tcl]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow sar_control.sdc]
set cores 2

# Stop with a message
proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Find the stock flow
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=$cores]

# Run a command, keeping its output in a log and echoing the lines that match
proc run {command log echo} {
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail "[lindex $command 0] did not start: $channel"
    }
    set handle [open $log w]
    while {[gets $channel line] >= 0} {
        puts $handle $line
        if {[regexp $echo $line]} {
            puts "  $line"
            flush stdout
        }
    }
    close $handle
    return [expr {[catch {close $channel}] == 0}]
}

# Start from an empty work area
# TMPDIR is set to /tmp because Yosys's abc hangs where it is long.
file delete -force $work
file mkdir $work
cd $work
set ::env(TMPDIR) /tmp

# Ask the flow for its folders and Liberty
set names {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}]} printed]} {
    fail "the flow did not read its configuration: $printed"
}
foreach name $names {
    if {![regexp -line "^$name: (.+)\$" $printed -> value]} {
        fail "the flow gave no $name"
    }
    set flow($name) [string trim $value]
}

# Build the block from RTL to GDS
puts "flow: running the stock flow on $cores cores, log in build/flow/flow.log"
flush stdout
if {![run $make [file join $work flow.log] {^Running \S+, stage}]} {
    fail "the stock flow failed, see build/flow/flow.log"
}

# Time the routed block at one corner
proc time_corner {corner libraries} {
    global work sdc flow
    set results $flow(RESULTS_DIR)
    set folder [file join $work timing]
    file mkdir $folder
    set script [file join $folder $corner.tcl]
    set handle [open $script w]
    foreach library $libraries {
        puts $handle [list read_liberty $library]
    }
    puts $handle [list read_verilog [file join $results 6_final.v]]
    puts $handle "link_design sar_control"
    puts $handle [list read_sdc $sdc]
    puts $handle "set_propagated_clock \[all_clocks\]"
    puts $handle [list read_spef [file join $results 6_final.spef]]
    puts $handle "set_timing_derate -early 0.95"
    puts $handle "set_timing_derate -late 1.05"
    foreach {report command} {
        annotation {report_parasitic_annotation -report_unannotated}
        setup {report_checks -path_delay max -digits 3}
        hold {report_checks -path_delay min -digits 3}
    } {
        puts $handle [list sta::redirect_file_begin [file join $folder ${corner}_$report.rpt]]
        puts $handle $command
        puts $handle "sta::redirect_file_end"
    }
    close $handle
    puts "flow: timing the $corner corner"
    flush stdout
    if {![run [list sta -no_init -exit $script] [file join $folder $corner.log] {^(Error|Warning)}]} {
        fail "OpenSTA failed at the $corner corner, see build/flow/timing/$corner.log"
    }

    # Skip the tree's dummy loads, whose outputs have no net
    set missing [flow_figures::unannotated \
        [flow_figures::read_report [file join $folder ${corner}_annotation.rpt]] {clkload*/[XY]}]
    if {[llength $missing] > 0} {
        fail "the parasitics leave out [llength $missing] drivers at the $corner corner: [lrange $missing 0 4]"
    }
    return [list \
        [flow_figures::worst_slack [flow_figures::read_report [file join $folder ${corner}_setup.rpt]]] \
        [flow_figures::worst_slack [flow_figures::read_report [file join $folder ${corner}_hold.rpt]]]]
}

# Read every figure
if {[catch {
    set violations [flow_figures::route_violations \
        [flow_figures::read_report [file join $flow(REPORTS_DIR) 5_route_drc.rpt]] \
        [flow_figures::read_report [file join $flow(LOG_DIR) 5_2_route.log]]]
    lassign [time_corner slow $flow(SLOW_LIB_FILES)] setup_slow hold_slow
    lassign [time_corner fast $flow(FAST_LIB_FILES)] setup_fast hold_fast
    lassign [flow_figures::cell_usage \
        [flow_figures::read_report [file join $flow(LOG_DIR) 6_report.log]]] cells area
} message]} {
    fail $message
}

# Print the figures
puts "route_violations = $violations"
puts [format "setup_slack_slow_ns = %.3f" $setup_slow]
puts [format "hold_slack_slow_ns = %.3f" $hold_slow]
puts [format "setup_slack_fast_ns = %.3f" $setup_fast]
puts [format "hold_slack_fast_ns = %.3f" $hold_fast]
puts "cell_count = $cells"
puts [format "area_um2 = %.2f" $area]
