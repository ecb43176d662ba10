comparator input-referred noise, estimate from .noise
.include spice/comparator.sp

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
vhold hold 0 0.75
rholdp hold inp 1e9
rholdn hold inn 1e9
.nodeset v(inp)=0.75 v(inn)=0.75

* STROBE LOW, LATCH IN RESET
vstrobe strobesrc 0 0
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* COMPARATOR AT TRIM CODE 16
xdut inp inn strobe vss vss vss vss vdd vss comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

* LATCH PAIR AT THE START OF INTEGRATION
* one half of the strongarm input pair with its tail switch on, gate at the preamp output
xpair vdd xdut.prep pairtail vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpairtail pairtail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross vdd vdd pairtail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEMPERATURE PROBE
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1

* PREAMP GAIN
* A failed operating point falls back to a transient one, which leaves the held
* inputs wherever the ramp put them. No figure is printed then.
op
let held = abs(v(inp) - 0.75) + abs(v(inn) - 0.75)
if held > 25e-3
  echo "inputs off the hold level by $&held V"
  quit 1
end
let pair_gm_id = @n.xpair.nsg13_lv_nmos[gm] / abs(@n.xpair.nsg13_lv_nmos[ids])
let integration = pair_gm_id * @n.xcross.nsg13_lv_nmos[vth]
set integration = "$&integration"
set kelvin = "$&v(kelvin)"
ac lin 1 1k 1k
let gain = mag(v(xdut.prep) - v(xdut.pren)) / mag(v(inp) - v(inn))
let gain_dc = real(gain)
set gain = "$&gain_dc"

* PREAMP NOISE AT THE OUTPUT, REFERRED THROUGH THE GAIN
noise v(xdut.prep, xdut.pren) vbottomp dec 20 1k 10g
setplot noise2
let preamp_uv = 1e6 * onoise_total / $gain

* LATCH NOISE
* kT/C of 10 fF on each integration node, referred to the latch input through
* the integration gain gm/ID x Vth of the cross pair, then through the preamp.
let latch_node = sqrt(2 * 1.380649e-23 * $kelvin / 10e-15)
let latch_uv = 1e6 * latch_node / $integration / $gain
let input_uv = sqrt(preamp_uv^2 + latch_uv^2)
echo "preamp gain $gain, latch integration gain $integration"
echo "estimate, preamp $&preamp_uv uV and latch $&latch_uv uV rms"
echo "input_uv = $&input_uv"
.endc
.end
