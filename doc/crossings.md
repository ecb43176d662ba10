# Crossing runs

The five corners of signoff/sar_adc.toml pair slow devices with cold and fast devices with hot. The supply and temperature ranges also allow the crossings below, and the passives need not follow the transistors. We ran each block's shortest bench once at each crossing, outside CI, from design/crossings/crossings.toml. Its blocks are those of the converter configuration, with the comparator extracted from its layout.

| Crossing | MOS | VDD | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_cold_low | ff | 1.08 V | -20 C | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 105 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs |

Every figure below comes from `signoff sim design/crossings/crossings.toml BENCH --corner CROSSING`, with the DAC as schematic and the comparator extracted.

## DAC path

dacnoise is the DAC path's shortest bench. We ran settling as well, since it holds the tightest row, and tracking and droop beside them.

| Bench, figure (limit) | ss_cold_high | ff_cold_low | ff_cold_high | ff_hot_low_wcs | ss_cold_bcs |
|---|---|---|---|---|---|
| dacnoise, input_uv (150) | 55.2 | 66.3 | 55.5 | 76.0 | 85.5 |
| settling, time_ns (200) | 179.3 | 146.2 | 144.8 | 181.4 | 150.8 |
| settling, dc_error_mv | 0.009 | 0.030 | 0.119 | 0.220 | 0.002 |
| tracking, delta_tau_ns (3) | 0.610 | 0.391 | 0.334 | 0.432 | 1.902 |
| droop, top_mv (0.3) | 0.052 | 1.744 | 1.265 | 3.760 | 0.071 |

No bench stopped working. Droop misses at the three fast crossings, as it does at the fast corners. The cause is the same leak through the comparator's input pair, and the droop row stands in signoff/pending with it.

## Comparator

decision is the comparator's shortest bench, and we ran the offset bench beside it. The crossing configuration has no row with mismatch samples, so these are nominal runs.

| Crossing | decision, time_ns (20) | offset, residual_mv (2) | trim step | trim range | trim code |
|---|---|---|---|---|---|
| ss_cold_high | 0.775 | 0.078 | 0.33 mV | 5.11 mV | 16 |
| ff_cold_low | 0.891 | 0.078 | 0.33 mV | 5.17 mV | 16 |
| ff_cold_high | 0.581 | 0.109 | 0.37 mV | 5.75 mV | 16 |
| ff_hot_low_wcs | 0.999 | 0.234 | 0.65 mV | 10.0 mV | 16 |
| ss_cold_bcs | 1.308 | 0.016 | 0.28 mV | 4.33 mV | 16 |

Nothing stopped working or missed its row. These runs used the trim capacitors of 0.4 um length, before the trim range was widened.
