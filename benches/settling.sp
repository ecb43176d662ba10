bit-2 and bit-4 settling of both DACs through ladder, multiplexer and array into the preamp

* SUPPLIES
vsupply vdd 0 {vdd}
* Fixed control lines are tied to high. A net named vdd late in a long instance
* line is read as the parameter and left floating near mid-supply.
vhigh high 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref_in 50

* INPUTS
* 300 mV apart, so code 768 brings the top plates level. The second frame takes
* 525 mV the other way, where code 64 brings them level.
vinput_pos vinp_source 0 pwl(0 0.75 6.5u 0.75 6.51u 0.3375)
rinput_pos vinp_source vinp 1k
vinput_neg vinn_source 0 pwl(0 0.45 6.5u 0.45 6.51u 0.8625)
rinput_neg vinn_source vinn 1k

* LADDERS
xladder_pos
+ vref_in vss pos63 pos64 pos65 pos66 pos67 pos68 pos69 pos70 pos71 pos72 pos73 pos74 pos75 pos76 pos77
+ pos78 pos79 pos80 pos81 pos82 pos83 pos84 pos85 pos86 pos87 pos88 pos89 pos90 pos91 pos92 pos93 pos94 pos95
+ pos96 pos97 pos98 pos99 pos100 pos101 pos102 pos103 pos104 pos105 pos106 pos107 pos108 pos109 pos110
+ pos111 pos112 pos113 pos114 pos115 pos116 pos117 pos118 pos119 pos120 pos121 pos122 pos123 pos124 pos125
+ pos126 pos127 pos128 pos129 pos130 pos131 pos132 pos133 pos134 pos135 pos136 pos137 pos138 pos139 pos140
+ pos141 pos142 pos143 pos144 pos145 pos146 pos147 pos148 pos149 pos150 pos151 pos152 pos153 pos154 pos155
+ pos156 pos157 pos158 pos159 pos160 pos161 pos162 pos163 pos164 pos165 pos166 pos167 pos168 pos169 pos170
+ pos171 pos172 pos173 pos174 pos175 pos176 pos177 pos178 pos179 pos180 pos181 pos182 pos183 pos184 pos185
+ pos186 pos187 pos188 pos189 pos190 pos191 pos192 pos193 ref_ladder
xladder_neg
+ vref_in vss neg63 neg64 neg65 neg66 neg67 neg68 neg69 neg70 neg71 neg72 neg73 neg74 neg75 neg76 neg77
+ neg78 neg79 neg80 neg81 neg82 neg83 neg84 neg85 neg86 neg87 neg88 neg89 neg90 neg91 neg92 neg93 neg94 neg95
+ neg96 neg97 neg98 neg99 neg100 neg101 neg102 neg103 neg104 neg105 neg106 neg107 neg108 neg109 neg110
+ neg111 neg112 neg113 neg114 neg115 neg116 neg117 neg118 neg119 neg120 neg121 neg122 neg123 neg124 neg125
+ neg126 neg127 neg128 neg129 neg130 neg131 neg132 neg133 neg134 neg135 neg136 neg137 neg138 neg139 neg140
+ neg141 neg142 neg143 neg144 neg145 neg146 neg147 neg148 neg149 neg150 neg151 neg152 neg153 neg154 neg155
+ neg156 neg157 neg158 neg159 neg160 neg161 neg162 neg163 neg164 neg165 neg166 neg167 neg168 neg169 neg170
+ neg171 neg172 neg173 neg174 neg175 neg176 neg177 neg178 neg179 neg180 neg181 neg182 neg183 neg184 neg185
+ neg186 neg187 neg188 neg189 neg190 neg191 neg192 neg193 ref_ladder

* MULTIPLEXERS
* Segments 0, 1, 2, 4, 6 and 8 and tap positions 0 and 4 of both sets are driven.
* Tap position 0 gives tap index 0, 16, 32, 64, 96 and 128 as lo, and position 4 of
* segment 0 gives index 8.
xmux_pos vdd vss pos64 pos65 pos66 pos67 pos68 pos69 pos70 pos71 pos72 pos73 pos74 pos75 pos76 pos77 pos78 pos79 pos80
+ pos81 pos82 pos83 pos84 pos85 pos86 pos87 pos88 pos89 pos90 pos91 pos92 pos93 pos94 pos95 pos96 pos97 pos98 pos99
+ pos100 pos101 pos102 pos103 pos104 pos105 pos106 pos107 pos108 pos109 pos110 pos111 pos112 pos113 pos114 pos115
+ pos116 pos117 pos118 pos119 pos120 pos121 pos122 pos123 pos124 pos125 pos126 pos127 pos128 pos129 pos130 pos131
+ pos132 pos133 pos134 pos135 pos136 pos137 pos138 pos139 pos140 pos141 pos142 pos143 pos144 pos145 pos146 pos147
+ pos148 pos149 pos150 pos151 pos152 pos153 pos154 pos155 pos156 pos157 pos158 pos159 pos160 pos161 pos162 pos163
+ pos164 pos165 pos166 pos167 pos168 pos169 pos170 pos171 pos172 pos173 pos174 pos175 pos176 pos177 pos178 pos179
+ pos180 pos181 pos182 pos183 pos184 pos185 pos186 pos187 pos188 pos189 pos190 pos191 pos192 pos193 pos_even_tap0 vss
+ vss vss pos_even_tap4 vss vss vss pos_even_tap0_b high high high pos_even_tap4_b high high high pos_even_seg0
+ pos_even_seg1 pos_even_seg2 vss pos_even_seg4 vss pos_even_seg6 vss pos_even_seg8 pos_even_seg0_b pos_even_seg1_b
+ pos_even_seg2_b high pos_even_seg4_b high pos_even_seg6_b high pos_even_seg8_b pos_odd_tap0 vss vss vss pos_odd_tap4
+ vss vss vss pos_odd_tap0_b high high high pos_odd_tap4_b high high high pos_odd_seg0 pos_odd_seg1 pos_odd_seg2 vss
+ pos_odd_seg4 vss pos_odd_seg6 vss pos_odd_seg8 pos_odd_seg0_b pos_odd_seg1_b pos_odd_seg2_b high pos_odd_seg4_b high
+ pos_odd_seg6_b high pos_odd_seg8_b even_pos odd_pos tap_mux
xmux_neg vdd vss neg192 neg191 neg190 neg189 neg188 neg187 neg186 neg185 neg184 neg183 neg182 neg181 neg180 neg179
+ neg178 neg177 neg176 neg175 neg174 neg173 neg172 neg171 neg170 neg169 neg168 neg167 neg166 neg165 neg164 neg163
+ neg162 neg161 neg160 neg159 neg158 neg157 neg156 neg155 neg154 neg153 neg152 neg151 neg150 neg149 neg148 neg147
+ neg146 neg145 neg144 neg143 neg142 neg141 neg140 neg139 neg138 neg137 neg136 neg135 neg134 neg133 neg132 neg131
+ neg130 neg129 neg128 neg127 neg126 neg125 neg124 neg123 neg122 neg121 neg120 neg119 neg118 neg117 neg116 neg115
+ neg114 neg113 neg112 neg111 neg110 neg109 neg108 neg107 neg106 neg105 neg104 neg103 neg102 neg101 neg100 neg99 neg98
+ neg97 neg96 neg95 neg94 neg93 neg92 neg91 neg90 neg89 neg88 neg87 neg86 neg85 neg84 neg83 neg82 neg81 neg80 neg79
+ neg78 neg77 neg76 neg75 neg74 neg73 neg72 neg71 neg70 neg69 neg68 neg67 neg66 neg65 neg64 neg63 neg_even_tap0 vss
+ vss vss neg_even_tap4 vss vss vss neg_even_tap0_b high high high neg_even_tap4_b high high high neg_even_seg0
+ neg_even_seg1 neg_even_seg2 vss neg_even_seg4 vss neg_even_seg6 vss neg_even_seg8 neg_even_seg0_b neg_even_seg1_b
+ neg_even_seg2_b high neg_even_seg4_b high neg_even_seg6_b high neg_even_seg8_b neg_odd_tap0 vss vss vss neg_odd_tap4
+ vss vss vss neg_odd_tap0_b high high high neg_odd_tap4_b high high high neg_odd_seg0 neg_odd_seg1 neg_odd_seg2 vss
+ neg_odd_seg4 vss neg_odd_seg6 vss neg_odd_seg8 neg_odd_seg0_b neg_odd_seg1_b neg_odd_seg2_b high neg_odd_seg4_b high
+ neg_odd_seg6_b high neg_odd_seg8_b even_neg odd_neg tap_mux

* ARRAYS
xdac_pos vinp even_pos odd_pos pos160 top_pos sample sample_b reset reset_b
+ group_pos0 group_pos0_b group_pos1 group_pos1_b group_pos2 group_pos2_b group_pos3 group_pos3_b
+ vss high vss high vss high vss high vdd vss cap_dac
xdac_neg vinn even_neg odd_neg neg160 top_neg sample sample_b reset reset_b
+ group_neg0 group_neg0_b group_neg1 group_neg1_b group_neg2 group_neg2_b group_neg3 group_neg3_b
+ vss high vss high vss high vss high vdd vss cap_dac
* UNDRAWN ROUTES
* estimates of the wiring outside the array: buses from the multiplexers, input lines
cbus_even_pos even_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_pos odd_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_even_neg even_neg vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_neg odd_neg vss 20f ; undrawn route, bus from the multiplexer
cinput_pos vinp vss 10f ; undrawn route, input line
cinput_neg vinn vss 10f ; undrawn route, input line

* COMPARATOR
* strobe low and trim at mid code, as the latch sits while the DAC settles
xcomparator top_pos top_neg vss vss vss vss vss high vss comp vdd vss comparator
ctop_pos top_pos vss 15f ; undrawn route to the comparator
ctop_neg top_neg vss 15f ; undrawn route to the comparator

* CONTROL SEQUENCE
* reset opens at 1.5 us, sample at 1.75 us, groups close at 2 us on code 512 (tap index 64).
* The bit-2 trial comes at 2.5 us (index 96). Index 0 at 3.5 us and index 128 at 4.5 us
* give the DC error at the ends of the ladder. Index 128 is held 2 us, so that leakage
* at the bus shows against its tap. The bus reaches its leakage level within about
* 100 ns, and the 8 us hold that this bench once had gave the same DC error.
* A second frame tracks from 6.5 us for 4.5 us, as after the last decision, with the
* groups off and the multiplexers on code 512. The reset must have its whole 4.5 us,
* because its time constant reaches about 330 ns at ss_cold. Its trials go down as the
* sequencer takes them for code 64, index 64 at 11.5 us, 32 at 12 us, 16 at 12.5 us
* and the bit-4 trial at 13 us (index 8). That trial leaves tap position 0 for 4, so
* the position-4 nodes of groups 1 and 2 join the bus with stale charge, left at index
* 72 from tracking and at index 104 from the first frame.
vlogic_reset logic_reset_source 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 6.5u 0 6.501u {vdd} 11u {vdd} 11.001u 0)
rlogic_reset logic_reset_source logic_reset 100
vlogic_sample logic_sample_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0 6.75u 0 6.751u {vdd} 11.25u {vdd} 11.251u 0)
rlogic_sample logic_sample_source logic_sample 100
vlogic_group logic_group_source 0 pwl(0 0 2u 0 2.001u {vdd} 6.5u {vdd} 6.501u 0 11.5u 0 11.501u {vdd})
rlogic_group logic_group_source logic_group 100
vlogic_seg4 logic_seg4_source 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 6.5u 0 6.501u {vdd} 12u {vdd} 12.001u 0)
rlogic_seg4 logic_seg4_source logic_seg4 100
vlogic_seg6 logic_seg6_source 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.5u {vdd} 3.501u 0)
rlogic_seg6 logic_seg6_source logic_seg6 100
vlogic_seg0 logic_seg0_source 0 pwl(0 0 3.5u 0 3.501u {vdd} 4.5u {vdd} 4.501u 0 13u 0 13.001u {vdd})
rlogic_seg0 logic_seg0_source logic_seg0 100
vlogic_seg8 logic_seg8_source 0 pwl(0 0 4.5u 0 4.501u {vdd} 6.5u {vdd} 6.501u 0)
rlogic_seg8 logic_seg8_source logic_seg8 100
vlogic_seg2 logic_seg2_source 0 pwl(0 0 12u 0 12.001u {vdd} 12.5u {vdd} 12.501u 0)
rlogic_seg2 logic_seg2_source logic_seg2 100
vlogic_seg1 logic_seg1_source 0 pwl(0 0 12.5u 0 12.501u {vdd} 13u {vdd} 13.001u 0)
rlogic_seg1 logic_seg1_source logic_seg1 100
vlogic_tap0 logic_tap0_source 0 pwl(0 {vdd} 13u {vdd} 13.001u 0)
rlogic_tap0 logic_tap0_source logic_tap0 100
vlogic_tap4 logic_tap4_source 0 pwl(0 0 13u 0 13.001u {vdd})
rlogic_tap4 logic_tap4_source logic_tap4 100

* SWITCH DRIVERS
* as many drivers per line as the converter uses
xdrive_reset0 logic_reset reset reset_b vdd vss switch_driver
xdrive_reset1 logic_reset reset reset_b vdd vss switch_driver
xdrive_sample0 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample1 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample2 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample3 logic_sample sample sample_b vdd vss switch_driver
xdrive_group_pos0 logic_group group_pos0 group_pos0_b vdd vss switch_driver
xdrive_group_pos1 logic_group group_pos1 group_pos1_b vdd vss switch_driver
xdrive_group_pos2 logic_group group_pos2 group_pos2_b vdd vss switch_driver
xdrive_group_pos3 logic_group group_pos3 group_pos3_b vdd vss switch_driver
xdrive_group_neg0 logic_group group_neg0 group_neg0_b vdd vss switch_driver
xdrive_group_neg1 logic_group group_neg1 group_neg1_b vdd vss switch_driver
xdrive_group_neg2 logic_group group_neg2 group_neg2_b vdd vss switch_driver
xdrive_group_neg3 logic_group group_neg3 group_neg3_b vdd vss switch_driver
xdrive_pos_even_seg0 logic_seg0 pos_even_seg0 pos_even_seg0_b vdd vss switch_driver
xdrive_pos_odd_seg0 logic_seg0 pos_odd_seg0 pos_odd_seg0_b vdd vss switch_driver
xdrive_neg_even_seg0 logic_seg0 neg_even_seg0 neg_even_seg0_b vdd vss switch_driver
xdrive_neg_odd_seg0 logic_seg0 neg_odd_seg0 neg_odd_seg0_b vdd vss switch_driver
xdrive_pos_even_seg1 logic_seg1 pos_even_seg1 pos_even_seg1_b vdd vss switch_driver
xdrive_pos_odd_seg1 logic_seg1 pos_odd_seg1 pos_odd_seg1_b vdd vss switch_driver
xdrive_neg_even_seg1 logic_seg1 neg_even_seg1 neg_even_seg1_b vdd vss switch_driver
xdrive_neg_odd_seg1 logic_seg1 neg_odd_seg1 neg_odd_seg1_b vdd vss switch_driver
xdrive_pos_even_seg2 logic_seg2 pos_even_seg2 pos_even_seg2_b vdd vss switch_driver
xdrive_pos_odd_seg2 logic_seg2 pos_odd_seg2 pos_odd_seg2_b vdd vss switch_driver
xdrive_neg_even_seg2 logic_seg2 neg_even_seg2 neg_even_seg2_b vdd vss switch_driver
xdrive_neg_odd_seg2 logic_seg2 neg_odd_seg2 neg_odd_seg2_b vdd vss switch_driver
xdrive_pos_even_seg4 logic_seg4 pos_even_seg4 pos_even_seg4_b vdd vss switch_driver
xdrive_pos_odd_seg4 logic_seg4 pos_odd_seg4 pos_odd_seg4_b vdd vss switch_driver
xdrive_neg_even_seg4 logic_seg4 neg_even_seg4 neg_even_seg4_b vdd vss switch_driver
xdrive_neg_odd_seg4 logic_seg4 neg_odd_seg4 neg_odd_seg4_b vdd vss switch_driver
xdrive_pos_even_seg6 logic_seg6 pos_even_seg6 pos_even_seg6_b vdd vss switch_driver
xdrive_pos_odd_seg6 logic_seg6 pos_odd_seg6 pos_odd_seg6_b vdd vss switch_driver
xdrive_neg_even_seg6 logic_seg6 neg_even_seg6 neg_even_seg6_b vdd vss switch_driver
xdrive_neg_odd_seg6 logic_seg6 neg_odd_seg6 neg_odd_seg6_b vdd vss switch_driver
xdrive_pos_even_seg8 logic_seg8 pos_even_seg8 pos_even_seg8_b vdd vss switch_driver
xdrive_pos_odd_seg8 logic_seg8 pos_odd_seg8 pos_odd_seg8_b vdd vss switch_driver
xdrive_neg_even_seg8 logic_seg8 neg_even_seg8 neg_even_seg8_b vdd vss switch_driver
xdrive_neg_odd_seg8 logic_seg8 neg_odd_seg8 neg_odd_seg8_b vdd vss switch_driver
xdrive_pos_even_tap0 logic_tap0 pos_even_tap0 pos_even_tap0_b vdd vss switch_driver
xdrive_pos_odd_tap0 logic_tap0 pos_odd_tap0 pos_odd_tap0_b vdd vss switch_driver
xdrive_neg_even_tap0 logic_tap0 neg_even_tap0 neg_even_tap0_b vdd vss switch_driver
xdrive_neg_odd_tap0 logic_tap0 neg_odd_tap0 neg_odd_tap0_b vdd vss switch_driver
xdrive_pos_even_tap4 logic_tap4 pos_even_tap4 pos_even_tap4_b vdd vss switch_driver
xdrive_pos_odd_tap4 logic_tap4 pos_odd_tap4 pos_odd_tap4_b vdd vss switch_driver
xdrive_neg_even_tap4 logic_tap4 neg_even_tap4 neg_even_tap4_b vdd vss switch_driver
xdrive_neg_odd_tap4 logic_tap4 neg_odd_tap4 neg_odd_tap4_b vdd vss switch_driver

* GAIN REPLICA
* a second comparator, set after the transient to the settled common mode, gives the preamp gain
vgain_pos gain_pos_source 0 dc 0.75 ac 0.5
rgain_pos gain_pos_source gain_inp 1k
vgain_neg gain_neg_source 0 dc 0.75 ac 0.5 180
rgain_neg gain_neg_source gain_inn 1k
xcomparator_gain gain_inp gain_inn vss vss vss vss vss high vss gain_comp vdd vss comparator

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref_in) v(top_pos) v(top_neg) v(xcomparator.prep) v(xcomparator.pren)
+ v(xcomparator_gain.prep) v(xcomparator_gain.pren)
+ v(xdac_pos.bottom0) v(xdac_pos.bottom1) v(xdac_pos.bottom2) v(xdac_pos.bottom3)
+ v(xdac_neg.bottom0) v(xdac_neg.bottom1) v(xdac_neg.bottom2) v(xdac_neg.bottom3)
+ v(pos64) v(pos128) v(pos160) v(pos192) v(neg64) v(neg96) v(neg128) v(neg192) v(pos72) v(neg184)
+ v(xmux_pos.even_group1_position4) v(xmux_pos.even_group2_position4)
+ v(xmux_neg.even_group1_position4) v(xmux_neg.even_group2_position4)
* A 3 ns step limit reads the quarter-LSB crossings within 1 ns of a 1 ns limit at
* tt and ss_hot. At 5 ns they came 3 ns early, and at 10 ns 15 ns early.
tran 1n 14u 0 3n

* FINAL VALUES AND ATTENUATION
let difference = v(xcomparator.prep) - v(xcomparator.pren)
meas tran out_final avg difference from=3.4u to=3.5u
meas tran top_before avg v(top_pos) from=2.45u to=2.5u
meas tran top_after avg v(top_pos) from=3.4u to=3.5u
meas tran bottom_before avg v(xdac_pos.bottom0) from=2.45u to=2.5u
meas tran bottom_after avg v(xdac_pos.bottom0) from=3.4u to=3.5u
meas tran top_neg_after avg v(top_neg) from=3.4u to=3.5u
let attenuation = (top_after - top_before) / (bottom_after - bottom_before)
let common_mode = (top_after + top_neg_after) / 2
let error = abs(difference - out_final)

* DC ERROR OF THE BOTTOM PLATES
* Each plate at the end of each code's window, against node k of an ideal ladder
* from the ladder's own pin and against the ladder node it is switched to.
compose window_end values 2.5e-6 3.5e-6 4.5e-6 6.5e-6
compose node_pos values 128 160 64 192
compose node_neg values 128 96 192 64
let dc_error = 0
let path_error = 0
let window = 0
while window < 4
  let stop = window_end[window]
  let start = stop - 0.1e-6
  meas tran dc_vref avg v(vref_in) from=$&start to=$&stop
  let ideal_pos = dc_vref * node_pos[window] / 256
  let ideal_neg = dc_vref * node_neg[window] / 256
  let k = node_pos[window]
  meas tran dc_tap_pos avg v(pos$&k) from=$&start to=$&stop
  let k = node_neg[window]
  meas tran dc_tap_neg avg v(neg$&k) from=$&start to=$&stop
  let plate_number = 0
  foreach plate xdac_pos.bottom0 xdac_pos.bottom1 xdac_pos.bottom2 xdac_pos.bottom3 xdac_neg.bottom0 xdac_neg.bottom1 xdac_neg.bottom2 xdac_neg.bottom3
    meas tran dc_plate avg v($plate) from=$&start to=$&stop
    if plate_number < 4
      let ideal = ideal_pos
      let tap = dc_tap_pos
    else
      let ideal = ideal_neg
      let tap = dc_tap_neg
    end
    let dc_error = max(dc_error, abs(dc_plate - ideal))
    let path_error = max(path_error, abs(dc_plate - tap))
    let plate_number = plate_number + 1
  end
  let tap_pos_mv = 1e3 * (dc_tap_pos - ideal_pos)
  let tap_neg_mv = 1e3 * (dc_tap_neg - ideal_neg)
  let plate_neg_mv = 1e3 * (dc_plate - ideal_neg)
  let bus_neg_mv = 1e3 * (dc_plate - dc_tap_neg)
  echo "window $&window: ladder taps $&tap_pos_mv mV and $&tap_neg_mv mV off the ideal, negative group 3 plate $&plate_neg_mv mV, $&bus_neg_mv mV off its tap"
  let window = window + 1
end
let dc_error_mv = 1e3 * dc_error
let path_error_mv = 1e3 * path_error

* BIT-4 STEP OF THE SECOND FRAME
meas tran out_final_second avg difference from=13.9u to=14u
meas tran top_before_second avg v(top_pos) from=12.95u to=13u
meas tran top_after_second avg v(top_pos) from=13.9u to=14u
meas tran bottom_before_second avg v(xdac_pos.bottom0) from=12.95u to=13u
meas tran bottom_after_second avg v(xdac_pos.bottom0) from=13.9u to=14u
meas tran top_neg_after_second avg v(top_neg) from=13.9u to=14u
meas tran stale_pos_group1 avg v(xmux_pos.even_group1_position4) from=12.95u to=13u
meas tran stale_pos_group2 avg v(xmux_pos.even_group2_position4) from=12.95u to=13u
meas tran stale_neg_group1 avg v(xmux_neg.even_group1_position4) from=12.95u to=13u
meas tran stale_neg_group2 avg v(xmux_neg.even_group2_position4) from=12.95u to=13u
meas tran target_pos avg v(pos72) from=13.9u to=14u
meas tran target_neg avg v(neg184) from=13.9u to=14u
let attenuation_second = (top_after_second - top_before_second) / (bottom_after_second - bottom_before_second)
let common_mode_second = (top_after_second + top_neg_after_second) / 2
let error_second = abs(difference - out_final_second)

* PREAMP GAIN AT THE SETTLED COMMON MODES
setplot tran1
alter vgain_pos dc = common_mode
alter vgain_neg dc = common_mode
ac lin 1 1k 1k
let gain = mag(v(xcomparator_gain.prep) - v(xcomparator_gain.pren))
let gain_real = real(gain)
set gain_value = "$&gain_real"
setplot tran1
alter vgain_pos dc = common_mode_second
alter vgain_neg dc = common_mode_second
ac lin 1 1k 1k
let gain = mag(v(xcomparator_gain.prep) - v(xcomparator_gain.pren))
let gain_real = real(gain)
set gain_second = "$&gain_real"

* SETTLING TO A QUARTER LSB AT THE PREAMP OUTPUT
setplot tran1
let limit = $gain_value * attenuation * 0.29297e-3
meas tran settled when error = limit cross=last from=2.5u to=3.5u
let bit2_ns = (settled - 2.501e-6) * 1e9
let limit_second = $gain_second * attenuation_second * 0.29297e-3
meas tran settled_second when error_second = limit_second cross=last from=13u to=14u
let bit4_ns = (settled_second - 13.001e-6) * 1e9
let time_ns = max(bit2_ns, bit4_ns)
echo "bit 2: attenuation a: $&attenuation, preamp gain: $gain_value, common mode: $&common_mode V"
echo "bit 4: attenuation a: $&attenuation_second, preamp gain: $gain_second, common mode: $&common_mode_second V"
echo "bit 4: stale position-4 nodes at $&stale_pos_group1 V and $&stale_pos_group2 V against a tap at $&target_pos V (positive), at $&stale_neg_group1 V and $&stale_neg_group2 V against $&target_neg V (negative)"
echo "worst bottom plate off its ladder node: $&path_error_mv mV"
echo "bit2_ns = $&bit2_ns"
echo "bit4_ns = $&bit4_ns"
echo "time_ns = $&time_ns"
echo "dc_error_mv = $&dc_error_mv"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
