# Model codes a quarter LSB high at ff_hot

## What we saw
The converter bench held the transistors' codes to the model's noisy codes. Held to the model's noise-free codes, two of the four inputs still read one code apart at ff_hot, and the model put the first input a quarter LSB above its edge where the transistors were below it.

| Corner | Transistor codes | Model noise-free codes, old characterisation | Input 1 above the lower edge of its model code |
|---|---|---|---|
| ff_hot | 98, 901, 399, 650 | 99, 901, 400, 650 | 0.26 LSB |
| ff_hot_low | 99, 901, 399, 650 | 99, 901, 399, 650 | 0.25 LSB |

The transistor codes are those of the CI run of ee18d79. A copy of the converter bench at ff_hot nominal that also saved the top plates and the four buses (not committed, 857 CPU s) gave the same codes. The model ran on a parameter file from the block decks of this branch at the same point, before the fix, with trim code 15 as the transistors chose.

## Cause
We compared the saved plates and buses, 2 ns before each strobe, with the model's own plate difference at each decision. Two terms were missing from the model.

- **Bus levels.** The model took each bus at its ladder node from an operating point of the ladders alone. In the converter the tap multiplexers and the array switches leak into the ladder and the buses at 105 C, and the bus current lifts the node that the bus is on. At the last decision of input 1 the positive buses sat 0.39 mV above the model's nodes 76 and 77 and the negative buses 0.07 mV above nodes 180 and 179. An operating point of ladders and multiplexers alone lifted node 76 by 0.30 mV, and the arrays added 0.08 mV. The difference of the two sides is a tilt of the DAC levels: +0.38 mV at the bottom of the range and -0.28 mV at the top at ff_hot, +0.18 mV and -0.15 mV at ff_hot_low, and +0.03 mV and -0.03 mV at tt.
- **Top-plate capacitance.** The model took the capacitance of each plate with both plates driven in phase, so the comparator's input pair counted without the preamp's gain. A conversion moves the plates in opposite phase, and the pair then counts with the Miller gain of the preamp. Driven in opposite phase, the positive plate carries 654.8 fF at ff_hot against 602.6 fF in phase. With the old figure the model's plate difference near the end of a conversion was 7 % larger than the transistors' (4.991 mV against 4.613 mV at trial code 104 of input 1), which moved the input-referred trip point of the comparator, about -0.22 mV at the plates, by about 0.02 LSB.

## Fix
The characterisation runs a deck of ladders, multiplexers and arrays as in the converter and takes both buses of each side at nine tap indexes, with every ladder node at tap index 64. The model's level for a node is that node plus the lift of its bus, interpolated over the tap index. With KLU the deck's ten operating points take about 100 iterations in all and 3 to 5 CPU s. The top-plate capacitance is now taken with the plates driven in opposite phase, which gives 41 to 58 fF more on a plate at tt, ff_hot and ff_hot_low and lowers the plate difference for a given input by 7 to 8 %.

With both, the model's plate difference at trial code 104 of input 1 at ff_hot is 4.622 mV against the transistors' 4.613 mV, and at the last decision -0.197 mV against -0.207 mV. The model's noise-free codes, on block decks at each corner's nominal point with the transistors' trim code 15, equal the transistor codes of the CI run of ee18d79 at every corner.

| Corner | Transistor codes | Model noise-free codes | Nearest input to a model edge |
|---|---|---|---|
| tt | 99, 901, 400, 650 | 99, 901, 400, 650 | input 3, 0.04 LSB |
| ss_cold | 99, 901, 400, 650 | 99, 901, 400, 650 | input 3, 0.13 LSB |
| ss_hot | 99, 901, 400, 650 | 99, 901, 400, 650 | input 3, 0.06 LSB |
| ff_hot | 98, 901, 399, 650 | 98, 901, 399, 650 | input 1, 0.03 LSB |
| ff_hot_low | 99, 901, 399, 650 | 99, 901, 399, 650 | input 3, 0.06 LSB |

The first input at ff_hot lies 0.03 LSB from the edge between 98 and 99 in the model, and the transistors decide it by about 12 uV at the plates. Inputs this close to an edge are within the trip point's resolution of 18 to 63 uV and of the interpolated bus levels, so a one-code difference there is not a fault of the model.
