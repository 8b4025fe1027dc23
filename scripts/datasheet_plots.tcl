# Datasheet plots

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval datasheet {
    variable corners {typ slow_cold fast_hot}
    variable draws 200
    variable samples 4096
    variable cycles 2007
    variable rate 100e3
    variable codes_last 254
    variable limit_db 45.0
    variable bin_db 0.1
    variable full_scale 128.0
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable view "model, parameters from block runs on the schematic with the extracted CDAC array"
    variable run "make datasheet-runs"
}

# Check that draws 1 to count are there, each with the given number of codes
proc datasheet::check_draws {found count samples} {
    if {[dict size $found] != $count} {
        error "[dict size $found] draws, not $count"
    }
    for {set draw 1} {$draw <= $count} {incr draw} {
        if {![dict exists $found $draw]} {
            error "draw $draw is missing"
        }
        if {[llength [dict get $found $draw]] != $samples} {
            error "draw $draw has [llength [dict get $found $draw]] codes, not $samples"
        }
    }
}

# Read the SNDR of each draw and the noise estimate from a bench log
# The log also holds the simulator's own lines, so only lines that name one of
# the two figures are read, and each of those must parse.
proc datasheet::read_log {path} {
    variable number
    set handle [open $path r]
    set sndr {}
    set noise {}
    set count 0
    while {[gets $handle line] >= 0} {
        incr count
        if {[regexp {^\s*#} $line]} { continue }
        if {![regexp {^\s*(sndr_db|noise_estimate_uv_rms)\M} $line -> name]} { continue }
        if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            close $handle
            error "line $count of $path is garbled: $line"
        }
        if {$name eq "sndr_db"} {
            lappend sndr [expr {double($value)}]
        } else {
            lappend noise [expr {double($value)}]
        }
    }
    close $handle
    if {[llength $sndr] == 0} {
        error "$path gives no sndr_db"
    }
    if {[llength $noise] != 1} {
        error "$path gives [llength $noise] values of noise_estimate_uv_rms, not one"
    }
    return [dict create sndr $sndr noise_uv [lindex $noise 0]]
}

# Read 'code dnl_lsb inl_lsb' lines for codes 1 to last, in order
proc datasheet::read_linearity {path last} {
    set handle [open $path r]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code dnl inl
        set expected [expr {[llength $rows] + 1}]
        if {[llength $fields] != 3 || ![string is integer -strict $code]
            || ![string is double -strict $dnl] || ![string is double -strict $inl]} {
            close $handle
            error "line $number of $path is no 'code dnl_lsb inl_lsb' row: $line"
        }
        if {$code != $expected} {
            close $handle
            error "line $number of $path holds code $code, not $expected"
        }
        lappend rows [list [scan $code %d] [expr {double($dnl)}] [expr {double($inl)}]]
    }
    close $handle
    if {[llength $rows] != $last} {
        error "$path holds [llength $rows] codes, not codes 1 to $last"
    }
    return $rows
}

# Transform a complex sequence whose length is a power of two
# Returns the real and imaginary lists of X(k) = sum of x(n) exp(-j 2 pi k n / N).
proc datasheet::fft {real {imaginary {}}} {
    set count [llength $real]
    if {$imaginary eq ""} {
        set imaginary [lrepeat $count 0.0]
    }
    if {[llength $imaginary] != $count} {
        error "real and imaginary parts differ in length"
    }
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    if {$count < 2 || (1 << $bits) != $count} {
        error "FFT length must be a power of two, not $count"
    }

    # Reorder by bit-reversed index
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $real $index])}]
        lset im $reversed [expr {double([lindex $imaginary $index])}]
    }

    # Tabulate the twiddle factors
    set half [expr {$count / 2}]
    set step [expr {-2.0 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $half} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }

    # Combine butterflies, stage by stage
    for {set span 1} {$span < $count} {set span [expr {2 * $span}]} {
        set stride [expr {$half / $span}]
        for {set start 0} {$start < $count} {incr start [expr {2 * $span}]} {
            for {set offset 0} {$offset < $span} {incr offset} {
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $span}]
                set wr [lindex $cosines [expr {$offset * $stride}]]
                set wi [lindex $sines [expr {$offset * $stride}]]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Work out the one-sided peak amplitude of each bin, 0 to N/2, mean removed
proc datasheet::amplitudes {codes} {
    set count [llength $codes]
    set sum 0.0
    foreach code $codes { set sum [expr {$sum + $code}] }
    set mean [expr {$sum / $count}]
    lassign [fft [lmap code $codes {expr {$code - $mean}}]] re im
    set half [expr {$count / 2}]
    set found {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set magnitude [expr {hypot([lindex $re $bin], [lindex $im $bin]) / $count}]
        if {$bin != 0 && $bin != $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend found $magnitude
    }
    return $found
}

# Convert amplitudes in codes to dBFS, a sine of full-scale peak being 0 dBFS
proc datasheet::dbfs {amplitudes} {
    variable full_scale
    lmap amplitude $amplitudes {
        expr {$amplitude > 0 ? 20 * log10($amplitude / $full_scale) : -300.0}
    }
}

# Count values in bins of a given width, every bin from the lowest to the highest
# A small margin keeps a value on an edge, such as 49.1 in bins of 0.1, in the
# bin that starts there, which plain division would miss by rounding.
proc datasheet::histogram {values width} {
    if {[llength $values] == 0} {
        error "no values to count"
    }
    if {$width <= 0} {
        error "bin width must be positive, not $width"
    }
    set indices [lmap value $values {expr {int(floor($value / $width + 1e-9))}}]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set counts [lrepeat [expr {$high - $low + 1}] 0]
    foreach index $indices {
        lset counts [expr {$index - $low}] [expr {[lindex $counts [expr {$index - $low}]] + 1}]
    }
    set bins {}
    set index $low
    foreach count $counts {
        lappend bins [list [expr {$index * $width}] $count]
        incr index
    }
    return $bins
}

# Return the median, the mean of the middle two for an even count
proc datasheet::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Return the draw (counted from 1) and value of the lowest SNDR
proc datasheet::lowest {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set draw 1
    set found [lindex $values 0]
    set index 0
    foreach value $values {
        incr index
        if {$value < $found} {
            set found $value
            set draw $index
        }
    }
    return [list $draw $found]
}

# Convert SNDR in dB to effective bits
proc datasheet::enob {sndr} {
    expr {($sndr - 1.76) / 6.02}
}

# Gather the figures of one corner
proc datasheet::corner_figures {root corner} {
    variable draws
    variable codes_last
    set log [read_log [file join $root sndr spec model_sndr $corner command.log]]
    set sndr [dict get $log sndr]
    if {[llength $sndr] != $draws} {
        error "$corner: [llength $sndr] SNDR values, not $draws"
    }
    set rows [read_linearity [file join $root ramp spec model_ramp $corner linearity.txt] $codes_last]
    lassign [lowest $sndr] draw worst
    return [dict create \
        sndr $sndr noise_uv [dict get $log noise_uv] rows $rows \
        worst $worst worst_draw $draw median [median $sndr] \
        best [tcl::mathfunc::max {*}$sndr] \
        dnl [spectrum::worst [lmap row $rows {lindex $row 1}]] \
        inl [spectrum::worst [lmap row $rows {lindex $row 2}]]]
}

# Find gnuplot and the best PNG terminal it has
proc datasheet::terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install -y gnuplot-nox)"
    }
    # Ask for the terminal back, because gnuplot exits 0 on an unknown one
    foreach name {pngcairo png} {
        if {![catch {exec gnuplot -e "set terminal $name; print GPVAL_TERM" 2>@1} output]
            && [lindex [split [string trim $output] \n] end] eq $name} {
            return $name
        }
    }
    error "gnuplot has neither the pngcairo nor the png terminal"
}

# Write one gnuplot script and run it
proc datasheet::draw {terminal folder name png body} {
    set script [file join $folder $name.gp]
    set handle [open $script w]
    if {$terminal eq "pngcairo"} {
        puts $handle "set terminal pngcairo size 640,400 noenhanced font \"DejaVu Sans,9\""
    } else {
        puts $handle "set terminal png size 640,400 noenhanced font \"DejaVuSans,9\""
    }
    puts $handle "set output \"$png\""
    puts $handle $body
    puts $handle "unset output"
    close $handle
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "gnuplot failed on $script: $output"
    }
    if {$output ne ""} {
        puts stderr $output
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts stderr "datasheet_plots: wrote $png"
}

# Format a list of rows as a gnuplot data block
proc datasheet::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text $row \n
    }
    append text "EOD\n"
    return $text
}

# Name the view under a plot's own title
proc datasheet::heading {title} {
    variable view
    return "\"$title\\n$view\""
}

# Set the look shared by every plot
proc datasheet::look {} {
    variable run
    return [join [list \
        "set label 99 \"run: $run\" at screen 0.99, screen 0.03 right font \",8\"" \
        "set grid lc rgb '#d0d0d0'" \
        "set border lc rgb '#404040'" \
        "set linetype 1 lc rgb '#1f4e9c' lw 1.5" \
        "set linetype 2 lc rgb '#2a8a3e' lw 1.5" \
        "set linetype 3 lc rgb '#c0392b' lw 1.5" \
        "set style textbox opaque noborder" \
        ""] \n]
}

# List one curve a corner for a plot command
proc datasheet::curves {columns style} {
    variable corners
    set found {}
    set type 0
    foreach corner $corners {
        incr type
        lappend found "\$$corner using $columns with $style lt $type title \"$corner\""
    }
    return [join $found ", "]
}

# Draw DNL over INL against code, one line a corner
proc datasheet::plot_linearity {terminal folder out figures} {
    variable corners

    # Data blocks
    set body ""
    foreach corner $corners {
        append body [block $corner [lmap row [dict get $figures $corner rows] {
            format "%d %.5f %.5f" {*}$row
        }]]
    }

    # Shared axes and key
    append body [look]
    append body "set multiplot layout 2,1 title [heading {DNL and INL of the nominal model, DC ramp of 4096 inputs}]\n"
    append body "set key outside right top vertical samplen 2\n"
    append body "set lmargin 9\n"
    append body "set rmargin 15\n"
    append body "set xrange \[0:255\]\n"

    # DNL panel
    append body "set format x ''\n"
    append body "set ylabel \"DNL (LSB)\"\n"
    append body "plot [curves 1:2 lines]\n"

    # INL panel
    append body "set format x '%g'\n"
    append body "set xlabel \"code\"\n"
    append body "set ylabel \"INL (LSB)\"\n"
    append body "unset key\n"
    append body "plot [curves 1:3 lines]\n"
    append body "unset multiplot\n"
    draw $terminal $folder linearity [file join $out linearity.png] $body
}

# Draw the code against the ramp input at typ
proc datasheet::plot_transfer {terminal folder out pairs} {
    set body [block ramp [lmap pair $pairs {
        format "%.6f %d" [expr {[lindex $pair 0] * 1e3}] [lindex $pair 1]
    }]]
    append body [look]
    append body "set title [heading "Transfer curve of the nominal model at typ, DC ramp of [llength $pairs] inputs"]\n"
    append body "set xlabel \"differential input (mV)\"\n"
    append body "set ylabel \"code\"\n"
    append body "set yrange \[0:256\]\n"
    append body "set ytics 0, 32, 256\n"
    append body "set key off\n"
    append body "plot \$ramp using 1:2 with steps lt 1\n"
    draw $terminal $folder transfer [file join $out transfer.png] $body
}

# Draw the spectrum of one draw in dBFS, 0 to half the sample rate
proc datasheet::plot_spectrum {terminal folder out levels draw sndr noise_uv} {
    variable rate
    variable samples
    variable draws

    # Leave out DC, which the mean removal has emptied
    set rows {}
    for {set bin 1} {$bin < [llength $levels]} {incr bin} {
        lappend rows [format "%.4f %.3f" [expr {$bin * $rate / $samples / 1e3}] [lindex $levels $bin]]
    }

    # Axes and notes
    set body [block spectrum $rows]
    append body [look]
    append body "set title [heading [format "Output spectrum at typ, lowest SNDR of %d draws (draw %d): %.2f dB" $draws $draw $sndr]]\n"
    append body "set xlabel \"frequency (kHz)\"\n"
    append body "set ylabel \"level (dBFS)\"\n"
    append body "set xrange \[0:50\]\n"
    append body "set yrange \[-120:5\]\n"
    append body "set key off\n"
    append body [format {set label 1 "%d points, mean removed, rectangular window, coherent sampling at %g kS/s" at graph 0.02, graph 0.94 boxed} $samples [expr {$rate / 1e3}]]\n
    append body [format {set label 2 "Comparator noise (%.1f uV rms) in the model is an estimate from .noise." at graph 0.02, graph 0.87 boxed} $noise_uv]\n
    append body "plot \$spectrum using 1:2 with lines lt 1 lw 1\n"
    draw $terminal $folder spectrum [file join $out spectrum.png] $body
}

# Draw a histogram of SNDR at each corner against the limit
proc datasheet::plot_spread {terminal folder out figures} {
    variable corners
    variable bin_db
    variable limit_db
    variable draws
    variable cycles
    variable rate
    variable samples

    # Data blocks and ranges
    set body ""
    set low $limit_db
    set high $limit_db
    set tallest 1
    foreach corner $corners {
        set sndr [dict get $figures $corner sndr]
        set low [tcl::mathfunc::min $low {*}$sndr]
        set high [tcl::mathfunc::max $high {*}$sndr]

        # Pad each histogram with an empty bin at both ends to close its outline
        set bins [histogram $sndr $bin_db]
        set rows [list [format "%.3f 0" [expr {[lindex $bins 0 0] - $bin_db / 2}]]]
        foreach pair $bins {
            lassign $pair edge count
            lappend rows [format "%.3f %d" [expr {$edge + $bin_db / 2}] $count]
            set tallest [tcl::mathfunc::max $tallest $count]
        }
        lappend rows [format "%.3f 0" [expr {[lindex $bins end 0] + 1.5 * $bin_db}]]
        append body [block $corner $rows]
    }

    # Axes, key and limit
    set tone [format %.1f [expr {$cycles * $rate / $samples / 1e3}]]
    append body [look]
    append body "set title [heading "SNDR of $draws mismatch draws at each corner, -0.5 dBFS at $tone kHz"]\n"
    append body "set xlabel \"SNDR (dB), bins of $bin_db dB\"\n"
    append body "set ylabel \"draws\"\n"
    append body [format "set xrange \[%.1f:%.1f\]\n" [expr {floor($low) - 0.5}] [expr {ceil($high) + 0.5}]]
    append body [format "set yrange \[0:%d\]\n" [expr {int(ceil(1.15 * $tallest))}]]
    append body "set key outside right top vertical samplen 2\n"
    append body "set rmargin 15\n"
    append body "set arrow 1 from $limit_db, graph 0 to $limit_db, graph 1 nohead lc rgb '#000000' lw 2 dt 2\n"
    append body "set label 1 \"limit [format %g $limit_db] dB\" at $limit_db, graph 0.95 left offset 0.5,0 boxed\n"
    append body "plot [curves 1:2 histeps]\n"
    draw $terminal $folder sndr_spread [file join $out sndr_spread.png] $body
}

# Print the datasheet figures of every corner
proc datasheet::summary {figures} {
    variable corners
    set layout "%-10s %8s %8s %8s %8s %8s %8s"
    puts [format $layout corner SNDR SNDR SNDR ENOB DNL INL]
    puts [format $layout "" worst median best worst worst worst]
    puts [format $layout "" (dB) (dB) (dB) (bits) (LSB) (LSB)]
    foreach corner $corners {
        set values [dict get $figures $corner]
        puts [format "%-10s %8.2f %8.2f %8.2f %8.2f %8.3f %8.3f" $corner \
            [dict get $values worst] [dict get $values median] [dict get $values best] \
            [enob [dict get $values worst]] [dict get $values dnl] [dict get $values inl]]
    }
}

# Read a run and write every plot and the summary
proc datasheet::main {root out} {
    variable corners
    variable draws
    variable samples
    variable cycles

    set terminal [terminal]
    puts stderr "datasheet_plots: gnuplot with the $terminal terminal"

    # Read every corner
    set figures [dict create]
    foreach corner $corners {
        puts stderr "datasheet_plots: reading $corner"
        dict set figures $corner [corner_figures $root $corner]
    }

    # Transform the lowest draw at typ
    set typ [dict get $figures typ]
    set draw [dict get $typ worst_draw]
    puts stderr "datasheet_plots: reading the codes at typ"
    set found [spectrum::read_codes [file join $root sndr spec model_sndr typ codes.txt]]
    check_draws $found $draws $samples
    puts stderr "datasheet_plots: transforming draw $draw"
    set amplitudes [amplitudes [dict get $found $draw]]

    # Check the codes against the logged SNDR, so a draw cannot be misnumbered
    set own [spectrum::sndr [dict get $found $draw] $cycles]
    if {abs($own - [dict get $typ worst]) > 0.01} {
        error [format "draw %d at typ gives SNDR %.3f dB from its codes and %.3f dB in the log" $draw $own [dict get $typ worst]]
    }
    set pairs [spectrum::read_ramp [file join $root ramp spec model_ramp typ ramp.txt]]

    # Draw the plots
    set folder [file join $root plots]
    file mkdir $folder $out
    plot_linearity $terminal $folder $out $figures
    plot_transfer $terminal $folder $out $pairs
    plot_spectrum $terminal $folder $out [dbfs $amplitudes] $draw [dict get $typ worst] [dict get $typ noise_uv]
    plot_spread $terminal $folder $out $figures

    summary $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl ?ROOT? ?OUTDIR?"
        exit 2
    }
    set root [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/datasheet"}]
    set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
    if {[catch {datasheet::main $root $out} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
