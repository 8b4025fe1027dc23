# Block runs for the model

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable polls 3600
    variable error_pattern {(?i)^\s*(error|fatal)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|not a valid .* line, ignored|^undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|\mmeas\w*\s+\S+\s+\S+.*failed!|^\s*error: measure}
}

# List the subcircuits that a netlist defines
proc blocks::defined {path} {
    set handle [open $path r]
    set names {}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $handle
    return $names
}

# Turn a bench deck into one that loads the header and the handed-over netlist
# A project include whose cell the netlist defines is dropped, so the netlist's
# copy (the extraction, where there is one) is the one simulated. The kit's
# standard cells are loaded once, from the kit.
proc blocks::deck {bench header netlist} {
    variable root
    set handle [open [file join $root $bench] r]
    set lines [split [read $handle] \n]
    close $handle
    set cells [defined $netlist]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

    set body [list [lindex $lines 0] ".include $header" ".include $netlist" ".include $kit"]
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set name [string tolower [file rootname [file tail $path]]]
            if {$name in $cells || $name eq "sg13g2_stdcell"} { continue }
            if {[file pathtype $path] eq "relative"} {
                set line ".include [file join $root $path]"
            }
        }
        lappend body $line
    }
    return [join $body \n]
}

# Write a header that draws one mismatch sample of the kit's devices
# Every device library but the diodes' has a mismatch section of the same name.
proc blocks::mismatch_header {header seed} {
    set handle [open $header r]
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    set found 0
    foreach line $lines {
        if {[regexp -nocase {^(\.lib\s+\S+\s+)(\S+)\s*$} $line -> head section]} {
            if {![string match -nocase dio_* $section] && ![string match -nocase *_mismatch $section]} {
                set line "$head${section}_mismatch"
                incr found
            }
        } elseif {[regexp -nocase {^\.option\s+seed=\d+(.*)$} $line -> rest]} {
            set line ".option seed=$seed$rest"
        }
        lappend out $line
    }
    if {$found == 0} {
        error "the header $header loads no device library"
    }
    return [join $out \n]
}

# Return the lines of a log that make its results worthless
proc blocks::errors {text} {
    variable error_pattern
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $error_pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run ngspice on a deck text in a folder and return its log's path
proc blocks::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    puts stderr "blocks: running $name in $folder"
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set problems [errors $output]
    if {$status} {
        lappend problems "ngspice exited: $message"
    }
    if {[llength $problems] > 0} {
        error "$name failed: [join [lrange $problems 0 2] {; }] (see $log)"
    }
    return $log
}

# Return the SHA-1 of a text
proc blocks::digest {text} {
    return [lindex [exec sha1sum << $text] 0]
}

# Return the SHA-1 of a netlist or header without its comment lines
# Each bench's copy of the netlist has its own title comment.
proc blocks::content {path} {
    set handle [open $path r]
    set kept {}
    foreach line [split [read $handle] \n] {
        if {![string match {\**} [string trimleft $line]]} {
            lappend kept $line
        }
    }
    close $handle
    return [digest [join $kept \n]]
}

# Run a deck once for all benches of one corner in a sign-off run
# Benches in the same run and corner hand the same deck, header and netlist
# to the converter and the model benches. The first to come runs ngspice and
# the others wait for its log, in a folder beside the benches' own folders
# (the run's spec folder, which signoff empties at each run). The key is the
# deck's text with the header and the netlist taken by their content.
proc blocks::shared {folder name text header netlist} {
    variable polls
    set key [digest [string map [list $header [content $header] $netlist [content $netlist]] $text]]
    set place [file join [file dirname [file dirname [file normalize $folder]]] shared_blocks $key]
    file mkdir [file dirname $place]
    set log [file join $folder $name.log]

    # Take the run, or wait for the bench that took it
    if {![catch {open $place.lock {WRONLY CREAT EXCL}} lock]} {
        close $lock
        if {[catch {run $folder $name $text} message]} {
            set handle [open $place.failed w]
            puts $handle $message
            close $handle
            error $message
        }
        file copy -force $log $place.log
        close [open $place.done w]
        return $log
    }
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file exists $place.done]} {
            file copy -force $place.log $log
            puts stderr "blocks: $name in $folder is the log of the same deck run by another bench"
            return $log
        }
        if {[file exists $place.failed]} {
            set handle [open $place.failed r]
            set message [string trim [read $handle]]
            close $handle
            error "$name failed in another bench: $message"
        }
        after 1000
    }
    error "$name: no log from the bench that took its run after $polls polls"
}

