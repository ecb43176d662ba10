comparator offset, trim search and residual

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* each top plate is 0.6 pF held from a 0.75 V tap through 3 kOhm
* vinp and vinn each hold half the difference, set by alter between runs
vcommon common 0 0.75
vinp srcp common 0
vinn common srcn 0
rinp srcp inp 3k
rinn srcn inn 3k
xcinp inp vss cap_cmim w=20u l=20u
xcinn inn vss cap_cmim w=20u l=20u

* STROBE
* Each run starts from an operating point, so nothing moves before the strobe,
* which rises at 0.5 ns. comp is read at 6.5 ns. A run ends in a decision
* when the latch outputs lie more than half the supply apart and comp is within
* a quarter of the supply of a rail, and any other run stops the bench.
* Steps of up to 1 ns let the solver stride over the quiet tail after a decision.
* Every trip point came out in the same cell as with 0.1 ns at tt, ss_hot and ff_hot.
vstrobe strobesrc 0 pulse(0 {vdd} 0.5n 1n 1n 40n 100n)
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM CODE
* levels set by alter between runs
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 0
vcode4 codesrc4 0 0
rcode0 codesrc0 trim0 100
rcode1 codesrc1 trim1 100
rcode2 codesrc2 trim2 100
rcode3 codesrc3 trim3 100
rcode4 codesrc4 trim4 100
vhalf halfsrc 0 0
rhalf halfsrc trim_half 100

* COMPARATOR AND ITS LOAD
xdut inp inn strobe trim0 trim1 trim2 trim3 trim4 trim_half comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

* LATCH AT REST
* Newton from the default guess fails on the latch at rest after 100 iterations,
* and gmin stepping then takes 85 more. With these nodes at their rest levels
* Newton converges in about 30, to the same operating point.
.nodeset v(xdut.clock)=0 v(xdut.clockb)={vdd} v(xdut.latchp)={vdd} v(xdut.latchn)={vdd}
+ v(xdut.outp)={vdd} v(xdut.outn)={vdd} v(xdut.hold)=0 v(xdut.held)={vdd}

.control
set num_threads=1
* Trapezoidal integration takes about a fifth fewer steps through the latch's
* regeneration than gear. Against gear every trip point came out in the same
* cell or the next one, on two samples at each corner.
option method=trap reltol=1e-4
save v(comp) v(vdd) v(xdut.outp) v(xdut.outn)
let supply = @vdd[dc]

* TRIP POINTS AT CODES 15, 16, 0 AND 31, THEN THE SEARCH, THEN THE RESIDUAL
* Each decision is one strobe from a fresh operating point at a fixed input,
* so the preamp needs no settling between steps. Code 99 stands for the search.
* Codes 15 and 16 and the residual are bisected to cells of 1/32 mV. Codes 0
* and 31 only set the step and the range, and stop at cells of 1/4 mV. Each
* code has one grid, placed from the trip points already found, and after
* code 15 a narrower window on it around a guess, so a trip point lands in the
* same cell whatever window holds it. A trip point in the first or last cell
* of its window may lie outside it, and stops the run. In the 80 runs of the
* CI run of f04c8c5 every trip point lay at least 1.3 mV inside its window at
* code 16, 0.59 mV at the residual and 12 mV at codes 0 and 31.
set trimcode = 0
set codes = ( 15 16 0 31 99 )
foreach code $codes
  set use = $code
  set half = 0
  if $code = 99
    * search as the sequencer runs it, trim_half low, MSB first, keep on comp = 1
    alter vinp dc = 0
    alter vinn dc = 0
    alter vhalf dc = 0
    set found = 0
    foreach bit 4 3 2 1 0
      let trial = $found + 2^$bit
      set trial = $&trial
      foreach line 0 1 2 3 4
        let level = supply*(floor($trial/2^$line)%2)
        alter vcode$line dc = $&level
      end
      tran 0.1n 6.5n 0 1n
      let last = length(time) - 1
      let split = abs(v(xdut.outp)[last] - v(xdut.outn)[last])
      if split lt v(vdd)[last]/2
        echo "offset bench failed: latch undecided at the end of the run at code $trial"
        quit 1
      end
      let margin = abs(v(comp)[last] - v(vdd)[last]/2)
      if margin lt v(vdd)[last]/4
        echo "offset bench failed: comp between levels at the end of the run at code $trial"
        quit 1
      end
      if v(comp)[last] > v(vdd)[last]/2
        set found = $trial
      end
      destroy all
    end
    set trimcode = $found
    set use = $found
    * half step switched in after the search, as from cal_done on
    set half = 1
  end
  let cell = 1/32000
  if $code = 15
    * untrimmed offset, within 16 mV
    set grid_low = -0.016
    let grid_steps = 10
    let first = 0
    let steps = 10
  end
  if $code = 16
    * grid from 2 mV below to 6 mV above code 15, as the MSB transition is
    * positive and within two steps
    * window from 5/8 mV below to 27/8 mV above code 15, as the MSB transition
    * lay between 0.75 and 2 mV in CI
    let edge = $trip_low15 - 0.002
    set grid_low = $&edge
    let grid_steps = 8
    let first = 44
    let steps = 7
  end
  if $code = 0
    * grid up to 128 mV below code 15
    * window from 40 mV below to 24 mV above 15 MSB transitions below code 15
    * The outer steps are longer than the MSB transition at ff_hot, which put
    * code 0 up to 17 mV below this guess in CI.
    let edge = $trip_high15 - 0.128
    set grid_low = $&edge
    let cell = 1/4000
    let grid_steps = 9
    let guess = ($trip15 - 15*($trip16 - $trip15) - 40)/1000
    let first = floor((guess - $grid_low)/cell)
    let steps = 8
  end
  if $code = 31
    * grid up to 128 mV above code 16
    * window from 20 mV below to 44 mV above 15 MSB transitions above code 16,
    * as code 31 lay up to 23 mV above this guess at ff_hot in CI
    set grid_low = $trip_low16
    let cell = 1/4000
    let grid_steps = 9
    let guess = ($trip16 + 15*($trip16 - $trip15) - 20)/1000
    let first = floor((guess - $grid_low)/cell)
    let steps = 8
  end
  if $code = 99
    * grid within 4 mV of zero
    * window from 9/8 mV below to 7/8 mV above the trip point at the found
    * code and half step as guessed from codes 15 and 16, which it missed by
    * at most 0.5 mV in CI
    set grid_low = -0.004
    let grid_steps = 8
    let guess = ($trip15 + ($trimcode - 15 + 1/2)*($trip16 - $trip15) - 1.125)/1000
    let first = floor((guess - $grid_low)/cell)
    let steps = 6
  end
  let edge = $grid_low + cell*2^grid_steps
  set grid_high = $&edge
  * window within the grid
  if first < 0
    let first = 0
  end
  if first > 2^grid_steps - 2^steps
    let first = 2^grid_steps - 2^steps
  end
  let edge = $grid_low + cell*first
  set window_low = $&edge
  let edge = $grid_low + cell*(first + 2^steps)
  set window_high = $&edge
  set low = $window_low
  set high = $window_high
  foreach line 0 1 2 3 4
    let level = supply*(floor($use/2^$line)%2)
    alter vcode$line dc = $&level
  end
  let level = supply*$half
  alter vhalf dc = $&level
  * bisection of the differential input, comp = 1 puts the trip point below
  let low_index = first
  let high_index = first + 2^steps
  while high_index - low_index > 1
    let index = (low_index + high_index)/2
    * input at that cell edge as the bisection of the whole grid reaches it
    * Inputs are rounded to six digits at each halving, so only this path
    * gives a cell edge the same value whatever window holds it.
    let node_low = 0
    let node_high = 2^grid_steps
    set node_low_value = $grid_low
    set node_high_value = $grid_high
    let node = -1
    while node <> index
      let node = (node_low + node_high)/2
      let middle = ($node_low_value + $node_high_value)/2
      set middle = $&middle
      if index > node
        let node_low = node
        set node_low_value = $middle
      else
        let node_high = node
        set node_high_value = $middle
      end
    end
    let side = $middle/2
    alter vinp dc = $&side
    alter vinn dc = $&side
    tran 0.1n 6.5n 0 1n
    let last = length(time) - 1
    let split = abs(v(xdut.outp)[last] - v(xdut.outn)[last])
    if split lt v(vdd)[last]/2
      echo "offset bench failed: latch undecided at the end of the run at code $use, input $middle V"
      quit 1
    end
    let margin = abs(v(comp)[last] - v(vdd)[last]/2)
    if margin lt v(vdd)[last]/4
      echo "offset bench failed: comp between levels at the end of the run at code $use, input $middle V"
      quit 1
    end
    if v(comp)[last] > v(vdd)[last]/2
      let high_index = index
      set high = $middle
    else
      let low_index = index
      set low = $middle
    end
    destroy all
  end
  if low_index = first
    echo "offset bench failed: trip point at code $use at or below the window from $window_low V"
    quit 1
  end
  if high_index = first + 2^steps
    echo "offset bench failed: trip point at code $use at or above the window up to $window_high V"
    quit 1
  end
  let trip = 1000*($low + $high)/2
  set trip$code = $&trip
  set trip_low$code = $low
  set trip_high$code = $high
  echo "trip point at code $use, half step $half: $&trip mV"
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

* CPU OF THIS RUN
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
