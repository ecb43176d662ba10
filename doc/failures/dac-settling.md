# DAC settling

## What we saw
The settling bench (the bit-2 step of the positive side, 0.15 V, to a quarter LSB at the preamp output) gave 398 ns at tt in the first cut. The own row allows 200 ns, and the sequencer gives each trial 250 ns before the strobe.

## Cause
The tap lines are shared by all nine segments of a set, so in every segment one tap switch is on and hangs its segment node, its gate and eight junctions on a ladder node. The ladder carries about 1.5 pF spread along it. An impedance sweep at the bottom plate showed a time constant of 50 to 68 ns, against 6.5 ns with the ladder made twenty times stiffer. The plan's budget counted the tap resistance but not this load.

## Attempts
| Attempt | Change | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| 1 | first cut, 403 ohm units, tap switches tg_c | 398 ns | | |
| 2 | 202 ohm units (26 um2), tap switches tg_b | 201 ns | 218 ns | 230 ns |
| 3 | as 2, bus capacitors 8 um by 8 um and preamp output capacitors halved | | 200 ns | 213 ns |

Attempt 2 is in the design. Attempt 3 was run on a copy and not kept, because it gives up the bus and preamp output capacitance that the noise budget asks for and still misses at ss_hot. All figures are schematic runs of the settling bench (`signoff sim`).

## Next
Halving the ladder again costs about 28 uW and leaves no power margin. The better fix is to stop loading the ladder in unselected segments, for example with tap lines gated per segment, and to move the segment switches next to the bus. The row stays open until then.
