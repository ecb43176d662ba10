# Comparator LVS against estimated wire loads

## What we saw
The first `signoff run signoff/comparator.toml` failed lvs with "the schematic holds ideal elements, which can't be drawn", naming `xpreamp/cwn`, `xpreamp/cwp`, `xlatch/cwon`, `xlatch/cwop`, `xlatch/cwln`, `xlatch/cwlp` and `cwclock`. `signoff extract` had matched every device before. The planted layout fault then failed too, because lvs had no passing item for it to break.

## Cause
These seven capacitors are the estimated wire loads of the schematic. The layout has no such element, and its wiring comes back as extracted capacitance instead.

## Fix
The seven lines marked `wire load estimate` left spice/comparator.sp, preamp.sp and strongarm.sp in the same change that made the comparator a drawn cell of signoff/sar_adc.toml, with its layout and parasitics "c". Every bench now simulates the extracted netlist, which carries the wiring as extracted capacitance.

## Extracted loads against the estimates
The extraction of the final layout (`signoff run signoff/comparator.toml`, build/signoff/comparator/netlists/comparator.spice) gives far more wiring than the estimates held. The vss shields beside the pair spines (see 'Comparator offset from its own wiring') account for most of it.

| Net | Estimate | Extracted |
|---|---|---|
| latchn, latchp | 2 fF | 35.0 fF, 36.9 fF |
| outn, outp (latch) | 2 fF | 27.9 fF, 27.4 fF |
| pren, prep | 5 fF | 27.8 fF, 29.5 fF |
| clock | 5 fF | 24.2 fF |

The trim step, which is a unit capacitor over the whole latch node, is 0.40 mV at tt in `signoff sim signoff/sar_adc.toml offset --corner tt --samples 0` (extracted), against 0.81 to 1.19 mV on the schematic.
