# Decision time read before the strobe

## What we saw
We tried clocking the latch from `clockb`, the first stage of the strobe buffer, as a planted fault. The decision bench reported a decision time of -18.4 ns and met its row.

## Cause
The latch evaluated while the strobe was low, so its buffer outputs had split 18 ns before the strobe edge. The bench took the first rising crossing of the split from time zero, and the row has only an upper bound. The bench also never checked that the decision went the way of the overdrive.

## Fix
benches/decision.sp looks for the split only after the strobe edge (`td` of the measure), starts each measure from a zero that it must overwrite, and checks `comp` at the end of each run against the sign of the overdrive. A missing edge, a missing split or a wrong decision prints no `time_ns`, so the row is not measured and fails.

| Run at tt, extracted | Decision time | Row |
|---|---|---|
| latch gates moved to clockb in the extracted netlist, old bench with 9 bisection steps | -18.4 ns | met |
| same netlist, new bench with 9 bisection steps | 201.8 ns | missed |
| tests/faults/latch_clocked_from_clockb.patch applied, `make layout`, new bench | 201.9 ns | missed |
| comparator as drawn, new bench | 0.87 ns | met |

The last two rows are `signoff sim signoff/sar_adc.toml decision --corner tt`, the first of them on a copy of the project with the patch applied. That slip is now the planted fault.

Two slips in the cross-coupled pair were tried first, and neither is caught, since the other inverter of the pair still closes the loop.

| Slip, tt, extracted | Decision time |
|---|---|
| gate of xm4 on its own drain, patch and `make layout`, signoff sim | 1.13 ns |
| gate of xm6 on its own drain, in the extracted netlist, 9 bisection steps | 0.83 ns |
| gate of xm5 on clock, in the extracted netlist, 9 bisection steps | 0.81 ns |
