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

These runs came before the settling bench got its bit-4 step and the dacnoise bench its indexes 0 and 128, so they hold the bit-2 step and index 64 alone. No bench stopped working. Droop misses at the three fast crossings, as it does at the fast corners. The cause is the same leak through the comparator's input pair, and the droop row stands in signoff/pending with it.

We ran droop again at every crossing once the comparator's input pair was made short and clamped (circuits of commit ee18d79, `signoff sim design/crossings/crossings.toml droop --corner CROSSING`). It gave 0.005 mV at ss_cold_high, 0.050 mV at ff_cold_low, 0.037 mV at ff_cold_high, 0.355 mV at ff_hot_low_wcs and 0.006 mV at ss_cold_bcs. Only ff_hot_low_wcs misses, for the same reason as ff_hot_low, the reset PMOS of the held plate.

With the narrow reset switch of commit a568fce and the droop and tracking benches as they now read (the change of the plate difference, and each side's change on its own) we ran both again at every crossing (`signoff sim design/crossings/crossings.toml droop tracking`). Every crossing meets both rows.

| Bench, figure (limit) | ss_cold_high | ff_cold_low | ff_cold_high | ff_hot_low_wcs | ss_cold_bcs |
|---|---|---|---|---|---|
| droop, top_mv (0.3) | 0.006 | 0.062 | 0.069 | 0.198 | 0.007 |
| droop, conversion_mv | 0.002 | 0.014 | 0.017 | 0.031 | 0.001 |
| tracking, delta_tau_ns (3) | 0.337 | 0.271 | 0.181 | 0.260 | 0.509 |
| tracking, side_difference_ns | 2.68 | 4.04 | 0.05 | 2.92 | 7.39 |

Settling and dacnoise were not run again at the crossings after the reset switch changed.

## Comparator

decision is the comparator's shortest bench. We ran it on the comparator as it stands, with trim capacitors 0.8 um long, and the offset bench beside it before the trim range was widened, with capacitors 0.4 um long. The crossing configuration has no row with mismatch samples, so these are nominal runs.

| Crossing | decision, time_ns (20) | offset, residual_mv (2), 0.4 um trim | trim step | trim range | trim code |
|---|---|---|---|---|---|
| ss_cold_high | 0.860 | 0.078 | 0.33 mV | 5.11 mV | 16 |
| ff_cold_low | 1.002 | 0.078 | 0.33 mV | 5.17 mV | 16 |
| ff_cold_high | 0.654 | 0.109 | 0.37 mV | 5.75 mV | 16 |
| ff_hot_low_wcs | 1.124 | 0.234 | 0.65 mV | 10.0 mV | 16 |
| ss_cold_bcs | 1.438 | 0.016 | 0.28 mV | 4.33 mV | 16 |

On the circuits of commit ee18d79, with the short clamped input pair and trim capacitors 1.4 um long, decision gave 0.974 ns at ss_cold_high, 1.167 ns at ff_cold_low and 1.296 ns at ff_hot_low_wcs (`signoff sim design/crossings/crossings.toml decision --corner CROSSING`). We did not run it at the other two crossings or the offset bench again there.

Nothing stopped working or missed its row. Our first decision run at ss_cold_high was started at the lowest priority beside a CI run and hit signoff's 30-minute time-out before ngspice got the processor. Run again alone, it gave the 0.860 ns above. The offset crossings were not run again with the wider trim.
