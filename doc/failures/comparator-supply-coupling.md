# Comparator outputs coupled unequally to VDD

## What we saw
The ac bench benches/supply.sp puts 1 V of ac on VDD, holds the comparator in reset at trim code 16 and reads the preamp output difference, over the differential gain at 1 kHz. On the first drawing, `signoff sim signoff/sar_adc.toml supply --corner X` gave:

| Corner | Gain | 1 MHz | 100 MHz |
|---|---|---|---|
| tt | 6.39 | 0.033% | 0.76% |
| ss_cold | 6.49 | 0.040% | 0.73% |
| ss_hot | 4.61 | 0.051% | 1.02% |
| ff_hot | 5.42 | 0.030% | 0.93% |
| ff_hot_low | 4.35 | 0.038% | 1.15% |

The row supply_ripple allows 0.15%. The schematic alone gives 0.001% at tt, so the coupling came from the wiring.

## Cause
The extracted netlist held 13.30 fF from prep to VDD and 1.25 fF from pren. Spines took the free slot nearest their risers, and the tracks of a pair lay at opposite ends of a channel, next to different neighbours. prep ran beside VDD, and pren beside the tail, degeneration and bias nodes, which carry VDD through the bias resistors.

A first mirrored drawing gave 0.17% at tt. Two causes were left. The pair nets crossed the axis: the load resistors were interleaved for a common centroid, and the latch's left input device took prep. And a net that is its own image, such as nbias, ran only towards its risers on one side, so prep saw 2.43 fF of nbias and pren 0.46 fF.

## Fix
- Each half carries its own pair nets. The input pair is four units a side, the loads of each output stand on its own side, and the left latch device is the one driven by pren.
- A net and its image share one track where their spans do not meet. A pair that must cross the axis, such as the clamps' sources and the latch outputs, lies on two tracks between two vss tracks.
- A net that is its own image runs as far on both sides of the axis, and takes a spine on the axis or two mirrored spines.

The bench then gave 0.0136% at tt and at most 0.0209% (ff_hot_low), with prep and pren at 1.53 fF to VDD each.
