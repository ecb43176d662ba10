# Converter run time and operating point

## What we saw
The converter bench at tt took 16.2 CPU minutes with reltol 1e-4 and a 5 ns step limit, above the 15-minute budget of a corner. At ss_cold its operating point did not converge, and ngspice stopped.

## Cause
The run is 56 us of about 1100 MOSFETs and 512 rppd units, and reltol 1e-4 roughly doubles the number of steps. The operating point starts with the sequencer's outputs undefined, so every switch driver sits at mid-supply.

## Fix
The converter deck keeps reltol at 1e-4 and takes a 20 ns step limit instead of 5 ns. An interim setting of reltol 1e-3 was faster but not accurate enough (see the note on converter bench accuracy). The deck starts from rest with both supplies ramping up over 200 ns, so no operating point is needed. The CPU time of each corner is printed by the bench and listed in the README.
