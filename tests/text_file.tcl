# Text files for tests

# Read a whole file
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file, as given
proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
