# Converter bench accuracy

## What we saw
At tt the converter bench gave codes 98, 399, 650 and 901 for inputs in the middle of codes 100, 400, 650 and 900. Adding two zero-volt probes in series with the comparator inputs, which changes nothing in the circuit, moved the codes to 99, 399, 650 and 900.

## Cause
The top plates float from the end of sampling to the last decision. Their charge is conserved only as well as the solver meets Kirchhoff's current law at each step, and the converter deck ran at reltol 1e-3 to save time. Every bottom-plate step moves about 0.14 pC through the array, so a relative current error of 1e-3 leaves about 0.1 fC on a top plate per step. Summed over a conversion this reached about 1 fC, or 2 LSB at the input. The block benches already ran at 1e-4.

## Fix
The converter deck runs at reltol 1e-4 with the same 20 ns step limit. With the KLU solver this takes 505 CPU seconds at tt, inside the budget of 15 minutes a corner, and gives 98, 399, 650 and 900. With the reference source made ideal it gives 99, 399, 649 and 899. These figures come from copies of the converter bench run at tt outside CI. What remains is a gain error from the reference current through the bench's 50 ohm source (0.19 %, about 0.8 LSB at the ends of the range) and an offset near one LSB against the trimmed comparator.
