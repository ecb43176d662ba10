comparator decision time at 1 mV overdrive
.param vdiff=0 code0=0 code1=0 code2=0 code3=0 code4=1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* each top plate is 0.6 pF held from a 0.75 V tap through 3 kOhm
vinp srcp 0 {0.75 + vdiff/2}
vinn srcn 0 {0.75 - vdiff/2}
rinp srcp inp 3k
rinn srcn inn 3k
xcinp inp vss cap_cmim w=20u l=20u
xcinn inn vss cap_cmim w=20u l=20u

* STROBE
* rises at 20 ns through the same driver as in the converter and stays high
* for 200 ns. Each transient stops at 50 ns, so a latch still undecided 30 ns
* after the strobe gives no time and fails the run.
vstrobe strobesrc 0 pulse(0 {vdd} 20n 1n 1n 200n 400n)
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM CODE 16
vcode0 codesrc0 0 {code0*vdd}
vcode1 codesrc1 0 {code1*vdd}
vcode2 codesrc2 0 {code2*vdd}
vcode3 codesrc3 0 {code3*vdd}
vcode4 codesrc4 0 {code4*vdd}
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
save v(comp) v(vdd) v(strobe) v(xdut.setp) v(xdut.setn)

* TRIP POINT
* The overdrive is taken from the trip point, so the offset of the nominal
* circuit and the half-step trim bias do not add to it.
set low = -0.02
set high = 0.02
repeat 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam vdiff = $middle
  reset
  tran 0.5n 50n
  let last = length(time) - 1
  if v(comp)[last] > v(vdd)[last]/2
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let trip = ($low + $high)/2

* BOTH SIGNS OF OVERDRIVE
* Strobe until the latch buffer outputs split by half the supply, slower sign kept.
* Each run is a fresh plot, and each measure starts from a zero it must overwrite,
* so a failed measure leaves no old value behind. The split is looked for after the
* strobe edge only. A latch that decides while the strobe is low has split before it,
* which once read as a negative decision time.
let worst = -1e9
set decided = 1
foreach sign 1 -1
  let drive = trip + $sign*1e-3
  alterparam vdiff = $&drive
  reset
  tran 0.02n 50n
  let either = abs(v(xdut.setp) - v(xdut.setn))
  let half = 0.5*v(vdd)
  let start = 0
  let first = 0
  meas tran start when v(strobe)=half rise=1
  set after = "$&start"
  meas tran first when either=half rise=1 td=$after
  let last = length(time) - 1
  * comp = 1 when the positive input wins
  let right = 0
  if v(comp)[last] > v(vdd)[last]/2
    if $sign > 0
      let right = 1
    end
  else
    if $sign < 0
      let right = 1
    end
  end
  if start = 0
    echo "overdrive $sign mV: no strobe edge"
    set decided = 0
  else
    if first <= start
      echo "overdrive $sign mV: no split after the strobe"
      set decided = 0
    else
      if right = 0
        echo "overdrive $sign mV: wrong decision"
        set decided = 0
      else
        let delay = (first - start)*1e9
        echo "overdrive $sign mV: $&delay ns"
        if delay > worst
          let worst = delay
        end
      end
    end
  end
  destroy all
end
let trip_mv = 1000*trip
echo "trip point at code 16: $&trip_mv mV"
if $decided = 1
  echo "time_ns = $&worst"
else
  echo "no decision time, see above"
end

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
