comparator supply coupling onto the preamp outputs, ac
.param avdd=1 ain=0

* SUPPLIES
* VDD carries the ac source in the first run only
vdd vdd 0 dc {vdd} ac {avdd}
vss vss 0 0

* INPUTS
* each top plate is 0.6 pF held at 0.75 V through 3 kOhm, as in the decision bench,
* with a differential ac source in the second run only
vinp srcp 0 dc 0.75 ac {ain}
vinn srcn 0 dc 0.75 ac {ain} 180
rinp srcp inp 3k
rinn srcn inn 3k
xcinp inp vss cap_cmim w=20u l=20u
xcinn inn vss cap_cmim w=20u l=20u

* STROBE LOW, LATCH IN RESET
vstrobe strobesrc 0 0
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM CODE 16
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 0
vcode4 codesrc4 0 {vdd}
rcode0 codesrc0 trim0 100
rcode1 codesrc1 trim1 100
rcode2 codesrc2 trim2 100
rcode3 codesrc3 trim3 100
rcode4 codesrc4 trim4 100

* COMPARATOR AND ITS LOAD
xdut inp inn strobe trim0 trim1 trim2 trim3 trim4 vss comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.prep) v(xdut.pren)

* SUPPLY TO OUTPUT DIFFERENCE
* One point a decade from 1 kHz, so the points are 1 kHz, 10 kHz and so on.
ac dec 1 1k 100meg
let supply = mag(v(xdut.prep) - v(xdut.pren))
let frequencies = real(frequency)
let points = length(frequencies)
if points < 6
  echo "supply run stopped after $&points points"
  quit 1
end
* kept as strings, since the plot goes with destroy
let at_1mhz = supply[3]
let at_100mhz = supply[5]
set at_1mhz = "$&at_1mhz"
set at_100mhz = "$&at_100mhz"
destroy all

* DIFFERENTIAL GAIN AT 1 KHZ
alterparam avdd = 0
alterparam ain = 0.5
reset
ac dec 1 1k 100meg
let gain = mag(v(xdut.prep) - v(xdut.pren))
let gain_1khz = gain[0]
if gain_1khz < 1
  echo "differential gain $&gain_1khz below 1, no figure"
  quit 1
end

let ripple_1mhz = 100*$at_1mhz/gain_1khz
let ripple = 100*$at_100mhz/gain_1khz
echo "gain = $&gain_1khz"
echo "ripple_1mhz_percent = $&ripple_1mhz"
echo "ripple_percent = $&ripple"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
