comparator offset, trim search and residual
.param vdiff=0 code0=0 code1=0 code2=0 code3=0 code4=0 half=0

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
vstrobe strobesrc 0 pulse(0 {vdd} 2n 1n 1n 40n 100n)
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM CODE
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
vhalf halfsrc 0 {half*vdd}
rhalf halfsrc trim_half 100

* COMPARATOR AND ITS LOAD
xdut inp inn strobe trim0 trim1 trim2 trim3 trim4 trim_half comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(comp) v(vdd)

* TRIP POINTS AT CODES 0, 15, 16 AND 31, THEN THE SEARCH, THEN THE RESIDUAL
* Each decision is one strobe from a fresh operating point at a fixed input,
* so the preamp needs no settling between steps. Code 99 stands for the search.
set trimcode = 0
set codes = ( 0 15 16 31 99 )
foreach code $codes
  set use = $code
  alterparam half = 0
  if $code = 99
    * search as the sequencer runs it, trim_half low, MSB first, keep on comp = 1
    alterparam vdiff = 0
    set found = 0
    foreach bit 4 3 2 1 0
      let trial = $found + 2^$bit
      set trial = $&trial
      let b0 = floor($trial/1)%2
      let b1 = floor($trial/2)%2
      let b2 = floor($trial/4)%2
      let b3 = floor($trial/8)%2
      let b4 = floor($trial/16)%2
      alterparam code0 = $&b0
      alterparam code1 = $&b1
      alterparam code2 = $&b2
      alterparam code3 = $&b3
      alterparam code4 = $&b4
      reset
      tran 0.1n 20n
      let last = length(time) - 1
      if v(comp)[last] > v(vdd)[last]/2
        set found = $trial
      end
      destroy all
    end
    set trimcode = $found
    set use = $found
    * half step switched in after the search, as from cal_done on
    alterparam half = 1
  end
  let b0 = floor($use/1)%2
  let b1 = floor($use/2)%2
  let b2 = floor($use/4)%2
  let b3 = floor($use/8)%2
  let b4 = floor($use/16)%2
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  alterparam code2 = $&b2
  alterparam code3 = $&b3
  alterparam code4 = $&b4
  * bisection of the differential input, comp = 1 puts the trip point below
  set low = -0.032
  set high = 0.032
  repeat 11
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 0.1n 20n
    let last = length(time) - 1
    if v(comp)[last] > v(vdd)[last]/2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = 1000*($low + $high)/2
  set trip$code = $&trip
end

* FIGURES IN MV
* The step is the mean over the whole code range. The MSB transition, code 15 to 16,
* is where unit mismatch shows first, and must stay positive and within two steps.
let untrimmed = ($trip15 + $trip16)/2
let step = ($trip31 - $trip0)/31
let msb = $trip16 - $trip15
let below = untrimmed - $trip0
let above = $trip31 - untrimmed
let range = below
if above < below
  let range = above
end
let msb_ratio = msb/step
let untrimmed_abs = abs(untrimmed)
let residual_signed = $trip99
let residual_abs = abs(residual_signed)
echo "untrimmed_mv = $&untrimmed_abs"
echo "residual_mv = $&residual_abs"
echo "residual_signed_mv = $&residual_signed"
echo "trim_step_mv = $&step"
echo "trim_msb_mv = $&msb"
echo "trim_msb_ratio = $&msb_ratio"
echo "trim_range_mv = $&range"
echo "trim_code = $trimcode"
.endc
.end
