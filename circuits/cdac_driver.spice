* CDAC bottom-plate drivers

.subckt cdac_driver pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7
+ na0 na1 na2 na3 na4 na5 na6 na7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ bpa1 bpa2 bpa3 bpa4 bpa5 bpa6 bpa7 bpa8 bpb1 bpb2 bpb3 bpb4 bpb5 bpb6 bpb7 bpb8
+ bna1 bna2 bna3 bna4 bna5 bna6 bna7 bna8 bnb1 bnb2 bnb3 bnb4 bnb5 bnb6 bnb7 bnb8
+ VREF VR3 VR1 VDDA VSS

* The plate drivers are defined inside cdac_driver, so that a deck that
* also includes this file defines them only once.

* Steps 1 to 6: inverter from VREF to VSS, then series rhigh.
* The 40 kOhm rhigh sets both plate edges, so the falling edge (NMOS) and
* the rising edge (PMOS) of one decision stay matched and the top-plate
* common mode does not dip between strobes.
.subckt cdac_driver_main CTRL PLATE VREF VSS
* 3x the NMOS width so PMOS Ron (Vsg = VREF only) equals NMOS Ron
XMP out CTRL VREF VREF sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* minimum width, Ron near 4 kOhm at slow_cold, a tenth of the series R
XMN out CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 29 squares, 40 kOhm: step 1 time constant near 4 ns
XR out PLATE VSS rhigh w=0.5u l=13.5u
XCW out VSS cparasitic c=0.5f
.ends cdac_driver_main

* Step 7: inverter between the 3/4 and 1/4 taps, then series rhigh
.subckt cdac_driver_frac CTRL PLATE VR3 VR1 VREF VSS
* wide, Vsg is only 3/4 VREF; well at VREF, 0.25 V of back bias
XMP out CTRL VR3 VREF sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Vgs is VDD less 1/4 VREF, with 0.25 V of back bias
XMN out CTRL VR1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same 40 kOhm as the main drivers
XR out PLATE VSS rhigh w=0.5u l=13.5u
XCW out VSS cparasitic c=0.5f
.ends cdac_driver_frac

* Step 8: NMOS pair to the 1/4 tap and to VSS, with a local complement.
* A PMOS can't pass the 1/4 tap, so both switches are NMOS.
.subckt cdac_driver_lsb CTRL PLATE VR1 VDDA VSS
* local complement
* Minimum size, because it drives one gate, and one of its pair leaks from
* VDDA through every sleep. At 1 um and 0.5 um the four complements drew
* 0.17 nA at typical while asleep.
XMIP ctrl_n CTRL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN ctrl_n CTRL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* high level, passes 1/4 VREF with Vgs near VDD
XMH out ctrl_n VR1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* low level
XML out CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same 40 kOhm as the main drivers
XR out PLATE VSS rhigh w=0.5u l=13.5u
XCW out VSS cparasitic c=0.5f
.ends cdac_driver_lsb

* P side A half-caps
XDPA1 pa0 bpa1 VREF VSS cdac_driver_main
XDPA2 pa1 bpa2 VREF VSS cdac_driver_main
XDPA3 pa2 bpa3 VREF VSS cdac_driver_main
XDPA4 pa3 bpa4 VREF VSS cdac_driver_main
XDPA5 pa4 bpa5 VREF VSS cdac_driver_main
XDPA6 pa5 bpa6 VREF VSS cdac_driver_main
XDPA7 pa6 bpa7 VR3 VR1 VREF VSS cdac_driver_frac
XDPA8 pa7 bpa8 VR1 VDDA VSS cdac_driver_lsb

* P side B half-caps
XDPB1 pb0 bpb1 VREF VSS cdac_driver_main
XDPB2 pb1 bpb2 VREF VSS cdac_driver_main
XDPB3 pb2 bpb3 VREF VSS cdac_driver_main
XDPB4 pb3 bpb4 VREF VSS cdac_driver_main
XDPB5 pb4 bpb5 VREF VSS cdac_driver_main
XDPB6 pb5 bpb6 VREF VSS cdac_driver_main
XDPB7 pb6 bpb7 VR3 VR1 VREF VSS cdac_driver_frac
XDPB8 pb7 bpb8 VR1 VDDA VSS cdac_driver_lsb

* N side A half-caps
XDNA1 na0 bna1 VREF VSS cdac_driver_main
XDNA2 na1 bna2 VREF VSS cdac_driver_main
XDNA3 na2 bna3 VREF VSS cdac_driver_main
XDNA4 na3 bna4 VREF VSS cdac_driver_main
XDNA5 na4 bna5 VREF VSS cdac_driver_main
XDNA6 na5 bna6 VREF VSS cdac_driver_main
XDNA7 na6 bna7 VR3 VR1 VREF VSS cdac_driver_frac
XDNA8 na7 bna8 VR1 VDDA VSS cdac_driver_lsb

* N side B half-caps
XDNB1 nb0 bnb1 VREF VSS cdac_driver_main
XDNB2 nb1 bnb2 VREF VSS cdac_driver_main
XDNB3 nb2 bnb3 VREF VSS cdac_driver_main
XDNB4 nb3 bnb4 VREF VSS cdac_driver_main
XDNB5 nb4 bnb5 VREF VSS cdac_driver_main
XDNB6 nb5 bnb6 VREF VSS cdac_driver_main
XDNB7 nb6 bnb7 VR3 VR1 VREF VSS cdac_driver_frac
XDNB8 nb7 bnb8 VR1 VDDA VSS cdac_driver_lsb

* VREF and tap distribution, about 150 um of Metal3
XCWREF VREF VSS cparasitic c=15f
XCWR3 VR3 VSS cparasitic c=4f
XCWR1 VR1 VSS cparasitic c=4f
.ends cdac_driver
