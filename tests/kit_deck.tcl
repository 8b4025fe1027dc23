# Kit decks for bench tests

namespace eval kit_deck {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# Write the start-up file that loads the kit's compiled device models
proc kit_deck::prepare {folder} {
    variable kit
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach model [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $model"
    }
    close $handle
}

# Put a typical-corner header in place of a deck's title line
proc kit_deck::at_typical {deck title {options ""}} {
    variable kit
    set models [file join $kit libs.tech ngspice models]
    set header "* $title\n"
    foreach {file section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        append header ".lib [file join $models corner$file.lib] $section\n"
    }
    if {$options ne ""} {
        append header ".option $options\n"
    }
    append header ".temp 27\n.param vdd=1.2 vref=1.0\n"
    regsub {^[^\n]*\n} $deck $header deck
    return $deck
}

# Run ngspice on a deck in a prepared folder
proc kit_deck::run {folder path} {
    exec env SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b $path 2>@1
}
