* Bootstrapped sampling switch

.subckt sample_switch VIN VOUT SAMPLE VDDA VSS

* make the sample complement
* Long, narrow pull-down: sample_n falls late, so the bottom plate stays grounded while the gate charges.
XINVN sample_n SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1 um raises sample_n within 50 ps, which ends sampling promptly
XINVP sample_n SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* main switch
* 0.78 um keeps Ron under 3 kOhm at mid-rail at ss, 1.08 V, 85 C and at slow_cold, and no wider for hold leakage
XMS VOUT gate VIN VSS sg13_lv_nmos w=0.78u l=0.13u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
* PMOS helper for the upper half of the range, where body effect weakens the NMOS
* 1 um brings Ron at 0.96 V below Ron at mid-rail. Its hold leakage is negligible with the gate at VDDA.
XMHP VOUT sample_n VIN VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost capacitor, top plate on the gate side
* 5.6 um square, about 48 fF, for a boost ratio of 0.84 to 0.87 over the corners
XCB boost_top boost_bottom cap_cmim w=5.6u l=5.6u

* precharge the capacitor to VDDA while sample is low
* 0.3 um refills the capacitor within 100 ns and adds little to the boosted node
XMCHG VDDA gate boost_top boost_top sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5 um pulls the bottom plate down against the input device at the end of sampling
XMBOT boost_bottom sample_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* put the capacitor between input and gate while sample is high
* 0.5 um boosts the gate within 3 ns at slow_cold
XMTIE gate pgate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Weak input device: the bottom plate rises only once the top plate has begun to track, which keeps
* the gate within 1.35 V of a top plate held at the other rail.
XMIN boost_bottom gate VIN VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tie the gate of the tie device to the bottom plate
* minimum width, these only move one gate
XMPG pgate gate boost_bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPS pgate SAMPLE boost_bottom VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPU pgate SAMPLE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull the gate down while sample is low
* The cascode holds the pull-down's drain below VDDA, because the gate reaches 1.95 V while sampling at fast_hot.
* 0.5 um each takes the gate below 0.1 V within 0.3 ns
XMCAS gate VDDA cascode VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN cascode sample_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XCWG gate VSS cparasitic c=2f
* shared n-well of the two PMOS on boost_top, about 1 fF, and its wire
XCWT boost_top VSS cparasitic c=2f
* Metal5 bottom plate over the substrate, and its wire
XCWB boost_bottom VSS cparasitic c=3f
.ends sample_switch
