# Converter bench: transistors and model on the same inputs

source [file join [file dirname [info script]] converter_figures.tcl]
source [file join [file dirname [info script]] model_bench.tcl]

namespace eval agreement {}

# Read the differential inputs that the converter deck applies
proc agreement::inputs {deck} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set inputs {}
    for {set index 1} {$index <= 8} {incr index} {
        if {![regexp -line "\\mvd$index=(\[-+\]?\[0-9.\]+)\\M" $text -> value]} {
            error "no input vd$index in $deck"
        }
        lappend inputs $value
    }
    return $inputs
}

# Compare two code lists, one difference an input
proc agreement::differences {transistor model} {
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "[llength $transistor] transistor codes against [llength $model] model codes"
    }
    set found {}
    foreach one $transistor other $model {
        lappend found [expr {abs($one - $other)}]
    }
    return $found
}

# Run the transistor deck, then the model with this corner's block runs
proc agreement::main {} {
    global env
    lassign [model::environment] folder header netlist temperature
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }

    # Convert on transistors
    set deck [file join $blocks::root benches converter.sp]
    set log [blocks::run $folder converter [blocks::deck benches/converter.sp $header $netlist]]
    set result [converter::figures [file join $folder converter.dat] $env(SIGNOFF_VDD)]
    converter::report $result 8
    puts [format "analog_uw = %.4f" [measure::pick [measure::read_values $log] analog_uw]]

    # Convert the same inputs with the model
    lassign [model::nominal_file $folder $header $netlist $temperature] parameters
    set codes [model::convert $folder $parameters [inputs $deck]]
    set differences [differences [dict get $result codes] $codes]
    foreach code $codes difference $differences {
        puts [format "model_code = %d" $code]
        puts [format "code_difference_lsb = %d" $difference]
    }
    puts [format "exact_codes = %d" [exact $differences]]
}

# Count the inputs where model and transistors give the same code
proc agreement::exact {differences} {
    if {[llength $differences] == 0} {
        error "no code differences to count"
    }
    return [llength [lsearch -all -exact $differences 0]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "converter_bench: $message"
        exit 1
    }
}
