# CI run time

`.ci/run` builds the sequencer and the layout, runs the tests and then `signoff run` on each configuration in signoff/ (cap_dac, comparator, sar_adc and switch_driver), whole. Every row runs at its locked corners and samples, with every own row and every planted fault. We aim at 30 minutes of wall time on eight cores and 12,000 CPU seconds in all, so that a two-core machine still lands within the 120 minutes that a landing allows.

Every bench prints `cpu_seconds` for its own run (decks through benches/cpu_seconds.sh, command benches from their children's rusage). At its end `.ci/run` prints a table of CPU by bench from the run logs (measure/run_cpu.py), the CPU of all its children from the shell's `times`, and the wall time. The README keeps the table of the last CI run. The CI run of 9614242, with the comparator, the arrays and the switch drivers drawn, took 1,637 s of wall time and 10,985 CPU s with every row, corner, sample and fault.

## Where the time went

The review of the corners, the model and the drawn comparator (finding 18) measured a fresh clone of 31e8460 at 6,002 s of wall time and 29,971 CPU s. The spec rows took 3,179 s of wall time and the faults 2,608 s, because the ladder fault reran all 25 linearity runs. By bench, in seconds of run time, that run gave:

| Bench | Runs | Seconds a run | Total |
|---|---|---|---|
| offset | 80 | 96 | 7,655 |
| converter | 7 | 925 | 6,476 |
| linearity | 25, and 25 again under the ladder fault | 203 | 5,078, and 5,078 |
| settling | 5 | 454 | 2,272 |
| decision | 5, and 5 again under its fault | 150 | 752, and 752 |
| tracking | 5 | 120 | 602 |
| droop | 5 | 82 | 412 |

We measured each bench at one corner with `rusage all` in a copy of its deck before cutting, then changed the bench and ran it again at the same corner and sample. The rest of this note gives the figures side by side. Unless a row says otherwise, "before" is the tree of 31e8460 and "after" the bench as committed, both through `signoff sim` on a machine shared with other runs, so CPU seconds scatter by up to 20%.

## Decision

- Each bisection step of the trip point ran 230 ns at a 0.1 ns step, about 2,400 time points, to read comp once. It now runs 50 ns with the solver's own step, about 190 points.
- The two overdrive runs kept their 0.02 ns step but stop at 50 ns, 30 ns after the strobe. A latch still undecided then gives no time and fails the run, as before.

| Corner | time_ns before | after | Trip point at code 16 before | after | CPU s before | after |
|---|---|---|---|---|---|---|
| tt | 1.11802 | 1.11802 | 0.433351 mV | 0.433351 mV | 199.7 | 42.4 |
| ss_hot | 1.8306 | 1.83028 | 0.540771 mV | 0.543213 mV | 170.8 | 41.0 |

The trip point moved by one cell of the bisection (2.4 uV) at ss_hot.

## Settling

- The step limit went from 1 ns to 3 ns. On the full-length deck at tt a 2 ns limit gave a bit-2 time of 166.42 ns against 166.75 ns, a 5 ns limit 163.84 ns and a 10 ns limit 152.04 ns. A tighter trtol with a 10 ns or 20 ns limit did not help (156.86 and 153.01 ns).
- The hold at index 128 went from 8 us to 2 us. The bus reaches its leakage level within about 100 ns, and dc_error_mv did not move.
- The second frame now tracks 4.5 us as the sequencer does, where it tracked 1.25 us. With the narrower reset switch of the droop fix the plates did not reach the reset level in 1.25 us.

Before and after a 2 ns step limit and the shorter hold, on the design of 31e8460:

| Corner | bit2_ns before | after | bit4_ns before | after | dc_error_mv before | after | CPU s before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 166.748 | 166.423 | 132.77 | 132.45 | 0.02475 | 0.02475 | 532 | 202 |
| ss_hot | 189.37 | 189.079 | 150.70 | 150.478 | 0.126775 | 0.126775 | 544 | 198 |
| ff_hot | 148.477 | 148.107 | 117.13 | 116.987 | 0.43335 | 0.43335 | 541 | 197 |

The stale nodes of the bit-4 step drift for less time and sit up to 0.08 V nearer their taps (ff_hot, negative group 2: 0.414 V before, 0.338 V after), which moved bit4_ns by less than 0.4 ns.

With the 4.5 us second frame and the droop fix, the limit then went from 2 ns to 3 ns. Against the 1 ns figures of the first table this reads 0.95 ns early at tt and 0.84 ns early at ss_hot, within the old bench's 1 ns step. A 4 ns limit read 1.7 ns early.

| Corner | Step limit | bit2_ns | bit4_ns | dc_error_mv | CPU s |
|---|---|---|---|---|---|
| tt | 2 ns (CI run of cd9845d) | 166.393 | 132.43 | 0.02475 | 216.5 |
| tt | 3 ns | 165.801 | 131.86 | 0.02475 | 167.5 |
| tt | 4 ns | 165.019 | 130.95 | 0.02475 | 141.7 |
| ss_hot | 2 ns (CI run of cd9845d) | 189.045 | 150.42 | 0.126775 | 210.5 |
| ss_hot | 3 ns | 188.528 | 149.89 | 0.126775 | 162.3 |
| ss_hot | 4 ns | 187.767 | 149.17 | 0.126775 | 132.4 |

## Offset

- Inputs and trim lines are set with `alter`, with no `reset` between decisions, and a `.nodeset` on the latch nodes brings each operating point from about 186 iterations to about 30.
- The strobe starts at 0.5 ns and each decision stops at 6.5 ns. At ss_hot the latest decision, at nanovolts of overdrive, had settled by 5.5 ns. A latch still undecided at 6.5 ns stops the run.
- Each bisection window is placed from the trip points already found (code 15 over +-16 mV, code 16 from 2 mV below to 6 mV above code 15, the residual over +-4 mV, all on the old 1/32 mV grid, codes 0 and 31 up to 128 mV beyond on a 1/4 mV grid). A trip point in an edge cell stops the run. 49 decisions a run in place of 60.

| Run | untrimmed_mv | residual_mv | trim_code | trim_step_mv before | after | trim_range_mv before | after | CPU s before | after |
|---|---|---|---|---|---|---|---|---|---|
| tt, sample 1 | 2.48438 both | 0.171875 both | 13 both | 1.20867 | 1.20462 | 18.6876 | 18.6714 | 89.8 | 32.6 |
| tt, sample 2 | 6.15625 both | 0.359375 both | 20 both | 1.22177 | 1.22784 | 18.7968 | 18.9062 | 93.0 | 32.4 |
| ff_hot, sample 1 | 2.71875 both | 0.859375 both | 13 both | 2.06351 | 2.78225 | 29.2657 | 41.2497 | 93.0 | 31.6 |
| ff_hot, sample 2 | 6.82812 both | 0.390625 both | 19 both | 2.03024 | 2.98287 | 25.1563 | 37.7342 | 87.6 | 34.1 |

The step and range at ff_hot were wrong before. The old +-32 mV window clipped the trip points of codes 0 and 31, which lie at -38.5 mV and +47.7 mV in sample 1 (failure note 'Offset bench window clipped the trim ends at ff_hot'). The residual, the untrimmed offset and the trim code were right, and are unchanged.

## Converter

ngspice cuts trtol to 1 in any deck with XSPICE devices, which held the step near 10 ps through every switching edge. The deck now sets `xtrtol=7`, the default of every other bench. reltol 1e-4, KLU and the 20 ns step limit stay. Looser settings flipped a marginal code, drew a false supply current after a strobe or stopped the run, and a longer step limit cut the DAC settling tails short (failure note 'Converter run time and operating point').

| Run | Codes, trim code | power_uw before | after | Transient CPU s before | after |
|---|---|---|---|---|---|
| tt | 99, 901, 400, 650, 15 in both | 80.2319 | 80.2248 | 947.6 | 567.0 |
| ff_hot_low | 99, 901, 399, 650, 15 in both | 87.9535 | 87.948 | 741.0 | 536.9 |
| tt, sample 1 | 99, 901, 400, 651, 16 in both | 80.0219 | 80.0147 | 807.3 | 566.5 |
| ff_hot, bare deck | 98, 901, 399, 650, 15 in both | 96.192 | 96.186 | 868 | 590 |

cal_cycles, early_outputs, the reference gain error, current and input resistance agree within 0.01%. The transient is still the largest single run. With `rusage all` at tt, 87% of its CPU is device evaluation (about 10 ms a Newton iteration), and 77% of its 13,931 time points fall in the 10 ns after one of the 226 clock edges.

## Model characterisation and linearity

- No `reset` in any characterisation deck, and the comparator's own nets take an operating point guess from a small deck of the comparator alone (48 iterations in place of 163 to 191 in gmin stepping).
- The leakage table is two dc sweeps out from zero plate difference, and the reset deck runs at a 10 ns step limit.
- Each trip search runs 10 ns transients and closes on the latch output difference at the 1 mV decision time (secant with the Illinois rule), stopping only when its bracket is no wider than the old bisection's cell. 33 to 37 transients in place of 60 transients and 60 resets.
- The converter bench runs its characterisation beside its transient, so its wall time is the transient's. The converter's two mismatch samples are the last long runs of a whole run, and their wall time sets its end.
- The ladder fault is aimed at the own row dnl_nominal (DNL at tt, nominal sample), one linearity run in place of 25.

| Deck, ff_hot_low sample 1 | CPU s before | after |
|---|---|---|
| comparator guess | | 0.8 |
| ladders and arrays | 31.1 | 7.9 |
| reset level | 7.1 | 4.4 |
| trip points and decision time | 92.9 | 35.3 |
| comparator noise | 4.3 | 1.2 |
| DAC path noise | 26.9 | 18.8 |
| bus levels (new model term) | | 3.2 |
| all | 162.3 | 71.6 |

Every trip point moved by less than its stated resolution (at tt, code 16 from 406.25 uV to 444.40 uV against a 62.5 uV cell, each trim bit within 21 uV against cells of 24 to 29 uV). Decision time moved by 0.25% or less, the group and reset levels and the comparator noise not at all. A linearity run at tt nominal took 250.2 CPU s before and 111.7 s after (characterisation 55.4 s, model 54.4 s). The model's own Icarus run did not get cheaper, and about half of it is the sequencer RTL.

## Droop and tracking

The droop bench drives the buses from ideal sources at the selected ladder node in place of the multiplexers, which after a trial sequence settle over microseconds by tens of microvolts and read as droop in the conversion figure. The hold figure was the same either way (0.472 against 0.474 mV at ff_hot_low on the design of 31e8460). It runs at a 10 ns step limit, which gave 0.4720 against 0.4721 mV at 2 ns. A droop run at ff_hot_low took 85.8 CPU s before and 20.4 s after, although it now also steps through a whole conversion.

The tracking bench reads each level's final value 3.35 us after the edge, since the narrower reset settles slower. A 3 ns step gave the 1 ns figures to 0.001 ns at ss_hot, and a 6 ns step limit then halved the run.

| Corner | Step | delta_tau_ns | side_difference_ns | CPU s |
|---|---|---|---|---|
| ss_cold | 3 ns (CI run of cd9845d) | 0.587 | 8.867 | 98.6 |
| ss_cold | 3 ns, limit 6 ns | 0.589 | 8.866 | 50.0 |
| ss_cold | 3 ns, limit 10 ns | 0.584 | 8.862 | 33.2 |
| ss_hot | 3 ns (CI run of cd9845d) | 0.439 | 10.335 | 97.4 |
| ss_hot | 3 ns, limit 6 ns | 0.441 | 10.349 | 48.1 |
| ss_hot | 3 ns, limit 10 ns | 0.430 | 10.345 | 32.7 |

A 10 ns limit moved the figure by 2% at ss_hot, so the limit is 6 ns.

## Drawn blocks

Drawing the array and the switch driver and redrawing the comparator added to the run:

- two configurations of kind analog, signoff/cap_dac.toml and signoff/switch_driver.toml, each with DRC, LVS, extraction, one row at three corners and the rules bench, about 35 CPU s together,
- the supply bench at five corners in signoff/sar_adc.toml, 7 CPU s,
- extraction of the three blocks into every bench of signoff/sar_adc.toml. The mirrored comparator has 657 wiring capacitors where the old one had 468, and six more devices.

On the nominal sample at tt, in one ngspice run each with `rusage all`, the offset bench took 25,038 Newton iterations at 1.28 ms on the mirrored comparator against 23,844 at 1.15 ms on the old one (36.9 against 31.2 CPU s). The CI run of f04c8c5, the first with all three blocks drawn, took 1,828 s of wall time and 12,259 CPU s, over both aims. By bench against a568fce: offset 2,971 against 2,724 CPU s, converter 4,018 against 3,916 although its samples no longer ran the model, settling 791 against 725, tracking 308 against 244, and signoff/comparator.toml 133 against 104 CPU s and 45 s of wall time before signoff/sar_adc.toml starts.

Five changes brought it back.

- The offset bench's transients take steps of up to 1 ns where they took 0.1 ns, so the solver strides over the quiet tail after each decision. Every trip point came out in the same cell.
- The offset bench places narrower windows from guesses, on the same grids as before, so a search ends in the same cell (44 transients a run in place of 49). Replaying the deck's control code on the trip points of all 80 runs of the CI run of f04c8c5 gave every figure to the last digit, and so did ten simulated runs.
- The offset bench and the converter bench integrate with the trapezoidal rule in place of gear. The converter gave the same codes, calibration and trim codes at every corner and on both samples, with power 0.02% higher. The offset bench gave the same figures in eight of ten runs, and at ff_hot moved a trip point of code 15, 0 or 31 by one cell of its bisection.
- The converter bench runs the model's block decks and the model on the nominal sample only, since model_agreement is judged there alone. On a mismatch sample the decks would draw other mismatch than the converter's. This saves about 65 CPU s on each sample and no wall time.
- signoff/comparator.toml judges the supply row on the comparator alone in place of the decision row, which signoff/sar_adc.toml judges at all five corners on the same extracted cell (14 s in place of 45 s).

| Offset run | residual_signed_mv | trim_code | trim_step_mv | CPU s, 0.1 ns step | CPU s, 1 ns step |
|---|---|---|---|---|---|
| tt, nominal, with `rusage all` | 0.390625 both | 15 both | 1.21474 both | 36.9 | 35.2 |
| ss_hot, sample 1 | -0.171875 both | 16 both | 1.45665 both | 33.4 | 30.7 |
| ss_hot, sample 2 | -0.359375 both | 14 both | 1.4758 both | 34.7 | 33.5 |
| ff_hot, sample 1 | 0.453125 both | 16 both | 2.54433 both | 37.2 | 33.0 |
| ff_hot, sample 2 | -0.515625 both | 14 both | 2.60282 both | 35.5 | 32.2 |

The sample runs are `signoff sim signoff/sar_adc.toml offset --corner ss_hot,ff_hot --samples 2 -j 6` before and after the step change, on the mirrored comparator.

Gear against the trapezoidal rule in the offset bench, both with 1 ns steps, on two samples at each corner (gear from the CI run of f04c8c5):

| Run | Figures | Trip points that moved |
|---|---|---|
| tt, ss_cold, ss_hot, ff_hot_low, samples 1 and 2 | the same | none |
| ff_hot, sample 1 | untrimmed_mv 1.375 to 1.35938, trim_step_mv 2.54433 to 2.54333, residual the same | code 15 -2.32812 to -2.29688 mV, code 0 -40.937 to -40.906 mV |
| ff_hot, sample 2 | trim_step_mv 2.60282 to 2.59475, residual the same | code 31 39.9373 to 39.6873 mV |

On the nominal sample at tt the trapezoidal rule took 15,952 Newton iterations against 23,328 with gear (26.2 against 34.3 CPU s), with the same trip points.

| Converter run | Codes, both rules | Power, gear | Power, trapezoidal | Transient CPU s, gear (CI run of f04c8c5) | trapezoidal |
|---|---|---|---|---|---|
| tt | 99, 901, 400, 651 | 80.2523 uW | 80.2705 uW | 534.3 | 435.7 |
| ss_cold | 99, 901, 400, 651 | 69.9002 uW | 69.9113 uW | 544.5 | 489.4 |
| ss_hot | 100, 901, 400, 651 | 69.9895 uW | 70.0012 uW | 520.2 | 451.6 |
| ff_hot | 99, 902, 400, 651 | 96.2034 uW | 96.2257 uW | 527.7 | 479.3 |
| ff_hot_low | 99, 902, 400, 651 | 87.9823 uW | 87.9958 uW | 505.2 | 471.7 |
| tt, sample 1 | 99, 901, 399, 650 | 80.1905 uW | 80.2082 uW | 509.8 | 465.3 |
| tt, sample 2 | 98, 900, 399, 650 | 80.212 uW | 80.2292 uW | 518.4 | 468.0 |

The trapezoidal runs other than tt ran beside up to eleven other simulations on eight cores, so their CPU seconds read high. Trim code, calibration cycles and model_diff_lsb were the same in every run.

## Faults

| Fault | Row | Runs before | Runs now |
|---|---|---|---|
| tests/faults/ladder_unit_twice_long.patch | dnl before, dnl_nominal now | 25 linearity | 1 linearity |
| tests/faults/latch_clocked_from_clockb.patch | decision_time before, decision_nominal now | 5 decision | 1 decision, a fifth of the CPU |
| tests/faults/groups_held_into_tracking.patch | logic_bench | 1 sequencer | 1 sequencer |

With the patch the tt nominal linearity run gave dnl_lsb 2.776 against 0.280 on the clean tree. decision_nominal is the decision row at tt alone, which the run of decision_time at tt serves as well, so it adds no run.

## Side by side, and what it cost

We tried running the characterisation's decks three at a time inside each linearity and converter run, and the tests beside the comparator's sign-off. A single linearity run at tt then took 31 s of wall time for its characterisation in place of 65 s, with the same parameter file. The whole run was worse, though. The CI run of f76e593 took 1,905 s of wall time and 13,143 CPU s, against 1,863 s and 12,404 CPU s for cd9845d with a cheaper settling bench in it. Every core already holds a run of its own, so the extra processes only shared the cores, and the linearity bench took 3,462 CPU s in place of 3,060 s. The decks run one at a time again. The converter keeps its characterisation beside its transient, which costs little, since its mismatch samples run last with cores to spare.

| CI run | Wall time | CPU, all | converter | linearity | offset | settling |
|---|---|---|---|---|---|---|
| cd9845d | 1,863 s | 12,404 s | 3,984 s | 3,060 s | 2,657 s | 1,092 s |
| f76e593, decks side by side | 1,905 s | 13,143 s | 4,424 s | 3,462 s | 2,882 s | 797 s |
| a568fce, decks one at a time, tracking at a 6 ns limit | 1,714 s | 11,649 s | 3,916 s | 3,070 s | 2,724 s | 725 s |
| f04c8c5, comparator, arrays and drivers drawn | 1,828 s | 12,259 s | 4,018 s | 3,088 s | 2,971 s | 791 s |
| 9614242, offset windows and trapezoidal rule, model on the nominal sample only | 1,637 s | 10,985 s | 3,516 s | 3,263 s | 2,178 s | 798 s |

## Order of the work

The tests run beside the sign-off rather than before it. The configurations run one after the other, the array's, the comparator's, the converter's and the switch driver's, and the three small ones take about 30 s of wall time together. The two mismatch samples of the converter come last among the long runs, because their own row follows every locked row, so the converter's wall time sets the end of the spec rows.
