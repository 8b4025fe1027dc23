# Logic benches

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
set parameters [file join $root tests cases model_ideal.txt]
file mkdir $build

set benches {
    sar_control_tb failures
    reset_tb       reset_unknowns
}
set broken 0
set figures {}

# Compile one bench with the controller and the core model
proc compile {name} {
    global root build
    set command [list iverilog -g2012 -Wall -Wno-timescale -o [file join $build $name.vvp] -s $name \
        [file join $root tests logic $name.sv] [file join $root rtl sar_control.sv] \
        [file join $root model arecto_model.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        puts "logic: $name did not compile"
        puts $message
        return 0
    }
    if {$message ne ""} {
        puts $message
    }
    return 1
}

# Run one bench and keep its figure line
# The bench's own lines are echoed as they come, so a long run shows its progress.
proc simulate {name figure} {
    global build figures parameters
    if {[catch {open |[list vvp -n [file join $build $name.vvp] +parameters=$parameters 2>@1] r} channel]} {
        puts "logic: $name did not start: $channel"
        return 0
    }
    set found 0
    while {[gets $channel line] >= 0} {
        if {[regexp "^$figure = (\\d+)\$" $line]} {
            lappend figures $line
            set found 1
        } elseif {![string match {*$finish called*} $line]} {
            puts $line
        }
        flush stdout
    }
    if {[catch {close $channel} message]} {
        puts "logic: $name failed in simulation: $message"
        return 0
    }
    if {!$found} {
        puts "logic: $name printed no '$figure' line"
        return 0
    }
    return 1
}

cd $build
foreach {name figure} $benches {
    puts "logic: compiling $name"
    flush stdout
    if {![compile $name]} {
        set broken 1
        continue
    }
    puts "logic: running $name"
    flush stdout
    if {![simulate $name $figure]} {
        set broken 1
    }
}

# Print the figures last
foreach line $figures {
    puts $line
}
if {$broken} {
    puts "logic: a bench did not compile, did not finish, or printed no figure"
    exit 1
}
