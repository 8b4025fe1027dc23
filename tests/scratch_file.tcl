# Scratch files for tests

# Write a file into the test's scratch folder and return its path
proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
