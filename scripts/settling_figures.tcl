# Settling figures

source [file join [file dirname [info script]] measure.tcl]

# Read the deck's voltages
set log [file join $env(SIGNOFF_DIR) run.log]
puts stderr "settling: reading $log"
set values [measure::read_values $log]

# Take each direction's stepped voltages
set stages {1 2 3 4 5 6 7 8}
set sizes {}
set errors {}
foreach direction {up down} sign {-1 1} {
    set base [measure::pick $values base_$direction]
    set strobes [measure::pick $values [lmap k $stages {string cat strobe_ $direction $k}]]
    set finals [measure::pick $values [lmap k $stages {string cat final_ $direction $k}]]
    lassign [measure::steps $base $strobes $finals $sign] step_sizes step_errors
    lappend sizes {*}$step_sizes
    lappend errors {*}$step_errors
}

# Scale by the LSB, the sum of both directions' settled steps over 254
set total 0.0
foreach size $sizes { set total [expr {$total + $size}] }
set lsb [expr {$total / 254.0}]
puts [format "lsb_mv = %.5f" [expr {$lsb * 1e3}]]

# Print every step, up first, then each step's own figure for its goal
foreach size [measure::in_lsb $sizes $lsb] error [measure::in_lsb $errors $lsb] {
    puts [format "step_size_lsb = %.4f" $size]
    puts [format "step_error_lsb = %.5f" $error]
}
set scaled [measure::in_lsb $sizes $lsb]
foreach k $stages {
    puts [format "step%d_size_lsb = %.4f" $k [lindex $scaled [expr {$k - 1}]]]
    puts [format "step%d_size_lsb = %.4f" $k [lindex $scaled [expr {$k + 7}]]]
}
