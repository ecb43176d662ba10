# Model trim codes read as the sum of single bits

## What we saw
In a whole run of signoff/sar_adc.toml at commit f1f7ab7, the converter bench's model read all four inputs 1 to 2 codes high at ff_hot_low (model_diff_lsb = 2, limit 1). The model took the transistors' trim code 15, and its trip point at that code came out at +1.65 mV at the comparator input, one whole trim step away from where the transistors' calibration had left it.

We probed the calibration in a copy of that run's converter deck, stopped at 17 us, with the top plates and trim lines saved. The plate difference at every strobe was -8 uV, and the comparator returned 1 at trim code 15. So the extracted comparator's trip point at code 15 lay below zero in the converter, while the model's characterisation put it at +0.79 mV.

## Cause
The characterisation measured the trip point at code 0 and with each trim bit alone, and the model added the single changes. A bisection of all 32 codes at ff_hot_low (the characterisation's comparator deck with one search per code, run once outside CI) showed that bits do not add.

| Code | Trip point | Sum of single bits | Difference |
|---|---|---|---|
| 0 | -18.95 mV | -18.97 mV | 0.02 mV |
| 7 | -9.91 mV | -9.44 mV | -0.47 mV |
| 12 | -4.11 mV | -3.38 mV | -0.73 mV |
| 15 | -0.74 mV | 0.79 mV | -1.53 mV |
| 16 | 0.39 mV | 0.37 mV | 0.02 mV |
| 23 | 8.37 mV | 9.90 mV | -1.53 mV |
| 31 | 18.55 mV | 20.13 mV | -1.57 mV |

The trim step is 1.38 mV at both ends of the code range and 1.12 mV in the middle. The trip point bows with the imbalance of trim units between the two latch nodes, x = 2U - 31 for U units switched in, like c x^3 beside its linear part. Such a bow leaves codes 15, 23 and 31 short by the same amount, as measured.

## Fix
The model adds c (8 (U^3 - sum u^3) - 372 (U^2 - sum u^2)) to the sum of the single changes, the half step being half a unit (trip_cubic in the parameter file). The characterisation also bisects codes 15 and 31 and fits c to them, which adds two searches to the comparator deck. At ff_hot_low the fit gave c = 5.20e-8 V per unit cubed, and the same converter run's agreement came back to 1 LSB, from noise on the first input (rerun of the bench's agreement step on that run's netlists).

## Later: weights about the mid code
The comparator's input pair was later made short and narrow against gate leakage (failure note 'Held top plate drained by the comparator's input pair'), and its trim capacitors grew to 1.4 um. At ff_hot_low the trim then reaches far enough that code 0 drives the preamp into its output clamps. In the linearity bench at ff_hot_low (`signoff sim signoff/sar_adc.toml linearity --corner ff_hot_low`) four of five samples stopped with the trip point of code 0 beyond its window. A wider window in a copy of sample 2's deck put it at -48.4 mV, against -6.7 mV at code 16 and 14.2 mV at code 31, and each lower bit alone moved it by 16 to 27 mV. Weights taken from code 0 no longer add near the middle, and a cubic fitted to codes 15 and 31 made the model's trip point fall from code 16 to code 24.

The characterisation now bisects code 16, code 16 with each of bits 0 to 3 and with the half step, and code 15. The bit weights and the half step are taken about code 16, code 15 fixes trip_base, and trip_cubic is written as zero. The model then meets all seven measured trip points exactly, and the codes that the search ends on lie among them or next to them.

