# Fixed control lines in the DAC benches floated

## What we saw
With both sides stepping, the settling bench left the negative bottom plates 8.3 mV above their ladder node at ss_hot, and the positive ones 0.8 mV above theirs (the untraced DC error of the first-cut review). About 170 nA flowed from each bus back into its ladder node, and the operating point held a node named `{vdd}` at 0.61 V.

## Cause
The settling and DAC-noise benches tied the multiplexer's fixed tap and segment lines to `vdd` in an instance line of about 200 nodes. ngspice reads a net named like a global parameter late in a long instance line as the parameter, as it did with the port in the note on the tap multiplexer's supply port, so all those lines met on one floating node. The tap NMOS then stayed off (a 46 kohm tap at 0.45 V), and the PMOS of every off tap and segment switch sat at 0.61 V, half on, carrying current from idle segments at up to 0.9 V onto the bus.

No leakage path of the circuit was involved. The converter netlist names every control line and is not affected.

## Fix
The DAC benches tie fixed lines to a net named `high`. With the tie mended the bottom plates sit within 20 uV of their ladder node at ss_hot, and the settling bench gave 246 ns in place of 324 ns for the first-cut multiplexer (both sides stepping, `signoff sim signoff/sar_adc.toml settling --corner ss_hot`). The DAC-noise figure of the first cut came from the same floating ties and was measured again.

## DC error over codes
The settling bench now also holds four codes after the bit-2 step, tap index 64, 96, 0 and 128, for 1 us each (index 128 for 8 us), and prints the worst bottom plate of both arrays against node k of an ideal ladder from the ladder's own pin, as `dc_error_mv`. It echoes the worst plate against the ladder node it is switched to beside it.

| Corner | dc_error_mv | Plate against its ladder node |
|---|---|---|
| tt | 0.025 mV | 0.002 mV |
| ss_cold | 0.002 mV | 0.001 mV |
| ss_hot | 0.127 mV | 0.022 mV |
| ff_hot | 0.434 mV | 0.039 mV |
| ff_hot_low | 0.186 mV | 0.022 mV |

The figures come from `signoff sim signoff/sar_adc.toml settling --corner CORNER` (schematic DAC, extracted comparator). The path from a ladder node to its plates adds at most 0.04 mV, so the 0.77 mV of the first cut does not come back. What remains at 105 C is the ladder itself, bent by the leakage of the multiplexer's PMOS junctions into its nodes. A DC run of one ladder at ff_hot put its middle 0.15 mV above the ideal with one multiplexer on it and 0.0005 mV without. The bend grows with VDD, 0.19 mV at ff_hot_low (1.08 V) and 0.43 mV at ff_hot (1.32 V), worst at node 64.
