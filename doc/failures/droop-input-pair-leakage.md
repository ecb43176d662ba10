# Held top plate drained by the comparator's input pair

## What we saw
The droop bench at ff_hot_low gave 3.50 mV against the row's 0.3 mV (`signoff sim signoff/sar_adc.toml droop --corner ff_hot_low`, schematic DAC, extracted comparator). The negative plate held near 0.889 V fell by 3.50 mV over the 5.5 us hold, while the positive plate near 0.511 V moved by 0.12 mV.

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| top_mv | 0.514 | 0.075 | 0.224 | 2.694 | 3.496 |

The row misses at tt too. The figures come from `signoff sim signoff/sar_adc.toml droop --corner CORNER` (schematic DAC, extracted comparator). A rerun at this commit gave 3.510 mV at ff_hot_low and 2.707 mV at ff_hot. At ff_hot the positive plate misses on its own as well, rising by 0.36 mV while the negative plate falls by 2.71 mV. At the crossings (`signoff sim design/crossings/crossings.toml droop --corner CORNER`) it gave 0.052 mV at ss_cold_high, 1.744 mV at ff_cold_low, 1.265 mV at ff_cold_high, 3.760 mV at ff_hot_low_wcs and 0.071 mV at ss_cold_bcs. The fast corners miss even at -20 C, as gate tunnelling barely depends on temperature.

These figures, and those of attempts 1 to 10, are the larger drift of the two plates, which is what the droop bench read until the design review of the corners (section 'Droop bench reports the worse plate, not the difference'). The plates drift toward each other, so the comparator sees the sum of the two drifts.

## Cause
The current leaves the plate through the gates of the comparator's input pair. We put 0 V probes in a copy of the run folder (not committed) and read the hold from 3 to 8 us.

| Probe, ff_hot_low, negative side | Current |
|---|---|
| into the comparator's inn | 375 pA |
| into the top-plate reset switch | 1.3 pA |
| into the comparator's inn at the operating point, both plates at 0.748 V | 5.8 pA |

Two mechanisms in the kit's model drain the two plates.

- The winning half (inn high) takes the whole tail current, its load drops so far that its drain (prep, 0.454 V) reaches its source (0.450 V), and the whole channel of 32 um2 sits inverted with 0.44 V of gate to channel. This current scales with gate area.
- The losing half has its gate near 0.51 V and its drain at the preamp output near VDD. The gate to drain overlap tunnels the other way and lifts the positive plate. This current scales with gate width, not area, and grows with VDD, which is why ff_hot misses on the positive plate too.

An operating-point deck of bias and preamp alone, the kit's ff model at 105 C, plates at 0.98 V and 0.52 V, shows both (deck in build/scratch, not committed).

| Corner | winner, into inn | loser, out of inp | prep | pren |
|---|---|---|---|---|
| ff_hot | 1024 pA | 48 pA | 0.491 V | 1.280 V |
| ff_hot_low | 1358 pA | 12 pA | 0.459 V | 0.999 V |

The same deck with a lone 32 um by 1 um half, its gate at 0.889 V and a fixed 8 uA from its source, gives 628 pA with the drain at 0.454 V, 120 pA at 0.6 V, 29 pA at 0.7 V and 16 pA at 0.75 V. The winner leaks little only once its drain is within about 0.2 V of its gate.

### The plate budget
Each plate carries its array (0.59 pF nominal) and its wiring. The plates drift toward each other, so what counts is the current that leaves the upper plate plus the current that enters the lower one. We put 0 V probes on the comparator's inputs and on the top side of the reset switch in a copy of the run folder of the droop bench at ff_hot_low (design of ee18d79, not committed) and read them over the hold.

| Probe, ff_hot_low, design of ee18d79 | upper plate at 1.015 V, out | lower plate at 0.488 V, in |
|---|---|---|
| comparator input | 11.5 pA | 3.6 pA |
| top side of the reset switch | 29.0 pA | 6.6 pA |

Together the 50.7 pA move the plate difference by 0.472 mV over the 5.45 us between the bench's windows, so each plate holds about 0.59 pF in all at this corner. The row's 0.3 mV then allows about 32 pA, and our aim of 0.24 mV about 26 pA, of which the comparator alone takes 15 pA.

- The triode winner absorbs charge from the plate, so the negative plate holds near 0.889 V. With a pair that stays out of triode it holds at 1.015 to 1.02 V.
- At 1.02 V the reset PMOS on the top side of the T-switch has 0.06 V of reverse gate drive. Holding the middle node at the tap does not stop it, since its drain sits 0.27 V below its source and subthreshold current saturates after about 0.1 V.
- On the lower plate the same PMOS has its gate at VDD and its drain near 0.49 V, and its gate overlap tunnels 6.6 pA into the plate. This current goes with the width and not the length. With the drain junction taken out of the device it stays the same, so it is not the junction.

## Attempts
Attempts 4 to 8 changed the preamp only, in a scratch configuration that lists the comparator by its schematic (`signoff sim build/scratch/schem_X.toml droop --corner CORNER`, schematic DAC, schematic comparator, not committed). The schematic baseline there gives 3.627 mV at ff_hot_low. The clamps are sg13_lv_nmos. A follower has its gate on its own side's input and its source on that side's output. A diode pair joins the two outputs, each device with gate and drain on one output.

| Attempt | Change | ff_hot_low | ff_hot |
|---|---|---|---|
| 1 | design as it stands, extracted | 3.496 mV | 2.694 mV |
| 2 | comparator replaced by 150 fF on each plate | 0.05 mV | |
| 3 | top plates reset to ladder node 128 (0.6 V) in place of node 160 | 1.690 mV | |
| 4 | followers 8 um by 0.5 um, drains on vdd | 0.535 mV | |
| 5 | followers 16 um by 1 um, drains on vdd | 0.435 mV | |
| 6 | pair 16 um by 1 um, followers 16 um by 0.5 um with drains on the other side's load midpoint, diode pair 8 um by 1 um | 0.404 mV | 0.295 mV |
| 7 | pair 24 um by 0.4 um, followers 12 um by 0.5 um on the other side's load midpoint, diode pair 16 um by 1 um | 0.323 mV | 0.292 mV |
| 8 | pair 32 um by 0.5 um, followers 8 um by 0.5 um on the other side's load midpoint, diode pair 16 um by 1 um | 0.384 mV | 0.277 mV |

Attempts 2 and 3 were run on copies of the run folder. In attempt 3 the negative plate held at 0.768 V still fell by 1.69 mV and the positive plate at 0.365 V rose by 0.29 mV, and the comparator would lose its 0.75 V input common mode.

In attempts 4 and 5 the negative plate (at 0.981 V and 0.978 V) lost most of the drift, but the followers on the losing side, with gate near 0.52 V and drain on vdd, lifted the positive plate by 0.29 mV and 0.35 mV. Feeding the followers from the other side's load midpoint and adding the diode pair keeps the losing output near 0.98 V in place of VDD. Attempts 6 to 8 are limited by the negative plate at ff_hot_low and the positive plate at ff_hot.

We sized more combinations on the operating-point deck before the transient runs. Each row gives the current into the winner and out of the loser, gate plus clamp, with the plates at 0.995 V and 0.506 V, and the preamp gain at 1 mV.

| Preamp | ff_hot winner | ff_hot loser | ff_hot_low winner | ff_hot_low loser | gain ff_hot_low | gain ss_cold |
|---|---|---|---|---|---|---|
| as drawn | 1214 pA | 53 pA | 1639 pA | 14 pA | 4.87 | 7.06 |
| diode pair 4 um by 1 um alone (plates at 0.889 V) | 29 pA | | 139 pA | | 4.76 | 7.06 |
| attempt 7 | 8.1 pA | 23.8 pA | 13.7 pA | 11.6 pA | 3.38 | 6.82 |
| attempt 8 | 13.9 pA | 22.7 pA | 27.2 pA | 11.6 pA | 3.60 | 6.96 |
| attempt 8 with followers 16 um | 11.2 pA | 33.0 pA | 18.6 pA | 15.9 pA | 3.19 | 6.96 |
| attempt 8 with pair 32 um by 1 um, followers 16 um, diode pair 8 um (plates at 0.98 V and 0.52 V) | 27.0 pA | 32.7 pA | 39.2 pA | 14.6 pA | 3.65 | |
| pair 16 um by 0.4 um, followers 10 um, diode pair 16 um | 7.1 pA | 17.4 pA | 11.8 pA | 8.5 pA | 3.45 | |

Even the 6.4 um2 pair of the last row, 2.2 times today's mismatch sigma, only reaches about 0.27 mV on the positive plate at ff_hot and about 0.29 mV on the negative plate at ff_hot_low, once the DAC's own 7 pA is added and 0.36 pF is taken for the plate. We did not run it as a transient.

A wider follower helps the negative plate at ff_hot_low and costs the positive plate at ff_hot in the same measure, since both its strength and its overlap leakage grow with its width. The losing pair half alone leaks 12 to 16 pA at ff_hot for 24 to 32 um of width with its drain near 0.98 V. On the positive plate the losing half and its follower stay above 20 pA at ff_hot for any pair as wide as today's, and on the negative plate the DAC itself takes about 7 pA of the budget at a 1.0 V level.

We then moved from clamps on the input pair's own inputs to clamps between the preamp outputs, whose gate current goes to the outputs and not to the plates. A cross-coupled follower (drain on vdd, gate on the other output, source on its own output) lifts the winner's drain once the outputs part by a threshold, and a diode pair holds the loser's output down. Sweeps on the operating-point deck gave two more findings.

- At 0.5 um of length the winner's gate current barely grows with width (4.4 to 5.4 pA at ff_hot for 8 to 24 um with the followers), while at 1 um it is about three times larger and at 2 um about nine times.
- The loser's gate current grows with width (about 1.1 pA a micron at ff_hot with the diode pair).

| Attempt | Change | ff_hot_low | ff_hot |
|---|---|---|---|
| 9 | pair 12 um by 0.5 um, followers 8 um by 1 um, diode pair 4 um by 1 um, trim capacitors 1.4 um long, reset PMOS 4 um long, extracted | 0.214 mV | 0.175 mV |
| 10 | attempt 9 with the reset PMOS back at 1 um, extracted | 0.379 mV | 0.177 mV |

Attempt 9 meets the row at every corner (0.014 mV at tt, 0.042 mV at ss_hot). It misses the tracking row, though. The reset PMOS 4 um long slows the top plate in track from 58 ns to 202 ns at ss_cold, and the change of the time constant grows from 2.57 ns to 4.74 ns against at most 3 ns (`signoff sim signoff/sar_adc.toml tracking --corner ss_cold`). The bench steps the two sides in opposite directions, and the rising side settles about 4% slower through the weakly conducting PMOS. The same split shows with the comparator replaced by 30 fF and flips with the sign of the step, so it belongs to the reset switch. A slower reset also lets the tracking lag at 47 kHz reach about 18 mV at the plate, where that nonlinearity would cost linearity, so we kept the 1 um PMOS.

Both reasons were wrong. The 4.74 ns was mostly the split between the rising and the falling side, which the bench then counted as a change with the input level (design review of the corners, section 'Tracking bench mixes the two sides'). The lag's distortion, measured below, stays about 24 dB under the quantisation noise. Attempt 11 retakes this switch with the corrected benches.

The pair of 6 um2 has about 2.2 mV of sigma in the preamp alone at ss_cold, against 0.94 mV for the old 32 um2 (40 samples of a preamp deck with the kit's mismatch models, build/scratch, not committed). The trim capacitors grew from 0.8 um to 1.4 um to cover it. The longer capacitors widened the cell to 155 um, and layout/rules.py then found N+ 22.57 um from a substrate tie in the trim capacitor row (LU.b, at most 20 um, `signoff run signoff/comparator.toml`). A tie pair beside the largest capacitors brought it to 16.66 um.

## The benches, read again
Both benches misread this design. We changed them as follows.

- The droop bench reads the change of top_pos - top_neg over the 5.5 us hold at code 512, in the same windows as before. In the design of ee18d79 that is 0.472 mV at ff_hot_low, against 0.379 mV for the worse plate.
- After the hold it steps both DACs through the trials of a full-scale input as the sequencer takes them, 768 to 1023 every 0.5 us, and back to code 512. With the top plates floating, charge conservation brings the plate difference back to where it was, so what it has changed by is the charge lost over a conversion. The bench prints this as conversion_mv. At ss_cold, where almost nothing leaks, it reads 0.001 mV.
- The droop bench drives the buses from ideal sources at the ladder node each bus selects, in place of the multiplexers, which touch no top plate. In a first form with the multiplexers and the trials before the hold (copy of the run folder, not committed), the negative side's ladder node 128 sat 60 uV below its level of before the trials 0.4 us after them and came back by 37 uV over the next 3.4 us, which read as droop. The hold figures of the two forms agree, 0.474 and 0.472 mV at ff_hot_low and 0.210 mV at ff_hot, and with steps of at most 10 ns the new form took 83.6 s of CPU for all five corners of that design, against 85.8 s for ff_hot_low alone before.
- The tracking bench takes the change over the input levels on each side and reports the larger. The split between the rising and the falling side at the same input level is printed beside it. The bench now reads the settled value 3.35 us after the edge. With the old window at 0.55 to 0.6 us a reset of 300 ns had not settled, and attempt 13 read 0.219 ns in place of 0.587 ns.

## Attempts on the reset switch
From attempt 11 on, the comparator is that of ee18d79 and only the top side of the reset switch changes. Droop is the plate difference (`signoff sim signoff/sar_adc.toml droop --corner ff_hot,ff_hot_low`), and tracking is the change over the levels on each side at ss_cold (`signoff sim signoff/sar_adc.toml tracking --corner ss_cold`), both with the benches of this change.

| Attempt | Top side of the reset switch | ff_hot_low | ff_hot | Rising side, ss_cold | Falling side, ss_cold | Time constant, ss_cold |
|---|---|---|---|---|---|---|
| 10, read again | PMOS 0.4 um by 1 um, NMOS 0.3 um by 0.5 um | 0.4720 mV | 0.2099 mV | 0.605 ns | 0.560 ns | 56 ns |
| 11 | PMOS 0.4 um by 4 um (that of attempt 9), NMOS 0.3 um by 0.5 um | 0.3075 mV | 0.2085 mV | 0.585 ns | 0.541 ns | 180 ns |
| 12 | PMOS 0.15 um by 2 um, NMOS 0.15 um by 0.5 um | 0.2507 mV | 0.1683 mV | 0.582 ns | 0.545 ns | 227 ns |
| 13 | PMOS 0.15 um by 3 um, NMOS 0.15 um by 0.5 um | 0.2292 mV | 0.1681 mV | 0.587 ns | 0.536 ns | 329 ns |
| 14 | two PMOS 0.15 um by 1.5 um in series, NMOS 0.15 um by 0.5 um | 0.2418 mV | 0.1682 mV | 0.577 ns | 0.546 ns | 338 ns |
| 15 | PMOS 0.15 um by 3 um alone | 0.2241 mV | 0.1622 mV | 0.578 ns | 0.546 ns | 332 ns |

The time constant is that of the rising side at 0.3 V. The change per side stays near 0.6 ns whatever the reset switch does, since it comes from the sample switches.

We sized the top side on an operating-point deck first (build/scratch, not committed). Each device sits between a plate source and 0.75 V, with its gate off, at the plate levels of the droop bench. A positive current moves the plate toward the other one. The last column is the resistance at 0.75 V with the gates on.

| Top side | ff_hot_low, upper plate 1.015 V | ff_hot_low, lower plate 0.488 V | ff_hot, upper plate 1.018 V | ff_hot, lower plate 0.489 V | ss_cold, on |
|---|---|---|---|---|---|
| PMOS 0.4/1, NMOS 0.3/0.5 (ee18d79) | 29.1 pA | 6.6 pA | -2.1 pA | 9.4 pA | 70 kOhm |
| PMOS 0.4/4, NMOS 0.3/0.5 | 8.2 pA | 6.6 pA | -2.1 pA | 9.4 pA | 259 kOhm |
| PMOS 0.15/2, NMOS 0.15/0.5 | 8.4 pA | 2.1 pA | -0.4 pA | 3.0 pA | 330 kOhm |
| PMOS 0.15/3, NMOS 0.15/0.5 | 5.7 pA | 2.1 pA | -0.4 pA | 3.0 pA | 487 kOhm |
| PMOS 0.15/3 | 4.9 pA | 2.2 pA | -1.2 pA | 3.1 pA | 491 kOhm |
| PMOS 0.15/4 | 3.6 pA | 2.2 pA | -1.2 pA | 3.1 pA | 650 kOhm |
| two PMOS 0.15/1.5 in series | 4.7 pA | 2.9 pA | -1.8 pA | 3.8 pA | 504 kOhm |
| two PMOS 0.4/2 in series | 5.5 pA | 8.5 pA | -5.3 pA | 11.3 pA | 267 kOhm |

- Length. The upper plate's leakage falls as 1/L, and the resistance grows as L, so length alone trades one for the other.
- Width. The gate overlap current into the lower plate goes with the width, 6.6 pA at 0.4 um and 2.2 pA at 0.15 um. For a given resistance the narrowest device leaks least.
- Series pair. Two devices leak about as much from the upper plate as one of their summed length (4.7 against 4.9 pA). At these lengths the stack effect is small. On the lower plate the node between them floats up to 0.92 V, above both the plate and the middle node, and the pair leaks more (2.9 against 2.2 pA). Attempt 14 confirms it.
- NMOS. At 0.75 V it gets only 0.33 V of gate drive at ss_cold and barely changes the resistance there, while its overlap takes about 0.8 pA from the upper plate at ff_hot_low. Attempt 15 leaves it out and gains 0.005 mV, but the lag's third harmonic then grows by 5 dB (table below), so we keep it.
- Middle hold. It holds the middle node 0.27 V below the upper plate, and subthreshold current saturates after about 0.1 V, so no level of a fixed middle node helps both plates of every input.
- Lower top-plate level. With the upper plate at 0.94 V the switch of ee18d79 leaks 2.3 pA in place of 29.1 pA at ff_hot_low. That moves the comparator's input common mode, so it belongs with the comparator's own benches.
- More sampled capacitance. The droop falls in proportion, but the settling row has 5% margin at ss_hot.

A slow reset lets the top plate lag the input in track. We ran both arrays in track on a full-scale 46.875 kHz sine at ss_cold, driven through 1 kOhm, with the extracted comparator on the plates, and took the Fourier series of the voltage across the arrays over the last of 2.5 periods (build/scratch, not committed).

| Top side | Top-plate swing | Third harmonic | THD |
|---|---|---|---|
| PMOS 0.4/1, NMOS 0.3/0.5 (ee18d79) | -6.9 to 3.6 mV | -88.1 dB | 0.0041 % |
| PMOS 0.4/4, NMOS 0.3/0.5 | -18.5 to 14.3 mV | -85.7 dB | 0.0053 % |
| PMOS 0.15/2, NMOS 0.15/0.5 | -23.2 to 18.2 mV | -81.6 dB | 0.0085 % |
| PMOS 0.15/3, NMOS 0.15/0.5 | -33.2 to 26.6 mV | -76.7 dB | 0.0150 % |
| PMOS 0.15/3 | -34.0 to 26.7 mV | -71.5 dB | 0.0267 % |
| PMOS 0.15/4 | -45.0 to 34.9 mV | -65.5 dB | 0.0532 % |

The ideal quantisation noise of 10 bits is -62 dB of full scale. With the NMOS and up to 3 um the lag stays at least 14 dB under it, while at 4 um it starts to count.

## Status
Attempt 13 is the design. The top side of the reset switch is a PMOS 0.15 um by 3 um beside an NMOS 0.15 um by 0.5 um. The figures come from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` (schematic DAC, extracted comparator) with the benches of this change, before on the design of ee18d79 and after on attempt 13.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| droop before (mV) | 0.0222 | 0.0053 | 0.0587 | 0.2099 | 0.4720 |
| droop after (mV) | 0.0210 | 0.0051 | 0.0210 | 0.1681 | 0.2292 |
| droop over a conversion before (mV) | 0.0048 | 0.0010 | 0.0094 | 0.0435 | 0.0630 |
| droop over a conversion after (mV) | 0.0047 | 0.0006 | 0.0036 | 0.0360 | 0.0367 |
| tracking, larger side, before (ns) | 0.279 | 0.605 | 0.446 | 0.143 | 0.181 |
| tracking, larger side, after (ns) | 0.285 | 0.587 | 0.439 | 0.163 | 0.192 |
| split between the sides before (ns) | 0.32 | 1.89 | 0.58 | 0.07 | 0.29 |
| split between the sides after (ns) | 2.54 | 8.87 | 10.34 | 0.24 | 2.23 |

The droop row is met at every corner, with 0.2292 mV at ff_hot_low against 0.3 mV and under our aim of 0.24 mV. Over a real full-scale conversion the plates lose 0.037 mV at ff_hot_low. The tracking row keeps its margin. The split between the sides grows with the slower reset, up to 10.3 ns at ss_hot. It comes from the reset switch, which settles a rising and a falling step apart, and the lag study above gives its effect on a full-scale sine. The settling bench gave 189.34 ns at ss_hot against 189.37 ns before, and 166.72 ns at tt, and the DAC-path noise 84.2 uV at ss_hot.

Two places hold the reset for less than a frame's 4.5 us.

- In calibration the reset closes for 0.5 us between strobes. A deck of the arrays and the comparator at ss_cold with the calibration's timing (build/scratch, not committed) put the plate difference before each strobe at -2.5 uV, against -1.8 uV for ee18d79.
- The settling bench's second frame tracked for only 1.25 us. At ss_hot that left the plates 34 mV apart at its bit-4 step, against 1 mV before, and the step settled in 140.6 ns against 150.7 ns. The bit-2 step set the figure in both. The second frame now tracks 4.5 us, as the sequencer does.

Probes in a copy of the run folder at ff_hot_low put 12.9 pA out of the upper plate and 3.8 pA into the lower one at the comparator's inputs, against 5.7 pA and 2.1 pA at the reset switch. Two thirds of what is left is the comparator's input pair, so a further step needs the comparator or a lower top-plate level.

## Effect on the converter
The real-number model integrates the top-plate leakage that the characterisation reads from a dc sweep of the plate difference (model/characterise.py). We ran the linearity bench's model on the parameter file of ff_hot_low mismatch sample 1 from a whole run of signoff/sar_adc.toml at commit f1f7ab7, once with its leakage rows and once with them set to zero (`SIGNOFF_SEED=1 python3 benches/linearity.py --parameters FILE`).

| ff_hot_low, sample 1, model | dnl_lsb | inl_lsb | sndr_db |
|---|---|---|---|
| leakage as characterised | 0.31 | 0.98 | 57.72 |
| no leakage | 0.25 | 0.38 | 59.84 |

The leakage costs 2.1 dB of SNDR and 0.6 LSB of INL at ff_hot_low, so the droop row is not only a bench figure. The SNDR row (at least 57 dB) is still met there. The stretch SNDR row (58 dB) is missed, and the stretch INL row (1 LSB) is at its edge.

With attempt 10 the linearity bench of the CI run of ee18d79 gave 59.87 dB of SNDR and 0.40 LSB of INL at ff_hot_low, worst of five samples, against 57.54 dB and 1.05 LSB in the CI run of 62c0da2. Both stretch rows are met there now.

The characterisation reads the reset switch from the netlist, so the model's leakage rows and its tracking delay follow attempt 13 without an edit. The top plate's time constant in track grows from about 56 ns to about 330 ns at ss_cold (tracking bench), and the model's tracking delay, read from an ac run of the arrays, grows with it. In the CI run of a568fce on attempt 13 the linearity bench gave 59.77 dB of SNDR and 0.43 LSB of INL at ff_hot_low, worst of five samples, and the converter read the codes of ee18d79 at all five corners. Before that CI run, the converter bench at ff_hot_low (`signoff sim signoff/sar_adc.toml converter --corner ff_hot_low --samples 0 -j 1`) gave the codes 99, 901, 399 and 650 with trim code 15, as in the CI run of ee18d79, and the model's codes agree with them.
