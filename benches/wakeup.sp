Arecto wake-up
* Whole converter from sleep: two conversions back to back after reset, a
* sleep, then two more of a second input. The first of each pair wakes the core
* inside its own sampling phase, the second runs with the core awake. Each
* input lies in the middle of a code at every locked corner, so a difference
* is a real error.

.include circuits/arecto_core.spice
.include circuits/sample_switch.spice
.include circuits/cdac_array.spice
.include circuits/cdac_driver.spice
.include circuits/comparator.spice
.include circuits/ref_divider.spice

* timing: 1.2 MHz, rising edges at (n + 0.5) tclk
* Pair A starts at edge 2.5, pair B at 38.5, each conversion 12 cycles.
.param tclk=833.333n
.param trelease={2*tclk}
.param ca={2.5*tclk} cb={38.5*tclk}
.param tswap={30*tclk}
.param tend={cb+25*tclk}
.csparam ca={ca} cb={cb} tclk={tclk} supply={vdd}

* differential inputs: near full scale, then near mid-scale
.param vda=0.7968 vdb=0.0042

* supplies: digital VDD for the kit cells, VDDA for the core
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* reference through 200 Ohm
VREFS vrefs 0 {vref}
RREF vrefs VREF 200

* inputs through 1 kOhm with 1 pF at each pin, changed during the sleep
VINPS vinps 0 pwl(0 {vref/2+vda/2} {tswap} {vref/2+vda/2} {tswap+1n} {vref/2+vdb/2})
VINNS vinns 0 pwl(0 {vref/2-vda/2} {tswap} {vref/2-vda/2} {tswap+1n} {vref/2-vdb/2})
RINP vinps VINP 1k
RINN vinns VINN 1k
CINP VINP 0 1p
CINN VINN 0 1p

* reset released on a falling clock edge
VRST rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})

* start high for two rising edges 12 cycles apart, before each pair
VSTART start 0 pwl(0 0 {ca-0.25*tclk} 0 {ca-0.25*tclk+1n} {vdd} {ca+12.75*tclk} {vdd} {ca+12.75*tclk+1n} 0
+ {cb-0.25*tclk} 0 {cb-0.25*tclk+1n} {vdd} {cb+12.75*tclk} {vdd} {cb+12.75*tclk+1n} 0)

* controller in Icarus, with the core and its kit cells
.model control d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]
.include $ROOT/benches/converter_control.sp

* start from power-up, with reset holding the controller asleep
.option xtrtol=7
.tran 0.5n {tend} 0 2n uic

.control
save v(valid) v(sleep) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
run

* read each code in the middle of its valid pulse
let starts = vector(4)
let starts[0] = ca
let starts[1] = ca + 12*tclk
let starts[2] = cb
let starts[3] = cb + 12*tclk
let codes = vector(4)
let k = 0
repeat 4
  let t = starts[k] + 11.5*tclk
  let code = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(data$bit) at=$&t
    if level > supply/2
      let code = code + weight
    end
    let weight = weight/2
  end
  let codes[k] = code
  echo "code = $&code"
  let k = k + 1
end

* compare the code after sleep with the back-to-back code of the same input
let difference = abs(codes[0] - codes[1])
echo "wake_difference_lsb = $&difference"
let difference = abs(codes[2] - codes[3])
echo "wake_difference_lsb = $&difference"
quit
.endc
.end
