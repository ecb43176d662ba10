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

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| time_ns | 164.9 | 182.3 | 188.4 | 148.8 | 150.2 |

The figures come from `signoff sim signoff/sar_adc.toml settling --corner CORNER`, with the DAC as schematic and the comparator extracted from its layout. The limit is 200 ns, so ss_hot keeps 12 ns.
