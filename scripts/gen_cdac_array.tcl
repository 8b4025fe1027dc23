#!/usr/bin/env tclsh
# CDAC array netlist generator

# Units of one half-cap for steps 1 to 8
set units {16 7 4 2 1 1 1 1}
set dummies 50
set unit_size 2u

set out [open [lindex $argv 0] w]
puts $out "* CDAC unit array"
puts $out ""
puts $out "* Written by scripts/gen_cdac_array.tcl; edit the script, not this file."
puts $out "* Each unit is its own cap_cmim instance so that every unit draws its own"
puts $out "* mismatch. PLUS (MIM top plate) is the comparator node, MINUS (Metal5)"
puts $out "* is the driven bottom plate."

# List ports: top plates, then bottom plates per half-cap
set ports {TOPP TOPN}
foreach half {pa pb na nb} {
    for {set step 1} {$step <= 8} {incr step} {
        lappend ports b$half$step
    }
}
lappend ports VSS
puts $out ".subckt cdac_array $ports"

# Write the units of each half-cap
foreach half {pa pb na nb} {
    set top [expr {[string index $half 0] eq "p" ? "TOPP" : "TOPN"}]
    puts $out ""
    puts $out "* [string toupper $half] half-caps"
    for {set step 1} {$step <= 8} {incr step} {
        set count [lindex $units [expr {$step - 1}]]
        for {set unit 1} {$unit <= $count} {incr unit} {
            puts $out [format "XC%s%d_%02d %s b%s%d cap_cmim w=%s l=%s" $half $step $unit $top $half $step $unit_size $unit_size]
        }
    }
}

# Write edge dummies, both plates grounded
puts $out ""
puts $out "* edge dummies, both plates at VSS"
for {set unit 1} {$unit <= $dummies} {incr unit} {
    puts $out [format "XD%02d VSS VSS cap_cmim w=%s l=%s" $unit $unit_size $unit_size]
}

puts $out ".ends cdac_array"
close $out
puts "wrote [lindex $argv 0]"
