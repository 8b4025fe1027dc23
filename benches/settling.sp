Arecto CDAC settling
* Steps every stage once with d = 1 and once with d = 0 through kit buffers,
* with the comparator held in reset as the top-plate load.

.include circuits/arecto_core.spice
.include circuits/sample_switch.spice
.include circuits/cdac_array.spice
.include circuits/cdac_driver.spice
.include circuits/comparator.spice
.include circuits/ref_divider.spice

* timing: 1.2 MHz, steps on rising edges, strobe at the falling edge
.param tclk=833.333n
.param ts1=300n
.param tu0={ts1+2*tclk}
.param tu1={tu0+tclk} tu2={tu0+2*tclk} tu3={tu0+3*tclk} tu4={tu0+4*tclk}
.param tu5={tu0+5*tclk} tu6={tu0+6*tclk} tu7={tu0+7*tclk} tu8={tu0+8*tclk}
.param ts2={tu8+tclk}
.param trest={ts2+tclk/2}
.param td0={ts2+2*tclk}
.param td1={td0+tclk} td2={td0+2*tclk} td3={td0+3*tclk} td4={td0+4*tclk}
.param td5={td0+5*tclk} td6={td0+6*tclk} td7={td0+7*tclk} td8={td0+8*tclk}
.param tstrobe={tclk/2}
.param tfinal={tclk-30n}

* supplies: digital VDD for the kit cells, VDDA for the core
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* reference through 200 Ohm
VREFS vrefs 0 {vref}
RREF vrefs VREF 200

* inputs through 1 kOhm, 1 pF at each pin
* The settling rows sample mid-scale (span 0) and step away from balance. The
* model's block run samples +span for the d = 1 steps and -span for the d = 0
* steps, so each step moves toward balance as in a conversion.
.param span=0
VINPS vinps 0 pwl(0 {vref/2+span/2} {ts2} {vref/2+span/2} {ts2+1n} {vref/2-span/2})
VINNS vinns 0 pwl(0 {vref/2-span/2} {ts2} {vref/2-span/2} {ts2+1n} {vref/2+span/2})
RINP vinps VINP 1k
RINN vinns VINN 1k
CINP VINP 0 1p
CINN VINN 0 1p

* sample for the two phases through a kit buffer
VSMP ssample 0 pwl(0 0 {ts1} 0 {ts1+1n} {vdd} {tu0} {vdd} {tu0+1n} 0 {ts2} 0 {ts2+1n} {vdd} {td0} {vdd} {td0+1n} 0)
XBSMP sample ssample VDD 0 sg13g2_buf_2

* strobe held low: comparator in reset, its inputs load the top plates
XTLO strobe_low VDD 0 sg13g2_tielo
XBSTB strobe strobe_low VDD 0 sg13g2_buf_2

* plate controls, stepped one stage at a time through kit buffers
Vpa0 spa0 0 pwl(0 0 {tu1} 0 {tu1+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa0 pa0 spa0 VDD 0 sg13g2_buf_2
Vpa1 spa1 0 pwl(0 0 {tu2} 0 {tu2+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa1 pa1 spa1 VDD 0 sg13g2_buf_2
Vpa2 spa2 0 pwl(0 0 {tu3} 0 {tu3+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa2 pa2 spa2 VDD 0 sg13g2_buf_2
Vpa3 spa3 0 pwl(0 0 {tu4} 0 {tu4+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa3 pa3 spa3 VDD 0 sg13g2_buf_2
Vpa4 spa4 0 pwl(0 0 {tu5} 0 {tu5+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa4 pa4 spa4 VDD 0 sg13g2_buf_2
Vpa5 spa5 0 pwl(0 0 {tu6} 0 {tu6+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa5 pa5 spa5 VDD 0 sg13g2_buf_2
Vpa6 spa6 0 pwl(0 0 {tu7} 0 {tu7+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa6 pa6 spa6 VDD 0 sg13g2_buf_2
Vpa7 spa7 0 pwl(0 0 {tu8} 0 {tu8+1n} {vdd} {trest} {vdd} {trest+1n} 0)
XBpa7 pa7 spa7 VDD 0 sg13g2_buf_2
Vnb0 snb0 0 pwl(0 {vdd} {tu1} {vdd} {tu1+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb0 nb0 snb0 VDD 0 sg13g2_buf_2
Vnb1 snb1 0 pwl(0 {vdd} {tu2} {vdd} {tu2+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb1 nb1 snb1 VDD 0 sg13g2_buf_2
Vnb2 snb2 0 pwl(0 {vdd} {tu3} {vdd} {tu3+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb2 nb2 snb2 VDD 0 sg13g2_buf_2
Vnb3 snb3 0 pwl(0 {vdd} {tu4} {vdd} {tu4+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb3 nb3 snb3 VDD 0 sg13g2_buf_2
Vnb4 snb4 0 pwl(0 {vdd} {tu5} {vdd} {tu5+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb4 nb4 snb4 VDD 0 sg13g2_buf_2
Vnb5 snb5 0 pwl(0 {vdd} {tu6} {vdd} {tu6+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb5 nb5 snb5 VDD 0 sg13g2_buf_2
Vnb6 snb6 0 pwl(0 {vdd} {tu7} {vdd} {tu7+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb6 nb6 snb6 VDD 0 sg13g2_buf_2
Vnb7 snb7 0 pwl(0 {vdd} {tu8} {vdd} {tu8+1n} 0 {trest} 0 {trest+1n} {vdd})
XBnb7 nb7 snb7 VDD 0 sg13g2_buf_2
Vpb0 spb0 0 pwl(0 {vdd} {td1} {vdd} {td1+1n} 0)
XBpb0 pb0 spb0 VDD 0 sg13g2_buf_2
Vpb1 spb1 0 pwl(0 {vdd} {td2} {vdd} {td2+1n} 0)
XBpb1 pb1 spb1 VDD 0 sg13g2_buf_2
Vpb2 spb2 0 pwl(0 {vdd} {td3} {vdd} {td3+1n} 0)
XBpb2 pb2 spb2 VDD 0 sg13g2_buf_2
Vpb3 spb3 0 pwl(0 {vdd} {td4} {vdd} {td4+1n} 0)
XBpb3 pb3 spb3 VDD 0 sg13g2_buf_2
Vpb4 spb4 0 pwl(0 {vdd} {td5} {vdd} {td5+1n} 0)
XBpb4 pb4 spb4 VDD 0 sg13g2_buf_2
Vpb5 spb5 0 pwl(0 {vdd} {td6} {vdd} {td6+1n} 0)
XBpb5 pb5 spb5 VDD 0 sg13g2_buf_2
Vpb6 spb6 0 pwl(0 {vdd} {td7} {vdd} {td7+1n} 0)
XBpb6 pb6 spb6 VDD 0 sg13g2_buf_2
Vpb7 spb7 0 pwl(0 {vdd} {td8} {vdd} {td8+1n} 0)
XBpb7 pb7 spb7 VDD 0 sg13g2_buf_2
Vna0 sna0 0 pwl(0 0 {td1} 0 {td1+1n} {vdd})
XBna0 na0 sna0 VDD 0 sg13g2_buf_2
Vna1 sna1 0 pwl(0 0 {td2} 0 {td2+1n} {vdd})
XBna1 na1 sna1 VDD 0 sg13g2_buf_2
Vna2 sna2 0 pwl(0 0 {td3} 0 {td3+1n} {vdd})
XBna2 na2 sna2 VDD 0 sg13g2_buf_2
Vna3 sna3 0 pwl(0 0 {td4} 0 {td4+1n} {vdd})
XBna3 na3 sna3 VDD 0 sg13g2_buf_2
Vna4 sna4 0 pwl(0 0 {td5} 0 {td5+1n} {vdd})
XBna4 na4 sna4 VDD 0 sg13g2_buf_2
Vna5 sna5 0 pwl(0 0 {td6} 0 {td6+1n} {vdd})
XBna5 na5 sna5 VDD 0 sg13g2_buf_2
Vna6 sna6 0 pwl(0 0 {td7} 0 {td7+1n} {vdd})
XBna6 na6 sna6 VDD 0 sg13g2_buf_2
Vna7 sna7 0 pwl(0 0 {td8} 0 {td8+1n} {vdd})
XBna7 na7 sna7 VDD 0 sg13g2_buf_2

* core, decisions loaded by kit buffers
XDUT VDDA 0 VREF VINP VINN sample strobe strobe_low
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 na0 na1 na2 na3 na4 na5 na6 na7
+ comp_p comp_n arecto_core
XLP comp_p_load comp_p VDD 0 sg13g2_buf_1
XLN comp_n_load comp_n VDD 0 sg13g2_buf_1

* start from power-up: the operating point of the latches and the bootstrap
* has no unique solution, and the first sampling phase settles every node
* A largest step of 10 ns in place of 2 ns cut the run by a quarter and moved
* no settling figure or step size by more than 0.0003 LSB at any corner.
.tran 0.5n {td8+tclk} 0 10n uic

* differential top plate before the first step, at each strobe and settled
.meas tran base_up find par('v(xdut.topp)-v(xdut.topn)') at={tu1-30n}
.meas tran strobe_up1 find par('v(xdut.topp)-v(xdut.topn)') at={tu1+tstrobe}
.meas tran final_up1 find par('v(xdut.topp)-v(xdut.topn)') at={tu1+tfinal}
.meas tran strobe_up2 find par('v(xdut.topp)-v(xdut.topn)') at={tu2+tstrobe}
.meas tran final_up2 find par('v(xdut.topp)-v(xdut.topn)') at={tu2+tfinal}
.meas tran strobe_up3 find par('v(xdut.topp)-v(xdut.topn)') at={tu3+tstrobe}
.meas tran final_up3 find par('v(xdut.topp)-v(xdut.topn)') at={tu3+tfinal}
.meas tran strobe_up4 find par('v(xdut.topp)-v(xdut.topn)') at={tu4+tstrobe}
.meas tran final_up4 find par('v(xdut.topp)-v(xdut.topn)') at={tu4+tfinal}
.meas tran strobe_up5 find par('v(xdut.topp)-v(xdut.topn)') at={tu5+tstrobe}
.meas tran final_up5 find par('v(xdut.topp)-v(xdut.topn)') at={tu5+tfinal}
.meas tran strobe_up6 find par('v(xdut.topp)-v(xdut.topn)') at={tu6+tstrobe}
.meas tran final_up6 find par('v(xdut.topp)-v(xdut.topn)') at={tu6+tfinal}
.meas tran strobe_up7 find par('v(xdut.topp)-v(xdut.topn)') at={tu7+tstrobe}
.meas tran final_up7 find par('v(xdut.topp)-v(xdut.topn)') at={tu7+tfinal}
.meas tran strobe_up8 find par('v(xdut.topp)-v(xdut.topn)') at={tu8+tstrobe}
.meas tran final_up8 find par('v(xdut.topp)-v(xdut.topn)') at={tu8+tfinal}
.meas tran base_down find par('v(xdut.topp)-v(xdut.topn)') at={td1-30n}
.meas tran strobe_down1 find par('v(xdut.topp)-v(xdut.topn)') at={td1+tstrobe}
.meas tran final_down1 find par('v(xdut.topp)-v(xdut.topn)') at={td1+tfinal}
.meas tran strobe_down2 find par('v(xdut.topp)-v(xdut.topn)') at={td2+tstrobe}
.meas tran final_down2 find par('v(xdut.topp)-v(xdut.topn)') at={td2+tfinal}
.meas tran strobe_down3 find par('v(xdut.topp)-v(xdut.topn)') at={td3+tstrobe}
.meas tran final_down3 find par('v(xdut.topp)-v(xdut.topn)') at={td3+tfinal}
.meas tran strobe_down4 find par('v(xdut.topp)-v(xdut.topn)') at={td4+tstrobe}
.meas tran final_down4 find par('v(xdut.topp)-v(xdut.topn)') at={td4+tfinal}
.meas tran strobe_down5 find par('v(xdut.topp)-v(xdut.topn)') at={td5+tstrobe}
.meas tran final_down5 find par('v(xdut.topp)-v(xdut.topn)') at={td5+tfinal}
.meas tran strobe_down6 find par('v(xdut.topp)-v(xdut.topn)') at={td6+tstrobe}
.meas tran final_down6 find par('v(xdut.topp)-v(xdut.topn)') at={td6+tfinal}
.meas tran strobe_down7 find par('v(xdut.topp)-v(xdut.topn)') at={td7+tstrobe}
.meas tran final_down7 find par('v(xdut.topp)-v(xdut.topn)') at={td7+tfinal}
.meas tran strobe_down8 find par('v(xdut.topp)-v(xdut.topn)') at={td8+tstrobe}
.meas tran final_down8 find par('v(xdut.topp)-v(xdut.topn)') at={td8+tfinal}
.end
