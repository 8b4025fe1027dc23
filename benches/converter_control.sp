* Arecto converter control wiring
* The including deck defines tclk, the sources, rst_n, start and the d_cosim
* model 'control', because only the deck itself has $ROOT replaced.

* clock with 1 ns edges through 100 Ohm, rising at half a period
* Each edge is drawn in ten steps so that no long time step falls inside it;
* a plain pulse stopped the run with 'timestep too small' at fast_hot.
VCLK clock 0 pwl(0 0 {tclk/2} 0
+ {tclk/2+0.1n} {0.1*vdd} {tclk/2+0.2n} {0.2*vdd} {tclk/2+0.3n} {0.3*vdd} {tclk/2+0.4n} {0.4*vdd} {tclk/2+0.5n} {0.5*vdd} {tclk/2+0.6n} {0.6*vdd} {tclk/2+0.7n} {0.7*vdd} {tclk/2+0.8n} {0.8*vdd} {tclk/2+0.9n} {0.9*vdd} {tclk/2+1.0n} {1.0*vdd}
+ {tclk-1n} {vdd}
+ {tclk-1n+0.1n} {0.9*vdd} {tclk-1n+0.2n} {0.8*vdd} {tclk-1n+0.3n} {0.7*vdd} {tclk-1n+0.4n} {0.6*vdd} {tclk-1n+0.5n} {0.5*vdd} {tclk-1n+0.6n} {0.4*vdd} {tclk-1n+0.7n} {0.3*vdd} {tclk-1n+0.8n} {0.2*vdd} {tclk-1n+0.9n} {0.1*vdd} {tclk-1n+1.0n} {0.0*vdd}) r=0
RCLK clock clk 100
XCWCK clk 0 cparasitic c=2f

* controller in Icarus
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
AIN [clk rst_n start comp_p_buf comp_n_buf] [clk_d rst_d start_d comp_p_d comp_n_d] to_digital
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

* controls into the core through kit buffers
XBSLP sleep sleep_a VDD 0 sg13g2_buf_2
XBSMP sample sample_a VDD 0 sg13g2_buf_2
XBpa0 pa0 pa0_a VDD 0 sg13g2_buf_2
XBpa1 pa1 pa1_a VDD 0 sg13g2_buf_2
XBpa2 pa2 pa2_a VDD 0 sg13g2_buf_2
XBpa3 pa3 pa3_a VDD 0 sg13g2_buf_2
XBpa4 pa4 pa4_a VDD 0 sg13g2_buf_2
XBpa5 pa5 pa5_a VDD 0 sg13g2_buf_2
XBpa6 pa6 pa6_a VDD 0 sg13g2_buf_2
XBpa7 pa7 pa7_a VDD 0 sg13g2_buf_2
XBpb0 pb0 pb0_a VDD 0 sg13g2_buf_2
XBpb1 pb1 pb1_a VDD 0 sg13g2_buf_2
XBpb2 pb2 pb2_a VDD 0 sg13g2_buf_2
XBpb3 pb3 pb3_a VDD 0 sg13g2_buf_2
XBpb4 pb4 pb4_a VDD 0 sg13g2_buf_2
XBpb5 pb5 pb5_a VDD 0 sg13g2_buf_2
XBpb6 pb6 pb6_a VDD 0 sg13g2_buf_2
XBpb7 pb7 pb7_a VDD 0 sg13g2_buf_2
XBna0 na0 na0_a VDD 0 sg13g2_buf_2
XBna1 na1 na1_a VDD 0 sg13g2_buf_2
XBna2 na2 na2_a VDD 0 sg13g2_buf_2
XBna3 na3 na3_a VDD 0 sg13g2_buf_2
XBna4 na4 na4_a VDD 0 sg13g2_buf_2
XBna5 na5 na5_a VDD 0 sg13g2_buf_2
XBna6 na6 na6_a VDD 0 sg13g2_buf_2
XBna7 na7 na7_a VDD 0 sg13g2_buf_2
XBnb0 nb0 nb0_a VDD 0 sg13g2_buf_2
XBnb1 nb1 nb1_a VDD 0 sg13g2_buf_2
XBnb2 nb2 nb2_a VDD 0 sg13g2_buf_2
XBnb3 nb3 nb3_a VDD 0 sg13g2_buf_2
XBnb4 nb4 nb4_a VDD 0 sg13g2_buf_2
XBnb5 nb5 nb5_a VDD 0 sg13g2_buf_2
XBnb6 nb6 nb6_a VDD 0 sg13g2_buf_2
XBnb7 nb7 nb7_a VDD 0 sg13g2_buf_2

* strobe: the clock's low phase, gated by the registered enable in a kit clock gate
XICLK clk_n clk VDD 0 sg13g2_inv_1
XCG strobe clk_n strobe_en_a VDD 0 sg13g2_lgcp_1

* core, decisions back to the controller through kit buffers
XDUT VDDA 0 VREF VINP VINN sample strobe sleep
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 na0 na1 na2 na3 na4 na5 na6 na7
+ comp_p comp_n arecto_core
XBCP comp_p_buf comp_p VDD 0 sg13g2_buf_1
XBCN comp_n_buf comp_n VDD 0 sg13g2_buf_1
