# Droop up by a tenth after the comparator redraw

## What we saw
With the extracted array and the old comparator, `signoff sim signoff/sar_adc.toml droop --corner ff_hot_low` gave top_mv 0.2287 mV. The CI run of f04c8c5, with the comparator redrawn as mirror halves, gave 0.2534 mV against the limit of 0.3 mV, and conversion_mv went from 0.0364 to 0.0396 mV.

## Cause
We reran the droop deck of that CI run in ngspice with one part changed at a time, at ff_hot_low.

| Deck | top_mv |
|---|---|
| As run, mirror halves | 0.2534 mV |
| The old drawing's extracted comparator in its place | 0.2286 mV |
| Mirror halves, input pair as two 6 um units a side in place of four 3 um units | 0.2591 mV |
| All blocks from their schematics, rppd units as drawn (l=14.06u b=5) or straight (l=88u b=0) | 0.3206 and 0.3205 mV |

So the move comes from the extracted comparator, and neither the width of the input pair's units nor the folded resistors cause it. The last row has no wiring on the array at all, so it only compares the two resistor forms.

Both plates drift at a constant rate through the hold, so the drift is leakage and not settling. The high plate, on the gate of the input device that is on, drifts at 36.8 uV/us against 31.6 uV/us on the old drawing, about 17% more gate current. Held at full scale, the preamp sits lower on the new drawing (at 5 us into the hold: prep 0.7285 V against 0.7506 V, pren 0.9602 V against 0.9770 V, tail 0.6953 V against 0.7143 V). The on device's gate then sees about 20 mV more to its channel and drain, and its gate tunnelling rises with it. We did not find which part of the drawing lowers those levels. The clamp followers, drawn as two units each where the old drawing had one, are a candidate we did not test.

## What we kept
Nothing was changed. The row keeps 16% of its limit, and the droop over a full-scale conversion's own trial codes stays at 0.04 mV.
