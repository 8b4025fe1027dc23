* Fractional-reference divider

* Four equal rhigh segments from VREF to VSS. Taps at 3/4 and 1/4 feed
* the step 7 and step 8 drivers, and the mid tap holds the middle node of
* each sampling switch during conversion. Each segment is two rhigh bars in
* series so the drawn array can fold them.
.subckt ref_divider VREF VR3 VR2 VR1 SLEEP VSS

* sleep switch
* SLEEP comes from VDD, above VREF at every corner, so it turns the PMOS fully
* off. The open string then pulls every tap to VSS. 1 um keeps its few kOhm
* under 0.1 % of the string, and that share scales all three taps alike.
XMSL top SLEEP VREF VREF sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* upper segment, VREF to 3/4 tap
* 2 x 340 um of 0.5 um rhigh, about 1.1 MOhm each, so the string is 8.8 MOhm and draws 0.11 uW
XR1A top n1 VSS rhigh w=0.5u l=340u
XR1B n1 VR3 VSS rhigh w=0.5u l=340u

* 3/4 tap to mid
XR2A VR3 n2 VSS rhigh w=0.5u l=340u
XR2B n2 VR2 VSS rhigh w=0.5u l=340u

* mid to 1/4 tap
XR3A VR2 n3 VSS rhigh w=0.5u l=340u
XR3B n3 VR1 VSS rhigh w=0.5u l=340u

* 1/4 tap to ground
XR4A VR1 n4 VSS rhigh w=0.5u l=340u
XR4B n4 VSS VSS rhigh w=0.5u l=340u

* fractional tap reservoir
* At 8.8 MOhm the string's own capacitance sets a slowest mode near 0.1 us at
* typical, and the step-7 plates' charge left 0.08 LSB (typ) to 0.14 LSB
* (slow_cold) of the step missing at the strobe. The step-7 kick pulls the two
* taps apart, so one capacitor between them holds it. Two to VSS held it as
* well, but they loaded the taps' common mode, which then rose through the
* first conversion after sleep and lifted both top plates by 7 mV.
XCD VR3 VR1 cap_cmim w=12.7u l=12.7u

* tap wiring, about 20 um of Metal2 each
XCW3 VR3 VSS cparasitic c=3f
XCW2 VR2 VSS cparasitic c=3f
XCW1 VR1 VSS cparasitic c=3f
XCWT top VSS cparasitic c=1f
.ends ref_divider
