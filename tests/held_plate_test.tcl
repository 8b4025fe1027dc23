# Held-plate bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_deck.tcl]
set folder [file join $root build tests held_plate]
kit_deck::prepare $folder

source [file join $root tests text_file.tcl]

# Run the bench at typical on its own copy of the comparator
# extra_cell goes inside the comparator, extra_bench beside the plates, and
# each edit is a pair of regsub pattern and replacement applied to the deck.
proc bench_run {name {extra_cell ""} {extra_bench ""} {edits {}}} {
    global root folder
    set cell [read_text [file join $root circuits comparator.spice]]
    if {![regsub {\n\.ends comparator} $cell "\n$extra_cell\n.ends comparator" cell]} {
        error "circuits/comparator.spice has no '.ends comparator' line"
    }
    write_text [file join $folder $name.cell.spice] $cell

    set deck [read_text [file join $root benches held_plate.sp]]
    set mapped [list ".include circuits/comparator.spice" ".include [file join $folder $name.cell.spice]" \
        ".include circuits/" ".include $root/circuits/"]
    set deck [string map $mapped $deck]
    if {![regsub {\n\.control} $deck "\n$extra_bench\n.control" deck]} {
        error "the held-plate bench has no .control block"
    }
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $deck $replacement deck]} {
            error "the held-plate bench has no line matching '$pattern'"
        }
    }
    set deck [kit_deck::at_typical $deck "held-plate bench test $name" "reltol=1e-4 method=gear"]
    set path [file join $folder $name.sp]
    write_text $path $deck

    puts "held-plate bench test: running $name"
    set failed [catch {kit_deck::run $folder $path} output]
    write_text [file join $folder $name.log] $output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(input_mv|preamp_mv|balance_mv|bend_lsb) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [list $failed $figures]
}

# Remove the best-fit line from values at the inputs, each weighted by the span it covers
proc fit_residual {inputs values} {
    set count [llength $inputs]
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set low [lindex $inputs [expr {max($k - 1, 0)}]]
        set high [lindex $inputs [expr {min($k + 1, $count - 1)}]]
        lappend weights [expr {($high - $low) / 2.0}]
    }
    set total 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach weight $weights x $inputs y $values {
        set total [expr {$total + $weight}]
        set sum_x [expr {$sum_x + $weight * $x}]
        set sum_y [expr {$sum_y + $weight * $y}]
    }
    set centre_x [expr {$sum_x / $total}]
    set centre_y [expr {$sum_y / $total}]
    set cross 0.0
    set square 0.0
    foreach weight $weights x $inputs y $values {
        set cross [expr {$cross + $weight * ($x - $centre_x) * ($y - $centre_y)}]
        set square [expr {$square + $weight * ($x - $centre_x) ** 2}]
    }
    set slope [expr {$cross / $square}]
    return [lmap x $inputs y $values {expr {$y - $centre_y - $slope * ($x - $centre_x)}}]
}

# Largest distance of measured from predicted bend changes, and the largest prediction
proc compare {base planted predicted} {
    set worst 0.0
    set largest 0.0
    foreach before $base after $planted expected $predicted {
        set worst [expr {max($worst, abs(($after - $before) - $expected))}]
        set largest [expr {max($largest, abs($expected))}]
    }
    return [list $worst $largest]
}

# Plates of about 440 fF each, the design total of a side
set plate 440e-15
set lsb 7.15e-3

lassign [bench_run base] base_failed base
puts "held-plate bench test: base bend [dict get $base bend_lsb]"

test base-run {the bench prints 17 of each figure, inputs ascending over +/-0.9 V} -body {
    set inputs [dict get $base input_mv]
    list $base_failed [llength $inputs] [llength [dict get $base bend_lsb]] \
        [expr {abs([lindex $inputs 0] + 900) < 1 && abs([lindex $inputs end] - 900) < 1}] \
        [expr {[lsort -real $inputs] eq $inputs}]
} -result {0 17 17 1 1}

test known-step {a known charge on one plate moves the bend by what charge sharing predicts} -body {
    # A 2 fF capacitor from TOPP to a node held at +0.3 V for positive inputs and
    # -0.3 V for negative ones, stepped to 0 V with the plates, takes
    # 2 fF x 0.3 V off TOPP: about -1.36 mV, or +1.36 mV below zero input.
    set known 2e-15
    set level 0.3
    set lines "VKNOWN knob_source 0 pwl(0 0"
    for {set k 1} {$k <= 17} {incr k} {
        append lines "\n+ {r$k+1u} 0 {r$k+1u+2n} {$level*sgn(d$k)} {r$k+move} {$level*sgn(d$k)} {r$k+move+2n} 0"
    }
    append lines ")\nRKNOWN knob_source knob 1k\nCKNOWN topp knob $known"
    lassign [bench_run step "" $lines] failed planted
    set inputs [lmap value [dict get $base input_mv] {expr {$value / 1000.0}}]
    set shifts [lmap x $inputs {expr {-$known * $level * ($x > 0 ? 1 : ($x < 0 ? -1 : 0)) / ($plate + $known)}}]
    set predicted [lmap value [fit_residual $inputs $shifts] {expr {$value / $lsb}}]
    lassign [compare [dict get $base bend_lsb] [dict get $planted bend_lsb] $predicted] worst largest
    puts "held-plate bench test: step, largest predicted [format %.3f $largest] LSB, worst miss [format %.4f $worst] LSB"
    list $failed [expr {$largest > 0.1}] [expr {$worst < 0.1 * $largest}]
} -result {0 1 1}

test known-miller {cross-coupled capacitors on the preamplifier move the bend as its swing predicts} -body {
    # 2 fF from INP to pre_p and from INN to pre_n see the outputs close by
    # the sampled preamplifier output on the way to balance, so the plate
    # difference falls by 2 fF times that swing over the plate's total.
    # Outputs equalized while sampling leave a swing, and a move, near zero.
    set known 2e-15
    lassign [bench_run miller "CKNOWNP INP pre_p $known\nCKNOWNN INN pre_n $known"] failed planted
    set inputs [lmap value [dict get $planted input_mv] {expr {$value / 1000.0}}]
    set swings [lmap value [dict get $planted preamp_mv] {expr {$value / 1000.0}}]
    set shifts [lmap swing $swings {expr {-$known * $swing / ($plate + $known)}}]
    set predicted [lmap value [fit_residual $inputs $shifts] {expr {$value / $lsb}}]
    lassign [compare [dict get $base bend_lsb] [dict get $planted bend_lsb] $predicted] worst largest
    puts "held-plate bench test: miller, largest predicted [format %.3f $largest] LSB, worst miss [format %.4f $worst] LSB"
    list $failed [expr {$worst < 0.1 * $largest + 0.005}]
} -result {0 1}

test inputs-out-of-order {swapped input levels stop the bench with no figures} -body {
    lassign [bench_run swapped "" "" {{d5=-0.2 d6=-0.14} {d5=-0.14 d6=-0.2}}] failed planted
    list $failed [dict size $planted]
} -result {1 0}

test short-run {a transient that ends before the last reading gives no figures} -body {
    lassign [bench_run short "" "" {{tran 1n \$&tstop 0 10n} {tran 1n 5u 0 10n}}] failed planted
    list $failed [dict size $planted]
} -result {1 0}

cleanupTests
