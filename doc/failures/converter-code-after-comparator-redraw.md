# One code high at tt after the comparator redraw

## What we saw
With the array and the switch driver drawn and the old comparator, `signoff sim signoff/sar_adc.toml converter --corner tt` read 99, 901, 400 and 650, the ideal codes. With the comparator redrawn as mirror halves it read 99, 901, 400 and 651, so the rows function_tt and function went from 0 to 1 LSB at tt, against a limit of 2 LSB. The model's noise-free codes read 651 as well, so model_agreement stayed at 0 LSB.

## Cause
The nominal comparator's trip point moved. The offset bench at tt on the nominal sample (`signoff sim signoff/sar_adc.toml offset --corner tt --samples 0`) gave:

| Trip point | Old drawing | Mirror halves |
|---|---|---|
| Code 15 | -0.734 mV | -0.203 mV |
| Code 16 | 0.422 mV | 0.984 mV |
| Code 15 with the half step, after the search | -0.172 mV | 0.391 mV |

Both drawings trim to code 15. The search leaves the trip point within half a trim step of zero, 0.61 mV at tt, and the new drawing lands 0.56 mV higher than the old one inside that band. The model's characterisation sees the same move (trip point at the final trim -0.16 mV before, 0.37 mV after, from trip_base, trip_bit and trip_half in the converter run's parameters.txt). The fourth input sits in the middle of code 650, and the higher trip point carries it over the upper edge. The other three inputs stay.

## What we kept
Nothing was changed. A residual within half a trim step is what the trim is designed to leave, the residual offset row (at most 2 mV) is met, and the code error stays within its 2 LSB. The converter's residual shows in the codes of the mismatch samples in the same way.
