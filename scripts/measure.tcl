# Arecto measurements

namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read every 'name = number' line of a simulator log into a dict of lists
proc measure::read_values {path} {
    variable number
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*(\[a-z_\]\[a-z0-9_\]*)\\s*=\\s*($number)\\s*$" $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# Return the last value of each named figure, failing on any that is absent
proc measure::pick {values names} {
    set picked {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        lappend picked [lindex [dict get $values $name] end]
    }
    return $picked
}

# Read a whitespace table (wrdata with one scale column) into a list of columns
proc measure::read_table {path columns} {
    variable number
    set handle [open $path r]
    set table [lrepeat $columns {}]
    set rows 0
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} {
            if {$rows == 0} { continue }
            close $handle
            error "garbled line after row $rows of $path: $line"
        }
        if {[llength $line] != $columns} {
            close $handle
            error "row [expr {$rows + 1}] of $path has [llength $line] columns, not $columns"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set value [lindex $line $column]
            if {![string is double -strict $value]} {
                close $handle
                error "not a number in row [expr {$rows + 1}] of $path: $value"
            }
            lset table $column end+1 $value
        }
        incr rows
    }
    close $handle
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    return $table
}

# Find the times at which a signal crosses a level in one direction (rise or fall)
proc measure::crossings {times signal level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $signal [expr {$i - 1}]]
        set after [lindex $signal $i]
        set rising [expr {$before < $level && $after >= $level}]
        set falling [expr {$before > $level && $after <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($level - $before) * ($t1 - $t0) / ($after - $before)}]
        }
    }
    return $found
}

# Interpolate a signal at one time
proc measure::value_at {times signal time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $signal $low]
    set v1 [lindex $signal $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Largest minus smallest of a signal over a window, ends interpolated
proc measure::excursion {times signal start end} {
    if {$end <= $start} {
        error "empty window $start to $end"
    }
    set lowest [value_at $times $signal $start]
    set highest $lowest
    foreach time $times value $signal {
        if {$time > $start && $time < $end} {
            if {$value < $lowest} { set lowest $value }
            if {$value > $highest} { set highest $value }
        }
    }
    set last [value_at $times $signal $end]
    if {$last < $lowest} { set lowest $last }
    if {$last > $highest} { set highest $last }
    return [expr {$highest - $lowest}]
}

# Largest value of one signal above another over a whole record
proc measure::peak_difference {upper lower} {
    if {[llength $upper] != [llength $lower] || [llength $upper] == 0} {
        error "peak difference needs two signals of one length"
    }
    set peak -inf
    foreach high $upper low $lower {
        set difference [expr {$high - $low}]
        if {$difference > $peak} { set peak $difference }
    }
    return $peak
}

# Fit a least-squares line through inputs and codes; return slope, intercept and each distance
proc measure::best_fit {inputs codes} {
    set count [llength $inputs]
    if {$count != [llength $codes] || $count < 3} {
        error "best fit needs three or more pairs, got $count inputs and [llength $codes] codes"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $inputs y $codes {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $inputs y $codes {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "best fit needs distinct inputs"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set distances {}
    foreach x $inputs y $codes {
        lappend distances [expr {abs($y - ($intercept + $slope * $x))}]
    }
    return [list $slope $intercept $distances]
}

# Turn settled and strobe-time voltages of the stepped stages into sizes and errors in LSB
# base is the voltage before the first step; sign is -1 where a correct step lowers it.
proc measure::steps {base strobes finals sign} {
    if {[llength $strobes] != [llength $finals] || [llength $finals] == 0} {
        error "steps need one strobe and one final value per stage"
    }
    set sizes {}
    set errors {}
    set previous $base
    foreach strobe $strobes final $finals {
        lappend sizes [expr {$sign * ($final - $previous)}]
        lappend errors [expr {abs($strobe - $final)}]
        set previous $final
    }
    return [list $sizes $errors]
}

# Convert a list of volts to LSB
proc measure::in_lsb {volts lsb} {
    if {$lsb <= 0} {
        error "LSB must be positive, got $lsb"
    }
    set result {}
    foreach value $volts {
        lappend result [expr {$value / $lsb}]
    }
    return $result
}

# Read a code from bit levels, most significant first
proc measure::code {levels threshold} {
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

package provide measure 1.0
