Arecto control in d_cosim

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tclk=833.333n

* supply
VDD VDD 0 {vdd}

* clock with 1 ns edges, rising at half a period
VCLK clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})

* reset released on a falling clock edge
VRST rst_n 0 pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdd})

* start: one conversion from the first edge after release, then two back to back from edge 20.5
VSTART start 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk+1n} 0 {20*tclk} 0 {20*tclk+1n} {vdd} {33*tclk} {vdd} {33*tclk+1n} 0)

* comparator stand-in
* The pair flips 50 ns after every falling clock edge, so d1 to d9 read 1, 0, 1, 0 and so on (code 173)
* in every conversion that starts on an even edge.
VCP comp_p 0 pulse(0 {vdd} {tclk+50n} 1n 1n {tclk-1n} {2*tclk})
VCN comp_n 0 pulse({vdd} 0 {tclk+50n} 1n 1n {tclk-1n} {2*tclk})

* controller in Icarus
* Every bridge and the d_cosim output delay are set here, because XSPICE defaults them to 1 ns.
* The input bridge has one threshold, because a clock that passes through X gives Icarus
* two posedges for one rising edge.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
.model control d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]
AIN [clk rst_n start comp_p comp_n] [clk_d rst_d start_d comp_p_d comp_n_d] to_digital
ACTRL [clk_d rst_d start_d comp_p_d comp_n_d]
+ [sleep_d sample_d strobe_en_d pa7_d pa6_d pa5_d pa4_d pa3_d pa2_d pa1_d pa0_d
+ pb7_d pb6_d pb5_d pb4_d pb3_d pb2_d pb1_d pb0_d
+ na7_d na6_d na5_d na4_d na3_d na2_d na1_d na0_d
+ nb7_d nb6_d nb5_d nb4_d nb3_d nb2_d nb1_d nb0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d busy_d] control
AOUT [sleep_d sample_d strobe_en_d pa7_d pa6_d pa5_d pa4_d pa3_d pa2_d pa1_d pa0_d
+ pb7_d pb6_d pb5_d pb4_d pb3_d pb2_d pb1_d pb0_d
+ na7_d na6_d na5_d na4_d na3_d na2_d na1_d na0_d
+ nb7_d nb6_d nb5_d nb4_d nb3_d nb2_d nb1_d nb0_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d busy_d]
+ [sleep_a sample_a strobe_en_a pa7_a pa6_a pa5_a pa4_a pa3_a pa2_a pa1_a pa0_a
+ pb7_a pb6_a pb5_a pb4_a pb3_a pb2_a pb1_a pb0_a
+ na7_a na6_a na5_a na4_a na3_a na2_a na1_a na0_a
+ nb7_a nb6_a nb5_a nb4_a nb3_a nb2_a nb1_a nb0_a
+ data7 data6 data5 data4 data3 data2 data1 data0 valid busy] to_analog

* controls through kit buffers
XBSLP sleep sleep_a VDD 0 sg13g2_buf_1
XBSMP sample sample_a VDD 0 sg13g2_buf_1
XBSEN strobe_en strobe_en_a VDD 0 sg13g2_buf_1
XBPA0 pa0 pa0_a VDD 0 sg13g2_buf_1
XBPA1 pa1 pa1_a VDD 0 sg13g2_buf_1
XBPA2 pa2 pa2_a VDD 0 sg13g2_buf_1
XBPA3 pa3 pa3_a VDD 0 sg13g2_buf_1
XBPA4 pa4 pa4_a VDD 0 sg13g2_buf_1
XBPA5 pa5 pa5_a VDD 0 sg13g2_buf_1
XBPA6 pa6 pa6_a VDD 0 sg13g2_buf_1
XBPA7 pa7 pa7_a VDD 0 sg13g2_buf_1
XBPB0 pb0 pb0_a VDD 0 sg13g2_buf_1
XBPB1 pb1 pb1_a VDD 0 sg13g2_buf_1
XBPB2 pb2 pb2_a VDD 0 sg13g2_buf_1
XBPB3 pb3 pb3_a VDD 0 sg13g2_buf_1
XBPB4 pb4 pb4_a VDD 0 sg13g2_buf_1
XBPB5 pb5 pb5_a VDD 0 sg13g2_buf_1
XBPB6 pb6 pb6_a VDD 0 sg13g2_buf_1
XBPB7 pb7 pb7_a VDD 0 sg13g2_buf_1
XBNA0 na0 na0_a VDD 0 sg13g2_buf_1
XBNA1 na1 na1_a VDD 0 sg13g2_buf_1
XBNA2 na2 na2_a VDD 0 sg13g2_buf_1
XBNA3 na3 na3_a VDD 0 sg13g2_buf_1
XBNA4 na4 na4_a VDD 0 sg13g2_buf_1
XBNA5 na5 na5_a VDD 0 sg13g2_buf_1
XBNA6 na6 na6_a VDD 0 sg13g2_buf_1
XBNA7 na7 na7_a VDD 0 sg13g2_buf_1
XBNB0 nb0 nb0_a VDD 0 sg13g2_buf_1
XBNB1 nb1 nb1_a VDD 0 sg13g2_buf_1
XBNB2 nb2 nb2_a VDD 0 sg13g2_buf_1
XBNB3 nb3 nb3_a VDD 0 sg13g2_buf_1
XBNB4 nb4 nb4_a VDD 0 sg13g2_buf_1
XBNB5 nb5 nb5_a VDD 0 sg13g2_buf_1
XBNB6 nb6 nb6_a VDD 0 sg13g2_buf_1
XBNB7 nb7 nb7_a VDD 0 sg13g2_buf_1

* gate loads in place of the plate drivers, the clock gate and the core's sleep pin
CSLP sleep 0 10f
CSMP sample 0 10f
CSEN strobe_en 0 2f
CPA0 pa0 0 5f
CPA1 pa1 0 5f
CPA2 pa2 0 5f
CPA3 pa3 0 5f
CPA4 pa4 0 5f
CPA5 pa5 0 5f
CPA6 pa6 0 5f
CPA7 pa7 0 5f
CPB0 pb0 0 5f
CPB1 pb1 0 5f
CPB2 pb2 0 5f
CPB3 pb3 0 5f
CPB4 pb4 0 5f
CPB5 pb5 0 5f
CPB6 pb6 0 5f
CPB7 pb7 0 5f
CNA0 na0 0 5f
CNA1 na1 0 5f
CNA2 na2 0 5f
CNA3 na3 0 5f
CNA4 na4 0 5f
CNA5 na5 0 5f
CNA6 na6 0 5f
CNA7 na7 0 5f
CNB0 nb0 0 5f
CNB1 nb1 0 5f
CNB2 nb2 0 5f
CNB3 nb3 0 5f
CNB4 nb4 0 5f
CNB5 nb5 0 5f
CNB6 nb6 0 5f
CNB7 nb7 0 5f

.tran 0.5n {46*tclk} 0 2n

* edges at half supply
* The first start is taken on edge 2.5 and is low at the edge that raises valid (13.5).
* The second is taken on edge 20.5 and still high at 31.5 and 32.5, so the third
* conversion follows back to back and sleep comes at its valid edge (43.5).
.param tfirst={2.5*tclk}
.meas tran t_sleep_fall when v(sleep)={vdd/2} fall=1 td={2*tclk}
.meas tran t_sleep_rise when v(sleep)={vdd/2} rise=1 td={3*tclk}
.meas tran t_busy_rise when v(busy)={vdd/2} rise=1 td={2*tclk}
.meas tran t_busy_fall when v(busy)={vdd/2} fall=1 td={3*tclk}
.meas tran t_strobe_en_rise when v(strobe_en)={vdd/2} rise=1
.meas tran t_strobe_en_fall when v(strobe_en)={vdd/2} fall=1
.meas tran t_step1_pa when v(pa0)={vdd/2} rise=1
.meas tran t_step1_nb when v(nb0)={vdd/2} fall=1
.meas tran t_step2_pb when v(pb1)={vdd/2} fall=1
.meas tran t_step2_na when v(na1)={vdd/2} rise=1
.meas tran t_sample_rise when v(sample)={vdd/2} rise=1
.meas tran t_sample_fall when v(sample)={vdd/2} fall=1
.meas tran t_sleep_rest_pa when v(pa0)={vdd/2} fall=1
.meas tran t_sleep_rest_nb when v(nb0)={vdd/2} rise=1 td={3*tclk}
.meas tran t_valid_rise when v(valid)={vdd/2} rise=1
.meas tran t_valid_fall when v(valid)={vdd/2} fall=1
.meas tran t_second_sleep_fall when v(sleep)={vdd/2} fall=1 td={15*tclk}
.meas tran t_second_sleep_rise when v(sleep)={vdd/2} rise=1 td={21*tclk}
.meas tran t_second_valid when v(valid)={vdd/2} rise=2
.meas tran t_second_busy_fall when v(busy)={vdd/2} fall=1 td={21*tclk}
.meas tran t_third_busy_rise when v(busy)={vdd/2} rise=1 td={32*tclk}
.meas tran t_third_sample_rise when v(sample)={vdd/2} rise=3
.meas tran t_third_rest_pa when v(pa0)={vdd/2} fall=2
.meas tran t_third_valid when v(valid)={vdd/2} rise=3

* data bits in the middle of the first and the third valid cycle
.meas tran data7_v find v(data7) at={14*tclk}
.meas tran data6_v find v(data6) at={14*tclk}
.meas tran data5_v find v(data5) at={14*tclk}
.meas tran data4_v find v(data4) at={14*tclk}
.meas tran data3_v find v(data3) at={14*tclk}
.meas tran data2_v find v(data2) at={14*tclk}
.meas tran data1_v find v(data1) at={14*tclk}
.meas tran data0_v find v(data0) at={14*tclk}
.meas tran third7_v find v(data7) at={44*tclk}
.meas tran third6_v find v(data6) at={44*tclk}
.meas tran third5_v find v(data5) at={44*tclk}
.meas tran third4_v find v(data4) at={44*tclk}
.meas tran third3_v find v(data3) at={44*tclk}
.meas tran third2_v find v(data2) at={44*tclk}
.meas tran third1_v find v(data1) at={44*tclk}
.meas tran third0_v find v(data0) at={44*tclk}

* figures in clock periods from the edge that takes the first start
.meas tran sleep_fall_cycles param='(t_sleep_fall-tfirst)/tclk'
.meas tran sleep_rise_cycles param='(t_sleep_rise-tfirst)/tclk'
.meas tran busy_start_cycles param='(t_busy_rise-tfirst)/tclk'
.meas tran busy_high_cycles param='(t_busy_fall-t_busy_rise)/tclk'
.meas tran strobe_en_start_cycles param='(t_strobe_en_rise-tfirst)/tclk'
.meas tran strobe_en_high_cycles param='(t_strobe_en_fall-t_strobe_en_rise)/tclk'
.meas tran step1_start_cycles param='(t_step1_pa-tfirst)/tclk'
.meas tran step2_start_cycles param='(t_step2_pb-tfirst)/tclk'
.meas tran sample_start_cycles param='(t_sample_rise-tfirst)/tclk'
.meas tran sample_high_cycles param='(t_sample_fall-t_sample_rise)/tclk'
.meas tran sleep_rest_cycles param='(t_sleep_rest_pa-t_valid_rise)/tclk'
.meas tran sleep_rest_nb_cycles param='(t_sleep_rest_nb-t_valid_rise)/tclk'
.meas tran valid_start_cycles param='(t_valid_rise-tfirst)/tclk'
.meas tran valid_high_cycles param='(t_valid_fall-t_valid_rise)/tclk'
.meas tran step1_pair_skew_ps param='abs(t_step1_nb-t_step1_pa)*1e12'
.meas tran step2_pair_skew_ps param='abs(t_step2_na-t_step2_pb)*1e12'
.meas tran code param='(128*data7_v+64*data6_v+32*data5_v+16*data4_v+8*data3_v+4*data2_v+2*data1_v+data0_v)/vdd'

* figures of the back-to-back pair
.meas tran second_start_cycles param='(t_second_sleep_fall-tfirst)/tclk'
.meas tran back_to_back_cycles param='(t_third_valid-t_second_valid)/tclk'
.meas tran busy_gap_cycles param='(t_third_busy_rise-t_second_busy_fall)/tclk'
.meas tran rest_lead_cycles param='(t_third_sample_rise-t_third_rest_pa)/tclk'
.meas tran awake_cycles param='(t_second_sleep_rise-t_second_sleep_fall)/tclk'
.meas tran third_code param='(128*third7_v+64*third6_v+32*third5_v+16*third4_v+8*third3_v+4*third2_v+2*third1_v+third0_v)/vdd'

.save v(sleep) v(busy) v(sample) v(strobe_en) v(pa0) v(nb0) v(pb1) v(na1) v(valid)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.end
