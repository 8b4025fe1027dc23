Arecto held-plate bend

.include circuits/comparator.spice
.include circuits/sample_switch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing of each input: track for two 833 ns cycles, hold, then move the plates
.param tclk=833.333n cycle=3u track={2*tclk} settle=417n move={track+300n}
.param r0=300n r1={r0+cycle} r2={r1+cycle} r3={r2+cycle} r4={r3+cycle} r5={r4+cycle}
.param r6={r5+cycle} r7={r6+cycle} r8={r7+cycle} r9={r8+cycle} r10={r9+cycle} r11={r10+cycle}
.param r12={r11+cycle} r13={r12+cycle} r14={r13+cycle} r15={r14+cycle} r16={r15+cycle} r17={r16+cycle}
.param tstop={r17+cycle}
.csparam start={r1}
.csparam cycle={cycle}
.csparam track={track}
.csparam move={move}
.csparam tstop={tstop}

* differential inputs in V, ascending after the first, which only wakes the bootstrap
.param d0=0 d1=-0.9 d2=-0.65 d3=-0.45 d4=-0.3 d5=-0.2 d6=-0.14 d7=-0.09 d8=-0.045
.param d9=0 d10=0.045 d11=0.09 d12=0.14 d13=0.2 d14=0.3 d15=0.45 d16=0.65 d17=0.9

* bottom-plate move
* Each plate's 417 fF of array sits in about 438 fF in all, so the bottom
* plates move 1.05 times the input to bring the top plates back to balance.
.param rest={vref/2} scale=1.05

* supplies
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}

* inputs through 1 kOhm, 1 pF at each pin, each changed just before its sample
VCM cm 0 {vref/2}
VINPS srcp cm pwl(0 {d0/2}
+ {r1-100n} {d0/2} {r1-99n} {d1/2}
+ {r2-100n} {d1/2} {r2-99n} {d2/2}
+ {r3-100n} {d2/2} {r3-99n} {d3/2}
+ {r4-100n} {d3/2} {r4-99n} {d4/2}
+ {r5-100n} {d4/2} {r5-99n} {d5/2}
+ {r6-100n} {d5/2} {r6-99n} {d6/2}
+ {r7-100n} {d6/2} {r7-99n} {d7/2}
+ {r8-100n} {d7/2} {r8-99n} {d8/2}
+ {r9-100n} {d8/2} {r9-99n} {d9/2}
+ {r10-100n} {d9/2} {r10-99n} {d10/2}
+ {r11-100n} {d10/2} {r11-99n} {d11/2}
+ {r12-100n} {d11/2} {r12-99n} {d12/2}
+ {r13-100n} {d12/2} {r13-99n} {d13/2}
+ {r14-100n} {d13/2} {r14-99n} {d14/2}
+ {r15-100n} {d14/2} {r15-99n} {d15/2}
+ {r16-100n} {d15/2} {r16-99n} {d16/2}
+ {r17-100n} {d16/2} {r17-99n} {d17/2})
VINNS srcn cm pwl(0 {-d0/2}
+ {r1-100n} {-d0/2} {r1-99n} {-d1/2}
+ {r2-100n} {-d1/2} {r2-99n} {-d2/2}
+ {r3-100n} {-d2/2} {r3-99n} {-d3/2}
+ {r4-100n} {-d3/2} {r4-99n} {-d4/2}
+ {r5-100n} {-d4/2} {r5-99n} {-d5/2}
+ {r6-100n} {-d5/2} {r6-99n} {-d6/2}
+ {r7-100n} {-d6/2} {r7-99n} {-d7/2}
+ {r8-100n} {-d7/2} {r8-99n} {-d8/2}
+ {r9-100n} {-d8/2} {r9-99n} {-d9/2}
+ {r10-100n} {-d9/2} {r10-99n} {-d10/2}
+ {r11-100n} {-d10/2} {r11-99n} {-d11/2}
+ {r12-100n} {-d11/2} {r12-99n} {-d12/2}
+ {r13-100n} {-d12/2} {r13-99n} {-d13/2}
+ {r14-100n} {-d13/2} {r14-99n} {-d14/2}
+ {r15-100n} {-d14/2} {r15-99n} {-d15/2}
+ {r16-100n} {-d15/2} {r16-99n} {-d16/2}
+ {r17-100n} {-d16/2} {r17-99n} {-d17/2})
RINP srcp VINP 1k
RINN srcn VINN 1k
CINP VINP 0 1p
CINN VINN 0 1p

* sample through 100 Ohm and a kit buffer, the same every input
* Each 1 ns edge is drawn in ten steps: a plain edge ended a run with
* 'timestep too small' in the switch's isolation diode.
VSMP source 0 pwl(0 0 {r0} 0
+ {r0+0.1n} {0.1*vdd} {r0+0.2n} {0.2*vdd} {r0+0.3n} {0.3*vdd} {r0+0.4n} {0.4*vdd} {r0+0.5n} {0.5*vdd} {r0+0.6n} {0.6*vdd} {r0+0.7n} {0.7*vdd} {r0+0.8n} {0.8*vdd} {r0+0.9n} {0.9*vdd} {r0+1.0n} {1.0*vdd}
+ {r0+track} {vdd}
+ {r0+track+0.1n} {0.9*vdd} {r0+track+0.2n} {0.8*vdd} {r0+track+0.3n} {0.7*vdd} {r0+track+0.4n} {0.6*vdd} {r0+track+0.5n} {0.5*vdd} {r0+track+0.6n} {0.4*vdd} {r0+track+0.7n} {0.3*vdd} {r0+track+0.8n} {0.2*vdd} {r0+track+0.9n} {0.1*vdd} {r0+track+1.0n} {0.0*vdd}
+ {r0+cycle} 0) r={r0}
RSMP source drive 100
XBSMP sample drive VDD 0 sg13g2_buf_2
XCWD drive 0 cparasitic c=1f

* switches onto the held plates, middle nodes held from the divider's mid tap (about 2.2 MOhm)
VMIDS mid_source 0 {vref/2}
RMID mid_source mid 2.2meg
XCWM mid 0 cparasitic c=8f
XSWP VINP topp sample mid VDDA 0 sample_switch
XSWN VINN topn sample mid VDDA 0 sample_switch

* top plates: a side's 66 units as one cap_cmim of equal area, with the array's and the core's wiring
XCP topp bottomp cap_cmim w=16.62u l=16.62u
XCN topn bottomn cap_cmim w=16.62u l=16.62u
XCWP topp 0 cparasitic c=17f
XCWN topn 0 cparasitic c=17f

* start the floating plates at mid-scale, so the operating point converges
.ic v(topp)={vref/2} v(topn)={vref/2}

* bottom plates through 2 kOhm with 2 ns edges
VBP drivep 0 pwl(0 {rest}
+ {r0+move} {rest} {r0+move+2n} {rest-scale*d0/2} {r0+cycle+settle} {rest-scale*d0/2} {r0+cycle+settle+2n} {rest}
+ {r1+move} {rest} {r1+move+2n} {rest-scale*d1/2} {r1+cycle+settle} {rest-scale*d1/2} {r1+cycle+settle+2n} {rest}
+ {r2+move} {rest} {r2+move+2n} {rest-scale*d2/2} {r2+cycle+settle} {rest-scale*d2/2} {r2+cycle+settle+2n} {rest}
+ {r3+move} {rest} {r3+move+2n} {rest-scale*d3/2} {r3+cycle+settle} {rest-scale*d3/2} {r3+cycle+settle+2n} {rest}
+ {r4+move} {rest} {r4+move+2n} {rest-scale*d4/2} {r4+cycle+settle} {rest-scale*d4/2} {r4+cycle+settle+2n} {rest}
+ {r5+move} {rest} {r5+move+2n} {rest-scale*d5/2} {r5+cycle+settle} {rest-scale*d5/2} {r5+cycle+settle+2n} {rest}
+ {r6+move} {rest} {r6+move+2n} {rest-scale*d6/2} {r6+cycle+settle} {rest-scale*d6/2} {r6+cycle+settle+2n} {rest}
+ {r7+move} {rest} {r7+move+2n} {rest-scale*d7/2} {r7+cycle+settle} {rest-scale*d7/2} {r7+cycle+settle+2n} {rest}
+ {r8+move} {rest} {r8+move+2n} {rest-scale*d8/2} {r8+cycle+settle} {rest-scale*d8/2} {r8+cycle+settle+2n} {rest}
+ {r9+move} {rest} {r9+move+2n} {rest-scale*d9/2} {r9+cycle+settle} {rest-scale*d9/2} {r9+cycle+settle+2n} {rest}
+ {r10+move} {rest} {r10+move+2n} {rest-scale*d10/2} {r10+cycle+settle} {rest-scale*d10/2} {r10+cycle+settle+2n} {rest}
+ {r11+move} {rest} {r11+move+2n} {rest-scale*d11/2} {r11+cycle+settle} {rest-scale*d11/2} {r11+cycle+settle+2n} {rest}
+ {r12+move} {rest} {r12+move+2n} {rest-scale*d12/2} {r12+cycle+settle} {rest-scale*d12/2} {r12+cycle+settle+2n} {rest}
+ {r13+move} {rest} {r13+move+2n} {rest-scale*d13/2} {r13+cycle+settle} {rest-scale*d13/2} {r13+cycle+settle+2n} {rest}
+ {r14+move} {rest} {r14+move+2n} {rest-scale*d14/2} {r14+cycle+settle} {rest-scale*d14/2} {r14+cycle+settle+2n} {rest}
+ {r15+move} {rest} {r15+move+2n} {rest-scale*d15/2} {r15+cycle+settle} {rest-scale*d15/2} {r15+cycle+settle+2n} {rest}
+ {r16+move} {rest} {r16+move+2n} {rest-scale*d16/2} {r16+cycle+settle} {rest-scale*d16/2} {r16+cycle+settle+2n} {rest}
+ {r17+move} {rest} {r17+move+2n} {rest-scale*d17/2} {r17+cycle+settle} {rest-scale*d17/2} {r17+cycle+settle+2n} {rest})
VBN driven 0 pwl(0 {rest}
+ {r0+move} {rest} {r0+move+2n} {rest+scale*d0/2} {r0+cycle+settle} {rest+scale*d0/2} {r0+cycle+settle+2n} {rest}
+ {r1+move} {rest} {r1+move+2n} {rest+scale*d1/2} {r1+cycle+settle} {rest+scale*d1/2} {r1+cycle+settle+2n} {rest}
+ {r2+move} {rest} {r2+move+2n} {rest+scale*d2/2} {r2+cycle+settle} {rest+scale*d2/2} {r2+cycle+settle+2n} {rest}
+ {r3+move} {rest} {r3+move+2n} {rest+scale*d3/2} {r3+cycle+settle} {rest+scale*d3/2} {r3+cycle+settle+2n} {rest}
+ {r4+move} {rest} {r4+move+2n} {rest+scale*d4/2} {r4+cycle+settle} {rest+scale*d4/2} {r4+cycle+settle+2n} {rest}
+ {r5+move} {rest} {r5+move+2n} {rest+scale*d5/2} {r5+cycle+settle} {rest+scale*d5/2} {r5+cycle+settle+2n} {rest}
+ {r6+move} {rest} {r6+move+2n} {rest+scale*d6/2} {r6+cycle+settle} {rest+scale*d6/2} {r6+cycle+settle+2n} {rest}
+ {r7+move} {rest} {r7+move+2n} {rest+scale*d7/2} {r7+cycle+settle} {rest+scale*d7/2} {r7+cycle+settle+2n} {rest}
+ {r8+move} {rest} {r8+move+2n} {rest+scale*d8/2} {r8+cycle+settle} {rest+scale*d8/2} {r8+cycle+settle+2n} {rest}
+ {r9+move} {rest} {r9+move+2n} {rest+scale*d9/2} {r9+cycle+settle} {rest+scale*d9/2} {r9+cycle+settle+2n} {rest}
+ {r10+move} {rest} {r10+move+2n} {rest+scale*d10/2} {r10+cycle+settle} {rest+scale*d10/2} {r10+cycle+settle+2n} {rest}
+ {r11+move} {rest} {r11+move+2n} {rest+scale*d11/2} {r11+cycle+settle} {rest+scale*d11/2} {r11+cycle+settle+2n} {rest}
+ {r12+move} {rest} {r12+move+2n} {rest+scale*d12/2} {r12+cycle+settle} {rest+scale*d12/2} {r12+cycle+settle+2n} {rest}
+ {r13+move} {rest} {r13+move+2n} {rest+scale*d13/2} {r13+cycle+settle} {rest+scale*d13/2} {r13+cycle+settle+2n} {rest}
+ {r14+move} {rest} {r14+move+2n} {rest+scale*d14/2} {r14+cycle+settle} {rest+scale*d14/2} {r14+cycle+settle+2n} {rest}
+ {r15+move} {rest} {r15+move+2n} {rest+scale*d15/2} {r15+cycle+settle} {rest+scale*d15/2} {r15+cycle+settle+2n} {rest}
+ {r16+move} {rest} {r16+move+2n} {rest+scale*d16/2} {r16+cycle+settle} {rest+scale*d16/2} {r16+cycle+settle+2n} {rest}
+ {r17+move} {rest} {r17+move+2n} {rest+scale*d17/2} {r17+cycle+settle} {rest+scale*d17/2} {r17+cycle+settle+2n} {rest})
RBP drivep bottomp 2k
RBN driven bottomn 2k

* comparator held in reset, outputs loaded by kit buffers
XTLO strobe_low VDD 0 sg13g2_tielo
XBSTB strobe strobe_low VDD 0 sg13g2_buf_2
XDUT topp topn strobe sample strobe_low comp_p comp_n VDDA 0 comparator
XLP comp_p_load comp_p VDD 0 sg13g2_buf_1
XLN comp_n_load comp_n VDD 0 sg13g2_buf_1
.nodeset v(comp_p)=0 v(comp_n)={vdd}

.control
save v(topp) v(topn) v(srcp) v(srcn) v(xdut.pre_p) v(xdut.pre_n)
tran 1n $&tstop 0 10n
let plate = v(topp)-v(topn)
let input = v(srcp)-v(srcn)
let preamp = v(xdut.pre_p)-v(xdut.pre_n)

* stop on a run that ended early
let reached = time[length(time)-1]
if reached lt tstop-1n
  echo "held_plate: the transient stopped at $&reached s, no figures"
  quit 1
end

* put the waveforms on a 1 ns grid, so that a reading is an index
linearize plate input preamp

* read each input, the preamplifier at the sampling instant and the plates after the move
* The moved plates leak through the off switches, so the plate difference is
* read twice and taken back to the move along a straight line.
let count = 17
let applied = vector(count)
let sampled = vector(count)
let balance = vector(count)
let k = 0
repeat 17
  let sampled_at = floor((start+k*cycle+track-5n)/1n+0.5)
  let early = floor((start+k*cycle+move+400n)/1n+0.5)
  let late = early+400
  let applied[k] = input[sampled_at]
  let sampled[k] = preamp[sampled_at]
  let balance[k] = 2*plate[early]-plate[late]
  let k = k+1
end

* stop on inputs out of order, which the weights below can't take
let k = 1
repeat 16
  if applied[k] le applied[k-1]
    echo "held_plate: input $&k is not above the one before, no figures"
    quit 1
  end
  let k = k+1
end

* fit a line through the residuals, each input weighted by the span it covers
* The bend is the residual about that line. A positive bend reads as a code
* above the sampled input.
let weight = vector(count)
let weight[0] = (applied[1]-applied[0])/2
let weight[count-1] = (applied[count-1]-applied[count-2])/2
let k = 1
repeat 15
  let weight[k] = (applied[k+1]-applied[k-1])/2
  let k = k+1
end
let centre_x = mean(weight*applied)/mean(weight)
let centre_y = mean(weight*balance)/mean(weight)
let slope = mean(weight*(applied-centre_x)*(balance-centre_y))/mean(weight*(applied-centre_x)^2)
let bend = (balance-centre_y-slope*(applied-centre_x))/7.15m

* report each input in order
let k = 0
repeat 17
  let input_mv = 1000*applied[k]
  let preamp_mv = 1000*sampled[k]
  let balance_mv = 1000*balance[k]
  let bend_lsb = bend[k]
  echo "input_mv = $&input_mv"
  echo "preamp_mv = $&preamp_mv"
  echo "balance_mv = $&balance_mv"
  echo "bend_lsb = $&bend_lsb"
  let k = k+1
end
quit
.endc
.end
