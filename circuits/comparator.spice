* Comparator

.subckt comparator INP INN STROBE COMP_P COMP_N VDDA VSS

* tail switch
* minimum length and 1 um, so the tail falls to VSS within about 0.1 ns of the strobe edge
XM0 tail STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* L of 0.5 um keeps Vth near 0.38 V at slow_cold under the 0.5 V common mode,
* and 1 um2 a device gives about 5.5 mV of offset sigma for the pair
XM1 xp INP tail VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 xn INN tail VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative NMOS pair
* 0.5 um2 a device, so its mismatch adds about 1.2 mV sigma at the input
XM3 lp ln xp VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 ln lp xn VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative PMOS pair
* turns on last, so 0.3 um2 is enough (about 0.6 mV sigma at the input)
XM5 lp ln VDDA VDDA sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 ln lp VDDA VDDA sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switches
* minimum size, each charges a few femtofarads within the 416 ns reset phase
XM7 lp STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 ln STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 xp STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 xn STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR latch, COMP_P side
* lp and ln drive the NMOS next to VSS, whose channel sits at VSS in either
* held state. On the upper NMOS the load on lp and ln followed the last
* decision and gave about 13 mV of hysteresis.
* The NMOS stack is twice the PMOS width to put the switching point low, so
* the losing node, which dips to about 0.6 V, leaves the output quiet.
XM11 COMP_P lp VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 COMP_P COMP_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13 COMP_P COMP_N sp VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM14 sp lp VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR latch, COMP_N side
XM15 COMP_N ln VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16 COMP_N COMP_P VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 COMP_N COMP_P sn VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM18 sn ln VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wiring
XCWXP xp VSS cparasitic c=0.5f
XCWXN xn VSS cparasitic c=0.5f
XCWLP lp VSS cparasitic c=1f
XCWLN ln VSS cparasitic c=1f
XCWOP COMP_P VSS cparasitic c=2f
XCWON COMP_N VSS cparasitic c=2f
.ends comparator
