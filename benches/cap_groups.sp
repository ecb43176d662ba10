group capacitances of one array against 4:2:1:1, from the top-plate current

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* ARRAY
* Held after sampling: sample and reset open, the input at mid-scale. The top plate is
* held at the reset level by a source whose current gives each group's capacitance.
xdac vin even odd vcm top vss high vss high
+ ge0 geb0 ge1 geb1 ge2 geb2 ge3 geb3 go0 gob0 go1 gob1 go2 gob2 go3 gob3 vdd vss cap_dac
vinput vin 0 0.6
vreset vcm 0 0.75
vtop top 0 dc 0.75 ac 0
veven even 0 dc 0.6 ac 0
vodd odd 0 dc 0.6 ac 0

* GROUP SELECTS
* every group on the odd bus to begin with
vge0 ge0 0 0
vgeb0 geb0 0 {vdd}
vgo0 go0 0 {vdd}
vgob0 gob0 0 0
vge1 ge1 0 0
vgeb1 geb1 0 {vdd}
vgo1 go1 0 {vdd}
vgob1 gob1 0 0
vge2 ge2 0 0
vgeb2 geb2 0 {vdd}
vgo2 go2 0 {vdd}
vgob2 gob2 0 0
vge3 ge3 0 0
vgeb3 geb3 0 {vdd}
vgo3 go3 0 {vdd}
vgob3 gob3 0 0

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* GROUP CAPACITANCE
* group g alone on the even bus, driven at ac 1, the rest on the odd bus at ac ground
alter veven acmag = 1
let groups = vector(4)
foreach g 0 1 2 3
  alter vge$g dc = $supply
  alter vgeb$g dc = 0
  alter vgo$g dc = 0
  alter vgob$g dc = $supply
  ac lin 1 100k 100k
  let c = abs(imag(i(vtop))) / (2*pi*100e3)
  set c = "$&c"
  destroy all
  let groups[$g] = $c
  alter vge$g dc = 0
  alter vgeb$g dc = $supply
  alter vgo$g dc = $supply
  alter vgob$g dc = 0
end

* TOP PLATE TO GROUND
* the whole plate driven, every bus at ac ground, less the four groups
alter veven acmag = 0
alter vtop acmag = 1
ac lin 1 100k 100k
let whole = abs(imag(i(vtop))) / (2*pi*100e3)
set whole = "$&whole"
destroy all

* FIGURES
let units = vector(4)
let units[0] = 4
let units[1] = 2
let units[2] = 1
let units[3] = 1
let total = groups[0] + groups[1] + groups[2] + groups[3]
let unit = total / 8
let group0_ff = 1e15 * groups[0]
let group1_ff = 1e15 * groups[1]
let group2_ff = 1e15 * groups[2]
let group3_ff = 1e15 * groups[3]
let top_ff = 1e15 * ($whole - total)
let ratio0 = groups[0] / unit
let ratio1 = groups[1] / unit
let ratio2 = groups[2] / unit
let ratio3 = groups[3] / unit
let errors = 100 * abs(groups / (unit * units) - 1)
let ratio_error_percent = vecmax(errors)
echo "group0_ff = $&group0_ff"
echo "group1_ff = $&group1_ff"
echo "group2_ff = $&group2_ff"
echo "group3_ff = $&group3_ff"
echo "top_ff = $&top_ff"
echo "ratio0 = $&ratio0"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "ratio_error_percent = $&ratio_error_percent"

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
