# Preamp input pair out of saturation at ff_hot_low

## What we saw
The first full offset run gave a residual of up to 7.6 mV and an untrimmed offset of up to 21.7 mV at ff_hot_low, against below 1.1 mV at the other corners. The trim step spread from 2.2 to 8.3 mV over the 16 samples.

## Cause
The preamp output common mode equals the bias node, which is the latch pair replica's gate voltage plus a level shift of two rppd units. At ff, 105 C and 1.08 V the replica needs only 0.34 V, so the outputs sat at 0.59 V. With the inputs at 0.735 V the tail rose to 0.54 V and left the input pair 45 mV of drain voltage, well inside its linear region, so the preamp gain collapsed.

## Fix
The level shift is now four units and the tail degeneration one unit, a quarter of it as before. The outputs sit 0.3 to 0.4 V above the replica. The residual is below 1.9 mV at every corner over 16 samples (runs `build/dev/off_*`, schematic).
