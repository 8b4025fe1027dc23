* Comparator

.subckt comparator INP INN STROBE SAMPLE SLEEP COMP_P COMP_N VDDA VSS

* preamplifier bias, 92 nA at typical through 10.8 MOhm
* A resistor from VDDA sets the current, so there is no second operating point to start from.
* sleep switch, off with SLEEP at VDD
* Its on-resistance of some 10 kOhm is lost in the 10.8 MOhm string.
XMSL rtop SLEEP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* four bars of 830 um, 2.7 MOhm each at 0.42 um effective width
XRB1 rtop rb1 VSS rhigh w=0.5u l=830u
XRB2 rb1 rb2 VSS rhigh w=0.5u l=830u
XRB3 rb2 rb3 VSS rhigh w=0.5u l=830u
XRB4 rb3 nbias VSS rhigh w=0.5u l=830u
* long channel for a mirror that tracks the tail over VDDA
XMB nbias nbias VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pull the bias to VSS in sleep, so the tail gate does not float. The string
* then sits at VSS from the open switch down.
XMSB nbias SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* preamplifier
* The pair is biased all the time, so no channel charge is switched onto the
* top plates at the strobe. The StrongARM pair alone kicked the plate common
* mode by 40 to 68 mV in the converter.
* twice the bias device, 0.22 uA at typical
* The mirror gives 2.4 times, because the tail device sits at a larger drain voltage.
XMPT tail_source nbias VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cut the tail in sleep. With its gate at VSS the tail still passed 0.66 nA at
* typical, because the bias holds it only about 0.2 V above that point.
XMTS ptail awake tail_source VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* local SLEEP inverter for the tail switch
XMIP awake SLEEP VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN awake SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* L of 0.5 um keeps Vth near 0.38 V at slow_cold under the 0.5 V common mode,
* and 1 um2 a device sets an offset sigma near 6 mV
XMP1 pre_n INP ptail VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 pre_p INN ptail VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rhigh drawn 0.5 um wide acts as about 0.42 um, so each 420 um load is 1.36 MOhm.
* At 0.11 uA a side it drops about 0.15 V, for a gain near 4.1 that tracks
* over the corners (3.9 to 4.3). A longer load for more gain would grow its own
* capacitance with the square of its length and slow the pole past the 4 LSB
* steps at slow_cold, so the latch below is made larger instead.
XRL1A VDDA rl1 VSS rhigh w=0.5u l=210u
XRL1B rl1 pre_n VSS rhigh w=0.5u l=210u
XRL2A VDDA rl2 VSS rhigh w=0.5u l=210u
XRL2B rl2 pre_p VSS rhigh w=0.5u l=210u

* equalize the preamplifier outputs while sampling
* The pair's gate-drain charge at the sampling instant then matches the one at
* balance. Left up to 0.8 V apart, the outputs bent the transfer on held plates
* by +/-0.13 to 0.17 LSB. Cross-coupled dummies only halved that, because the
* pair's gate charge follows no fixed capacitance over the full input range.
XMSN sample_n SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The slow pull-up opens the equalizer about 5 ns after the sampling switches
* (typ). Opening late costs nothing, because the charge that the outputs then
* move onto the held plates comes back at balance. Opening early costs about
* 0.01 LSB a nanosecond at fast_hot, and with a 0.5 um pull-up it opened some
* 40 ps before the switches. The first strobe is 416 ns on, against the
* preamplifier's 30 ns pole (44 ns at slow_cold).
XMSP sample_n SAMPLE VDDA VDDA sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCSD sample_n VSS cap_cmim w=2u l=2u
* 0.3 um holds the outputs within 5 to 9 mV of each other at full-scale input
XMEQ pre_p sample_n pre_n VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail switch
* minimum length and 1 um, so the tail falls to VSS within about 0.1 ns of the strobe edge
XM0 tail STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch input pair on the preamplifier outputs
* 0.5 um2 a device. At 2 um2 its gate charge kicked the preamplifier outputs
* 0.65 V above VDDA at the end of each strobe, into the equalizer's drain
* junction, and 1.82 V stood across the preamplifier pair with a plate at VSS.
XM1 xp pre_p tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 xn pre_n tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold the preamplifier outputs against the latch's kick
* About 10 fF each keeps them within 0.1 V of VDDA at the end of a strobe. The
* smaller latch pair takes about as much gate capacitance off, so the pole
* stays near 30 ns.
XCKP pre_p VSS cap_cmim w=2.6u l=2.6u
XCKN pre_n VSS cap_cmim w=2.6u l=2.6u

* regenerative NMOS pair
* 2 um2 a device, four times the first latch's area, halves its offset, so
* behind a gain of 4.1 the latch adds about 3.4 mV to the pair's 5.5 mV
XM3 lp ln xp VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ln lp xn VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative PMOS pair
* turns on last, so 0.3 um2 is enough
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
XCWPP pre_p VSS cparasitic c=2f
XCWPN pre_n VSS cparasitic c=2f
XCWXP xp VSS cparasitic c=0.5f
XCWXN xn VSS cparasitic c=0.5f
XCWLP lp VSS cparasitic c=1f
XCWLN ln VSS cparasitic c=1f
XCWOP COMP_P VSS cparasitic c=2f
XCWON COMP_N VSS cparasitic c=2f
XCWSN sample_n VSS cparasitic c=0.5f
XCWAW awake VSS cparasitic c=0.5f
.ends comparator
