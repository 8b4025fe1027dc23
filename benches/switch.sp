Arecto bootstrapped sampling switch

.include circuits/sample_switch.spice
.include circuits/ref_divider.spice

* conversion timing: sample high for two 833 ns cycles every 10 us
.param tconv=10u thigh=1.6667u tlead=200n
.param r0={tlead} r1={r0+tconv} r2={r1+tconv} r3={r2+tconv} r4={r3+tconv}
.param r5={r4+tconv} r6={r5+tconv} r7={r6+tconv} r8={r7+tconv} r9={r8+tconv}
.param r10={r9+tconv} r11={r10+tconv} r12={r11+tconv} r13={r12+tconv}
.param r14={r13+tconv} r15={r14+tconv} r16={r15+tconv}
.param f0={r0+thigh} f1={r1+thigh} f2={r2+thigh} f3={r3+thigh} f4={r4+thigh}
.param f5={r5+thigh} f6={r6+thigh} f7={r7+thigh} f8={r8+thigh} f9={r9+thigh}
.param f10={r10+thigh} f11={r11+thigh} f12={r12+thigh} f13={r13+thigh}
.param f14={r14+thigh} f15={r15+thigh} f16={r16+thigh}
.param thold=8.3u
.param tstop={f16+thold+100n}
.csparam r1={r1} r2={r2} r5={r5} r6={r6} r7={r7} f0={f0} f1={f1} f8={f8} f9={f9} f13={f13}
.csparam thold={thold} tstop={tstop}

* input levels and plate kicks
.param vlow=0.04 vhigh=0.96
.param kick=0.07
.param tmove=25n tkick=1u tswap=2u trest=417n

* supplies
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VSS VSS 0 0

* mid tap of the reference divider, fed and wired as in the core
* Only one switch hangs on it here. In the core both middle nodes join the tap with charge of the same
* sign when sampling ends, so the core's tap dips about twice as far (41 mV on VR1 and VR3 at slow_cold,
* back within 0.3 mV by the first strobe).
VREFS vrefs 0 {vref}
RREF vrefs VREF 200
XTLO sleep VDD 0 sg13g2_tielo
XDIV VREF VR3 VR2 VR1 sleep VSS ref_divider
XCWR2 VR2 VSS cparasitic c=5f

* input through 1 kOhm, 1 pF at the pin
* Sequence: 0.04, 0.96, 0.04, then 0.96 and 0.04 onto a top plate kicked to the opposite rail, then 0.25,
* 0.5, 0.75, and twice 0.5 held while the input stands at 0.04 and then at 0.96. Past the full-scale range
* follow VSS, VDDA onto the plate held at VSS, VSS onto the plate held at VDDA, 0.5 held with the input
* at VDDA, VDDA twice, so the second lands on a plate held at VDDA, and VDDA less 0.1 V onto that plate.
* The input steps 5 ns before a sample wherever the hold before it is measured up to that sample.
VINS vins 0 pwl(0 {vlow}
+ {f0+tmove} {vlow} {f0+tmove+1n} {vhigh}
+ {f1+tmove} {vhigh} {f1+tmove+1n} {vlow}
+ {f2+tswap} {vlow} {f2+tswap+1n} {vhigh}
+ {f3+tswap} {vhigh} {f3+tswap+1n} {vlow}
+ {f4+tswap} {vlow} {f4+tswap+1n} 0.25
+ {f5+tswap} 0.25 {f5+tswap+1n} 0.5
+ {f6+tswap} 0.5 {f6+tswap+1n} 0.75
+ {f7+tswap} 0.75 {f7+tswap+1n} 0.5
+ {f8+tmove} 0.5 {f8+tmove+1n} {vlow}
+ {r9-5n} {vlow} {r9-4n} 0.5
+ {f9+tmove} 0.5 {f9+tmove+1n} {vhigh}
+ {r10-5n} {vhigh} {r10-4n} 0
+ {f10+tmove} 0 {f10+tmove+1n} {vdd}
+ {f11+tmove} {vdd} {f11+tmove+1n} 0
+ {f12+tmove} 0 {f12+tmove+1n} 0.5
+ {f13+tmove} 0.5 {f13+tmove+1n} {vdd}
+ {f15+tmove} {vdd} {f15+tmove+1n} {vdd-0.1})
RIN vins VIN 1k
CIN VIN 0 1p

* sample through a kit buffer, 1 ns edges at its input
VSMP sample_drive 0 pwl(0 0
+ {r0} 0 {r0+1n} {vdd} {f0} {vdd} {f0+1n} 0
+ {r1} 0 {r1+1n} {vdd} {f1} {vdd} {f1+1n} 0
+ {r2} 0 {r2+1n} {vdd} {f2} {vdd} {f2+1n} 0
+ {r3} 0 {r3+1n} {vdd} {f3} {vdd} {f3+1n} 0
+ {r4} 0 {r4+1n} {vdd} {f4} {vdd} {f4+1n} 0
+ {r5} 0 {r5+1n} {vdd} {f5} {vdd} {f5+1n} 0
+ {r6} 0 {r6+1n} {vdd} {f6} {vdd} {f6+1n} 0
+ {r7} 0 {r7+1n} {vdd} {f7} {vdd} {f7+1n} 0
+ {r8} 0 {r8+1n} {vdd} {f8} {vdd} {f8+1n} 0
+ {r9} 0 {r9+1n} {vdd} {f9} {vdd} {f9+1n} 0
+ {r10} 0 {r10+1n} {vdd} {f10} {vdd} {f10+1n} 0
+ {r11} 0 {r11+1n} {vdd} {f11} {vdd} {f11+1n} 0
+ {r12} 0 {r12+1n} {vdd} {f12} {vdd} {f12+1n} 0
+ {r13} 0 {r13+1n} {vdd} {f13} {vdd} {f13+1n} 0
+ {r14} 0 {r14+1n} {vdd} {f14} {vdd} {f14+1n} 0
+ {r15} 0 {r15+1n} {vdd} {f15} {vdd} {f15+1n} 0
+ {r16} 0 {r16+1n} {vdd} {f16} {vdd} {f16+1n} 0)
XBSMP SAMPLE sample_drive VDD 0 sg13g2_buf_1

* switch under test
XDUT VIN VOUT SAMPLE VR2 VDDA VSS sample_switch

* top plate: 66 units as one cap_cmim of equal area, and 24 fF of comparator and wire load
* The plates move during the hold of the third and fourth conversions to put the top plate at 0 V and
* at 1 V when sample rises, and return to rest 417 ns later as the drivers do.
XCTOP VOUT plates cap_cmim w=16.62u l=16.62u
XCWT VOUT 0 cparasitic c=24f

* start the floating top plate at the input, so the operating point converges when cold
.ic v(VOUT)={vlow}
VPLATES plates 0 pwl(0 0.5
+ {f2+tkick} 0.5 {f2+tkick+1n} {0.5-kick} {r3+trest} {0.5-kick} {r3+trest+1n} 0.5
+ {f3+tkick} 0.5 {f3+tkick+1n} {0.5+kick} {r4+trest} {0.5+kick} {r4+trest+1n} 0.5)

* test current into the top plate late in each tracking phase that measures Ron
.param itest=10u ton=900n toff=1.5u
.csparam itest={itest} supply={vdd}
ITEST 0 VOUT pwl(0 0
+ {r1+ton} 0 {r1+ton+5n} {itest} {r1+toff} {itest} {r1+toff+5n} 0
+ {r2+ton} 0 {r2+ton+5n} {itest} {r2+toff} {itest} {r2+toff+5n} 0
+ {r5+ton} 0 {r5+ton+5n} {itest} {r5+toff} {itest} {r5+toff+5n} 0
+ {r6+ton} 0 {r6+ton+5n} {itest} {r6+toff} {itest} {r6+toff+5n} 0
+ {r7+ton} 0 {r7+ton+5n} {itest} {r7+toff} {itest} {r7+toff+5n} 0)

.control
save v(vin) v(vout) v(sample) v(vdda) v(vss) v(xdut.sample_n) v(xdut.gate) v(xdut.boost_top)
+ v(xdut.boost_bottom) v(xdut.pgate) v(xdut.cascode) v(xdut.gate_outer) v(xdut.well) v(xdut.tee) v(xdut.charge)
+ v(xdut.pulldown) v(xdut.bottom_n) v(xdut.mid_n) v(xdut.mid_tie) v(vr2)
tran 1n $&tstop 0 10n

* measure Ron at 0.04, 0.25, 0.5, 0.75 and 0.96 V
let lsb = 7.1m
let ron = vector(5)
let start = vector(5)
let start[0] = $&r2
let start[1] = $&r5
let start[2] = $&r6
let start[3] = $&r7
let start[4] = $&r1
let across = v(vout) - v(vin)
let overdrive = v(xdut.gate) - v(vin)
let k = 0
repeat 5
  let t1 = start[k] + 700n
  let t2 = start[k] + 850n
  let t3 = start[k] + 1.3u
  let t4 = start[k] + 1.45u
  meas tran vbase avg across from=$&t1 to=$&t2
  meas tran vload avg across from=$&t3 to=$&t4
  let resistance = (vload - vbase) / itest
  let ron[k] = resistance
  echo "ron_ohm = $&resistance"
  let k = k + 1
end
let spread = 100 * (vecmax(ron) - vecmin(ron)) / vecmin(ron)
echo "ron_spread_pct = $&spread"

* take the boost ratio from the overdrive at 0.04 V
let t1 = $&r2 + 40n
let t2 = $&r2 + 60n
meas tran vboost avg overdrive from=$&t1 to=$&t2
let ratio = vboost / supply
echo "boost_ratio = $&ratio"

* measure hold droop with the input at the other rail
let t1 = $&f0 + 20n
let t2 = t1 + thold
meas tran vheld_low find v(vout) at=$&t1
meas tran vlate_low find v(vout) at=$&t2
let droop = abs(vlate_low - vheld_low) / lsb
echo "droop_lsb = $&droop"
let t1 = $&f1 + 20n
let t2 = t1 + thold
meas tran vheld_high find v(vout) at=$&t1
meas tran vlate_high find v(vout) at=$&t2
let droop = abs(vlate_high - vheld_high) / lsb
echo "droop_lsb = $&droop"

* measure hold droop of a plate at mid-level, input at either rail
let t1 = $&f8 + 20n
let t2 = t1 + thold
meas tran vheld_mid_low find v(vout) at=$&t1
meas tran vlate_mid_low find v(vout) at=$&t2
let droop = abs(vlate_mid_low - vheld_mid_low) / lsb
echo "droop_mid_lsb = $&droop"
let t1 = $&f9 + 20n
let t2 = t1 + thold
meas tran vheld_mid_high find v(vout) at=$&t1
meas tran vlate_mid_high find v(vout) at=$&t2
let droop = abs(vlate_mid_high - vheld_mid_high) / lsb
echo "droop_mid_lsb = $&droop"

* measure hold droop of a plate at mid-level, input at VDDA
* The input is then outside the full-scale range, so this figure has no limit. Most of the droop is the
* PMOS helper's leakage at zero gate-source voltage.
let t1 = $&f13 + 20n
let t2 = t1 + thold
meas tran vheld_mid_vdda find v(vout) at=$&t1
meas tran vlate_mid_vdda find v(vout) at=$&t2
let droop = abs(vlate_mid_vdda - vheld_mid_vdda) / lsb
echo "droop_mid_vdda_lsb = $&droop"

* find peak terminal voltages over every device
* Entries in cell order: the three inverters, outer and inner switch, mid-level cascode and tie, helper,
* well tie and pull-down, the two precharge devices, bottom plate, tie, input, the three on the tie gate,
* cascode, the two pull-downs and the cascode lift.
set gates   = ( sample sample sample sample sample sample
+ xdut.gate_outer xdut.gate vdda xdut.mid_n xdut.sample_n xdut.gate xdut.mid_n
+ sample xdut.gate xdut.bottom_n xdut.pgate xdut.gate xdut.gate sample sample
+ vdda xdut.bottom_n xdut.sample_n xdut.gate )
set drains  = ( xdut.sample_n xdut.sample_n xdut.bottom_n xdut.bottom_n xdut.mid_n xdut.mid_n
+ xdut.tee vout xdut.tee xdut.mid_tie vout xdut.well xdut.well
+ xdut.charge xdut.charge xdut.boost_bottom xdut.gate xdut.boost_bottom xdut.pgate xdut.pgate xdut.pgate
+ xdut.gate xdut.cascode xdut.pulldown vdda )
set sources = ( vss vdda vss vdda vss vdda
+ vin xdut.tee xdut.mid_tie vr2 vin vin vss
+ vdda xdut.boost_top vss xdut.boost_top vin xdut.boost_bottom xdut.boost_bottom vdda
+ xdut.cascode xdut.pulldown vss xdut.cascode )
let peak_gs = 0
let peak_gd = 0
let peak_ds = 0
let k = 1
repeat 25
  let gs = vecmax(abs(v($gates[$&k]) - v($sources[$&k])))
  let gd = vecmax(abs(v($gates[$&k]) - v($drains[$&k])))
  let ds = vecmax(abs(v($drains[$&k]) - v($sources[$&k])))
  if gs > peak_gs
    let peak_gs = gs
  end
  if gd > peak_gd
    let peak_gd = gd
  end
  if ds > peak_ds
    let peak_ds = ds
  end
  let k = k + 1
end
echo "peak_vgs_v = $&peak_gs"
echo "peak_vgd_v = $&peak_gd"
echo "peak_vds_v = $&peak_ds"

* find gate-bulk voltages of the NMOS on the boosted gates
* The input device and the tie-gate device sit on VSS, so their gates reach VDDA plus the boost above
* the bulk. An inverted channel holds the oxide at the gate-source and gate-drain voltages checked above,
* so the limit applies to gate-bulk only while the channel is not inverted. A channel counts as inverted
* while the gate stands 0.8 V above the lower of source and drain. The highest extrapolated threshold
* (maximum gm at 50 mV drain-source) of sg13_lv NMOS at L = 0.13 um is 0.787 V, at ss, -40 C and
* 1.32 V source-bulk.
set boosted_gates   = ( xdut.gate_outer xdut.gate xdut.gate xdut.gate xdut.gate xdut.gate )
set boosted_drains  = ( xdut.tee vout xdut.well xdut.boost_bottom xdut.pgate vdda )
set boosted_sources = ( vin xdut.tee vin vin xdut.boost_bottom xdut.cascode )
set boosted_bulks   = ( xdut.well xdut.well xdut.well vss vss xdut.cascode )
let inversion = 0.8
let oxide_limit = 1.65
let peak_gb = 0
let peak_gb_off = 0
let least_drive = 10
let k = 1
repeat 6
  let gate = v($boosted_gates[$&k])
  let drain = v($boosted_drains[$&k])
  let source = v($boosted_sources[$&k])
  let gate_bulk = abs(gate - v($boosted_bulks[$&k]))
  let lower = (drain + source - abs(drain - source)) / 2
  let inverted = (gate - lower) gt inversion
  let gb = vecmax(gate_bulk)
  let gb_off = vecmax(gate_bulk * (1 - inverted))
  if gb > peak_gb
    let peak_gb = gb
  end
  if gb_off > peak_gb_off
    let peak_gb_off = gb_off
  end
  let stressed = gate_bulk gt oxide_limit
  let drive = vecmin((gate - lower) * stressed + 10 * (1 - stressed))
  if drive < least_drive
    let least_drive = drive
  end
  let k = k + 1
end
echo "peak_vgb_v = $&peak_gb"
echo "peak_vgb_off_v = $&peak_gb_off"

* find the least gate drive while gate-bulk is over 1.65 V
* This is the inversion margin behind the figure above. It reads 10 V when gate-bulk never passes 1.65 V.
echo "stressed_gate_drive_v = $&least_drive"
.endc

.end
