* Comparator offset
.include circuits/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/1.2e6} vcm=0.5
.param span=45m coarse=9m medium=1.5m fine=0.5m margin=3m
.csparam period={period}
.csparam span={span}
.csparam coarse={coarse}
.csparam medium={medium}
.csparam fine={fine}
.csparam margin={margin}

* stimulus of one run, set by alterparam
* The defaults are the coarse run. Strobe j of a ramp sees start + j*step,
* and a run ends before the parts that it does not use.
.param lead={-span+coarse/2-margin} up_start={-span+coarse/2} up_step={coarse}
.param up_count={2*span/coarse} down_start=0 down_step={fine} down_count=4
.param centre=0 large=0.9
* The test strobes sit 0.5 LSB (3.5 mV) plus half the medium interval off the
* centre, so each is at least 0.5 LSB past the threshold.
.param small={3.5m+medium/2}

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

* differential input
* One lead strobe, a ramp up, a ramp down, then four test strobes.
.param down_at={(1+up_count)*period}
.param test_at={(1+up_count+down_count)*period}
.param d0={lead} d1={up_start-up_step/2} d2={up_start+(up_count-0.5)*up_step}
.param d3={down_start+down_step/2} d4={down_start-(down_count-0.5)*down_step}
.param d5={centre+small} d6={centre-small} d7={centre+large} d8={centre-large}
VCM cm 0 {vcm}
VINP srcp cm PWL(0 {d0/2} {period} {d0/2} {period+1n} {d1/2} {down_at} {d2/2}
+ {down_at+1n} {d3/2} {test_at} {d4/2} {test_at+1n} {d5/2} {test_at+period} {d5/2}
+ {test_at+period+1n} {d6/2} {test_at+2*period} {d6/2} {test_at+2*period+1n} {d7/2}
+ {test_at+3*period} {d7/2} {test_at+3*period+1n} {d8/2})
VINN srcn cm PWL(0 {-d0/2} {period} {-d0/2} {period+1n} {-d1/2} {down_at} {-d2/2}
+ {down_at+1n} {-d3/2} {test_at} {-d4/2} {test_at+1n} {-d5/2} {test_at+period} {-d5/2}
+ {test_at+period+1n} {-d6/2} {test_at+2*period} {-d6/2} {test_at+2*period+1n} {-d7/2}
+ {test_at+3*period} {-d7/2} {test_at+3*period+1n} {-d8/2})

* top plates
* 100 kOhm holds the kickback charge through a decision (44 ns against a
* few ns) and still settles the plate between strobes.
RSP srcp inp 100k
RSN srcn inn 100k
XCP inp 0 cap_cmim w=16.7u l=16.7u
XCN inn 0 cap_cmim w=16.7u l=16.7u
XCWP inp 0 cparasitic c=15f
XCWN inn 0 cparasitic c=15f

* comparator and its loads, sample held low
XTLS sample_low vdd 0 sg13g2_tielo
XDUT inp inn strobe sample_low sample_low comp_p comp_n vdda 0 comparator
XBUFP outp comp_p vdd 0 sg13g2_buf_1
XBUFN outn comp_n vdd 0 sg13g2_buf_1
XCWOP outp 0 cparasitic c=2f
XCWON outn 0 cparasitic c=2f
.nodeset v(comp_p)=0 v(comp_n)={vdd}

.control
* The threshold is found in three runs, coarse, medium and fine, each ramping
* up across the interval that the one before left, which keeps a sample within
* 20 s. The fine run also ramps down, then strobes the test pattern.
* Figures are worked out in the const plot, which every run can read.
let ramp_start = period
save v(comp_p) v(comp_n) v(vdda)

* run the coarse ramp over the whole span
let up_count = 2*span/coarse
let up_end = (1+up_count)*period
tran 1n $&up_end 0 50n
let decision = v(comp_p)-v(comp_n)
meas tran supply find v(vdda) at=10n
meas tran coarse_high avg decision from=$&ramp_start to=$&up_end
setplot const
let supply = tran1.supply
let share = (tran1.coarse_high/supply+1)/2
let flip = -span+coarse/2+(up_count*(1-share)-0.5)*coarse

* run the medium ramp across the coarse interval
let up_count = coarse/medium+1
let up_end = (1+up_count)*period
let up_start = flip-coarse
let lead = up_start-margin
set lead = $&lead
set start = $&up_start
set step = $&medium
set count = $&up_count
alterparam lead=$lead
alterparam up_start=$start
alterparam up_step=$step
alterparam up_count=$count
reset
tran 1n $&up_end 0 50n
let decision = v(comp_p)-v(comp_n)
meas tran medium_high avg decision from=$&ramp_start to=$&up_end
setplot const
let share = (tran2.medium_high/supply+1)/2
let flip = up_start+(up_count*(1-share)-0.5)*medium

* run the fine ramps up and down, then the test strobes
let up_count = medium/fine+1
let down_count = (medium+margin)/fine+1
let up_start = flip-medium
let lead = up_start-margin
let down_at = (1+up_count)*period
let test_at = (1+up_count+down_count)*period
let test_end = test_at+4*period
let centre = flip-medium/2
set lead = $&lead
set start = $&up_start
set step = $&fine
set count = $&up_count
set down_start = $&flip
set down_count = $&down_count
set centre = $&centre
alterparam lead=$lead
alterparam up_start=$start
alterparam up_step=$step
alterparam up_count=$count
alterparam down_start=$down_start
alterparam down_step=$step
alterparam down_count=$down_count
alterparam centre=$centre
reset
save v(comp_p) v(comp_n) v(strobe) v(inp) v(inn) i(VDDA)
tran 1n $&test_end 0 50n
let decision = v(comp_p)-v(comp_n)
meas tran up_high avg decision from=$&ramp_start to=$&down_at
meas tran down_high avg decision from=$&down_at to=$&test_at

* time the test decisions from the strobe edge
* Strobes 1 and 2 are 0.5 LSB past the threshold, 3 and 4 full scale.
let half = supply/2
let worst = 0
let correct = 1
let k = 1
repeat 4
  let edge = test_at+(k-0.5)*period-5n
  let edge_end = test_at+k*period-1n
  meas tran strobe_at when v(strobe)=$&half rise=1 td=$&edge
  meas tran high_p avg v(comp_p) from=$&strobe_at to=$&edge_end
  meas tran high_n avg v(comp_n) from=$&strobe_at to=$&edge_end
  meas tran last_p find v(comp_p) at=$&edge_end
  meas tran last_n find v(comp_n) at=$&edge_end
  let positive = (k eq 1)+(k eq 3)
  let rising = positive*high_p+(1-positive)*high_n
  let delay = (edge_end-strobe_at)*(1-rising/supply)
  let right = positive*(last_p gt half)*(last_n lt half)+(1-positive)*(last_n gt half)*(last_p lt half)
  let correct = correct*right
  if (k lt 3) and (delay gt worst)
    let worst = delay
  end
  let k = k+1
end

* energy of the two 0.5 LSB decisions
let energy_end = test_at+2*period
meas tran charge integ i(VDDA) from=$&test_at to=$&energy_end

* supply current late in a reset phase
let idle_from = test_at+3*period+100n
let idle_to = test_at+3.5*period-5n
meas tran idle avg i(VDDA) from=$&idle_from to=$&idle_to

* common-mode kick at the first test strobe
* The plates recover with 44 ns, so the dip within 30 ns of the edge is
* close to the step that a held plate keeps until the reset.
let cm = (v(inp)+v(inn))/2
let kick_before = test_at+0.5*period-2n
let kick_at = test_at+0.5*period
let kick_end = kick_at+30n
meas tran cm_before find cm at=$&kick_before
meas tran cm_low min cm from=$&kick_at to=$&kick_end

* report
* An offset beyond the span reads at or past its edge, with decision_ok = 0,
* so no measure can miss.
setplot const
let share_up = (tran3.up_high/supply+1)/2
let share_down = (tran3.down_high/supply+1)/2
let flip_up = up_start+(up_count*(1-share_up)-0.5)*fine
let flip_down = flip-(down_count*share_down-0.5)*fine
let offset_mv = 1000*(flip_up+flip_down)/2
let hysteresis_mv = 1000*(flip_up-flip_down-fine)
let decision_ns = 1e9*tran3.worst
let decision_ok = tran3.correct
let energy_fj = -1e15*tran3.charge*supply/2
let kickback_mv = 1000*(tran3.cm_before-tran3.cm_low)
let leakage_na = -1e9*tran3.idle
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
echo "decision_ok = $&decision_ok"
echo "energy_fj = $&energy_fj"
echo "kickback_mv = $&kickback_mv"
echo "leakage_na = $&leakage_na"
.endc
.end
