sar_sequencer d_cosim smoke test

.param vdd=1.2

* SUPPLY AND BENCH SOURCES
vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clk_source clk 50
vreset rst_n_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset rst_n_source rst_n 50
venable en_source 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
renable en_source en 50

* Comparator stand-in, a square wave that changes at falling clock edges
vcompare comp_source 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
rcompare comp_source comp 100

* LOGIC INPUTS
ainput [clk rst_n en comp] [clk_logic rst_n_logic en_logic comp_logic] logic_input
.model logic_input adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* SEQUENCER
* d_cosim lists every port most significant bit first, so din[3] (comp) leads
* the inputs and the three spare bits the outputs. The deck runs from the
* project root, where the library path and the data file are found.
.model sequencer d_cosim simulation="build/rtl/sar_sequencer.so"
asequencer [comp_logic en_logic rst_n_logic clk_logic]
+ [
+ spare2_logic spare1_logic spare0_logic
+ cal_done_logic
+ done_logic
+ code9_logic code8_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ neg_group_odd3_logic neg_group_odd2_logic neg_group_odd1_logic neg_group_odd0_logic
+ neg_group_even3_logic neg_group_even2_logic neg_group_even1_logic neg_group_even0_logic
+ pos_group_odd3_logic pos_group_odd2_logic pos_group_odd1_logic pos_group_odd0_logic
+ pos_group_even3_logic pos_group_even2_logic pos_group_even1_logic pos_group_even0_logic
+ neg_odd_seg8_logic neg_odd_seg7_logic neg_odd_seg6_logic neg_odd_seg5_logic neg_odd_seg4_logic neg_odd_seg3_logic neg_odd_seg2_logic neg_odd_seg1_logic neg_odd_seg0_logic
+ neg_odd_tap7_logic neg_odd_tap6_logic neg_odd_tap5_logic neg_odd_tap4_logic neg_odd_tap3_logic neg_odd_tap2_logic neg_odd_tap1_logic neg_odd_tap0_logic
+ neg_even_seg8_logic neg_even_seg7_logic neg_even_seg6_logic neg_even_seg5_logic neg_even_seg4_logic neg_even_seg3_logic neg_even_seg2_logic neg_even_seg1_logic neg_even_seg0_logic
+ neg_even_tap7_logic neg_even_tap6_logic neg_even_tap5_logic neg_even_tap4_logic neg_even_tap3_logic neg_even_tap2_logic neg_even_tap1_logic neg_even_tap0_logic
+ pos_odd_seg8_logic pos_odd_seg7_logic pos_odd_seg6_logic pos_odd_seg5_logic pos_odd_seg4_logic pos_odd_seg3_logic pos_odd_seg2_logic pos_odd_seg1_logic pos_odd_seg0_logic
+ pos_odd_tap7_logic pos_odd_tap6_logic pos_odd_tap5_logic pos_odd_tap4_logic pos_odd_tap3_logic pos_odd_tap2_logic pos_odd_tap1_logic pos_odd_tap0_logic
+ pos_even_seg8_logic pos_even_seg7_logic pos_even_seg6_logic pos_even_seg5_logic pos_even_seg4_logic pos_even_seg3_logic pos_even_seg2_logic pos_even_seg1_logic pos_even_seg0_logic
+ pos_even_tap7_logic pos_even_tap6_logic pos_even_tap5_logic pos_even_tap4_logic pos_even_tap3_logic pos_even_tap2_logic pos_even_tap1_logic pos_even_tap0_logic
+ trim_half_logic
+ trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ strobe_logic
+ reset_logic
+ sample_logic
+ ] sequencer

* LOGIC OUTPUTS
aoutput [
+ cal_done_logic
+ done_logic
+ code9_logic code8_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ neg_group_odd3_logic neg_group_odd2_logic neg_group_odd1_logic neg_group_odd0_logic
+ neg_group_even3_logic neg_group_even2_logic neg_group_even1_logic neg_group_even0_logic
+ pos_group_odd3_logic pos_group_odd2_logic pos_group_odd1_logic pos_group_odd0_logic
+ pos_group_even3_logic pos_group_even2_logic pos_group_even1_logic pos_group_even0_logic
+ neg_odd_seg8_logic neg_odd_seg7_logic neg_odd_seg6_logic neg_odd_seg5_logic neg_odd_seg4_logic neg_odd_seg3_logic neg_odd_seg2_logic neg_odd_seg1_logic neg_odd_seg0_logic
+ neg_odd_tap7_logic neg_odd_tap6_logic neg_odd_tap5_logic neg_odd_tap4_logic neg_odd_tap3_logic neg_odd_tap2_logic neg_odd_tap1_logic neg_odd_tap0_logic
+ neg_even_seg8_logic neg_even_seg7_logic neg_even_seg6_logic neg_even_seg5_logic neg_even_seg4_logic neg_even_seg3_logic neg_even_seg2_logic neg_even_seg1_logic neg_even_seg0_logic
+ neg_even_tap7_logic neg_even_tap6_logic neg_even_tap5_logic neg_even_tap4_logic neg_even_tap3_logic neg_even_tap2_logic neg_even_tap1_logic neg_even_tap0_logic
+ pos_odd_seg8_logic pos_odd_seg7_logic pos_odd_seg6_logic pos_odd_seg5_logic pos_odd_seg4_logic pos_odd_seg3_logic pos_odd_seg2_logic pos_odd_seg1_logic pos_odd_seg0_logic
+ pos_odd_tap7_logic pos_odd_tap6_logic pos_odd_tap5_logic pos_odd_tap4_logic pos_odd_tap3_logic pos_odd_tap2_logic pos_odd_tap1_logic pos_odd_tap0_logic
+ pos_even_seg8_logic pos_even_seg7_logic pos_even_seg6_logic pos_even_seg5_logic pos_even_seg4_logic pos_even_seg3_logic pos_even_seg2_logic pos_even_seg1_logic pos_even_seg0_logic
+ pos_even_tap7_logic pos_even_tap6_logic pos_even_tap5_logic pos_even_tap4_logic pos_even_tap3_logic pos_even_tap2_logic pos_even_tap1_logic pos_even_tap0_logic
+ trim_half_logic
+ trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ strobe_logic
+ reset_logic
+ sample_logic
+ ] [
+ cal_done
+ done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ neg_group_odd3 neg_group_odd2 neg_group_odd1 neg_group_odd0
+ neg_group_even3 neg_group_even2 neg_group_even1 neg_group_even0
+ pos_group_odd3 pos_group_odd2 pos_group_odd1 pos_group_odd0
+ pos_group_even3 pos_group_even2 pos_group_even1 pos_group_even0
+ neg_odd_seg8 neg_odd_seg7 neg_odd_seg6 neg_odd_seg5 neg_odd_seg4 neg_odd_seg3 neg_odd_seg2 neg_odd_seg1 neg_odd_seg0
+ neg_odd_tap7 neg_odd_tap6 neg_odd_tap5 neg_odd_tap4 neg_odd_tap3 neg_odd_tap2 neg_odd_tap1 neg_odd_tap0
+ neg_even_seg8 neg_even_seg7 neg_even_seg6 neg_even_seg5 neg_even_seg4 neg_even_seg3 neg_even_seg2 neg_even_seg1 neg_even_seg0
+ neg_even_tap7 neg_even_tap6 neg_even_tap5 neg_even_tap4 neg_even_tap3 neg_even_tap2 neg_even_tap1 neg_even_tap0
+ pos_odd_seg8 pos_odd_seg7 pos_odd_seg6 pos_odd_seg5 pos_odd_seg4 pos_odd_seg3 pos_odd_seg2 pos_odd_seg1 pos_odd_seg0
+ pos_odd_tap7 pos_odd_tap6 pos_odd_tap5 pos_odd_tap4 pos_odd_tap3 pos_odd_tap2 pos_odd_tap1 pos_odd_tap0
+ pos_even_seg8 pos_even_seg7 pos_even_seg6 pos_even_seg5 pos_even_seg4 pos_even_seg3 pos_even_seg2 pos_even_seg1 pos_even_seg0
+ pos_even_tap7 pos_even_tap6 pos_even_tap5 pos_even_tap4 pos_even_tap3 pos_even_tap2 pos_even_tap1 pos_even_tap0
+ trim_half
+ trim4 trim3 trim2 trim1 trim0
+ strobe
+ reset
+ sample
+ ] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

.control
set num_threads=1
option noinit
tran 10n 40u
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata build/rtl/cosim_smoke.txt clk rst_n en comp sample reset strobe
+ trim0 trim1 trim2 trim3 trim4 trim_half
+ pos_even_tap0 pos_even_tap1 pos_even_tap2 pos_even_tap3 pos_even_tap4 pos_even_tap5 pos_even_tap6 pos_even_tap7
+ pos_even_seg0 pos_even_seg1 pos_even_seg2 pos_even_seg3 pos_even_seg4 pos_even_seg5 pos_even_seg6 pos_even_seg7 pos_even_seg8
+ pos_odd_tap0 pos_odd_tap1 pos_odd_tap2 pos_odd_tap3 pos_odd_tap4 pos_odd_tap5 pos_odd_tap6 pos_odd_tap7
+ pos_odd_seg0 pos_odd_seg1 pos_odd_seg2 pos_odd_seg3 pos_odd_seg4 pos_odd_seg5 pos_odd_seg6 pos_odd_seg7 pos_odd_seg8
+ neg_even_tap0 neg_even_tap1 neg_even_tap2 neg_even_tap3 neg_even_tap4 neg_even_tap5 neg_even_tap6 neg_even_tap7
+ neg_even_seg0 neg_even_seg1 neg_even_seg2 neg_even_seg3 neg_even_seg4 neg_even_seg5 neg_even_seg6 neg_even_seg7 neg_even_seg8
+ neg_odd_tap0 neg_odd_tap1 neg_odd_tap2 neg_odd_tap3 neg_odd_tap4 neg_odd_tap5 neg_odd_tap6 neg_odd_tap7
+ neg_odd_seg0 neg_odd_seg1 neg_odd_seg2 neg_odd_seg3 neg_odd_seg4 neg_odd_seg5 neg_odd_seg6 neg_odd_seg7 neg_odd_seg8
+ pos_group_even0 pos_group_even1 pos_group_even2 pos_group_even3
+ pos_group_odd0 pos_group_odd1 pos_group_odd2 pos_group_odd3
+ neg_group_even0 neg_group_even1 neg_group_even2 neg_group_even3
+ neg_group_odd0 neg_group_odd1 neg_group_odd2 neg_group_odd3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cal_done
.endc
.end
