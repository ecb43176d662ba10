switch driver edge into nine group switches
.param level=0.3

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* a 1 ns edge through 100 Ohm, as the sequencer's bridge gives in spice/sar_adc.sp
vin insrc 0 pulse(0 {vdd} 5n 1n 1n 30n 80n)
rin insrc in 100
xdut in out outb vdd vss switch_driver

* LINE ESTIMATES
* the undrawn gate lines of spice/sar_adc.sp
cwire_out out vss 10f
cwire_outb outb vss 10f

* NINE TG_C
* group switches as in spice/cap_dac.sp, bus and plate sides at one end of the
* tap range, 0.3 V (slowest out) or 0.9 V (slowest outb)
vbus bus 0 {level}
vplate plate 0 {level}
xn1 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn2 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn3 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp3 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn4 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn5 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp5 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn6 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp6 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn7 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp7 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn8 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp8 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn9 bus out plate vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp9 bus outb plate vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out) v(outb) v(vdd)
tran 0.01n 70n

* EDGES
* in rises at 5 ns (out rises, outb falls) and falls at 36 ns. Each measure starts
* from a zero it must overwrite, so a failed one gives no figure.
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
set low = "$&low"
set high = "$&high"
let out_rise = 0
let out_fall = 0
let outb_rise = 0
let outb_fall = 0
meas tran out_rise trig v(out) val=$low rise=1 targ v(out) val=$high rise=1
meas tran out_fall trig v(out) val=$high fall=1 targ v(out) val=$low fall=1
meas tran outb_fall trig v(outb) val=$high fall=1 targ v(outb) val=$low fall=1
meas tran outb_rise trig v(outb) val=$low rise=1 targ v(outb) val=$high rise=1
let edges = vector(4)
let edges[0] = out_rise
let edges[1] = out_fall
let edges[2] = outb_rise
let edges[3] = outb_fall
echo "out rise $&out_rise s, fall $&out_fall s; outb rise $&outb_rise s, fall $&outb_fall s"
if vecmin(edges) > 0
  let edge_ns = 1e9*vecmax(edges)
  echo "edge_ns = $&edge_ns"
else
  echo "no edge figure: an edge did not cross 10% and 90%"
end

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
