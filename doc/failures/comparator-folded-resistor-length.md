# Folded resistors longer than the schematic

## What we saw
With the rppd units folded into six legs of 14.06 um (the PCell's b of 5) and the schematic still at l=88u b=0, `signoff extract signoff/comparator.toml comparator` failed: a single unit drew as L=90.26 um against 88 um, 2.6% over the 1% that LVS allows.

## Cause
A bend adds to the length that LVS reads from the drawing, 1.18 um for each of the five. The model counts a bend too, as 2/1.85 w + ps, about 0.73 um, so the drawn length is no unfolded length.

## Fix
The schematic takes the PCell's own l=14.06u b=5 (spice/bias.sp and spice/preamp.sp). LVS then matches, and the extracted netlist keeps l, b and ps, so the model's length is 6 x 14.06 + 5 x 0.727 = 87.995 um, the 88 um of the unfolded unit. The odd b keeps both heads at one end and clear of the trap with an even b and ps of 0.4 um or more.
