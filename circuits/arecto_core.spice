* Arecto analog core

.subckt arecto_core VDDA VSS VREF VINP VINN sample strobe sleep
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 na0 na1 na2 na3 na4 na5 na6 na7
+ comp_p comp_n

* sampling switches, one a side
XSWP VINP TOPP sample VR2 VDDA VSS sample_switch
XSWN VINN TOPN sample VR2 VDDA VSS sample_switch

* capacitor array
XDAC TOPP TOPN
+ bpa1 bpa2 bpa3 bpa4 bpa5 bpa6 bpa7 bpa8 bpb1 bpb2 bpb3 bpb4 bpb5 bpb6 bpb7 bpb8
+ bna1 bna2 bna3 bna4 bna5 bna6 bna7 bna8 bnb1 bnb2 bnb3 bnb4 bnb5 bnb6 bnb7 bnb8
+ VSS cdac_array

* bottom-plate drivers
XDRV pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7
+ na0 na1 na2 na3 na4 na5 na6 na7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ bpa1 bpa2 bpa3 bpa4 bpa5 bpa6 bpa7 bpa8 bpb1 bpb2 bpb3 bpb4 bpb5 bpb6 bpb7 bpb8
+ bna1 bna2 bna3 bna4 bna5 bna6 bna7 bna8 bnb1 bnb2 bnb3 bnb4 bnb5 bnb6 bnb7 bnb8
+ VREF VR3 VR1 VDDA VSS cdac_driver

* comparator on the top plates
XCMP TOPP TOPN strobe sample sleep comp_p comp_n VDDA VSS comparator

* fractional references
XDIV VREF VR3 VR2 VR1 sleep VSS ref_divider

* top-plate runs from the array to switch and comparator, about 60 um each
XCWTP TOPP VSS cparasitic c=5f
XCWTN TOPN VSS cparasitic c=5f
* mid-tap run from the divider to both switches, about 60 um
XCWR2 VR2 VSS cparasitic c=5f
* sleep run from the core's edge to the comparator and the divider, about 40 um
XCWSL sleep VSS cparasitic c=3f
.ends arecto_core
