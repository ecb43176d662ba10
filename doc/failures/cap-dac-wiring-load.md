# Capacitor array wiring and DAC settling

## What we saw
With the first clean drawing of the array extracted into the converter, `signoff sim signoff/sar_adc.toml settling --corner ss_hot` gave 198.75 ns against the 200 ns limit, where the schematic with estimated wire loads had given 188.5 ns.

## Cause
The extraction (`signoff extract signoff/cap_dac.toml cap_dac`) held 58 to 87 fF of wiring on each bottom plate and 32 fF and 54 fF on the even and odd buses inside the cell, against the 3 to 8 fF and 20 fF that the estimates held. All spines stood side by side on the right of the block at 0.6 um pitch and ran its whole height, about 100 um for the plates, which needed collectors both above and below the array. Tracks ran from the switches to those spines, 40 to 60 um, beside their neighbours at 0.55 um pitch. A bit-2 step moves every plate and both buses through the ladder tap, so all this capacitance slows it.

## Fix
Every plate line goes down to one set of collectors below the array. Lines from the upper row cross the channel 2.5 um off their unit's middle, away from the top-plate stubs, under the vss shield of the trunk. Each group's sample and group switches stand together, and each net's spine stands over the switch rows near its own risers, so tracks and spines are short. Tracks are at 0.9 um pitch and spines at 1.2 um, with an empty lane beside each bus and the input line.

| Net | First drawing | Now |
|---|---|---|
| bottom0 | 86.7 fF | 35.6 fF |
| bottom1 | 84.3 fF | 24.3 fF |
| bottom2 | 63.2 fF | 18.0 fF |
| bottom3 | 57.6 fF | 17.2 fF |
| even | 32.4 fF | 18.5 fF |
| odd | 53.5 fF | 26.0 fF |

The settling row is now 193.0 ns at ss_hot. The remaining 4.5 ns over the schematic is the wiring that the estimates left out: about 50 fF of each side's plates to ground (the plates' own area and edges, 1.4 fF a unit, and the lines under the dummies) and the buses' wiring inside the cell, which now adds to the 20 fF estimate of their undrawn route from the multiplexer. The group ratio error stayed below 0.03% throughout.

The same wiring moved the tracking row from 0.589 to 0.605 ns at ss_cold (`signoff sim signoff/sar_adc.toml tracking --corner ss_cold`), and the CI run of 9614242 gave 0.603 ns against its 3 ns limit.
