noise of the DAC path at the comparator input, estimate from .noise

* SUPPLIES
vsupply vdd 0 {vdd}
* Fixed control lines are tied to high. A net named vdd late in a long instance
* line is read as the parameter and left floating near mid-supply.
vhigh high 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref_in 50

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

* MULTIPLEXERS
* Both sides on tap position 0. Segment 4 gives tap index 64, ladder node 128, the
* calibration level. Segments 0 and 8 give the ends of the ladder, where the tap gate
* junctions on the bus sit at other voltages.
vsegment0 seg0 0 0
vsegment0_b segb0 0 {vdd}
vsegment4 seg4 0 {vdd}
vsegment4_b segb4 0 0
vsegment8 seg8 0 0
vsegment8_b segb8 0 {vdd}
xmux_pos vdd vss
+ lp64 lp65 lp66 lp67 lp68 lp69 lp70 lp71 lp72 lp73 lp74 lp75 lp76 lp77 lp78 lp79 lp80 lp81
+ lp82 lp83 lp84 lp85 lp86 lp87 lp88 lp89 lp90 lp91 lp92 lp93 lp94 lp95 lp96 lp97 lp98 lp99
+ lp100 lp101 lp102 lp103 lp104 lp105 lp106 lp107 lp108 lp109 lp110 lp111 lp112 lp113 lp114
+ lp115 lp116 lp117 lp118 lp119 lp120 lp121 lp122 lp123 lp124 lp125 lp126 lp127 lp128 lp129
+ lp130 lp131 lp132 lp133 lp134 lp135 lp136 lp137 lp138 lp139 lp140 lp141 lp142 lp143 lp144
+ lp145 lp146 lp147 lp148 lp149 lp150 lp151 lp152 lp153 lp154 lp155 lp156 lp157 lp158 lp159
+ lp160 lp161 lp162 lp163 lp164 lp165 lp166 lp167 lp168 lp169 lp170 lp171 lp172 lp173 lp174
+ lp175 lp176 lp177 lp178 lp179 lp180 lp181 lp182 lp183 lp184 lp185 lp186 lp187 lp188 lp189
+ lp190 lp191 lp192 lp193 high vss vss vss vss vss vss vss vss high high high high high high high
+ seg0 vss vss vss seg4 vss vss vss seg8 segb0 high high high segb4 high high high segb8 high vss vss vss
+ vss vss vss vss vss high high high high high high high seg0 vss vss vss seg4 vss vss vss seg8 segb0
+ high high high segb4 high high high segb8 even_pos odd_pos tap_mux
xmux_neg vdd vss
+ ln192 ln191 ln190 ln189 ln188 ln187 ln186 ln185 ln184 ln183 ln182 ln181 ln180 ln179 ln178
+ ln177 ln176 ln175 ln174 ln173 ln172 ln171 ln170 ln169 ln168 ln167 ln166 ln165 ln164 ln163
+ ln162 ln161 ln160 ln159 ln158 ln157 ln156 ln155 ln154 ln153 ln152 ln151 ln150 ln149 ln148
+ ln147 ln146 ln145 ln144 ln143 ln142 ln141 ln140 ln139 ln138 ln137 ln136 ln135 ln134 ln133
+ ln132 ln131 ln130 ln129 ln128 ln127 ln126 ln125 ln124 ln123 ln122 ln121 ln120 ln119 ln118
+ ln117 ln116 ln115 ln114 ln113 ln112 ln111 ln110 ln109 ln108 ln107 ln106 ln105 ln104 ln103
+ ln102 ln101 ln100 ln99 ln98 ln97 ln96 ln95 ln94 ln93 ln92 ln91 ln90 ln89 ln88 ln87 ln86
+ ln85 ln84 ln83 ln82 ln81 ln80 ln79 ln78 ln77 ln76 ln75 ln74 ln73 ln72 ln71 ln70 ln69 ln68
+ ln67 ln66 ln65 ln64 ln63 high vss vss vss vss vss vss vss vss high high high high high high high
+ seg0 vss vss vss seg4 vss vss vss seg8 segb0 high high high segb4 high high high segb8 high vss vss vss
+ vss vss vss vss vss high high high high high high high seg0 vss vss vss seg4 vss vss vss seg8 segb0
+ high high high segb4 high high high segb8 even_neg odd_neg tap_mux

* ARRAYS
* held after sampling, every group on the even bus, top plates open
xdac_pos vinp even_pos odd_pos lp160 top_pos vss high vss high high vss high vss high vss high vss
+ vss high vss high vss high vss high vdd vss cap_dac
xdac_neg vinn even_neg odd_neg ln160 top_neg vss high vss high high vss high vss high vss high vss
+ vss high vss high vss high vss high vdd vss cap_dac
* UNDRAWN ROUTES
* estimates of the wiring outside the array: buses from the multiplexers, input lines
cbus_even_pos even_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_pos odd_pos vss 20f ; undrawn route, bus from the multiplexer
cbus_even_neg even_neg vss 20f ; undrawn route, bus from the multiplexer
cbus_odd_neg odd_neg vss 20f ; undrawn route, bus from the multiplexer
cinput_pos vinp vss 10f ; undrawn route, input line
cinput_neg vinn vss 10f ; undrawn route, input line
vinput_pos vinp 0 0.6
vinput_neg vinn 0 0.6

* TOP-PLATE BIAS
* 1 Gohm holds the floating plates at the reset level for the operating point,
* against the input pair gate leakage at 105 C, and puts its own noise below the sweep.
vhold hold 0 0.75
rhold_pos hold top_pos 1e9
rhold_neg hold top_neg 1e9
.nodeset v(top_pos)=0.75 v(top_neg)=0.75 v(clean_pos)=0.75 v(clean_neg)=0.75

* COMPARATOR
* strobe low and trim at mid code
xcomparator top_pos top_neg vss vss vss vss vss high vss comp vdd vss comparator
ctop_pos top_pos vss 15f ; undrawn route to the comparator
ctop_neg top_neg vss 15f ; undrawn route to the comparator

* REFERENCE COMPARATOR
* The same comparator fed from noiseless array capacitance alone. Its output noise is
* taken from the first, which leaves the DAC path's share.
xcap_pos_a clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_b clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_c clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_d clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_e clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_f clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_g clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_pos_h clean_pos clean_bottom_pos cap_cmim w=7u l=7u
xcap_neg_a clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_b clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_c clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_d clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_e clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_f clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_g clean_neg clean_bottom_neg cap_cmim w=7u l=7u
xcap_neg_h clean_neg clean_bottom_neg cap_cmim w=7u l=7u
vclean_pos clean_bottom_pos 0 dc 0 ac 0.5
vclean_neg clean_bottom_neg 0 dc 0 ac 0.5 180
rclean_pos hold clean_pos 1e9
rclean_neg hold clean_neg 1e9
xcomparator_clean clean_pos clean_neg vss vss vss vss vss high vss clean_comp vdd vss comparator
ctop_clean_pos clean_pos vss 15f ; the same wire load
ctop_clean_neg clean_neg vss 15f ; the same wire load

.control
set num_threads=1

* PREAMP GAIN AND TOP-PLATE ATTENUATION
op
let supply = v(high)
set supply = "$&supply"
ac lin 1 1k 1k
let gain = real(mag(v(xcomparator_clean.prep) - v(xcomparator_clean.pren)) / mag(v(clean_pos) - v(clean_neg)))
let attenuation = real(mag(v(clean_pos) - v(clean_neg)))
set gain = "$&gain"
set attenuation = "$&attenuation"
echo "preamp gain $gain, attenuation a $attenuation"

* OUTPUT NOISE WITHOUT THE DAC PATH
noise v(xcomparator_clean.prep, xcomparator_clean.pren) vclean_pos dec 20 1k 10g
let preamp_only = onoise_total
set preamp_only = "$&preamp_only"

* OUTPUT NOISE WITH THE DAC PATH AT TAP INDEX 64, 0 AND 128
set worst = 0
foreach index 64 0 128
  if $index = 0
    alter vsegment4 dc = 0
    alter vsegment4_b dc = $supply
    alter vsegment0 dc = $supply
    alter vsegment0_b dc = 0
  end
  if $index = 128
    alter vsegment0 dc = 0
    alter vsegment0_b dc = $supply
    alter vsegment8 dc = $supply
    alter vsegment8_b dc = 0
  end
  * A failed operating point falls back to a transient one, which leaves the held
  * plates wherever the ramp put them. No figure is printed then.
  op
  let held = abs(v(top_pos) - 0.75) + abs(v(top_neg) - 0.75) + abs(v(clean_pos) - 0.75) + abs(v(clean_neg) - 0.75)
  if held > 50e-3
    echo "tap index $index: top plates off the reset level by $&held V"
    quit 1
  end
  * both buses on their taps, which shows the segment lines took the new index
  let k = 64 + $index
  let tap_pos = v(lp$&k)
  let k = 192 - $index
  let tap_neg = v(ln$&k)
  let bus_off = abs(v(even_pos) - tap_pos) + abs(v(even_neg) - tap_neg)
  if bus_off > 1e-3
    echo "tap index $index: buses off their taps by $&bus_off V"
    quit 1
  end
  set tap_pos = "$&tap_pos"
  set tap_neg = "$&tap_neg"
  noise v(xcomparator.prep, xcomparator.pren) vclean_pos dec 20 1k 10g
  let total = onoise_total
  let index_uv = 1e6 * sqrt(total^2 - $preamp_only^2) / $gain / $attenuation
  echo "tap index $index, buses at $tap_pos V and $tap_neg V: output noise $&total V with the DAC path and $preamp_only V without, $&index_uv uV at the input"
  if index_uv > $worst
    set worst = "$&index_uv"
  end
end

* DIFFERENTIAL INPUT REFERRED
* worst of the three tap indexes, estimate from .noise
let input_uv = $worst
echo "input_uv = $&input_uv"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
