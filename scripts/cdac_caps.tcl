# CDAC array capacitances

source [file join [file dirname [info script]] measure.tcl]

namespace eval caps {
    variable halves {pa pb na nb}
    variable weights {64 28 16 8 4 4 2 1}
    # bottom-plate swing of each step, as a share of VREF
    variable swings {1 1 1 1 1 1 0.5 0.25}
    variable frequency 1e6
}

# List the array's ports in the order of its subcircuit
proc caps::ports {} {
    variable halves
    set ports {TOPP TOPN}
    foreach half $halves {
        for {set step 1} {$step <= 8} {incr step} {
            lappend ports b$half$step
        }
    }
    lappend ports VSS
    return $ports
}

# Write a deck that drives each top plate in turn and reads every port's current
proc caps::write_deck {path header netlist} {
    variable frequency
    set ports [ports]
    set handle [open $path w]
    puts $handle "Arecto CDAC array capacitances"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle "XARRAY [join $ports] cdac_array"
    foreach port $ports {
        set drive [expr {$port eq "TOPP" ? 1 : 0}]
        puts $handle "V$port $port 0 dc 0 ac $drive"
    }
    puts $handle ".control"
    puts $handle "set numdgt=12"
    puts $handle "ac lin 1 $frequency $frequency"
    puts $handle "alter vtopp acmag=0"
    puts $handle "alter vtopn acmag=1"
    puts $handle "ac lin 1 $frequency $frequency"
    foreach plot {ac1 ac2} drive {TOPP TOPN} {
        foreach port $ports {
            set name [string tolower $port]
            set vector current_[string tolower $drive]_$name
            puts $handle "let $vector = imag($plot.i(v$name))"
            puts $handle "print $vector"
        }
    }
    puts $handle "quit"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# Read the port currents of both runs into capacitances in fF
# A driven plate's own current gives its total; every other port's gives
# its coupling to that plate.
proc caps::read_log {path} {
    variable frequency
    set values [measure::read_values $path]
    set found [dict create]
    foreach drive {TOPP TOPN} {
        foreach port [ports] {
            set name current_[string tolower $drive]_[string tolower $port]
            if {![dict exists $values $name]} {
                error "no current for $port with $drive driven"
            }
            set current [measure::pick $values [list $name]]
            dict set found $drive $port [expr {abs($current) / (2 * acos(-1) * $frequency) * 1e15}]
        }
    }
    return $found
}

# Work out the figures from the capacitances of both plates
# Each half-cap's share of its plate, times its swing, is its part of a step;
# the LSB is the sum of both directions' steps over 254, as in the settling bench.
proc caps::figures {found} {
    variable halves
    variable weights
    variable swings
    set mirror {pa nb pb na na pb nb pa}

    # Split each plate's total into lines and ground
    foreach drive {TOPP TOPN} other {TOPN TOPP} {
        set total [dict get $found $drive $drive]
        set lines 0.0
        foreach half $halves {
            for {set step 1} {$step <= 8} {incr step} {
                set lines [expr {$lines + [dict get $found $drive b$half$step]}]
            }
        }
        set coupling [dict get $found $drive $other]
        set ground($drive) [expr {$total - $lines - $coupling}]
        set plate_total($drive) $total
    }

    # Find each half-cap's part of its step
    set total_steps 0.0
    foreach half $halves {
        set plate [expr {[string index $half 0] eq "p" ? "TOPP" : "TOPN"}]
        for {set step 1} {$step <= 8} {incr step} {
            set swing [lindex $swings [expr {$step - 1}]]
            set part($half$step) [expr {$swing * [dict get $found $plate b$half$step] / $plate_total($plate)}]
            set total_steps [expr {$total_steps + $part($half$step)}]
        }
    }
    set lsb [expr {$total_steps / 254.0}]

    # Print every half-cap against half its step's weight
    set lines {}
    foreach half $halves {
        for {set step 1} {$step <= 8} {incr step} {
            set ideal [expr {[lindex $weights [expr {$step - 1}]] / 2.0}]
            lappend lines [format "halfcap_%s%d_lsb = %.4f" $half $step [expr {$part($half$step) / $lsb}]]
            lappend lines [format "halfcap_error_lsb = %.4f" [expr {$part($half$step) / $lsb - $ideal}]]
        }
    }

    # Print P less N to ground and to every line
    # A line's twin is the half-cap that the same decision moves on the other
    # side (pa with nb, pb with na), so equal twins keep the common mode still.
    lappend lines [format "top_total_p_ff = %.3f" $plate_total(TOPP)]
    lappend lines [format "top_total_n_ff = %.3f" $plate_total(TOPN)]
    lappend lines [format "top_ground_p_ff = %.3f" $ground(TOPP)]
    lappend lines [format "top_ground_n_ff = %.3f" $ground(TOPN)]
    lappend lines [format "ground_difference_ff = %.4f" [expr {$ground(TOPP) - $ground(TOPN)}]]
    foreach {half twin} $mirror {
        for {set step 1} {$step <= 8} {incr step} {
            set difference [expr {[dict get $found TOPP b$half$step] - [dict get $found TOPN b$twin$step]}]
            lappend lines [format "line_difference_ff = %.4f" $difference]
        }
    }
    return $lines
}

# Run the deck on the netlist that signoff hands over
proc caps::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file readable $env(SIGNOFF_NETLIST)]} {
        error "no netlist at $env(SIGNOFF_NETLIST)"
    }
    set deck [file join $env(SIGNOFF_DIR) caps.sp]
    set log [file join $env(SIGNOFF_DIR) caps.log]
    puts stderr "cdac_caps: reading $env(SIGNOFF_NETLIST)"
    write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [figures [read_log $log]] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {caps::main} message]} {
        puts stderr "cdac_caps: $message"
        exit 1
    }
}
