# Model error budget

source [file join [file dirname [info script]] model_bench.tcl]

namespace eval budget {
    variable draws 20
    # terms, each with the parameter changes that take it out
    variable terms {
        noise      {noise_on 0}
        comparator {noise_v_rms 0}
        mismatch   nominal_steps
        droop      {droop_low_vps 0 droop_high_vps 0 droop_mid_low_vps 0 droop_mid_high_vps 0}
        settling   zero_residues
        tracking   {source_ohm 0 ron1_ohm 1e-3 ron2_ohm 1e-3 ron3_ohm 1e-3 ron4_ohm 1e-3 ron5_ohm 1e-3}
        pedestal   {pedestal_low_v 0 pedestal_mid_v 0 pedestal_high_v 0}
        offset     {offset_v 0}
    }
}

# Read one parameter file into a dict
proc budget::read_parameters {path} {
    set handle [open $path r]
    set values [dict create]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "line $number of $path is no 'name value' pair: $line"
        }
        dict set values [lindex $line 0] [lindex $line 1]
    }
    close $handle
    return $values
}

# Work out the rms error of a record in LSB from its SNDR, for a sine of amplitude in LSB
proc budget::error_lsb {sndr amplitude} {
    return [expr {$amplitude / sqrt(2.0) / pow(10.0, $sndr / 20.0)}]
}

# Work out one term's rms from the errors with and without it
# Terms add in power, so a term is the root of the difference of squares. A
# term that takes nothing away reads zero.
proc budget::term_lsb {with without} {
    set difference [expr {$with * $with - $without * $without}]
    return [expr {$difference > 0 ? sqrt($difference) : 0.0}]
}

# Write the draws with one term taken out
proc budget::write_draws {source target changes nominal} {
    variable draws
    file mkdir $target
    for {set draw 1} {$draw <= $draws} {incr draw} {
        set name [format draw_%03d.txt $draw]
        set values [read_parameters [file join $source $name]]
        if {$changes eq "nominal_steps"} {
            set changes_now [dict filter $nominal key step*]
        } elseif {$changes eq "zero_residues"} {
            set changes_now [dict map {key level} [dict filter $values key residue*] {expr 0}]
        } else {
            set changes_now $changes
        }
        params::write [file join $target $name] [dict merge $values $changes_now]
    }
}

# Run the sine bench on a folder of draws and return the mean rms error in LSB
proc budget::run {image folder} {
    variable draws
    set codes [file join $folder codes.txt]
    file delete $codes
    model::simulate $image [list +parameters=$folder +draws=$draws +samples=$model::samples +cycles=$model::cycles +codes=$codes]
    set amplitude [expr {128 * pow(10.0, -0.5 / 20)}]
    set sum 0.0
    dict for {draw list} [spectrum::read_codes $codes] {
        set sum [expr {$sum + [error_lsb [spectrum::sndr $list $model::cycles] $amplitude] ** 2}]
    }
    return [expr {sqrt($sum / $draws)}]
}

# Print each term of a model_sndr run folder's draws
proc budget::main {run out} {
    variable terms
    set source [file join $run draws]
    set first [read_parameters [file join $source draw_001.txt]]
    set held [params::held_levels $first $params::path_span $params::path_centre]
    set nominal [params::settling [file join $run steps.log] $held]
    file mkdir $out
    set image [model::compile $out sndr_tb]
    set all [run $image $source]
    puts [format "all_terms_lsb = %.4f" $all]
    foreach {term changes} $terms {
        set folder [file join $out without_$term]
        write_draws $source $folder $changes $nominal
        puts [format "%s_lsb = %.4f" $term [term_lsb $all [run $image $folder]]]
        flush stdout
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: model_budget.tcl RUN_FOLDER OUT_FOLDER"
        exit 2
    }
    if {[catch {budget::main {*}$argv} message]} {
        puts stderr "model_budget: $message"
        exit 1
    }
}
