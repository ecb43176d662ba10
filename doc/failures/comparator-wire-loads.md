# Comparator LVS against estimated wire loads

## What we saw
The first `signoff run signoff/comparator.toml` failed lvs with "the schematic holds ideal elements, which can't be drawn", naming `xpreamp/cwn`, `xpreamp/cwp`, `xlatch/cwon`, `xlatch/cwop`, `xlatch/cwln`, `xlatch/cwlp` and `cwclock`. `signoff extract` had matched every device before. The planted layout fault then failed too, because lvs had no passing item for it to break.

## Cause
These seven capacitors are the estimated wire loads of the schematic. The layout has no such element, and its wiring comes back as extracted capacitance instead.

## Fix
The seven lines marked `wire load estimate` left spice/comparator.sp, preamp.sp and strongarm.sp in the same change that made the comparator a drawn cell of signoff/sar_adc.toml, with its layout and parasitics "c". Every bench now simulates the extracted netlist, which carries the wiring as extracted capacitance.
