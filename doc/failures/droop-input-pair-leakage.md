# Held top plate drained by the comparator's input pair

## What we saw
The droop bench at ff_hot_low gave 3.50 mV against the row's 0.3 mV (`signoff sim signoff/sar_adc.toml droop --corner ff_hot_low`, schematic DAC, extracted comparator). The negative plate held near 0.889 V fell by 3.50 mV over the 5.5 us hold, while the positive plate near 0.511 V moved by 0.12 mV.

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| top_mv | 0.514 | 0.075 | 0.224 | 2.694 | 3.496 |

The row misses at tt too. The figures come from `signoff sim signoff/sar_adc.toml droop --corner CORNER` (schematic DAC, extracted comparator). A rerun at this commit gave 3.510 mV at ff_hot_low and 2.707 mV at ff_hot. At ff_hot the positive plate misses on its own as well, rising by 0.36 mV while the negative plate falls by 2.71 mV. At the crossings (`signoff sim design/crossings/crossings.toml droop --corner CORNER`) it gave 0.052 mV at ss_cold_high, 1.744 mV at ff_cold_low, 1.265 mV at ff_cold_high, 3.760 mV at ff_hot_low_wcs and 0.071 mV at ss_cold_bcs. The fast corners miss even at -20 C, as gate tunnelling barely depends on temperature.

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
Each plate carries its array (0.59 pF) and its wiring, about 0.63 pF in all, so 0.3 mV over 5.5 us allows about 34 pA. An earlier reading of this note took 0.36 pF and 20 pA, because it counted all the drift of attempts 6 and 7 against the comparator. Probes on the comparator's inputs in a copy of the run folder show that the DAC takes more than we thought once the pair leaves deep triode.

- The triode winner absorbs charge from the plate, so the negative plate holds near 0.889 V. With a pair that stays out of triode it holds at 1.015 to 1.02 V.
- At 1.02 V the reset PMOS on the top side of the T-switch has 0.06 V of reverse gate drive. Holding the middle node at the tap does not stop it, since its drain sits 0.27 V below its source and subthreshold current saturates after about 0.1 V. An operating-point deck (ff, 105 C, 1.08 V, build/scratch, not committed) gives 33.5 pA for 0.4 um by 1 um, 17.9 pA at 2 um and 9.5 pA at 4 um. The rest of the array leaks about 3 pA.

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

The pair of 6 um2 has about 2.2 mV of sigma in the preamp alone at ss_cold, against 0.94 mV for the old 32 um2 (40 samples of a preamp deck with the kit's mismatch models, build/scratch, not committed). The trim capacitors grew from 0.8 um to 1.4 um to cover it. The longer capacitors widened the cell to 155 um, and layout/rules.py then found N+ 22.57 um from a substrate tie in the trim capacitor row (LU.b, at most 20 um, `signoff run signoff/comparator.toml`). A tie pair beside the largest capacitors brought it to 16.66 um.

## Status
Attempt 10 is the design. In the CI run of ee18d79 the droop bench gave 0.014 mV at tt, 0.004 mV at ss_cold, 0.042 mV at ss_hot, 0.177 mV at ff_hot and 0.379 mV at ff_hot_low. The row stays open at 0.379 mV at ff_hot_low, and the rest of it is the reset PMOS (about 34 pA of the plate's 40 to 45 pA). The comparator's own share fell from 375 pA to about 11 pA. Three ways remain, and each changes the DAC.

- A reset switch whose off state holds more reverse drive than vdd gives, for example a bootstrapped gate.
- A top-plate level below 0.75 V, which costs the comparator headroom at ss_cold.
- More sampled capacitance, which costs settling time and reference current.

## Effect on the converter
The real-number model integrates the top-plate leakage that the characterisation reads from a dc sweep of the plate difference (model/characterise.py). We ran the linearity bench's model on the parameter file of ff_hot_low mismatch sample 1 from a whole run of signoff/sar_adc.toml at commit f1f7ab7, once with its leakage rows and once with them set to zero (`SIGNOFF_SEED=1 python3 benches/linearity.py --parameters FILE`).

| ff_hot_low, sample 1, model | dnl_lsb | inl_lsb | sndr_db |
|---|---|---|---|
| leakage as characterised | 0.31 | 0.98 | 57.72 |
| no leakage | 0.25 | 0.38 | 59.84 |

The leakage costs 2.1 dB of SNDR and 0.6 LSB of INL at ff_hot_low, so the droop row is not only a bench figure. The SNDR row (at least 57 dB) is still met there. The stretch SNDR row (58 dB) is missed, and the stretch INL row (1 LSB) is at its edge.

With attempt 10 the linearity bench of the CI run of ee18d79 gave 59.87 dB of SNDR and 0.40 LSB of INL at ff_hot_low, worst of five samples, against 57.54 dB and 1.05 LSB in the CI run of 62c0da2. Both stretch rows are met there now.
