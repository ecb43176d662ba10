# Comparator offset from its own wiring

## What we saw
With the comparator simulated from its layout, `signoff sim signoff/sar_adc.toml offset --corner tt --samples 0` (extracted, no mismatch) gave an untrimmed offset of 6.98 mV and a trim code of 0. The trim search ended at the bottom of its range at the typical corner, before any mismatch. The schematic had given code 15 at every corner.

## Cause
The Metal4 spines took the free slot nearest their risers, and any net could land beside any other. The extracted netlist showed the wiring of the two latch outputs far apart:

| Coupling | outn | outp |
|---|---|---|
| to clock | 7.92 fF | 1.78 fF |
| to trim lines and plates | 4.50 fF (trim3) | 5.81 fF (platen0, platen1) |
| total wiring | 24.07 fF | 21.69 fF |

The clock edge kicked one output harder than the other. The preamp outputs were uneven too, with 6.89 fF from pren to the tail's degeneration node and none from prep.

## Fix
- The spine slots lie symmetric about the axis. The two nets of each pair (inp and inn, pren and prep, latchn and latchp, outn and outp) take mirrored slots, each with a vss spine on both sides.
- In each channel the first net of a pair lies next to vss and the second next to vdd, in mirrored order, so no pair net runs beside a switching track.

The same bench then gave an untrimmed offset of 0.28 mV at trim code 16, a trim step of 0.40 mV and a range of 6.23 mV either side. The shields add wiring to vss (latchn 35.0 fF and latchp 36.9 fF in all, from 23.9 fF and 24.2 fF), which is why the step is a little smaller than the 0.44 mV before. Leaving the neighbouring slots empty instead of shielding them gave 0.81 mV of offset, a step of 0.45 mV and a range of 6.98 mV, with latchp 2.9 fF above latchn, so we kept the shields.
