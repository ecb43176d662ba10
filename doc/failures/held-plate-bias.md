# Held plates in the noise benches drifted off the reset level

## What we saw
The DAC-path noise bench gave 204 uV at ss_hot with a preamp gain of 3.3, where the comparator noise bench gave a gain above 6. ngspice had fallen back to a transient operating point.

## Cause
The benches hold the floating top plates at 0.75 V through a resistor for the operating point. At 1 Tohm the gate leakage of the input pair, a few pA at 105 C, pulled the plates by up to 0.27 V, and the operating point did not converge at ss_hot.

## Fix
The hold is 1 Gohm, which moves the plates by a few millivolts at 105 C and leaves most of its own noise below the 1 kHz start of the sweep. Both decks check the held level after the operating point and stop without a figure when it is off by more than a few millivolts.
