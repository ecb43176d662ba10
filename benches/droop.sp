top-plate droop at full-scale input, with code 512 held and over one conversion

* SUPPLIES
vsupply vdd 0 {vdd}
* Fixed control lines are tied to high. A net named vdd late in a long instance
* line is read as the parameter and left floating near mid-supply.
vhigh high 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref_in 50

* INPUTS
* positive full scale, 1.2 V differential
vinput_pos vinp_source 0 0.9
rinput_pos vinp_source vinp 1k
vinput_neg vinn_source 0 0.3
rinput_neg vinn_source vinn 1k

* LADDERS
xladder_pos
+ vref_in vss lp63 lp64 lp65 lp66 lp67 lp68 lp69 lp70 lp71 lp72 lp73 lp74 lp75 lp76 lp77
+ lp78 lp79 lp80 lp81 lp82 lp83 lp84 lp85 lp86 lp87 lp88 lp89 lp90 lp91 lp92 lp93 lp94 lp95
+ lp96 lp97 lp98 lp99 lp100 lp101 lp102 lp103 lp104 lp105 lp106 lp107 lp108 lp109 lp110
+ lp111 lp112 lp113 lp114 lp115 lp116 lp117 lp118 lp119 lp120 lp121 lp122 lp123 lp124 lp125
+ lp126 lp127 lp128 lp129 lp130 lp131 lp132 lp133 lp134 lp135 lp136 lp137 lp138 lp139 lp140
+ lp141 lp142 lp143 lp144 lp145 lp146 lp147 lp148 lp149 lp150 lp151 lp152 lp153 lp154 lp155
+ lp156 lp157 lp158 lp159 lp160 lp161 lp162 lp163 lp164 lp165 lp166 lp167 lp168 lp169 lp170
+ lp171 lp172 lp173 lp174 lp175 lp176 lp177 lp178 lp179 lp180 lp181 lp182 lp183 lp184 lp185
+ lp186 lp187 lp188 lp189 lp190 lp191 lp192 lp193 ref_ladder
xladder_neg
+ vref_in vss ln63 ln64 ln65 ln66 ln67 ln68 ln69 ln70 ln71 ln72 ln73 ln74 ln75 ln76 ln77
+ ln78 ln79 ln80 ln81 ln82 ln83 ln84 ln85 ln86 ln87 ln88 ln89 ln90 ln91 ln92 ln93 ln94 ln95
+ ln96 ln97 ln98 ln99 ln100 ln101 ln102 ln103 ln104 ln105 ln106 ln107 ln108 ln109 ln110
+ ln111 ln112 ln113 ln114 ln115 ln116 ln117 ln118 ln119 ln120 ln121 ln122 ln123 ln124 ln125
+ ln126 ln127 ln128 ln129 ln130 ln131 ln132 ln133 ln134 ln135 ln136 ln137 ln138 ln139 ln140
+ ln141 ln142 ln143 ln144 ln145 ln146 ln147 ln148 ln149 ln150 ln151 ln152 ln153 ln154 ln155
+ ln156 ln157 ln158 ln159 ln160 ln161 ln162 ln163 ln164 ln165 ln166 ln167 ln168 ln169 ln170
+ ln171 ln172 ln173 ln174 ln175 ln176 ln177 ln178 ln179 ln180 ln181 ln182 ln183 ln184 ln185
+ ln186 ln187 ln188 ln189 ln190 ln191 ln192 ln193 ref_ladder

* BUSES
* Ideal sources at the ladder node that each bus selects, in place of the
* multiplexers. Nothing of the multiplexers touches a top plate, and after a
* trial sequence their buses settle over microseconds by some tens of microvolts,
* which would read as droop.
vindex_even_pos index_even_pos 0 pwl(0 128 8u 128 8.001u 160 8.5u 160 8.501u 176 9u 176 9.001u 184 9.5u 184 9.501u 188 10u 188 10.001u 190 10.5u 190 10.501u 192 12.5u 192 12.501u 128)
bbus_even_pos even_pos 0 v = v(vref_in) * v(index_even_pos) / 256
vindex_odd_pos index_odd_pos 0 pwl(0 129 8u 129 8.001u 161 8.5u 161 8.501u 177 9u 177 9.001u 185 9.5u 185 9.501u 189 10u 189 10.001u 191 11u 191 11.001u 193 12.5u 193 12.501u 129)
bbus_odd_pos odd_pos 0 v = v(vref_in) * v(index_odd_pos) / 256
vindex_even_neg index_even_neg 0 pwl(0 128 8u 128 8.001u 96 8.5u 96 8.501u 80 9u 80 9.001u 72 9.5u 72 9.501u 68 10u 68 10.001u 66 10.5u 66 10.501u 64 12.5u 64 12.501u 128)
bbus_even_neg even_neg 0 v = v(vref_in) * v(index_even_neg) / 256
vindex_odd_neg index_odd_neg 0 pwl(0 127 8u 127 8.001u 95 8.5u 95 8.501u 79 9u 79 9.001u 71 9.5u 71 9.501u 67 10u 67 10.001u 65 12.5u 65 12.501u 127)
bbus_odd_neg odd_neg 0 v = v(vref_in) * v(index_odd_neg) / 256

* ARRAYS
xdac_pos vinp even_pos odd_pos lp160 top_pos sample sample_b reset reset_b
+ group_pos_even group_pos_even_b group_pos_even1 group_pos_even1_b group_pos_even group_pos_even_b
+ group_pos_even group_pos_even_b group_pos_odd group_pos_odd_b group_pos_odd1 group_pos_odd1_b
+ group_pos_odd group_pos_odd_b group_pos_odd group_pos_odd_b vdd vss cap_dac
xdac_neg vinn even_neg odd_neg ln160 top_neg sample sample_b reset reset_b
+ group_neg_even0 group_neg_even0_b group_neg_even group_neg_even_b group_neg_even group_neg_even_b
+ group_neg_even group_neg_even_b group_neg_odd0 group_neg_odd0_b group_neg_odd group_neg_odd_b
+ group_neg_odd group_neg_odd_b group_neg_odd group_neg_odd_b vdd vss cap_dac
* UNDRAWN ROUTES
* estimates of the wiring outside the array: buses from the multiplexers, input lines
cbus_even_pos even_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_pos odd_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_even_neg even_neg vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_neg odd_neg vss 20f ; undrawn route, bus from the multiplexer
cinput_pos vinp vss 10f ; undrawn route, input line
cinput_neg vinn vss 10f ; undrawn route, input line
ctop_pos top_pos vss 15f ; undrawn route to the comparator
ctop_neg top_neg vss 15f ; undrawn route to the comparator

* COMPARATOR
* strobe low and trim at mid code
xcomparator top_pos top_neg vss vss vss vss vss high vss comp vdd vss comparator

* CONTROL SEQUENCE
* Reset opens at 1.5 us, sample at 1.75 us, and the groups close on code 512 at
* 2 us, which holds the negative plate near 1.02 V, the worst case of this input.
* From 8 us the trials of a full-scale input follow every 0.5 us as the sequencer
* takes them, each bit kept: 768, 896, 960, 992, 1008, 1016, 1020, 1022 and 1023
* from 12 us. The last decision falls at 12.25 us, and at 12.5 us, where the
* frame ends, both DACs go back to code 512.
*
*   code   positive even, odd   negative even, odd   groups to hi
*   512       128   129            128   127
*   768       160   161             96    95
*   896       176   177             80    79
*   960       184   185             72    71
*   992       188   189             68    67
*   1008      190   191             66    65
*   1016      192   191             64    65
*   1020      192   193             64    65
*   1022      192   193             64    65         negative group 0
*   1023      192   193             64    65         positive group 1, negative group 0
*
* The groups at lo sit on the bus at the lower ladder node on the positive side
* and at the higher one on the negative side.
vlogic_reset logic_reset_source 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rlogic_reset logic_reset_source logic_reset 100
vlogic_sample logic_sample_source 0 pwl(0 {vdd} 1.75u {vdd} 1.751u 0)
rlogic_sample logic_sample_source logic_sample 100
vlogic_group_pos_even logic_group_pos_even_source 0 pwl(0 0 2u 0 2.001u {vdd} 10.5u {vdd} 10.501u 0 11u 0 11.001u {vdd})
rlogic_group_pos_even logic_group_pos_even_source logic_group_pos_even 100
vlogic_group_pos_even1 logic_group_pos_even1_source 0 pwl(0 0 2u 0 2.001u {vdd} 10.5u {vdd} 10.501u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0 12.5u 0 12.501u {vdd})
rlogic_group_pos_even1 logic_group_pos_even1_source logic_group_pos_even1 100
vlogic_group_pos_odd logic_group_pos_odd_source 0 pwl(0 0 10.5u 0 10.501u {vdd} 11u {vdd} 11.001u 0)
rlogic_group_pos_odd logic_group_pos_odd_source logic_group_pos_odd 100
vlogic_group_pos_odd1 logic_group_pos_odd1_source 0 pwl(0 0 10.5u 0 10.501u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd} 12.5u {vdd} 12.501u 0)
rlogic_group_pos_odd1 logic_group_pos_odd1_source logic_group_pos_odd1 100
vlogic_group_neg_even0 logic_group_neg_even0_source 0 pwl(0 0 2u 0 2.001u {vdd} 10.5u {vdd} 10.501u 0 11.5u 0 11.501u {vdd})
rlogic_group_neg_even0 logic_group_neg_even0_source logic_group_neg_even0 100
vlogic_group_neg_even logic_group_neg_even_source 0 pwl(0 0 2u 0 2.001u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd})
rlogic_group_neg_even logic_group_neg_even_source logic_group_neg_even 100
vlogic_group_neg_odd0 logic_group_neg_odd0_source 0 pwl(0 0 10.5u 0 10.501u {vdd} 11.5u {vdd} 11.501u 0)
rlogic_group_neg_odd0 logic_group_neg_odd0_source logic_group_neg_odd0 100
vlogic_group_neg_odd logic_group_neg_odd_source 0 pwl(0 0 10.5u 0 10.501u {vdd} 12.5u {vdd} 12.501u 0)
rlogic_group_neg_odd logic_group_neg_odd_source logic_group_neg_odd 100

* SWITCH DRIVERS
* as many drivers on reset and sample as the converter uses, one per group line shape
xdrive_reset0 logic_reset reset reset_b vdd vss switch_driver
xdrive_reset1 logic_reset reset reset_b vdd vss switch_driver
xdrive_sample0 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample1 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample2 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample3 logic_sample sample sample_b vdd vss switch_driver
xdrive_group_pos_even logic_group_pos_even group_pos_even group_pos_even_b vdd vss switch_driver
xdrive_group_pos_even1 logic_group_pos_even1 group_pos_even1 group_pos_even1_b vdd vss switch_driver
xdrive_group_pos_odd logic_group_pos_odd group_pos_odd group_pos_odd_b vdd vss switch_driver
xdrive_group_pos_odd1 logic_group_pos_odd1 group_pos_odd1 group_pos_odd1_b vdd vss switch_driver
xdrive_group_neg_even0 logic_group_neg_even0 group_neg_even0 group_neg_even0_b vdd vss switch_driver
xdrive_group_neg_even logic_group_neg_even group_neg_even group_neg_even_b vdd vss switch_driver
xdrive_group_neg_odd0 logic_group_neg_odd0 group_neg_odd0 group_neg_odd0_b vdd vss switch_driver
xdrive_group_neg_odd logic_group_neg_odd group_neg_odd group_neg_odd_b vdd vss switch_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(top_pos) v(top_neg)
* Steps of 10 ns give the figures of 2 ns steps to 0.0001 mV at ff_hot_low, in a
* fifth of the time.
tran 10n 13u
* A transient cut short leaves its windows unmeasured
let stop_time = time[length(time) - 1]
if stop_time < 12.99e-6
  echo "transient stopped at $&stop_time s"
  quit 1
end
let difference = v(top_pos) - v(top_neg)

* HOLD AT CODE 512 OVER 5.5 US
* A bound that no conversion reaches, from 0.5 us after the groups close
meas tran pos_start avg v(top_pos) from=2.45u to=2.55u
meas tran pos_end avg v(top_pos) from=7.9u to=8u
meas tran neg_start avg v(top_neg) from=2.45u to=2.55u
meas tran neg_end avg v(top_neg) from=7.9u to=8u
meas tran hold_start avg difference from=2.45u to=2.55u
meas tran hold_end avg difference from=7.9u to=8u
let pos_mv = 1e3 * (pos_end - pos_start)
let neg_mv = 1e3 * (neg_end - neg_start)
let top_mv = 1e3 * abs(hold_end - hold_start)

* OVER ONE CONVERSION
* Only the bottom plates move while the top plates float, so with no leakage the
* plate difference comes back once the DACs are back on code 512. Its change
* from 7.95 us to 12.95 us is the charge lost over the trials and 0.5 us at code
* 512, as in a frame from the end of sampling to the last decision. The frame's
* first 0.5 us near the reset level is left out, and 0.25 us near balance after
* the last decision is counted in its place.
meas tran conversion_end avg difference from=12.9u to=13u
let conversion_mv = 1e3 * abs(conversion_end - hold_end)
echo "positive plate at $&pos_start V drifts $&pos_mv mV, negative plate at $&neg_start V drifts $&neg_mv mV"
echo "top_mv = $&top_mv"
echo "conversion_mv = $&conversion_mv"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
