sample switch time constant over the input range

* SUPPLIES
vsupply vdd 0 {vdd}
* Fixed control lines are tied to high. A net named vdd late in a long instance
* line is read as the parameter and left floating near mid-supply.
vhigh high 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref_in 50

* INPUTS
* level plus a 10 mV step with a 1 ns edge, opposite on the two sides, through 1 kohm
vinput_pos vinp_level 0 0.6
vstep_pos vinp_source vinp_level pulse(-5m 5m 50n 1n 1n 1 2)
rinput_pos vinp_source vinp 1k
vinput_neg vinn_level 0 0.6
vstep_neg vinn_source vinn_level pulse(5m -5m 50n 1n 1n 1 2)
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

* MULTIPLEXERS
* both sides on tap index 64, as the sequencer leaves them in track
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
+ vss vss vss vss high vss vss vss vss high high high high vss high high high high high vss vss vss
+ vss vss vss vss vss high high high high high high high vss vss vss vss high vss vss vss vss high
+ high high high vss high high high high even_pos odd_pos tap_mux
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
+ vss vss vss vss high vss vss vss vss high high high high vss high high high high high vss vss vss
+ vss vss vss vss vss high high high high high high high vss vss vss vss high vss vss vss vss high
+ high high high vss high high high high even_neg odd_neg tap_mux

* ARRAYS
* in track, sample switches and top-plate reset on, groups open
xdac_pos vinp even_pos odd_pos lp160 top_pos high vss high vss vss high vss high vss high vss high
+ vss high vss high vss high vss high vdd vss cap_dac
xdac_neg vinn even_neg odd_neg ln160 top_neg high vss high vss vss high vss high vss high vss high
+ vss high vss high vss high vss high vdd vss cap_dac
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

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdac_pos.bottom0) v(top_pos) v(xdac_neg.bottom0) v(top_neg)

* TIME CONSTANT AT EACH LEVEL
* The time from the source edge to 63 % of the step across the array. The top
* plates settle through node 160 and the reset switch at every level alike, so
* only the change over the levels counts. The final value is read 3.35 us after
* the edge, over ten time constants of the reset at ss_cold and ss_hot. Steps of
* 3 ns gave the figures of 1 ns steps to 0.001 ns at ss_hot, and a 6 ns step limit
* those of 3 ns steps to 0.002 ns at ss_cold and ss_hot. The positive side
* steps up and the negative side down, and the reset switch settles the two
* directions apart, so each side's change is taken on its own.
* rising[k] and falling[k] belong to the input level k of either side
let rising = vector(5)
let falling = vector(5)
let index = 0
foreach level 0.3 0.45 0.6 0.75 0.9
  alter vinput_pos dc = $level
  alter vinput_neg dc = 1.2 - $level
  tran 3n 3.5u 0 6n
  * A transient cut short leaves its windows unmeasured
  let stop_time = time[length(time) - 1]
  if stop_time < 3.49e-6
    echo "transient stopped at $&stop_time s at $level V"
    quit 1
  end
  let across_pos = v(xdac_pos.bottom0) - v(top_pos)
  let across_neg = v(xdac_neg.bottom0) - v(top_neg)
  let tau_pos = 0
  let tau_neg = 0
  meas tran pos_start avg across_pos from=30n to=50n
  meas tran pos_end avg across_pos from=3.4u to=3.5u
  meas tran neg_start avg across_neg from=30n to=50n
  meas tran neg_end avg across_neg from=3.4u to=3.5u
  let pos_mark = pos_start + 0.632 * (pos_end - pos_start)
  let neg_mark = neg_start + 0.632 * (neg_end - neg_start)
  meas tran tau_pos when across_pos = pos_mark cross=1
  meas tran tau_neg when across_neg = neg_mark cross=1
  if tau_pos <= 50e-9
    echo "no crossing on the positive side at $level V"
    quit 1
  end
  if tau_neg <= 50e-9
    echo "no crossing on the negative side at $level V"
    quit 1
  end
  let tau_pos = tau_pos - 50.5e-9
  let tau_neg = tau_neg - 50.5e-9
  echo "level $level V: tau $&tau_pos s positive, $&tau_neg s negative"
  set pos_value = "$&tau_pos"
  set neg_value = "$&tau_neg"
  setplot const
  let rising[index] = $pos_value
  let falling[4 - index] = $neg_value
  let index = index + 1
end
if index <> 5
  echo "tracking ran $&index of 5 levels"
  quit 1
end

* CHANGE PER SIDE AND SPLIT BETWEEN SIDES
let rising_ns = 1e9 * (vecmax(rising) - vecmin(rising))
let falling_ns = 1e9 * (vecmax(falling) - vecmin(falling))
let delta_tau_ns = max(rising_ns, falling_ns)
let side_difference_ns = 1e9 * vecmax(abs(rising - falling))
let rising_low = vecmin(rising)
let rising_high = vecmax(rising)
let falling_low = vecmin(falling)
let falling_high = vecmax(falling)
echo "positive side, rising: tau from $&rising_low s to $&rising_high s, $&rising_ns ns"
echo "negative side, falling: tau from $&falling_low s to $&falling_high s, $&falling_ns ns"
echo "delta_tau_ns = $&delta_tau_ns"
echo "side_difference_ns = $&side_difference_ns"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
