# One code high after the comparator redraw

## What we saw
With the array and the switch driver drawn and the old comparator, `signoff sim signoff/sar_adc.toml converter --corner tt` read 99, 901, 400 and 650, the ideal codes. With the comparator redrawn as mirror halves it read 99, 901, 400 and 651. The CI run of f04c8c5 read one code high on one or two of the four inputs at every corner, so the rows function_tt and function went to 1 LSB, against a limit of 2 LSB. The model's noise-free codes read the same, so model_agreement stayed at 0 LSB.

| Corner | a568fce, old comparator | f04c8c5, mirror halves | Ideal |
|---|---|---|---|
| tt | 99, 901, 400, 650 | 99, 901, 400, 651 | 99, 901, 400, 650 |
| ss_cold | 99, 901, 400, 650 | 99, 901, 400, 651 | 99, 901, 400, 650 |
| ss_hot | 99, 901, 400, 650 | 100, 901, 400, 651 | 99, 901, 400, 650 |
| ff_hot | 98, 901, 399, 650 | 99, 902, 400, 651 | 99, 901, 400, 650 |
| ff_hot_low | 99, 901, 399, 650 | 99, 902, 400, 651 | 99, 901, 400, 650 |

## Cause
The nominal comparator's trip point moved. The offset bench at tt on the nominal sample (`signoff sim signoff/sar_adc.toml offset --corner tt --samples 0`) gave:

| Trip point | Old drawing | Mirror halves |
|---|---|---|
| Code 15 | -0.734 mV | -0.203 mV |
| Code 16 | 0.422 mV | 0.984 mV |
| Code 15 with the half step, after the search | -0.172 mV | 0.391 mV |

Both drawings trim to code 15. The search leaves the trip point within half a trim step of zero, 0.61 mV at tt, and the new drawing lands 0.56 mV higher than the old one inside that band. The model's characterisation sees the same move. From trip_base, trip_bit and trip_half in the parameters.txt of each converter run, the trip point at the final trim lies at 0.37 mV at tt (-0.16 mV with the old drawing), and at 0.27 to 0.56 mV over the five corners in the CI run of f04c8c5. The inputs sit in the middle of their codes, and the higher trip point carries one or two of them over a code edge.

## What we kept
Nothing was changed. A residual within half a trim step is what the trim is designed to leave, the residual offset row (at most 2 mV) is met, and the code error stays within its 2 LSB.
