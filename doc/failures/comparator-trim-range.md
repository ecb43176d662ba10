# Comparator trim range on the extracted latch nodes

## What we saw
With the trim units 0.3 um by 0.4 um, `signoff sim signoff/sar_adc.toml offset --corner ss_cold -j 1` (16 mismatch samples, extracted comparator) gave a trim range of 4.00 to 4.33 mV against up to 4.09 mV of untrimmed offset. One sample ended at code 30 of 31, with 0.14 mV of margin. The plan asks for at least 7.5 mV of range at ss_cold and at most 1.6 mV of step at the most sensitive corner.

## Cause
The extracted latch nodes carry 35 to 37 fF of wiring, where the schematic had 2 fF of estimate. A unit capacitor moves the trip point by its share of the whole node, so the same units gave about half the planned range.

## Fix
The trim capacitors went from 0.4 um to 0.8 um of length on both latch nodes, the half step included (`spice/trim_bank.sp`, `TRIM_CAP_LENGTH` in `layout/comparator.py`). Widths and fingers stay, so the bank stays binary and mirrored. The cell grew from 87.8 um to 113.2 um wide at 100.1 um tall, and the extracted latch nodes now carry 41.7 fF and 42.8 fF of wiring. `signoff run signoff/comparator.toml` ends SIGNOFF PASS.

Offset with 16 mismatch samples on the extracted comparator (`signoff sim signoff/sar_adc.toml offset --corner C -j 1`):

| Corner | Range | Step | Untrimmed | Residual | Codes |
|---|---|---|---|---|---|
| ss_cold | 7.86 to 8.50 mV | 0.51 to 0.55 mV | 0.03 to 2.69 mV | at most 0.23 mV | 11 to 20 |
| ff_hot_low | 18.3 to 19.7 mV | 1.19 to 1.27 mV | 0.02 to 3.81 mV | at most 0.55 mV | 13 to 18 |
