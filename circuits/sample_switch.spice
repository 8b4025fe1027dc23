* Bootstrapped sampling switch

.subckt sample_switch VIN VOUT SAMPLE VMID VDDA VSS

* make the sample complement
* A quick fall turns the gate pull-down off before the tie device charges the gate, so no boost charge
* is lost to it. The bottom plate has its own late-falling complement below.
XINVN sample_n SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1 um raises sample_n within 50 ps, which ends sampling promptly
XINVP sample_n SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release the bottom plate late
* The slow fall (about 0.5 ns) keeps the bottom plate grounded until the gate has charged from the
* boost capacitor. Released with sample_n, the plate was dragged to -0.3 V at fast_hot, which put
* 1.62 V on the tie-gate devices.
XIBN bottom_n SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1.5 um grounds the bottom plate at the end of sampling as the gate pull-down starts, so the gate drops
* by the input before the cascode node falls. At 1 um the cascode saw 1.59 V at slow_cold.
XIBP bottom_n SAMPLE VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCBD bottom_n VSS cap_cmim w=2u l=2u

* close the mid-level tie late
* The slow rise (1.2 to 2.2 ns to 0.9 V) keeps the middle node off the mid tap until the gate is below
* 0.1 V. Tied with sample_n, the held plate was pulled 3.4 mV toward mid-level at fast_hot while
* the inner half still conducted.
XIMN mid_n SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIMP mid_n SAMPLE VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCMD mid_n VSS cap_cmim w=2u l=2u

* main switch, two halves in series
* During the hold the middle node sits on the divider's mid tap, so the inner half sees only the
* plate's distance from mid-level and leaks almost nothing once the first steps have moved the plate.
* The outer half leaks into the mid tap, not the plate, so it is wide and sets little of Ron.
XMSO tee gate_outer VIN well sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 0.8 um at the minimum length gives 2.4 kOhm with the outer half at slow_cold. It is no wider and no
* longer, because its off current sets the droop of a plate held far below mid-level, and a longer
* channel leaks more in this kit.
XMS VOUT gate tee well sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* delay the outer half's turn-off
* About 30 kOhm lets the inner half open first, so the outer half's channel charge goes back to the
* input instead of through the inner half onto the plate. It took about 4 mV off the common-mode
* glitch on the core's plates at the end of sampling at fast_hot.
XRGO gate gate_outer VSS rhigh w=0.5u l=10u
* cascode the mid-level tie
* With the input and the plate both at VDDA, both halves stay off while the gate rises, and the gate
* and the rising well couple the floating middle node up to 1.70 V at ss, 1.32 V, -40 C. The tie's
* gate is then at VSS, so the cascode on VDDA takes the excess. Minimum size, because the tie carries
* only leakage.
XMMC tee VDDA mid_tie VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMID mid_tie mid_n VMID VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* PMOS helper across both halves for the top of the range, where the boosted gate-source voltage is lowest.
* Narrow and long, because a stronger helper pulls Ron at 0.96 V below Ron at 0.04 V. With the input at
* VDDA it holds at zero gate-source voltage and leaks about 230 pA onto the plate at fast_hot, which moves
* a plate held at mid-level by 0.67 LSB over the hold. A stack of two only halves that.
XMHP VOUT sample_n VIN VDDA sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tie the well to the input while sampling, to VSS while holding
* Both halves sit in an isolated p-well that follows the input, so Vth has no body effect.
* The well goes to VSS for the hold, because a well left at the sampled input would forward-bias
* the top-plate junction once the conversion moves the plate 0.4 V below it.
XMWI well gate VIN well sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The pull-down follows the mid-level tie, once the switch is off. Driven by sample_n, it drew charge
* from the input and the plate through the well tie while the gate was still high (another 1.8 mV of
* the common-mode glitch). 0.5 um, because with 0.15 um on sample_n the well dipped below VSS
* and a fast_hot run stopped with a time step too small in the isolation-box diode model.
XMWD well mid_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* isolation box around the three devices in the well, n-well ring and buried layer on VDDA
XISO well VDDA VSS isolbox w=6u l=4u

* boost capacitor, top plate on the gate side
* Capacitance from the boosted node to a fixed node lowers the gate-source voltage as the input rises,
* by its share of the node's total, and the Ron of a device without body effect still rose 44 % over
* the range at slow_cold. 8.6 um square (about 110 fF) with the gate-to-bottom-plate capacitor below
* holds that share near 0.05 and the boost ratio at 0.83 to 0.865 over the corners.
XCB boost_top boost_bottom cap_cmim w=8.6u l=8.6u
* the bottom plate moves with the input, so this trims the ratio without steepening the slope
XCC gate boost_bottom cap_cmim w=1.6u l=1.6u

* precharge the capacitor to VDDA while sample is low
* The series device, off while sampling, stops the precharge PMOS from leaking in from VDDA at low
* inputs, where the boosted gate stays below VDDA. Long devices leak little and still refill in about 30 ns.
XMCHS VDDA SAMPLE charge VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCHG charge gate boost_top boost_top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1 um holds the bottom plate while the gate charges from the capacitor
XMBOT boost_bottom bottom_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* put the capacitor between input and gate while sample is high
* 0.5 um boosts the gate to 90 % within 0.6 ns at slow_cold
XMTIE gate pgate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Weak input device: the bottom plate rises only once the top plate has begun to track, which keeps
* the gate within 1.42 V of a top plate held at the other rail (ss, 1.32 V, -40 C).
XMIN boost_bottom gate VIN VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tie the gate of the tie device to the bottom plate
* minimum width, these only move one gate
XMPG pgate gate boost_bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPS pgate SAMPLE boost_bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPU pgate SAMPLE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull the gate down while sample is low
* The cascode holds the pull-down's drain below VDDA, because the gate reaches 2.3 V while sampling at fast_hot.
* The pull-down is a stacked pair, because a single device leaked 0.8 nA off the gate at fast_hot and
* the gate sagged 50 mV over the sampling phase. 0.6 um each takes the gate below 0.1 V within 0.75 ns
* at slow_cold.
XMCAS gate VDDA cascode VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The upper device waits for the late bottom-plate complement. On sample_n it pulled the cascode node
* down while the gate still stood at 2.08 V, and the cascode saw 1.66 V at ss, 1.32 V, -40 C.
XMDN cascode bottom_n pulldown VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN2 pulldown sample_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* lift the cascode node while the gate is boosted
* Left to the cascode alone, the node stops a threshold below VDDA, and with the input at VDDA the
* cascode saw 1.79 V at ss, 1.32 V, -40 C. The lift's gate is the boosted node, so it holds the node
* below the gate and can't feed the gate from VDDA at low inputs. Minimum width, because it fights the
* pull-down until the gate has fallen.
XMCL VDDA gate cascode cascode sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The lift has a p-well of its own on its source. On the substrate its gate would stand up to 2.12 V
* above the bulk with the channel only at threshold. In the switch's well the cascode node falls
* before that well does at the end of sampling and forward-biases the source junction, and a
* held-plate run stopped in the well's diode.
XISC cascode VDDA VSS isolbox w=3u l=3u

* wire loads
XCWG gate VSS cparasitic c=2f
* shared n-well of the two PMOS on boost_top, about 1 fF, and its wire
XCWT boost_top VSS cparasitic c=2f
* Metal5 bottom plates of both capacitors over the substrate, and their wire
XCWB boost_bottom VSS cparasitic c=5f
XCWW well VSS cparasitic c=1f
XCWM tee VSS cparasitic c=0.5f
* Without this load the held-plate run at fast_hot stopped with a time step too small in the isolation
* box at a quiet instant.
XCWMT mid_tie VSS cparasitic c=0.2f
.ends sample_switch
