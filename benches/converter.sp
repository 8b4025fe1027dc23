Arecto converter
* Whole converter: core on transistors, control in Icarus through d_cosim,
* every control through a kit cell. Reset, then eight DC inputs over 90 %
* of full scale, one conversion each, back to back.

.include circuits/arecto_core.spice
.include circuits/sample_switch.spice
.include circuits/cdac_array.spice
.include circuits/cdac_driver.spice
.include circuits/comparator.spice
.include circuits/ref_divider.spice

* timing: 1.2 MHz, conversion n starts on rising edge 2.5 + 12 (n - 1)
.param tclk=833.333n
.param trelease={2*tclk}
.param tstart={trelease+0.5*tclk}
.param tconv={12*tclk}
.param tend={tstart+8*tconv+0.5*tclk}

* differential inputs, spread over 90 % of full scale
.param vd1=-0.8187 vd2=-0.5845 vd3=-0.3503 vd4=-0.1161
.param vd5=0.1181 vd6=0.3523 vd7=0.5865 vd8=0.8207

* supplies: digital VDD for the kit cells, VDDA for the core
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* reference through 200 Ohm
VREFS vrefs 0 {vref}
RREF vrefs VREF 200

* inputs through 1 kOhm with 1 pF at each pin, each changed in cycle 6 of the conversion before
VINPS vinps 0 pwl(0 {vref/2+1*vd1/2} {tstart+0*tconv+6*tclk} {vref/2+1*vd1/2} {tstart+0*tconv+6*tclk+1n} {vref/2+1*vd2/2} {tstart+1*tconv+6*tclk} {vref/2+1*vd2/2} {tstart+1*tconv+6*tclk+1n} {vref/2+1*vd3/2} {tstart+2*tconv+6*tclk} {vref/2+1*vd3/2} {tstart+2*tconv+6*tclk+1n} {vref/2+1*vd4/2} {tstart+3*tconv+6*tclk} {vref/2+1*vd4/2} {tstart+3*tconv+6*tclk+1n} {vref/2+1*vd5/2} {tstart+4*tconv+6*tclk} {vref/2+1*vd5/2} {tstart+4*tconv+6*tclk+1n} {vref/2+1*vd6/2} {tstart+5*tconv+6*tclk} {vref/2+1*vd6/2} {tstart+5*tconv+6*tclk+1n} {vref/2+1*vd7/2} {tstart+6*tconv+6*tclk} {vref/2+1*vd7/2} {tstart+6*tconv+6*tclk+1n} {vref/2+1*vd8/2})
VINNS vinns 0 pwl(0 {vref/2+-1*vd1/2} {tstart+0*tconv+6*tclk} {vref/2+-1*vd1/2} {tstart+0*tconv+6*tclk+1n} {vref/2+-1*vd2/2} {tstart+1*tconv+6*tclk} {vref/2+-1*vd2/2} {tstart+1*tconv+6*tclk+1n} {vref/2+-1*vd3/2} {tstart+2*tconv+6*tclk} {vref/2+-1*vd3/2} {tstart+2*tconv+6*tclk+1n} {vref/2+-1*vd4/2} {tstart+3*tconv+6*tclk} {vref/2+-1*vd4/2} {tstart+3*tconv+6*tclk+1n} {vref/2+-1*vd5/2} {tstart+4*tconv+6*tclk} {vref/2+-1*vd5/2} {tstart+4*tconv+6*tclk+1n} {vref/2+-1*vd6/2} {tstart+5*tconv+6*tclk} {vref/2+-1*vd6/2} {tstart+5*tconv+6*tclk+1n} {vref/2+-1*vd7/2} {tstart+6*tconv+6*tclk} {vref/2+-1*vd7/2} {tstart+6*tconv+6*tclk+1n} {vref/2+-1*vd8/2})
RINP vinps VINP 1k
RINN vinns VINN 1k
CINP VINP 0 1p
CINN VINN 0 1p

* reset released on a falling clock edge
VRST rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})

* start tied high, so the first edge after release converts and the rest follow back to back
XTHI start VDD 0 sg13g2_tiehi

* controller in Icarus, with the core and its kit cells
.model control d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]
.include $ROOT/benches/converter_control.sp

* start from power-up, with reset holding the controller asleep
.option xtrtol=7
.tran 0.5n {tend} 0 2n uic

* analog draw from VDDA and the reference over eight whole conversions
.meas tran ivdda avg i(VDDA) from={tstart} to={tstart+8*tconv}
.meas tran ivref avg i(VREFS) from={tstart} to={tstart+8*tconv}
.meas tran analog_uw param='-(vdd*ivdda+vref*ivref)*1e6'


.control
save v(xdut.topp) v(xdut.topn) v(vinp) v(vinn) v(sample) v(strobe) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) i(VDDA) i(VREFS) v(xdut.xswp.gate) v(xdut.xswn.gate)
run
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(xdut.topp) v(xdut.topn) v(vinp) v(vinn) v(sample) v(strobe) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xdut.xswp.gate) v(xdut.xswn.gate)
quit
.endc
.end
