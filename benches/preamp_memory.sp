* Preamplifier memory after a 4 LSB step
.include circuits/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/1.2e6} lsb=7.15m rest={vref/2}
* Each plate's 417 fF of array sits in about 440 fF in all, so the bottom
* plates move 1.05 times the wanted top-plate step.
.param scale=1.05 half={scale*lsb/2}
* Part of each measured step, in LSB, that arrives only after its strobe. It
* is held at 0 here, and the bench tests raise it to plant a known error.
.param late=0
.param tstop={18*period}
.csparam period={period}
.csparam lsb={lsb}
.csparam tstop={tstop}
.csparam supply={vdd}

* supplies
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}

* strobe from the low phase of the bench clock
* The clock starts high, so the operating point finds the comparator in reset.
* Its 1 ns edges are drawn in ten steps, because a long time step inside an
* edge can end the run with 'timestep too small' at the kit inverter.
VCLK clock 0 PWL(0 {vdd} {period/2} {vdd}
+ {period/2+0.1n} {0.9*vdd} {period/2+0.2n} {0.8*vdd} {period/2+0.3n} {0.7*vdd} {period/2+0.4n} {0.6*vdd} {period/2+0.5n} {0.5*vdd}
+ {period/2+0.6n} {0.4*vdd} {period/2+0.7n} {0.3*vdd} {period/2+0.8n} {0.2*vdd} {period/2+0.9n} {0.1*vdd} {period/2+1.0n} {0.0*vdd}
+ {period-1n} 0 {period-1n+0.1n} {0.1*vdd} {period-1n+0.2n} {0.2*vdd} {period-1n+0.3n} {0.3*vdd} {period-1n+0.4n} {0.4*vdd} {period-1n+0.5n} {0.5*vdd}
+ {period-1n+0.6n} {0.6*vdd} {period-1n+0.7n} {0.7*vdd} {period-1n+0.8n} {0.8*vdd} {period-1n+0.9n} {0.9*vdd} {period-1n+1.0n} {1.0*vdd}) r=0
RCLK clock clk 100
XINV clkb clk vdd 0 sg13g2_inv_1
XGATE strobe clkb vdd vdd 0 sg13g2_lgcp_1
XCWC clkb 0 cparasitic c=1f
XCWS strobe 0 cparasitic c=2f

* residue sequence, moved on the rising clock edges
* Cycles 0 to 5 hold +3.5 LSB, the case at comparison 6. Cycle 6 steps 4 LSB
* down to -0.5 LSB (comparison 7) and holds it to cycle 9. The mirror image
* follows: -3.5 LSB from cycle 10, then 4 LSB up to +0.5 LSB from cycle 14.
* m counts the LSB taken off the starting +3.5 LSB.
.param m1={4-late} m2=4 m3=7 m4={3+late} m5=3
.param t1={6*period+1n} t2={6.75*period} t3={10*period+1n} t4={14*period+1n} t5={14.75*period}

* bottom plates through 2 kOhm with 2 ns edges
VBP drivep 0 PWL(0 {rest} {t1} {rest} {t1+2n} {rest-m1*half}
+ {t2} {rest-m1*half} {t2+2n} {rest-m2*half} {t3} {rest-m2*half} {t3+2n} {rest-m3*half}
+ {t4} {rest-m3*half} {t4+2n} {rest-m4*half} {t5} {rest-m4*half} {t5+2n} {rest-m5*half})
VBN driven 0 PWL(0 {rest} {t1} {rest} {t1+2n} {rest+m1*half}
+ {t2} {rest+m1*half} {t2+2n} {rest+m2*half} {t3} {rest+m2*half} {t3+2n} {rest+m3*half}
+ {t4} {rest+m3*half} {t4+2n} {rest+m4*half} {t5} {rest+m4*half} {t5+2n} {rest+m5*half})
RBP drivep bottomp 2k
RBN driven bottomn 2k

* held top plates, a side's 66 units as one cap_cmim of equal area
XCP inp bottomp cap_cmim w=16.62u l=16.62u
XCN inn bottomn cap_cmim w=16.62u l=16.62u
XCWP inp 0 cparasitic c=17f
XCWN inn 0 cparasitic c=17f

* hold the plates' level
* 1 GOhm to a source that follows the plates' own settled level sets the
* operating point and draws nothing once they settle, so no droop enters the
* final values.
.param hp={lsb/2}
VHP heldp 0 PWL(0 {rest+3.5*hp} {t1} {rest+3.5*hp} {t1+2n} {rest+(3.5-m1)*hp}
+ {t2} {rest+(3.5-m1)*hp} {t2+2n} {rest+(3.5-m2)*hp} {t3} {rest+(3.5-m2)*hp} {t3+2n} {rest+(3.5-m3)*hp}
+ {t4} {rest+(3.5-m3)*hp} {t4+2n} {rest+(3.5-m4)*hp} {t5} {rest+(3.5-m4)*hp} {t5+2n} {rest+(3.5-m5)*hp})
VHN heldn 0 PWL(0 {rest-3.5*hp} {t1} {rest-3.5*hp} {t1+2n} {rest-(3.5-m1)*hp}
+ {t2} {rest-(3.5-m1)*hp} {t2+2n} {rest-(3.5-m2)*hp} {t3} {rest-(3.5-m2)*hp} {t3+2n} {rest-(3.5-m3)*hp}
+ {t4} {rest-(3.5-m3)*hp} {t4+2n} {rest-(3.5-m4)*hp} {t5} {rest-(3.5-m4)*hp} {t5+2n} {rest-(3.5-m5)*hp})
RHP heldp inp 1G
RHN heldn inn 1G

* comparator and its loads, sample and sleep held low
XTLS sample_low vdd 0 sg13g2_tielo
XDUT inp inn strobe sample_low sample_low comp_p comp_n vdda 0 comparator
XBUFP outp comp_p vdd 0 sg13g2_buf_1
XBUFN outn comp_n vdd 0 sg13g2_buf_1
XCWOP outp 0 cparasitic c=2f
XCWON outn 0 cparasitic c=2f
.nodeset v(comp_p)=0 v(comp_n)={vdd}

.control
save v(inp) v(inn) v(strobe) v(xdut.pre_p) v(xdut.pre_n)
tran 1n $&tstop 0 10n

* stop on a run that ended early
let reached = time[length(time)-1]
if reached lt tstop-1n
  echo "preamp_memory: the transient stopped at $&reached s, no figures"
  quit 1
end

* put the waveforms on a 1 ns grid, so that a reading is an index
let plate = v(inp)-v(inn)
let preamp = v(xdut.pre_p)-v(xdut.pre_n)
let gate = v(strobe)
linearize plate preamp gate

* read plates and preamplifier as each strobe starts
* The clock's falling edge begins there, and the strobe follows it by less
* than a nanosecond, so the latch has not yet kicked the outputs.
let plate_at = vector(18)
let preamp_at = vector(18)
let strobes = 0
let k = 0
repeat 18
  let edge = floor((k+0.5)*period/1n+0.5)
  let plate_at[k] = plate[edge]
  let preamp_at[k] = preamp[edge]
  if (gate[edge-2] lt supply/2) and (gate[edge+20] gt supply/2)
    let strobes = strobes+1
  end
  let k = k+1
end
if strobes lt 18
  echo "preamp_memory: $&strobes of 18 strobes found, no figures"
  quit 1
end

* settled gain over the two 4 LSB spans
let step_down = plate_at[5]-plate_at[9]
let step_up = plate_at[17]-plate_at[13]
let step_down_lsb = step_down/lsb
let step_up_lsb = step_up/lsb
if (step_down_lsb lt 3.5) or (step_down_lsb gt 4.5) or (step_up_lsb lt 3.5) or (step_up_lsb gt 4.5)
  echo "preamp_memory: plate steps of $&step_down_lsb and $&step_up_lsb LSB, not 4, no figures"
  quit 1
end
let gain = (preamp_at[5]-preamp_at[9])/step_down
let gain_up = (preamp_at[17]-preamp_at[13])/step_up
if (gain le 0) or (gain_up le 0)
  echo "preamp_memory: preamplifier gain $&gain, $&gain_up, not positive, no figures"
  quit 1
end

* distance from the settled value three strobes on, input-referred
let down_memory = (preamp_at[6]-preamp_at[9])/gain/lsb
let up_memory = (preamp_at[14]-preamp_at[17])/gain/lsb
echo "preamp_gain = $&gain"
echo "step_lsb = $&step_down_lsb"
echo "memory_lsb = $&down_memory"
echo "memory_lsb = $&up_memory"
quit
.endc
.end
