* Fractional-reference divider

* Four equal rhigh segments from VREF to VSS. Taps at 3/4 and 1/4 feed
* the step 7 and step 8 drivers, and the mid tap holds the middle node of
* each sampling switch during conversion. Each segment is two rhigh bars in
* series so the drawn array can fold them.
.subckt ref_divider VREF VR3 VR2 VR1 SLEEP VSS

* upper segment, VREF to 3/4 tap
* 2 x 85 um of 0.5 um rhigh, about 255 kOhm each, 0.51 MOhm a segment so the string is 2 MOhm
XR1A VREF n1 VSS rhigh w=0.5u l=85u
XR1B n1 VR3 VSS rhigh w=0.5u l=85u

* 3/4 tap to mid
XR2A VR3 n2 VSS rhigh w=0.5u l=85u
XR2B n2 VR2 VSS rhigh w=0.5u l=85u

* mid to 1/4 tap
XR3A VR2 n3 VSS rhigh w=0.5u l=85u
XR3B n3 VR1 VSS rhigh w=0.5u l=85u

* 1/4 tap to ground
XR4A VR1 n4 VSS rhigh w=0.5u l=85u
XR4B n4 VSS VSS rhigh w=0.5u l=85u

* tap wiring, about 20 um of Metal2 each
XCW3 VR3 VSS cparasitic c=3f
XCW2 VR2 VSS cparasitic c=3f
XCW1 VR1 VSS cparasitic c=3f
.ends ref_divider
