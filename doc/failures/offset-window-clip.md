# Offset bench window clipped the trim ends at ff_hot

## What we saw
The offset bench of commit 31e8460 at ff_hot, mismatch sample 1 (`signoff sim signoff/sar_adc.toml offset --corner ff_hot --samples 2`), printed a trim step of 2.06351 mV. Over 31 codes that is 63.97 mV, the whole bisection window of -32 to +32 mV less one cell. Sample 2 printed a range of 25.156 mV, with the trip point at code 0 again in the window's last cell.

## Cause
Every trip point was bisected over -32 to +32 mV, and nothing checked where it ended. At ff_hot the trim reaches beyond that window, so the bisection ran to the window's edge and returned its last cell as the trip point. Codes 15 and 16, the search and the residual lie well inside the window, so the untrimmed offset, the residual and the trim code were right. The step, the range and the MSB ratio were not.

## Fix
Each trip point is bisected over a window placed from the trip points already found. Codes 0 and 31 get 128 mV below code 15 and above code 16. A trip point in the first or last cell of its window stops the run.

| Figure, ff_hot | Sample 1, before | Sample 1, after | Sample 2, before | Sample 2, after |
|---|---|---|---|---|
| Trip point at code 0 | -31.98 mV, clipped | -38.53 mV | -31.98 mV, clipped | -61.56 mV |
| Trip point at code 31 | 31.98 mV, clipped | 47.72 mV | 30.95 mV | 30.91 mV |
| Trim step | 2.0635 mV | 2.7823 mV | 2.0302 mV | 2.9829 mV |
| Trim range | 29.266 mV | 41.250 mV | 25.156 mV | 37.734 mV |
| MSB ratio | 0.8632 | 0.6402 | 0.8620 | 0.5867 |
| Untrimmed offset, residual, MSB step, trim code | 2.719, 0.859, 1.781 mV, 13 | the same | 6.828, 0.391, 1.750 mV, 19 | the same |

Before is the bench of 31e8460, after is the bench with placed windows, both from `signoff sim signoff/sar_adc.toml offset --corner ff_hot --samples 2`. Codes 0 and 31 now stop at cells of 1/4 mV, so their trip points carry up to 0.125 mV of rounding. In sample 2 code 0 lies 54 mV below code 15, against 37 mV from code 16 up to code 31, so the ends of the trim cannot be placed from each other.
