# Converter run time and operating point

## What we saw
The converter bench at tt took 16.2 CPU minutes with reltol 1e-4 and a 5 ns step limit, above the 15-minute budget of a corner. At ss_cold its operating point did not converge, and ngspice stopped.

## Cause
The run is 56 us of about 1100 MOSFETs and 512 rppd units, and reltol 1e-4 roughly doubles the number of steps. The operating point starts with the sequencer's outputs undefined, so every switch driver sits at mid-supply.

## Fix
The converter deck keeps reltol at 1e-4 and takes a 20 ns step limit instead of 5 ns. An interim setting of reltol 1e-3 was faster but not accurate enough (see the note on converter bench accuracy). The deck starts from rest with both supplies ramping up over 200 ns, so no operating point is needed. The CPU time of each corner is printed by the bench and listed in the README.

## Later: trtol under the XSPICE bridges
ngspice cuts trtol to 1 in any deck with XSPICE devices, on top of reltol 1e-4. At tt 80% of the 21,929 accepted time points fell in the 10 ns after a clock edge, while the bridges, the drivers and the latch switched, and half of all steps were shorter than 25 ps. The deck now sets xtrtol=7, the default that every other bench runs at. reltol and the 20 ns step limit stay.

We ran copies of the converter deck of commit 31e8460 outside CI, with the top plates and the strobe saved, and compared the plate difference at each of the 49 strobe edges with the run at trtol 1. CPU seconds are of ngspice alone, on a machine shared with other runs.

| trtol, step limit | Corner | Points, accepted and rejected | Newton iterations | CPU | Largest plate change at a strobe | Codes, trim code |
|---|---|---|---|---|---|---|
| 1, 20 ns (before) | tt | 21,929 and 7,126 | 88,065 | 918 to 956 s | | 99, 901, 400, 650, 15 |
| 7, 20 ns (now) | tt | 13,931 and 3,823 | 56,910 | 592 to 644 s | 3.5 uV | the same |
| 7, 40 ns | tt | 12,934 and 3,822 | 54,976 | 606 s | 46 uV | the same |
| 30, 20 ns | tt | 10,305 and 2,184 | 42,150 | 464 s | 4.9 uV | the same |
| 30, 100 ns | tt | 8,703 and 2,192 | 39,024 | 359 s | 335 uV | the same |
| 100, 20 ns | tt | 8,028 and 1,162 | 31,559 | 308 s | 7.2 uV | the same |
| 1000, 20 ns | tt | 6,219 and 16 | 18,084 | 176 s | 129 mV | 130, 900, 399, 650, 26 |
| 1, 20 ns (before) | ff_hot | 21,532 and 6,640 | 84,411 | 868 s | | 98, 901, 399, 650, 15 |
| 7, 20 ns (now) | ff_hot | 13,875 and 3,853 | 57,019 | 590 s | 4.6 uV | the same |
| 30, 20 ns | ff_hot | 10,303 and 2,180 | 42,452 | 436 s | 7.7 uV | 99, 901, 399, 650, 15 |
| 100, 20 ns | ff_hot | 8,030 and 1,142 | 33,483 | 352 s | 10.1 uV | the same as before |
| 300, 20 ns | ff_hot | stopped at 32.0 us, timestep too small | | | | |

- The plates hardly move with trtol, since their charge rests on the Newton tolerance. The step limit matters more. Above 20 ns the DAC settling tails are cut short before the strobe.
- Decisions do move. At ff_hot trtol 30 turned the first code from 98 to 99. At trtol 100 VDD drew 264 uA for about 235 ns after each of two strobes, which the run at trtol 1 does not show, and the power rose by 4.3%, from 96.19 to 100.29 uW. At trtol 7 the power was 96.19 uW.
- Bridges and the sequencer at 0.1 ns instead of 1 ns, with trtol 100, cut another 10% at tt but moved the third code from 400 to 399, so they stay at 1 ns.
