# Trim MSB transition moved by floating plates

## What we saw
With the half step switched in after the search, the offset bench at ff_hot over 16 samples gave a mean trim step of 1.23 to 1.31 mV, but a step from code 15 to code 16 of 0.53 to 2.13 mV. At tt it was 0.78 to 1.38 mV. A transition of more than two steps leaves a residual of more than one step, which is how the first cut ended 1.83 mV from zero after 0.77 mV untrimmed (ff_hot, sample 16).

| Run, ff_hot | Mean step | Code 15 to 16 |
|---|---|---|
| first cut, all devices with mismatch | 1.23 to 1.31 mV | 0.53 to 2.13 mV |
| no mismatch on the trim devices | 1.24 to 1.30 mV | 1.16 to 1.22 mV |
| mismatch on the MOS capacitors only | 1.24 to 1.29 mV | 1.00 to 1.47 mV |

The first row is `signoff sim signoff/sar_adc.toml offset --corner ff_hot` over 16 samples. The others, and the attempts below, are a copy of the bench that skips the search, over samples 1 to 8 of the same seeds, with `mm_ok=0` on the devices named (schematic, build/comparator, not committed).

## Cause
An off unit's plate floated. At the operating point it sat between 0.03 and 0.21 V at ff_hot and between 0.35 and 0.59 V at tt, wherever gate leakage in and switch leakage out balanced, and that balance depends on each device's threshold. The off capacitance, the gate in series with the plate's junctions, moved with it. The trim holds its code for the life of a conversion, so the plate reaches the same balance on silicon.

## Attempts
| Change | Mean step, ff_hot | Code 15 to 16, ff_hot |
|---|---|---|
| one minimum PMOS pull-up on every plate | 1.78 to 1.86 mV | 2.25 to 2.91 mV |
| same, unit length 0.15 um | 0.93 to 0.98 mV | 1.81 to 2.84 mV |
| pull-up of the switch's binary width, unit length 0.3 um | 1.70 to 1.77 mV | 1.41 to 2.09 mV |
| same, unit length 0.2 um | 1.17 to 1.22 mV | 0.78 to 1.72 mV |
| same, unit length 0.4 um, 1.5 um by 1.5 um of gate on each latch node | 1.19 to 1.24 mV | 1.06 to 1.31 mV |
| same, unit length 0.4 um, 2 um by 2 um of gate on each latch node | 0.90 to 0.94 mV | 0.81 to 1.00 mV |

A single pull-up for every bit gave the MSB plate sixteen times the RC of the unit in the off state, so the MSB transition grew to about two steps. A pull-up of the same binary width as the switch removed that. The remaining spread came from the capacitors' own mismatch, a fixed share of a unit, so it shrank once the latch nodes carried more fixed capacitance and the units grew to keep the step.

## Fix
Each plate is driven to VDD when its bit is off, by a PMOS of the switch's width, and the unit is 0.3 um by 0.4 um. Each latch node carries a 2 um by 2 um NMOS gate. The sizes are written in spice/trim_bank.sp and spice/strongarm.sp.
