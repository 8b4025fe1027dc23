# Model benches: SNDR over mismatch draws, DC ramp, and the agreement inputs

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model {
    variable draws 200
    variable slices 4
    variable samples 4096
    variable cycles 2007
    variable array_seed 1
    variable ramp_points 4096
}

# Check the environment that signoff hands to a command
proc model::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file readable $env(SIGNOFF_NETLIST)]} {
        error "no netlist at $env(SIGNOFF_NETLIST)"
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP)]
}

# Compile a model testbench with the controller and the model
proc model::compile {folder bench} {
    set root $blocks::root
    set image [file join $folder $bench.vvp]
    exec iverilog -g2012 -o $image -s $bench [file join $root benches model $bench.sv] \
        [file join $root benches model model_converter.sv] [file join $root model arecto_model.sv] \
        [file join $root rtl sar_control.sv] 2>@1
    return $image
}

# Run a compiled testbench, echoing its progress
proc model::simulate {image arguments} {
    puts stderr "model: running [file tail $image]"
    set channel [open |[list vvp -n $image {*}$arguments 2>@1] r]
    set fatal 0
    while {[gets $channel line] >= 0} {
        puts stderr $line
        if {[regexp -nocase {fatal|error} $line]} {
            set fatal 1
        }
    }
    if {[catch {close $channel} message] || $fatal} {
        error "[file tail $image] failed"
    }
}

# Run the draws in slices side by side, then join their codes in draw order
# Each draw loads its own file and seed after a reset, so the slicing leaves
# every draw's codes as they are. It shortens the wall time of a corner, and
# of the fault run that repeats all three.
proc model::simulate_slices {image folder directory codes} {
    variable draws
    variable slices
    variable samples
    variable cycles
    set size [expr {($draws + $slices - 1) / $slices}]
    set script "status=0\n"
    set parts {}
    for {set first 1} {$first <= $draws} {incr first $size} {
        set count [expr {min($size, $draws - $first + 1)}]
        set part [file join $folder codes_$first.txt]
        set log [file join $folder sndr_$first.log]
        file delete $part
        lappend parts $part $log
        append script "vvp -n '$image' +parameters='$directory' +first=$first +draws=$count +samples=$samples +cycles=$cycles +codes='$part' > '$log' 2>&1 &\n"
        append script "pids=\"\$pids \$!\"\n"
    }
    append script "for pid in \$pids; do wait \$pid || status=1; done\nexit \$status\n"
    puts stderr "model: running $draws draws of [file tail $image] in [expr {[llength $parts] / 2}] slices"
    set failed [catch {exec sh -c $script} message]

    # Check every slice's log, then join the codes
    foreach {part log} $parts {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -nocase -line {^.*(fatal|error).*$} $text line]} {
            error "[file tail $image] failed in [file tail $log]: $line"
        }
    }
    if {$failed} {
        error "[file tail $image] failed: $message"
    }
    set handle [open $codes w]
    foreach {part log} $parts {
        set channel [open $part r]
        puts -nonewline $handle [read $channel]
        close $channel
    }
    close $handle
}

# Set the fixed parameters of every model run
proc model::fixed {values temperature} {
    dict set values source_ohm 1000
    dict set values temperature_c $temperature
    return $values
}

# Run the array and the blocks, then write one parameter file a draw
# Draw i takes the i-th copy of the array and the offset of sample
# ((i - 1) mod 3) + 1 of the offset bench.
proc model::draw_files {folder header netlist temperature} {
    variable draws
    variable array_seed
    set nominal [fixed [params::nominal $folder $header $netlist 0] $temperature]
    set offsets [params::offsets $folder $header $netlist $params::offset_samples]
    set nominal_share [params::array_nominal $folder $header $netlist]
    set shares [params::array_draws $folder $header $netlist $draws $array_seed]
    set directory [file join $folder draws]
    file mkdir $directory
    set index 0
    foreach share $shares {
        incr index
        set values [dict merge $nominal [params::drawn_steps $nominal $nominal_share $share]]
        dict set values ctop_p_f [dict get $share ctop_p_f]
        dict set values ctop_n_f [dict get $share ctop_n_f]
        dict set values offset_v [lindex $offsets [expr {($index - 1) % [llength $offsets]}]]
        dict set values noise_on 1
        dict set values seed $index
        params::write [file join $directory [format draw_%03d.txt $index]] $values
    }
    return [list $directory [dict get $nominal noise_v_rms] $offsets]
}

# Write the nominal parameters, with no mismatch and no noise
proc model::nominal_file {folder header netlist temperature} {
    set values [fixed [params::nominal $folder $header $netlist] $temperature]
    set share [params::array_nominal $folder $header $netlist]
    dict set values ctop_p_f [dict get $share ctop_p_f]
    dict set values ctop_n_f [dict get $share ctop_n_f]
    dict set values noise_on 0
    dict set values seed 1
    set path [file join $folder nominal.txt]
    params::write $path $values
    return [list $path $values]
}

# Convert a list of differential inputs with the nominal model
proc model::convert {folder parameters inputs} {
    set list [file join $folder inputs.txt]
    set handle [open $list w]
    foreach input $inputs {
        puts $handle [format %.9f $input]
    }
    close $handle
    set codes [file join $folder model_codes.txt]
    file delete $codes
    set image [compile $folder dc_tb]
    simulate $image [list +parameters=$parameters +inputs=$list +codes=$codes]

    # Read the codes in input order
    set handle [open $codes r]
    set found {}
    while {[gets $handle line] >= 0} {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            close $handle
            error "$codes holds a line that is no 'input code' pair: $line"
        }
        lappend found [lindex $line 1]
    }
    close $handle
    if {[llength $found] != [llength $inputs]} {
        error "the model gave [llength $found] codes for [llength $inputs] inputs"
    }
    return $found
}

# Print SNDR for every draw
proc model::sndr {} {
    variable draws
    variable samples
    variable cycles
    lassign [environment] folder header netlist temperature
    lassign [draw_files $folder $header $netlist $temperature] directory noise offsets
    set codes [file join $folder codes.txt]
    set image [compile $folder sndr_tb]
    simulate_slices $image $folder $directory $codes

    set found [spectrum::read_codes $codes]
    if {[dict size $found] != $draws} {
        error "[dict size $found] draws in $codes, not $draws"
    }
    puts [format "# comparator noise of %.1f uV rms in every draw is an estimate from .noise" [expr {$noise * 1e6}]]
    puts [format "noise_estimate_uv_rms = %.2f" [expr {$noise * 1e6}]]
    foreach offset $offsets {
        puts [format "offset_sample_mv = %.4f" [expr {$offset * 1e3}]]
    }
    dict for {draw list} $found {
        if {[llength $list] != $samples} {
            error "draw $draw has [llength $list] codes, not $samples"
        }
        puts [format "sndr_db = %.3f" [spectrum::sndr $list $cycles]]
    }
}

# Print DNL and INL of the nominal model from a DC ramp
proc model::ramp {} {
    variable ramp_points
    lassign [environment] folder header netlist temperature
    lassign [nominal_file $folder $header $netlist $temperature] parameters values
    set sum 0.0
    for {set step 1} {$step <= 8} {incr step} {
        set sum [expr {$sum + [dict get $values step${step}_d1_v] + [dict get $values step${step}_d0_v]}]
    }
    set lsb [expr {$sum / 254}]
    set span [expr {130 * $lsb}]
    set inputs {}
    for {set index 0} {$index < $ramp_points} {incr index} {
        lappend inputs [expr {-$span + 2 * $span * ($index + 0.5) / $ramp_points}]
    }
    convert $folder $parameters $inputs
    file copy -force [file join $folder model_codes.txt] [file join $folder ramp.txt]
    set result [spectrum::linearity [spectrum::read_ramp [file join $folder ramp.txt]]]
    puts [format "model_lsb_mv = %.4f" [expr {$lsb * 1e3}]]
    puts [format "dnl_lsb = %.4f" [spectrum::worst [dict get $result dnl]]]
    puts [format "inl_lsb = %.4f" [spectrum::worst [dict get $result inl]]]
    set handle [open [file join $folder linearity.txt] w]
    set code 0
    foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 0 end-1] {
        incr code
        puts $handle [format "%d %.5f %.5f" $code $dnl $inl]
    }
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {sndr ramp}} {
        puts stderr "usage: model_bench.tcl sndr|ramp"
        exit 2
    }
    if {[catch {model::$mode} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
