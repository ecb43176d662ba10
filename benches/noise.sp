comparator input-referred noise, estimate from .noise
.param cm=0.75

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* Each input is a held top plate, 0.6 pF of array driven on its bottom plate.
* The 1 Gohm hold puts most of its own noise below the 1 kHz start of the sweep and
* still holds the plate against the gate leakage of the input pair at 105 C. What
* it leaves above 1 kHz adds to the figure.
vbottomp bottomp 0 dc 0 ac 0.5
vbottomn bottomn 0 dc 0 ac 0.5 180
xcinp inp bottomp cap_cmim w=20u l=20u
xcinn inn bottomn cap_cmim w=20u l=20u
vhold hold 0 {cm}
rholdp hold inp 1e9
rholdn hold inn 1e9
.nodeset v(inp)=0.75 v(inn)=0.75

* STROBE LOW, LATCH IN RESET
vstrobe strobesrc 0 0
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* COMPARATOR AT TRIM CODE 16, HALF STEP IN
xdut inp inn strobe vss vss vss vss vdd vdd comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

* LATCH NODE PROBES
* Zero-valued sources, given an AC current one at a time, so that the capacitance of
* each integration node is read from the netlist under test, extracted or not.
iprobep 0 xdut.latchp dc 0 ac 0
iproben 0 xdut.latchn dc 0 ac 0

* LATCH PAIR AT THE START OF INTEGRATION
* one half of the strongarm input pair with its tail switch on, gate at the preamp output
xpair vdd xdut.prep pairtail vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpairtail pairtail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross vdd vdd pairtail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEMPERATURE PROBE
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1

* OPERATING POINT
* A failed operating point falls back to a transient one, which leaves the held
* inputs wherever the ramp put them. No figure is printed then.
op
let held = abs(v(inp) - 0.75) + abs(v(inn) - 0.75)
if held > 25e-3
  echo "inputs off the hold level by $&held V"
  quit 1
end
let pair_gm = @n.xpair.nsg13_lv_nmos[gm]
let pair_gm_id = pair_gm / abs(@n.xpair.nsg13_lv_nmos[ids])
let pair_sid = @n.xpair.nsg13_lv_nmos[sid]
let integration = pair_gm_id * @n.xcross.nsg13_lv_nmos[vth]
set integration = "$&integration"
set kelvin = "$&v(kelvin)"
let excess = pair_sid / (4 * 1.380649e-23 * $kelvin * pair_gm)
set excess = "$&excess"

* PREAMP GAIN
ac lin 1 1k 1k
let gain = mag(v(xdut.prep) - v(xdut.pren)) / mag(v(inp) - v(inn))
let gain_dc = real(gain)
set gain = "$&gain_dc"

* LATCH NODE CAPACITANCE
alter vbottomp acmag=0
alter vbottomn acmag=0
alter iprobep acmag=1
ac lin 1 10meg 10meg
let cap_p = imag(1/v(xdut.latchp)) / (2*pi*10e6)
set cap_p = "$&cap_p"
alter iprobep acmag=0
alter iproben acmag=1
ac lin 1 10meg 10meg
let cap_n = imag(1/v(xdut.latchn)) / (2*pi*10e6)
set cap_n = "$&cap_n"
if $cap_p <= 0
  echo "no capacitance read at latchp"
  quit 1
end
if $cap_n <= 0
  echo "no capacitance read at latchn"
  quit 1
end
alter iproben acmag=0
alter vbottomp acmag=0.5
alter vbottomn acmag=0.5

* PREAMP NOISE AT THE OUTPUT, REFERRED THROUGH THE GAIN
* the integrated plot is the current one after the analysis
noise v(xdut.prep, xdut.pren) vbottomp dec 20 1k 10g
let preamp_uv = 1e6 * onoise_total / $gain

* LATCH NOISE
* Two terms on each node, referred through the integration gain G = gm/ID x Vth of
* the cross pair. The reset kT/C gives 2kT/(C G^2) at the latch input. The input pair's
* channel noise, integrated over the window C Vth/I, gives 4kT gamma/(G C), about 2 gamma G
* times the first. C is the harmonic mean of the two nodes, gamma the pair's own
* sid/(4kT gm).
let boltzmann = 1.380649e-23
let cap_latch = 2 / (1/$cap_p + 1/$cap_n)
let reset_v2 = 2 * boltzmann * $kelvin / (cap_latch * $integration^2)
let pair_v2 = 4 * boltzmann * $kelvin * $excess / ($integration * cap_latch)
let latch_uv = 1e6 * sqrt(reset_v2 + pair_v2) / $gain
let reset_uv = 1e6 * sqrt(reset_v2) / $gain
let pair_uv = 1e6 * sqrt(pair_v2) / $gain
let input_uv = sqrt(preamp_uv^2 + latch_uv^2)
let cap_p_ff = 1e15 * $cap_p
let cap_n_ff = 1e15 * $cap_n
echo "preamp gain $gain, latch integration gain $integration, pair gamma $excess"
echo "latch nodes $&cap_p_ff fF (latchp) and $&cap_n_ff fF (latchn)"
echo "estimate, preamp $&preamp_uv uV, latch reset $&reset_uv uV, latch pair $&pair_uv uV rms"
set input_uv = "$&input_uv"
set latch_uv = "$&latch_uv"
set preamp_uv = "$&preamp_uv"
set cap_p_ff = "$&cap_p_ff"
set cap_n_ff = "$&cap_n_ff"

* PREAMP GAIN OVER THE TOP-PLATE COMMON MODE
* A conversion keeps the top plates near 0.75 V, since both sides step together.
foreach level 700 750 800 850
  let level_v = $level/1000
  set level_v = "$&level_v"
  alterparam cm = $level_v
  reset
  op
  let held = abs(v(inp) - $level_v) + abs(v(inn) - $level_v)
  if held > 25e-3
    echo "inputs off the hold level by $&held V at $level mV"
    quit 1
  end
  ac lin 1 1k 1k
  let gain_cm = mag(v(xdut.prep) - v(xdut.pren)) / mag(v(inp) - v(inn))
  let gain_cm = real(gain_cm)
  echo "preamp_gain_cm$level = $&gain_cm"
  destroy all
end

echo "latchp_ff = $cap_p_ff"
echo "latchn_ff = $cap_n_ff"
echo "preamp_uv = $preamp_uv"
echo "latch_uv = $latch_uv"
echo "input_uv = $input_uv"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
