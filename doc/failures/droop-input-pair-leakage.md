# Held top plate drained by the comparator's input pair

## What we saw
The droop bench at ff_hot_low gave 3.50 mV against the row's 0.3 mV (`signoff sim signoff/sar_adc.toml droop --corner ff_hot_low`, schematic DAC, extracted comparator). The negative plate held near 0.889 V fell by 3.50 mV over the 5.5 us hold, while the positive plate near 0.511 V moved by 0.12 mV.

## Cause
The current leaves the plate through the gates of the comparator's input pair. We put 0 V probes in a copy of the run folder (not committed) and read the hold from 3 to 8 us.

| Probe, ff_hot_low, negative side | Current |
|---|---|
| into the comparator's inn | 375 pA |
| into the top-plate reset switch | 1.3 pA |
| into the comparator's inn at the operating point, both plates at 0.748 V | 5.8 pA |

With the plate at 0.889 V the inn half of the pair takes the whole tail current, its drain (prep) sits at 0.454 V and its source at 0.450 V, so all four 8 um by 1 um fingers are in triode with 0.44 V on the gate. A lone finger in the kit's ff model at 105 C draws 34 pA at a 0.75 V gate and 160 pA at 0.889 V with drain and source at 0.45 V, about three times per 100 mV. The same copy with the comparator replaced by 150 fF on each plate drifted 0.05 mV, which is the DAC's own share (reset switch and junctions).

The 375 pA and the 3.50 mV give about 0.59 pF of array and wiring on the plate, so a 0.3 mV drift over 5.5 us allows about 35 pA from the comparator. No size in the DAC reaches that, since the array would have to grow about twelve times.

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| top_mv | 0.514 | 0.075 | 0.224 | 2.694 | 3.496 |

The row misses at tt too. The figures come from `signoff sim signoff/sar_adc.toml droop --corner CORNER` (schematic DAC, extracted comparator). At the crossings (`signoff sim design/crossings/crossings.toml droop --corner CORNER`) it gave 0.052 mV at ss_cold_high, 1.744 mV at ff_cold_low, 1.265 mV at ff_cold_high, 3.760 mV at ff_hot_low_wcs and 0.071 mV at ss_cold_bcs. The fast corners miss even at -20 C, as gate tunnelling barely depends on temperature.

## Attempts
| Attempt | Change | top_mv, ff_hot_low |
|---|---|---|
| 1 | design as it stands | 3.496 mV |
| 2 | comparator replaced by 150 fF on each plate | 0.05 mV |
| 3 | top plates reset to ladder node 128 (0.6 V) in place of node 160 | 1.690 mV |

Attempts 2 and 3 were run on copies of the run folder and not kept. Attempt 2 only locates the leak. In attempt 3 the negative plate held at 0.768 V still fell by 1.69 mV and the positive plate at 0.365 V rose by 0.29 mV, and the comparator would lose its 0.75 V input common mode.

## Status
Not mended. The leak is in the comparator, a drawn cell outside the DAC block. Ways that remove it are a thick-oxide or PMOS input pair, or a top-plate level well below 0.75 V, and each of them moves the comparator's offset, noise and common-mode rows. The row stays open.
