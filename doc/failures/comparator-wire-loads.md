# Comparator LVS against estimated wire loads

## What we saw
The first `signoff run signoff/comparator.toml` failed lvs with "the schematic holds ideal elements, which can't be drawn", naming `xpreamp/cwn`, `xpreamp/cwp`, `xlatch/cwon`, `xlatch/cwop`, `xlatch/cwln`, `xlatch/cwlp` and `cwclock`. `signoff extract` had matched every device before. The planted layout fault then failed too, because lvs had no passing item for it to break.

## Cause
These seven capacitors are the estimated wire loads of the schematic. The layout has no such element, and its wiring comes back as extracted capacitance instead.

## Fix
The seven lines marked `wire load estimate` must leave spice/comparator.sp, preamp.sp and strongarm.sp, together with the change that simulates the comparator from its layout in signoff/sar_adc.toml. Until then we ran the configuration on a copy of the netlists without those lines, in build/check (not committed). There lvs, the decision row and the fault all passed.
