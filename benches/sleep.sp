Arecto sleep
* Whole converter through sleep and wake-up. A conversion of each input at the
* rails, with a sleep after each that leaves each top plate on its sample at a
* rail, so the next conversion samples the other rail. The draw is taken late
* in the first sleep. Then a reset while asleep, and two inputs converted twice
* each, first on waking and then back to back, so the codes can be compared.
* Each of those inputs lies in the middle of a code at every locked corner,
* so a difference is a real error.

.include circuits/arecto_core.spice
.include circuits/sample_switch.spice
.include circuits/cdac_array.spice
.include circuits/cdac_driver.spice
.include circuits/comparator.spice
.include circuits/ref_divider.spice

* timing: 1.2 MHz, rising edges at (n + 0.5) tclk, valid 11 cycles after each start
* Conversions start at edges 2.5 and 34.5 (rails), 50.5 and 62.5 (input A), 80.5 and 92.5 (input B).
.param tclk=833.333n
.param trelease={2*tclk}
.param c1={2.5*tclk} c2={34.5*tclk} c3={50.5*tclk} c5={80.5*tclk}
.param treset={47*tclk} trelease2={49*tclk}
.param tswap1={15*tclk} tswap2={46*tclk} tswap3={75*tclk}
.param tdraw1={24*tclk} tdraw2={c2-tclk}
.param tend={c5+25*tclk}
.csparam c1={c1} c2={c2} c3={c3} c5={c5} tclk={tclk} tdraw1={tdraw1} tdraw2={tdraw2} supply={vdd} reference={vref}

* wake-up inputs: near full scale, then near mid-scale
* Each is the middle of code 244 and of code 128 in the nominal model's DC ramp
* at that locked corner, told apart by its supply. The gain differs by 1.5 %
* between the corners, so no code near full scale is shared by all three.
.param vda={vdd < 1.1 ? 0.8042 : (vdd > 1.3 ? 0.7933 : 0.7987)} vdb=0.0045

* supplies: digital VDD for the kit cells, VDDA for the core
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* reference through 200 Ohm
VREFS vrefs 0 {vref}
RREF vrefs VREF 200

* inputs through 1 kOhm with 1 pF at each pin, each changed while asleep
VINPS vinps 0 pwl(0 {vdd} {tswap1} {vdd} {tswap1+1n} 0 {tswap2} 0 {tswap2+1n} {vref/2+vda/2}
+ {tswap3} {vref/2+vda/2} {tswap3+1n} {vref/2+vdb/2})
VINNS vinns 0 pwl(0 0 {tswap1} 0 {tswap1+1n} {vdd} {tswap2} {vdd} {tswap2+1n} {vref/2-vda/2}
+ {tswap3} {vref/2-vda/2} {tswap3+1n} {vref/2-vdb/2})
RINP vinps VINP 1k
RINN vinns VINN 1k
CINP VINP 0 1p
CINN VINN 0 1p

* reset released on a falling clock edge, and pulsed while asleep
VRST rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd} {treset} {vdd} {treset+1n} 0 {trelease2} 0 {trelease2+1n} {vdd})

* start for one rising edge before each rail conversion, and for two edges 12 cycles apart before each pair
VSTART start 0 pwl(0 0 {c1-0.25*tclk} 0 {c1-0.25*tclk+1n} {vdd} {c1+0.75*tclk} {vdd} {c1+0.75*tclk+1n} 0
+ {c2-0.25*tclk} 0 {c2-0.25*tclk+1n} {vdd} {c2+0.75*tclk} {vdd} {c2+0.75*tclk+1n} 0
+ {c3-0.25*tclk} 0 {c3-0.25*tclk+1n} {vdd} {c3+12.75*tclk} {vdd} {c3+12.75*tclk+1n} 0
+ {c5-0.25*tclk} 0 {c5-0.25*tclk+1n} {vdd} {c5+12.75*tclk} {vdd} {c5+12.75*tclk+1n} 0)

* controller in Icarus, with the core and its kit cells
.model control d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]
.include $ROOT/benches/converter_control.sp

* ground as a node for the stress list
VGND ground 0 0

* start from power-up, with reset holding the controller asleep
* ngspice's default gmin of 1 pS across every junction alone drew 12 pA
* from each isolation box, so the sleep draw is taken with 1 fS. A largest
* step of 10 ns in place of the converter's 2 ns halved the run and moved no
* figure by more than 0.1 % at typical.
.option xtrtol=7 gmin=1e-15
.tran 0.5n {tend} 0 10n uic

.control
set sides = ( xdut.xswp. xdut.xswn. )
set plates = ( xdut.topp xdut.topn )
set inputs = ( vinp vinn )
save i(vdda) i(vrefs) v(vdda) v(ground) v(sample) v(xdut.vr2) v(valid) v(vinp) v(vinn)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xdut.topp) v(xdut.topn) v(xdut.xcmp.ptail) v(xdut.xcmp.pre_p) v(xdut.xcmp.pre_n)
foreach side $sides
  foreach node sample_n bottom_n mid_n mid_tie gate gate_outer tee well charge boost_top boost_bottom pgate cascode pulldown
    save v($side$node)
  end
end
run

* take the draw from VDDA and VREF late in the first sleep
meas tran ivdda avg i(vdda) from=$&tdraw1 to=$&tdraw2
meas tran ivref avg i(vrefs) from=$&tdraw1 to=$&tdraw2
let sleep_nw = -(supply*ivdda + reference*ivref)*1e9
echo "sleep_nw = $&sleep_nw"

* take the energy of one triggered conversion, from the edge that wakes the core to the end of valid
let tfrom = c2
let tto = c2 + 12*tclk
meas tran qdda integ i(vdda) from=$&tfrom to=$&tto
meas tran qref integ i(vrefs) from=$&tfrom to=$&tto
let conversion_pj = -(supply*qdda + reference*qref)*1e12
echo "conversion_pj = $&conversion_pj"

* read each code in the middle of its valid pulse
let starts = vector(6)
let starts[0] = c1
let starts[1] = c2
let starts[2] = c3
let starts[3] = c3 + 12*tclk
let starts[4] = c5
let starts[5] = c5 + 12*tclk
let codes = vector(6)
let k = 0
repeat 6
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

* compare the rail conversions with 255 and 0
let miss = abs(codes[0] - 255)
echo "code_error = $&miss"
let miss = abs(codes[1] - 0)
echo "code_error = $&miss"

* compare each code on waking with the back-to-back code of the same input
let difference = abs(codes[2] - codes[3])
echo "wake_difference_lsb = $&difference"
let difference = abs(codes[4] - codes[5])
echo "wake_difference_lsb = $&difference"

* find how far either top plate went past the rails
let over = vecmax(v(xdut.topp)) - supply
if vecmax(v(xdut.topn)) - supply > over
  let over = vecmax(v(xdut.topn)) - supply
end
let under = -vecmin(v(xdut.topp))
if -vecmin(v(xdut.topn)) > under
  let under = -vecmin(v(xdut.topn))
end
let excursion = 0
if over > excursion
  let excursion = over
end
if under > excursion
  let excursion = under
end
echo "plate_over_v = $&over"
echo "plate_under_v = $&under"
echo "plate_excursion_v = $&excursion"

* find the largest voltage across any device of both sampling switches and the comparator's input pair
* Entries in cell order: the three inverters, outer and inner switch, mid-level cascode and tie,
* helper, well tie and pull-down, the two precharge devices, bottom plate, tie, input, the three on
* the tie gate, cascode, the two pull-downs and the cascode lift.
set gates   = ( sample sample sample sample sample sample
+ gate_outer gate vdda mid_n sample_n gate mid_n
+ sample gate bottom_n pgate gate gate sample sample
+ vdda bottom_n sample_n gate )
set drains  = ( sample_n sample_n bottom_n bottom_n mid_n mid_n
+ tee plate tee mid_tie plate well well
+ charge charge boost_bottom gate boost_bottom pgate pgate pgate
+ gate cascode pulldown vdda )
set sources = ( ground vdda ground vdda ground vdda
+ input tee mid_tie vr2 input input ground
+ vdda boost_top ground boost_top input boost_bottom boost_bottom vdda
+ cascode pulldown ground cascode )
* Names without a path are the core's own nodes, named as the switch's ports.
let peak = 0
let s = 1
foreach side $sides
  let k = 1
  repeat 25
    set g = $gates[$&k]
    set d = $drains[$&k]
    set n = $sources[$&k]
    strcmp same $g sample
    if $same ne 0
      strcmp same $g vdda
      if $same ne 0
        set g = $side$g
      end
    end
    strcmp same $d plate
    if $same eq 0
      set d = $plates[$&s]
    else
      strcmp same $d vdda
      if $same ne 0
        set d = $side$d
      end
    end
    strcmp same $n input
    if $same eq 0
      set n = $inputs[$&s]
    else
      strcmp same $n vr2
      if $same eq 0
        set n = xdut.vr2
      else
        strcmp ground_same $n ground
        strcmp supply_same $n vdda
        if $ground_same ne 0
          if $supply_same ne 0
            set n = $side$n
          end
        end
      end
    end
    let across = vecmax(abs(v($g) - v($n)))
    if vecmax(abs(v($g) - v($d))) > across
      let across = vecmax(abs(v($g) - v($d)))
    end
    if vecmax(abs(v($d) - v($n))) > across
      let across = vecmax(abs(v($d) - v($n)))
    end
    if across > peak
      let peak = across
    end
    let k = k + 1
  end
  let s = s + 1
end

* add the comparator's input pair, whose gates are the plates
let pair = vector(6)
let pair[0] = vecmax(abs(v(xdut.topp) - v(xdut.xcmp.pre_n)))
let pair[1] = vecmax(abs(v(xdut.topn) - v(xdut.xcmp.pre_p)))
let pair[2] = vecmax(abs(v(xdut.xcmp.pre_n) - v(xdut.xcmp.ptail)))
let pair[3] = vecmax(abs(v(xdut.xcmp.pre_p) - v(xdut.xcmp.ptail)))
let pair[4] = vecmax(abs(v(xdut.topp) - v(xdut.xcmp.ptail)))
let pair[5] = vecmax(abs(v(xdut.topn) - v(xdut.xcmp.ptail)))
if vecmax(pair) > peak
  let peak = vecmax(pair)
end
echo "peak_device_v = $&peak"
quit
.endc
.end
