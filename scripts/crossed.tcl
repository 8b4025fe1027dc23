# Crossed corners

namespace eval crossed {
    variable config corners/crossed.toml
    variable out build/crossed
    variable document doc/corners.rst
    variable parallel 4

    # Each block's shortest bench and the blocks it covers
    # Every run is one nominal run: --samples 0 leaves out the mismatch rows.
    variable benches {
        {switch sample_switch}
        {offset comparator}
        {comparator_noise comparator}
        {settling {cdac_array, cdac_driver, ref_divider}}
        {held_plate {comparator, sample_switch}}
    }

    # The whole converter runs only at the two crossed extremes
    variable converter_crossings {slow_hot fast_cold}
}

# Read a configuration and the files it includes, in order
proc crossed::read_config {path} {
    if {![file readable $path]} {
        error "cannot read the configuration $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set texts [list $text]
    foreach {line included} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
        set texts [concat [read_config $included] $texts]
    }
    return $texts
}

# List the tables of one kind, each as a dict of its plain keys
proc crossed::tables {texts kind} {
    set found {}
    foreach text $texts {
        set inside 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
                if {$inside} { lappend found $current }
                set inside [expr {$name eq $kind}]
                set current [dict create]
                continue
            }
            if {!$inside} { continue }
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]
                    || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
                dict set current $key $value
            }
        }
        if {$inside} { lappend found $current }
    }
    return $found
}

# Take every 'name = value' line of a log as signoff reads it, nan where the value is no number
proc crossed::figures {text} {
    set found [dict create]
    set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {[string trim $rest] eq "bytes."} { continue }
        if {![regexp $number $value]} {
            set value nan
        }
        dict lappend found [string tolower $name] $value
    }
    return $found
}

# Split what signoff sim printed into its fault, if any, and its row verdicts
proc crossed::verdicts {text bench corner} {
    set fault ""
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner: (.*)\$" $line -> summary]} {
            if {![regexp {^[A-Za-z_]\w*=} $summary]} {
                set fault $summary
            }
        } elseif {[regexp {^row ([\w.+-]+), ([^:]+): (.*)$} $line -> row status detail]} {
            dict set rows $row [list $status $detail]
        }
    }
    if {$fault eq "" && ![regexp -line "^$bench $corner: " $text]} {
        set fault "signoff printed no result for $bench at $corner"
    }
    return [list $fault $rows]
}

# Read the figures a finished run left in its folder
proc crossed::run_figures {folder bench corner} {
    set found [dict create]
    foreach name {run.log post.log command.log} {
        set path [file join $folder spec $bench $corner $name]
        if {[file readable $path]} {
            set handle [open $path r]
            set text [read $handle]
            close $handle
            dict for {figure values} [figures $text] {
                foreach value $values { dict lappend found $figure $value }
            }
        }
    }
    return $found
}

# Start one run and note its command
proc crossed::start {job} {
    variable config
    variable out
    variable running
    variable results
    lassign $job corner bench
    set folder [file join $out $corner $bench]
    set command [list signoff sim $config $bench --corner $corner -j 1 --samples 0 --out $folder]
    dict set results $corner $bench command $command
    dict set results $corner $bench folder $folder
    dict set results $corner $bench started [clock seconds]
    file delete -force $folder
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set results $corner $bench output ""
    set running($channel) $job
    fileevent $channel readable [list crossed::collect $channel]
}

# Gather a run's output, and judge it once it ends
proc crossed::collect {channel} {
    variable running
    variable results
    variable finished
    lassign $running($channel) corner bench
    set text [dict get $results $corner $bench output][read $channel]
    dict set results $corner $bench output $text
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    unset running($channel)
    lassign [verdicts $text $bench $corner] fault rows
    set values [run_figures [dict get $results $corner $bench folder] $bench $corner]
    if {$fault eq "" && [dict size $values] == 0} {
        set fault "the run left no figure"
    }
    dict set results $corner $bench fault $fault
    dict set results $corner $bench rows $rows
    dict set results $corner $bench values $values
    set seconds [expr {[clock seconds] - [dict get $results $corner $bench started]}]
    set missed [lmap {row verdict} $rows {
        if {[string match met* [lindex $verdict 0]]} { continue }
        set row
    }]
    incr finished
    if {$fault ne ""} {
        puts "crossed: $bench at $corner could not run ($seconds s): $fault"
    } elseif {[llength $missed] > 0} {
        puts "crossed: $bench at $corner ran ($seconds s), rows not met: [join $missed {, }]"
    } else {
        puts "crossed: $bench at $corner ran ($seconds s)"
    }
}

# Run every bench at every crossing, at most a set number at a time
proc crossed::run_all {crossings} {
    variable benches
    variable parallel
    variable running
    variable finished 0
    array set running {}
    set queue {}
    variable converter_crossings
    foreach crossing $crossings {
        if {[dict get $crossing name] in $converter_crossings} {
            lappend queue [list [dict get $crossing name] converter]
        }
    }
    foreach crossing $crossings {
        foreach entry $benches {
            lappend queue [list [dict get $crossing name] [lindex $entry 0]]
        }
    }
    set total [llength $queue]
    puts "crossed: $total runs, $parallel at a time"
    while {[llength $queue] > 0 || [array size running] > 0} {
        while {[llength $queue] > 0 && [array size running] < $parallel} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            puts "crossed: starting [lindex $job 1] at [lindex $job 0] ([expr {$total - [llength $queue]}] of $total)"
            start $job
        }
        vwait crossed::finished
    }
}

# Quote a cell of a list table
proc crossed::cell {text} {
    if {$text eq ""} { return "" }
    return [string map {* \\* | \\| ` \\`} $text]
}

# Describe a crossing's passives
proc crossed::passives {crossing} {
    set res [expr {[dict exists $crossing res] ? [dict get $crossing res] : "typical"}]
    set cap [expr {[dict exists $crossing cap] ? [dict get $crossing cap] : "typical"}]
    if {$res eq $cap} { return $res }
    return "res $res, cap $cap"
}

# Shorten a row verdict to its worst value and whether the row is met
# signoff prints the worst value first, before the limits in parentheses.
proc crossed::verdict_cell {verdict} {
    lassign $verdict status detail
    if {![regexp {^(\S+(?: [A-Za-z%]+)?) \(} $detail -> value]} {
        return $status
    }
    if {[string match met* $status]} {
        return "$value, met"
    }
    if {[string match missed* $status]} {
        return "$value, missed"
    }
    return "$value, $status"
}

# Write the document: a row a judged figure, a column a crossing
proc crossed::write {crossings rows} {
    variable document
    variable results
    variable config
    set names {}
    foreach crossing $crossings {
        dict for {bench result} [dict get $results [dict get $crossing name]] {
            foreach row [dict keys [dict get $result rows]] {
                if {$row ni $names} { lappend names $row }
            }
        }
    }
    set about [dict create]
    foreach row $rows {
        if {[dict exists $row name] && [dict exists $row figure]} {
            dict set about [dict get $row name] [dict get $row figure]
        }
    }

    set lines {}
    lappend lines ".. Generated by scripts/crossed.tcl (make crossed) from $config."
    lappend lines ".. Edit those files and run make crossed again, never this page."
    lappend lines ""
    lappend lines "Crossed corners"
    lappend lines "==============="
    lappend lines ""
    lappend lines "The rows of the specification are held at three locked corners (typ," \
        "slow_cold and fast_hot). This page records each block's shortest bench at every" \
        "crossing of process, supply, temperature and passives that the specification's" \
        "ranges allow, and the whole converter at the two crossed extremes. Each cell" \
        "gives the worst value that signoff printed for the row and whether the row is" \
        "met there. An empty cell is a bench not run at that crossing. Each run is one" \
        "nominal run (--samples 0), so the mismatch rows are left out. The CDAC array is" \
        "simulated from its extracted layout, and every other block from its schematic."
    lappend lines ""
    lappend lines "You regenerate the page with make crossed. Each run is" \
        "``signoff sim $config BENCH --corner CROSSING -j 1 --samples 0``."
    lappend lines ""
    lappend lines "Crossings"
    lappend lines "---------"
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Crossing" "     - Process" "     - VDDA (V)" "     - Temperature (C)" "     - Passives"
    foreach crossing $crossings {
        lappend lines "   * - [dict get $crossing name]" "     - [dict get $crossing process]" \
            "     - [dict get $crossing vdd]" "     - [dict get $crossing temp]" "     - [passives $crossing]"
    }
    lappend lines ""

    lappend lines "Results"
    lappend lines "-------"
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Row (figure)"
    foreach crossing $crossings {
        lappend lines "     - [dict get $crossing name]"
    }
    foreach name $names {
        set figure [expr {[dict exists $about $name] ? " ([dict get $about $name])" : ""}]
        lappend lines "   * - [cell $name$figure]"
        foreach crossing $crossings {
            set text ""
            dict for {bench result} [dict get $results [dict get $crossing name]] {
                if {[dict exists $result rows $name]} {
                    set text [verdict_cell [dict get $result rows $name]]
                }
            }
            lappend lines "     - [cell $text]"
        }
    }
    lappend lines ""

    set faults {}
    foreach crossing $crossings {
        set corner [dict get $crossing name]
        dict for {bench result} [dict get $results $corner] {
            if {[dict get $result fault] ne ""} {
                lappend faults "- $bench at $corner could not run: [cell [dict get $result fault]]"
            }
        }
    }
    if {[llength $faults] > 0} {
        lappend lines "Runs that could not run" "-----------------------" "" {*}$faults ""
    }

    set handle [open $document w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts "crossed: wrote $document"
}

proc crossed::main {} {
    variable config
    variable results [dict create]
    set texts [read_config $config]
    set crossings {}
    set own [tables [list [lindex $texts end]] corner]
    foreach crossing $own {
        foreach key {name process vdd temp} {
            if {![dict exists $crossing $key]} {
                error "a corner of $config has no $key"
            }
        }
        lappend crossings $crossing
    }
    if {[llength $crossings] == 0} {
        error "$config defines no crossed corner"
    }
    puts "crossed: [llength $crossings] crossings from $config: [join [lmap crossing $crossings {dict get $crossing name}] {, }]"
    run_all $crossings
    write $crossings [tables $texts spec]

    set broken 0
    foreach crossing $crossings {
        dict for {bench result} [dict get $results [dict get $crossing name]] {
            if {[dict get $result fault] ne ""} { incr broken }
        }
    }
    if {$broken > 0} {
        puts "crossed: $broken runs could not run"
        exit 1
    }
    puts "crossed: every run ran; rows not met are listed in the document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {crossed::main} message]} {
        puts "crossed: $message"
        exit 1
    }
}
