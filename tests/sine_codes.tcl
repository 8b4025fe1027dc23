# Sine codes for tests

# Make 4096 codes of the 2007-cycle sine, with a harmonic, quantized or not
proc sine_codes {amplitude {harmonic 0.0} {quantize 1}} {
    set codes {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < 4096} {incr index} {
        set phase [expr {2 * $pi * 2007 * $index / 4096.0}]
        set value [expr {127.5 + $amplitude * sin($phase) + $harmonic * sin(2 * $phase)}]
        lappend codes [expr {$quantize ? int(floor($value + 0.5)) : $value}]
    }
    return $codes
}
