# Linearity on the real-number model

DNL, INL and SNDR are taken from a real-number model of the converter in Icarus, because a ramp histogram and a coherent spectrum need tens of thousands of conversions. The model is `sar_adc_model` in `model/sar_adc_model.sv`. It holds the RTL sequencer `rtl/sar_sequencer.sv` unchanged and an analog part, `sar_adc_analog` (instance `analog`), that takes every sequencer output and returns `comp`.

## Model

| Port | Direction | Type | Meaning |
|---|---|---|---|
| vinp, vinn | in | real | input pins after the 1 kOhm source, V |
| vinp_slope, vinn_slope | in | real | slope of each pin at the same instant, V/s, for the tracking lag (0 for DC) |
| clk, rst_n, en | in | logic | as on the macro |
| code[9:0], done, cal_done | out | logic | as on the macro |

The analog part follows the transfer equations of the architecture:

- Each bus reads the level of the ladder node that the sequencer's one-hot segment and tap lines pick (positive node 64 + i, negative node 192 - i for tap index i), and each group takes the bus that its group line selects. The level is the one the bus takes on that node, with the leakage of the multiplexers and array switches loading the ladder.
- The top plate is reset to its reset level and holds its charge from the moment the reset opens, which is the sampling instant. The bottom plates sample vin - tau(vin) x slope, with tau interpolated in the tracking time constants at 0.3, 0.6 and 0.9 V.
- Charge conservation gives each top plate from the group capacitances and its other capacitance. kT/C is one draw a plate and frame, from the temperature and the sampled capacitance.
- Droop is the leak current of each plate, interpolated in the plate difference and integrated over each half clock cycle while the plates float.
- The comparator trips at trip_base plus the trip change of each trim bit set and of trim_half, less the bow of the trip point when several units are switched in (below). The characterisation takes these changes about the mid code 16, where the search ends, and leaves the bow at zero. Comparator and DAC noise are drawn at every decision. A decision takes decision_time + regeneration_tau x ln(1 mV / |v|), and one that is not reached within the strobe's half cycle is metastable. It then reads a random level and is counted.
- Noise comes from the model's own xorshift64* generator and Box-Muller, so a seed (`+seed=N`, default 1) gives the same codes.
- `+quiet=1` draws no comparator, DAC or kT/C noise. The codes are then the model's noise-free codes, with droop, tracking lag and decision time kept. The converter bench holds the transistors to these, since ngspice devices are silent in a transient.

`dut.analog.expected_code(vinp, vinn)` returns the noise-free SAR search on the model's own transfer at the trim that the analog part sees. It takes each trial code straight to its tap indexes and groups, not through the sequencer's lines, so a decode slip in the sequencer shows as a miss. `force dut.analog.trim = N` imposes a trim code.

The parameter file (`+parameters=PATH`, required) holds one `name index value` a line in SI units. A missing or unknown entry stops the run.

| Name | Index | Meaning |
|---|---|---|
| temperature | 0 | K |
| ladder_pos, ladder_neg | 63 to 193 | V on the bus with ladder node k picked |
| reset_pos, reset_neg | 0 | V, top-plate reset level with the charge injected as the reset opens |
| group_pos, group_neg | 0 to 3 | F, groups of 4, 2, 1 and 1 units in the sequencer's group order |
| top_pos, top_neg | 0 | F, all other capacitance on the top plate, taken with the two plates moving in opposite phase |
| trip_base | 0 | V, trip point at trim 0 without trim_half |
| trip_bit | 0 to 4 | V, trip change of trim bit b |
| trip_half | 0 | V, trip change of trim_half |
| trip_cubic | 0 | V per unit cubed, bow of the trip point with the imbalance of trim units |
| noise_comparator, noise_dac | 0 | V rms at the comparator input, each decision |
| decision_time, regeneration_tau | 0 | s |
| tracking_tau_pos, tracking_tau_neg | 0 to 2 | s, at inputs of 0.3, 0.6 and 0.9 V |
| leak_difference | 0 to 8 | V, ascending plate differences of the leak rows |
| leak_pos, leak_neg | 0 to 8 | A out of the plate (a positive current lowers it) |

`model/parameters.py` types out `tests/cases/model_ideal.txt` (exact ladders and ratios, 74 fF units, 65 fF of top-plate capacitance, zero offset midway between trim codes 15 and 16 with 0.6 mV trim steps, 120 uV and 90 uV of comparator and DAC noise, 27 C, no leak) and `tests/cases/model_quiet.txt` (the same without noise).

## Benches

| Bench | File | Plusargs | Output |
|---|---|---|---|
| DC | model/tb_dc.sv | inputs=PATH (a differential voltage around 0.6 V or a vinp vinn pair a line), trim=N | calibrated and used trim, residual trip point, one code with its expected code for each input |
| Linearity | model/tb_linearity.sv | output=PATH, hits, over, samples, cycles, level_db | ramp codes, then sine codes |

`model/run.py` compiles a bench with `iverilog -g2012` into a given folder, runs it with `vvp` and reads its output. A failed run, an unreadable line or a short record raises `RecordError`. `run.convert_dc(folder, parameters, inputs, seed, trim, noise)` gives the codes of DC inputs, noise-free with `noise=False`, and `run.linearity(folder, parameters, ...)` the ramp and sine codes.

The linearity bench (`benches/linearity.py`) takes the parameter file from the block characterisation at the bench's corner and sample, then runs one record after calibration:

- A ramp from 6 LSB below to 6 LSB above the full range, 32 conversions per LSB (33152 in all). The histogram drops the end codes. 32 hits keep the histogram's own scatter near 0.1 LSB rms at the noise of the worst corner.
- A coherent sine of 1925 cycles in 4096 samples (46.997 kHz) at 0.5 dB below full scale.

It prints dnl_lsb and inl_lsb (worst magnitude), sndr_db, missing_codes and trim_code, with the noise seed from SIGNOFF_SEED. It fails when the characterisation is missing or fails. `--parameters FILE` runs it on a given file instead, and says so.

## Results

The linearity bench runs at every corner on five mismatch samples, each on its own block characterisation. Worst of the five samples, from the CI run on a clean clone of commit ee18d79 (model, on parameters from the schematic DAC and the extracted comparator):

| Corner | dnl_lsb | inl_lsb | sndr_db | Missing codes |
|---|---|---|---|---|
| tt | 0.25 | 0.41 | 60.30 | 0 |
| ss_cold | 0.25 | 0.31 | 60.48 | 0 |
| ss_hot | 0.28 | 0.35 | 60.02 | 0 |
| ff_hot | 0.25 | 0.38 | 59.91 | 0 |
| ff_hot_low | 0.32 | 0.40 | 59.87 | 0 |

The stretch rows (58 dB and 1 LSB) are met at every corner. In the CI run of 62c0da2, before the comparator's input pair was shortened and clamped, the fast hot corners lost about 2 dB of SNDR and gained about 0.6 LSB of INL to the leakage of the held top plates (57.54 dB and 1.05 LSB at ff_hot_low, failure note 'Held top plate drained by the comparator's input pair'). The fast hot corners now lose about 0.5 dB against tt.

On the typed parameter files:

| Command | Parameters | Record | dnl_lsb | inl_lsb | sndr_db | Missing | CPU |
|---|---|---|---|---|---|---|---|
| `SIGNOFF_DIR=build/linearity-quiet python3 benches/linearity.py --parameters tests/cases/model_quiet.txt` | ideal, no noise | 32 per LSB, 4096 | 0 | 0 | 61.48 | 0 | 19.8 s |
| `SIGNOFF_DIR=build/linearity-ideal SIGNOFF_SEED=1 python3 benches/linearity.py --parameters tests/cases/model_ideal.txt` | ideal | 32 per LSB, 4096 | 0.250 | 0.187 | 60.04 | 0 | 22.0 s |
| `make linearity-long PARAMETERS=tests/cases/model_ideal.txt` | ideal | 256 per LSB, 16384 | 0.109 | 0.081 | 60.03 | 0 | 160.5 s |

Without noise every code appears exactly 32 times and the SNDR is that of an ideal quantiser 0.5 dB below full scale. With the ideal file's noise the expected SNDR is 60.07 dB (397.1 uV rms in all), and the DNL left is the histogram's scatter, which falls with a longer record.

`make linearity-long` without PARAMETERS runs the same long record through `signoff sim` at tt on two mismatch samples, the fewest it takes, on characterised blocks. Its first run, beside a CI run on the same machine, stopped at the bench's limit of 5 minutes on both samples and gave no figures. The limit is now 10 minutes.

## Checks of the model

`tests/test_model.py` runs the model in Icarus in a few seconds a case.

- Without noise, the codes of all 1024 code centres are the ideal ones and equal `expected_code`. Inputs 0.1 LSB either side of a code edge land on their own side.
- With the trip point moved by +1, -4 and +8 mV, calibration picks the trim code that leaves at most half a trim step (0.3 mV) of residual. With trip_base at +1 mV itself the trip point lies below every trim setting, and calibration ends at code 0 with 1.3 mV left, as a trim that can only raise the trip point must.
- A forced trim moves the codes by its trip point. Droop moves the codes up for a leak off the positive plate and down for one off the negative plate. A slow latch makes every decision metastable.
- A constant tracking time constant only delays a 47 kHz sine (61.7 dB against 61.5 dB without lag, no noise). One that changes linearly with the input level cancels between the two sides (61.3 dB), and one that rises towards both ends distorts it (30.5 dB for 0.4 us at 0.3 and 0.9 V).

The rms code error of 2000 DC inputs spread evenly within codes 100 to 900 is compared with the root sum of squares of the input-referred budget terms, each term alone and all together. The tolerance is 4 %.

| Case | Terms at the input (uV rms) | Expected | Measured |
|---|---|---|---|
| quantisation | 338 | 338.3 | 338.3 |
| comparator, 0.3 mV at its input | 338, 333 | 474.6 | 470.2 |
| DAC, 0.3 mV at the comparator | 338, 333 | 474.6 | 483.1 |
| kT/C, array a tenth the size | 338, 394 | 519.4 | 513.9 |
| all, small array | 338, 277, 166, 394 | 612.0 | 601.0 |
| ideal file | 338, 133, 100, 125 | 397.1 | 394.7 |

Noise drawn at each decision acts as input noise while it stays below about half an LSB. At a whole LSB of comparator noise the search reads about 10 % below the root sum of squares, because a wrong early decision leaves the code at the trial level rather than at the noisy input.

## Runtime

The model's part of a linearity run takes 20 to 23 CPU seconds in Icarus 13 (37 000 frames) on the typed files, and 45 to 53 s in the CI run of a568fce with a leak table, since the droop is then integrated at every strobe. The block characterisation before it takes 55 to 88 CPU s of ngspice in that run, about half of it the comparator's trip-point searches (doc/ci-time.md). The long record takes 161 s of model time (281 000 frames). The sequencer alone takes about 0.2 ms of the 0.6 ms of each frame. The DC bench converts 2000 inputs in under 2 s.
