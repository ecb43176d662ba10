# Comparator LVS against estimated wire loads

## What we saw
The first `signoff run signoff/comparator.toml` failed lvs with "the schematic holds ideal elements, which can't be drawn", naming `xpreamp/cwn`, `xpreamp/cwp`, `xlatch/cwon`, `xlatch/cwop`, `xlatch/cwln`, `xlatch/cwlp` and `cwclock`. `signoff extract` had matched all 84 devices before.

## Cause
These seven capacitors are the estimated wire loads of the schematic. The layout has no such element, and its wiring comes back as extracted capacitance instead.

## Fix
The seven lines marked `wire load estimate` leave spice/comparator.sp, preamp.sp and strongarm.sp once the comparator is simulated from its layout in every configuration. Until then we checked LVS and the decision row against a copy of the netlists without them, in build/check (not committed). Both passed.
