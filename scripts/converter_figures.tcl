# Converter figures

source [file join [file dirname [info script]] measure.tcl]

namespace eval converter {
    # design LSB, Cu VREF / (2 Ctop) with Ctop of 442 fF
    variable design_lsb 7.15e-3
    variable columns {time topp topn vinp vinn sample strobe valid data7 data6 data5 data4 data3 data2 data1 data0 gatep gaten}
}

# Work out codes, fit and common-mode window of each conversion in a record
proc converter::figures {path vdd} {
    variable design_lsb
    variable columns
    set table [measure::read_table $path [llength $columns]]
    foreach name $columns column $table {
        set signal($name) $column
    }
    set times $signal(time)
    set threshold [expr {$vdd / 2.0}]

    # Find the edges that frame each conversion
    set sample_falls [measure::crossings $times $signal(sample) $threshold fall]
    set sample_rises [measure::crossings $times $signal(sample) $threshold rise]
    set strobe_falls [measure::crossings $times $signal(strobe) $threshold fall]
    set valid_rises [measure::crossings $times $signal(valid) $threshold rise]
    set valid_falls [measure::crossings $times $signal(valid) $threshold fall]
    if {[llength $sample_falls] == 0 || [llength $valid_rises] == 0} {
        error "the record holds no conversion"
    }

    # Walk the conversions, each from the fall of sample
    set inputs {}
    set codes {}
    set excursions {}
    set common {}
    foreach top_p $signal(topp) top_n $signal(topn) {
        lappend common [expr {($top_p + $top_n) / 2.0}]
    }
    foreach start $sample_falls {
        set next [lindex [lmap t $sample_rises {expr {$t > $start ? $t : [continue]}}] 0]
        if {$next eq ""} { set next [lindex $times end] }

        # Pair the conversion with its valid pulse, if it has one
        set valid [lindex [lmap t $valid_rises {expr {$t > $start && $t < $next ? $t : [continue]}}] 0]
        if {$valid eq ""} { continue }
        set valid_end [lindex [lmap t $valid_falls {expr {$t > $valid ? $t : [continue]}}] 0]
        if {$valid_end eq ""} {
            error "valid rises at $valid and never falls"
        }

        # Read the code in the middle of the valid pulse
        set middle [expr {($valid + $valid_end) / 2.0}]
        set levels [lmap bit {data7 data6 data5 data4 data3 data2 data1 data0} {
            measure::value_at $times $signal($bit) $middle
        }]
        lappend codes [measure::code $levels $threshold]

        # Take the sampled input at the fall of sample
        lappend inputs [expr {[measure::value_at $times $signal(vinp) $start] - [measure::value_at $times $signal(vinn) $start]}]

        # Measure the common mode up to the end of the last strobe
        # The last strobe falls a fraction of a nanosecond after valid rises, so
        # the window looks for strobes up to the next sample, not up to valid.
        set last [lindex [lmap t $strobe_falls {expr {$t > $start && $t < $next ? $t : [continue]}}] end]
        if {$last eq ""} {
            error "the conversion from $start has no strobe"
        }
        lappend excursions [measure::excursion $times $common $start $last]
    }

    # Find the peak boosted-gate voltages of each side over the whole record
    set gate_source {}
    set gate_drain {}
    foreach side {p n} {
        lappend gate_source [measure::peak_difference $signal(gate$side) $signal(vin$side)]
        lappend gate_drain [measure::peak_difference $signal(gate$side) $signal(top$side)]
    }

    # Fit the codes
    lassign [measure::best_fit $inputs $codes] slope intercept distances
    return [dict create inputs $inputs codes $codes fit_error_lsb $distances \
        cm_excursion_mv [lmap e $excursions {expr {$e * 1e3}}] \
        gain [expr {$slope * $design_lsb}] offset_lsb [expr {$intercept - 127.5}] \
        peak_vgs_v $gate_source peak_vgd_v $gate_drain]
}

# Print the figures of one run
proc converter::report {result expected} {
    set count [llength [dict get $result codes]]
    if {$count != $expected} {
        error "found $count conversions, not $expected"
    }
    foreach input [dict get $result inputs] code [dict get $result codes] error [dict get $result fit_error_lsb] \
        excursion [dict get $result cm_excursion_mv] {
        puts [format "input_mv = %.2f" [expr {$input * 1e3}]]
        puts [format "code = %d" $code]
        puts [format "fit_error_lsb = %.4f" $error]
        puts [format "cm_excursion_mv = %.4f" $excursion]
    }
    puts [format "gain = %.5f" [dict get $result gain]]
    puts [format "offset_lsb = %.4f" [dict get $result offset_lsb]]
    foreach source [dict get $result peak_vgs_v] drain [dict get $result peak_vgd_v] {
        puts [format "peak_vgs_v = %.4f" $source]
        puts [format "peak_vgd_v = %.4f" $drain]
    }
}
