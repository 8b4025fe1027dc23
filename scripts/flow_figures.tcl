# Flow figures

namespace eval flow_figures {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read a whole report, failing where it is missing
proc flow_figures::read_report {path} {
    if {![file isfile $path]} {
        error "no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Count the violations left by detailed routing
# A clean route writes an empty report, so the router's last count in its log
# must agree before the report is believed.
proc flow_figures::route_violations {report log} {
    set markers 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {$markers == 0 || ![regexp {^\s+\S} $line]} {
            error "garbled line in the routing report: $line"
        }
    }
    set counts [regexp -all -inline {Number of violations = (\S+)} $log]
    if {[llength $counts] == 0} {
        error "the routing log gives no count of violations"
    }
    set last [string trimright [lindex $counts end] .]
    if {![string is integer -strict $last]} {
        error "garbled count of violations in the routing log: $last"
    }
    if {$last != $markers} {
        error "the routing log ends with $last violations and its report lists $markers"
    }
    return $markers
}

# Worst slack over every path of an OpenSTA path report
proc flow_figures::worst_slack {report} {
    variable number
    set worst {}
    foreach line [split $report \n] {
        if {![regexp {slack} $line]} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> value state]} {
            error "garbled slack line: $line"
        }
        if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
            error "slack $value marked $state"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no path in the timing report"
    }
    return $worst
}

# Count standard cells and their area from the cell type table of the final report
# Fill and tap cells are left out, and every other row of the table is counted.
proc flow_figures::cell_usage {report} {
    variable number
    set lines [split $report \n]
    set start [lsearch -regexp $lines {^\s*Cell type report:}]
    if {$start < 0} {
        error "no cell type table in the final report"
    }
    set count 0
    set area 0.0
    set all_count 0
    set all_area 0.0
    set rows 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp "^\\s*(\[A-Za-z\]\[A-Za-z -\]*?)\\s+(\\d+)\\s+($number)\\s*\$" $line -> type cells cell_area]} {
            error "garbled line in the cell type table: $line"
        }
        if {$type eq "Total"} {
            if {$cells != $all_count || abs($cell_area - $all_area) > 0.005 * $rows + 1e-9} {
                error "cell type rows add up to $all_count cells and $all_area um2, not the total $cells and $cell_area"
            }
            return [list $count $area]
        }
        incr rows
        incr all_count $cells
        set all_area [expr {$all_area + $cell_area}]
        if {$type ni {"Fill cell" "Tap cell"}} {
            incr count $cells
            set area [expr {$area + $cell_area}]
        }
    }
    error "the cell type table has no total"
}

# List the drivers that the parasitics left out, but for those matching skip
proc flow_figures::unannotated {report {skip {}}} {
    set lines [split $report \n]
    set start [lsearch -regexp $lines {^Found \d+ unannotated drivers\.$}]
    if {$start < 0} {
        error "no annotation summary in the timing log"
    }
    regexp {\d+} [lindex $lines $start] total
    set drivers [lrange $lines [expr {$start + 1}] [expr {$start + $total}]]
    if {[llength $drivers] != $total} {
        error "the annotation summary lists [llength $drivers] of $total drivers"
    }
    set missing {}
    foreach driver $drivers {
        set driver [string trim $driver]
        if {![regexp {^\S+/\S+$} $driver]} {
            error "garbled driver in the annotation summary: $driver"
        }
        if {$skip eq "" || ![string match $skip $driver]} {
            lappend missing $driver
        }
    }
    return $missing
}

package provide flow_figures 1.0
