# Model parameters from block runs

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] block_runs.tcl]

namespace eval params {
    variable halves {pa pb na nb}
    variable ron_levels {0.04 0.25 0.5 0.75 0.96}
    variable offset_samples 3
    variable frequency 1e6
    variable path_span 0.85
    variable path_centre 0.5
}

# Read the step sizes and strobe residues of the settling bench, in volts
# The bench moves pa and nb first (d = 1, the difference falls), then pb and na
# (d = 0, it rises). A residue is the difference at the strobe less its settled
# value. A step that moves the wrong way is kept with its sign for the model.
# Given held levels (up, down), every size and residue of a direction is scaled
# by its held level over the bench's base. The base is read after the
# comparator's input capacitance has changed with its state, which reads every
# later difference short by the same share, and the share returns at balance.
proc params::settling {log {held {}}} {
    set values [measure::read_values $log]
    set found [dict create]
    foreach direction {up down} decision {1 0} sign {-1 1} {
        set previous [measure::pick $values base_$direction]
        set scale 1.0
        if {[dict exists $held $direction]} {
            if {$previous == 0} {
                error "the settling bench's base_$direction is zero, so no scale to its held level"
            }
            set scale [expr {[dict get $held $direction] / $previous}]
        }
        for {set step 1} {$step <= 8} {incr step} {
            lassign [measure::pick $values [list strobe_$direction$step final_$direction$step]] strobe final
            dict set found step${step}_d${decision}_v [expr {$scale * $sign * ($final - $previous)}]
            dict set found residue${step}_d${decision}_v [expr {$scale * ($strobe - $final)}]
            set previous $final
        }
    }
    return $found
}

# Read Ron, the pedestals and the hold droop rates of the switch bench
# Ron is printed at 0.04, 0.25, 0.5, 0.75 and 0.96 V in that order. A droop rate
# is the held plate's move over the bench's hold, signed, upward positive.
proc params::switch {log hold} {
    variable ron_levels
    set values [measure::read_values $log]
    set found [dict create]
    if {![dict exists $values ron_ohm] || [llength [dict get $values ron_ohm]] != 5} {
        error "the switch bench printed no five Ron values"
    }
    foreach ron [dict get $values ron_ohm] level $ron_levels index {1 2 3 4 5} {
        if {$ron <= 0} {
            error "Ron at $level V is $ron Ohm"
        }
        dict set found ron${index}_ohm $ron
        dict set found ron_level${index}_v $level
    }
    foreach {name case} {droop_low_vps low droop_high_vps high droop_mid_low_vps mid_low droop_mid_high_vps mid_high} {
        lassign [measure::pick $values [list vheld_$case vlate_$case]] held late
        dict set found $name [expr {($late - $held) / $hold}]
    }

    # Take the pedestal of each held level against the input it was sampled from
    # The bench moves the input 25 ns after the fall of sample, after vheld is read.
    lassign [measure::pick $values {vheld_low vheld_high vheld_mid_low vheld_mid_high}] low high mid_low mid_high
    dict set found pedestal_low_v [expr {$low - [lindex $ron_levels 0]}]
    dict set found pedestal_high_v [expr {$high - [lindex $ron_levels end]}]
    dict set found pedestal_mid_v [expr {($mid_low + $mid_high) / 2.0 - 0.5}]
    return $found
}

# Read the hold time that the switch bench measures its droop over
proc params::switch_hold {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+thold=([0-9.]+)u\s*$} $text -> hold]} {
        error "no hold time (.param thold=...u) in $deck"
    }
    return [expr {$hold * 1e-6}]
}

# List the array's ports in the order of its subcircuit
proc params::array_ports {} {
    variable halves
    set ports {}
    foreach half $halves {
        for {set step 1} {$step <= 8} {incr step} {
            lappend ports b$half$step
        }
    }
    return $ports
}

# Write a deck of copies of the array, each with its own mismatch draw
# Both plates are driven in one analysis, TOPN a quarter period ahead of TOPP, so
# the imaginary part of a line's current is its coupling to TOPP and the real
# part minus its coupling to TOPN. A plate's own source carries minus its total.
proc params::array_deck {header netlist copies} {
    variable frequency
    set lines [list "Arecto CDAC array draws" ".include $header" ".include $netlist"]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set nodes [list topp_$copy topn_$copy]
        foreach port [array_ports] {
            lappend nodes ${port}_$copy
        }
        lappend lines "X$copy [join $nodes] 0 cdac_array"
        lappend lines "Vtopp_$copy topp_$copy 0 dc 0 ac 1 0"
        lappend lines "Vtopn_$copy topn_$copy 0 dc 0 ac 1 90"
        foreach port [array_ports] {
            lappend lines "V${port}_$copy ${port}_$copy 0 dc 0 ac 0"
        }
    }
    lappend lines ".control" "set numdgt=10" "ac lin 1 $frequency $frequency" "print all" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Read each copy's half-cap shares of its plate, and its plate totals
# A line's share is its coupling over its plate's total capacitance.
proc params::array_shares {log copies} {
    variable frequency
    set handle [open $log r]
    set currents [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^v(\w+)_(\d+)#branch = (\S+),(\S+)$} $line -> port copy real imaginary]} {
            dict set currents $copy $port [list $real $imaginary]
        }
    }
    close $handle
    set omega [expr {2 * acos(-1) * $frequency}]
    set shares {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {![dict exists $currents $copy]} {
            error "no currents of array copy $copy in $log"
        }
        set found [dict get $currents $copy]
        foreach port [list topp topn {*}[array_ports]] {
            if {![dict exists $found $port]} {
                error "no current of $port in array copy $copy"
            }
        }
        set total_p [expr {-[lindex [dict get $found topp] 1] / $omega}]
        set total_n [expr {[lindex [dict get $found topn] 0] / $omega}]
        if {$total_p <= 0 || $total_n <= 0} {
            error "array copy $copy has a plate total of $total_p F and $total_n F"
        }
        set share [dict create ctop_p_f $total_p ctop_n_f $total_n]
        foreach port [array_ports] {
            lassign [dict get $found $port] real imaginary
            if {[string index $port 1] eq "p"} {
                dict set share $port [expr {abs($imaginary) / $omega / $total_p}]
            } else {
                dict set share $port [expr {abs($real) / $omega / $total_n}]
            }
        }
        lappend shares $share
    }
    return $shares
}

# Scale the nominal steps by one draw's half-cap shares
# A step with d = 1 moves pa and nb, one with d = 0 moves pb and na.
proc params::drawn_steps {nominal nominal_share share} {
    set steps [dict create]
    for {set step 1} {$step <= 8} {incr step} {
        foreach decision {1 0} pair {{pa nb} {pb na}} {
            lassign $pair first second
            set drawn [expr {[dict get $share b$first$step] + [dict get $share b$second$step]}]
            set typical [expr {[dict get $nominal_share b$first$step] + [dict get $nominal_share b$second$step]}]
            dict set steps step${step}_d${decision}_v [expr {[dict get $nominal step${step}_d${decision}_v] * $drawn / $typical}]
        }
    }
    return $steps
}

# Write one parameter file
proc params::write {path values} {
    set handle [open $path w]
    foreach name [lsort [dict keys $values]] {
        puts $handle "$name [dict get $values $name]"
    }
    close $handle
}

# Interpolate the sampling pedestal at an input level, as the model does
# Piecewise linear through the switch bench's levels 0.04, 0.5 and 0.96 V, flat beyond.
proc params::pedestal {values level} {
    set points [list 0.04 [dict get $values pedestal_low_v] 0.5 [dict get $values pedestal_mid_v] \
        0.96 [dict get $values pedestal_high_v]]
    if {$level <= 0.04} { return [lindex $points 1] }
    if {$level >= 0.96} { return [lindex $points 5] }
    foreach {x0 y0 x1 y1} [list {*}[lrange $points 0 3] {*}[lrange $points 2 5]] {
        if {$level <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($level - $x0) / ($x1 - $x0)}]
        }
    }
}

# Give the differential levels that the model holds after sampling +span and -span
# The comparator's input capacitance takes part of the held difference once its
# equalizer opens, and gives it back at balance, so the model starts each path
# from what the switches held.
proc params::held_levels {values span centre} {
    set high [expr {$centre + $span / 2.0}]
    set low [expr {$centre - $span / 2.0}]
    set up [expr {$span + [pedestal $values $high] - [pedestal $values $low]}]
    set down [expr {-$span + [pedestal $values $low] - [pedestal $values $high]}]
    return [dict create up $up down $down]
}

# Set the sampled span of the settling deck
# The model's steps come from a run that samples near full scale and steps toward
# balance, as a conversion does. Stepped away from balance, the same move gives a
# top-plate difference up to 0.9 % smaller, because the comparator's input
# capacitance depends on its state.
proc params::path_deck {text span} {
    set count [regsub -all -line {^\.param span=0$} $text ".param span=$span" changed]
    if {$count != 1} {
        error "the settling deck has $count lines '.param span=0', not one"
    }
    return $changed
}

# Run the nominal blocks: settling on the conversion's path, switch, comparator noise and offset
# Each run is shared with the other benches of the same corner and sign-off run.
proc params::nominal {folder header netlist {with_offset 1}} {
    variable path_span
    variable path_centre
    set found [dict create]
    set log [blocks::shared $folder switch [blocks::deck benches/switch.sp $header $netlist] $header $netlist]
    set found [dict merge $found [switch $log [switch_hold [file join $blocks::root benches switch.sp]]]]
    set log [blocks::shared $folder steps [path_deck [blocks::deck benches/settling.sp $header $netlist] $path_span] $header $netlist]
    set found [dict merge $found [settling $log [held_levels $found $path_span $path_centre]]]
    set log [blocks::shared $folder comparator_noise [blocks::deck benches/comparator_noise.sp $header $netlist] $header $netlist]
    dict set found noise_v_rms [expr {[measure::pick [measure::read_values $log] noise_uv_rms] * 1e-6}]
    if {$with_offset} {
        set log [blocks::shared $folder offset [blocks::deck benches/offset.sp $header $netlist] $header $netlist]
        dict set found offset_v [expr {[measure::pick [measure::read_values $log] offset_mv] * 1e-3}]
    }
    return $found
}

# Run the offset bench on fixed-seed mismatch samples
proc params::offsets {folder header netlist count} {
    set offsets {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set drawn [file join $folder header_$seed.spice]
        set handle [open $drawn w]
        puts $handle [blocks::mismatch_header $header $seed]
        close $handle
        set log [blocks::run $folder offset_$seed [blocks::deck benches/offset.sp $drawn $netlist]]
        lappend offsets [expr {[measure::pick [measure::read_values $log] offset_mv] * 1e-3}]
    }
    return $offsets
}

# Run the array alone with its nominal capacitors
proc params::array_nominal {folder header netlist} {
    set log [blocks::shared $folder array_nominal [array_deck $header $netlist 1] $header $netlist]
    return [lindex [array_shares $log 1] 0]
}

# Run copies of the array in one deck, each copy with its own mismatch draw
proc params::array_draws {folder header netlist copies seed} {
    set drawn [file join $folder header_array.spice]
    set handle [open $drawn w]
    puts $handle [blocks::mismatch_header $header $seed]
    close $handle
    set log [blocks::run $folder array_draws [array_deck $drawn $netlist $copies]]
    return [array_shares $log $copies]
}
