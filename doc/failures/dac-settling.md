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
| 4 | 168 ohm units (6.6 um by 4.0 um), segment gates tg_h at the ladder, tap gates per group of three segments, both sides stepping, extracted comparator | 169 ns | 187 ns | 193 ns |
| 5 | as 4, segment gates in two fingers with the ladder node on the shared drain | 165 ns | 182 ns | 188 ns |

Attempt 3 was run on a copy and not kept, because it gives up the bus and preamp output capacitance that the noise budget asks for and still misses at ss_hot. Attempts 1 to 3 are schematic runs of the settling bench of their day, with the comparator as schematic (`signoff sim`).

## Fix
Attempt 5 is in the design. Each ladder node now carries only its own small segment gate (2 um wide), so an idle segment hangs nothing on the ladder. The segment's node joins the bus through a tap gate shared by three segments, so idle segments load the bus, not the ladder. Two fingers per segment gate put half the junction on the ladder node. The bench steps both sides from tap index 64 to 96, as bit 2 does, with 0.5 fF on every ladder unit and 1.5 fF on every tap line.

## Position change
The bit-2 step keeps tap position 0, so no floating node joins the bus with charge of its own. A trial that moves the position hangs the nodes of that position in the two other groups on the bus, with charge left from an earlier trial or frame and with the injection of their unequal N and P gates. The largest trial that moves the position is bit 4 (8 tap indexes, position 0 to 4).

The bench now runs a second frame after the hold at index 128. It tracks with the groups off, samples 525 mV below zero, and takes the trials of code 64 as the sequencer gives them, tap index 64, 32, 16 and then 8 for bit 4. Both sides step together. At the bit-4 step the position-4 nodes of groups 1 and 2 still hold about index 72 from tracking and about index 104 from the first frame, which leakage and gate injection move by up to 0.11 V over the 12 us that node floats. Both lie on the far side of the old bus level, so their charge adds to the step.

| Step | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| bit 2, index 64 to 96 (ns) | 165.3 | 182.8 | 188.8 | 149.1 | 150.5 |
| bit 4, index 16 to 8 (ns) | 129.8 | 143.7 | 146.7 | 117.9 | 117.4 |
| stale nodes before bit 4, positive side (V) | 0.61, 0.80 | 0.64, 0.80 | 0.64, 0.84 | 0.58, 0.84 | 0.63, 0.85 |

The positive bus steps from 0.374 V to its tap at 0.337 V. settling.time_ns is the worse of the two steps, and bit 4 settles 31 to 42 ns faster than bit 2 at every corner. Its step is a quarter of the bit-2 step, and the stale charge of two small nodes (a 5 fF wire estimate and the junctions of their gates) moves a bus that carries the whole array. The bench takes the attenuation of each step from its own plates, 0.63 to 0.73 for bit 4 against 0.75 to 0.80 for bit 2, which gives bit 4 the tighter limit.

## Hold at index 128
Index 128 was held 1 us, and is now held 8 us. The bus sits at most about 14 kohm from its ladder node with the array on it, so it reaches its leakage level within about 100 ns, and the longer hold changes nothing that the bench reads.

| Corner | dc_error_mv, 1 us hold | dc_error_mv, 8 us hold | negative group 3 plate off its tap after 8 us |
|---|---|---|---|
| ff_hot | 0.434 mV | 0.434 mV | 0.038 mV |
| ff_hot_low | 0.186 mV | 0.186 mV | 0.022 mV |

The 1 us figures come from the bench of commit d03f8e2, run with `ngspice -b run.sp` behind the same header and cells that signoff wrote for the corner. The bench took 2.0 min at tt before this change and takes 7.4 min now. The 7 us added to the hold account for about 2.6 min of that, at the old bench's rate of 22 s per simulated microsecond.

The figures come from `signoff sim signoff/sar_adc.toml settling --corner CORNER`, with the DAC as schematic and the comparator extracted from its layout. The limit is 200 ns.
