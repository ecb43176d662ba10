# sar_adc

sar_adc is a 10-bit, 100 kS/s fully differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -20 to 105 C. It digitises the on-die temperature and supply sensors of an SoC for its power manager. The comparator trims its own offset at power-up, and no code leaves the macro before cal_done.

The DAC is hybrid. A 256-unit rppd ladder on each side gives the coarse taps, and both sides move together for the first seven bits. A binary cap_cmim array on each side (groups of 4, 2, 1 and 1 units of 74 fF) samples the input on its bottom plates and makes the fine steps. Bits 8 and 10 move only the positive array and bit 9 only the negative one, which saves the ladder taps and switches of a symmetric scheme. During sampling the top plates are reset through a T-switch to the 0.75 V ladder tap.

```
 vinp ─1k─┬─[sample TG]─ bottom plates P ─┐        ┌─────────────────────────────────┐
          │                                ├─ top P ►│ preamp ── StrongARM ── SR latch ├─ comp ─┐
 ladder P ─[tap mux P: even/odd, 2 levels]─┘   ▲    │ (rppd load)    ▲ trim[4:0]      │        │
                           0.75 V tap ─[T-switch]  │ bias from VDD, latch replica     │        ▼
                           0.75 V tap ─[T-switch]  └─────────────────────────────────┘  sar_sequencer
 ladder N ─[tap mux N: even/odd, 2 levels]─┐   ▼                                        (SystemVerilog)
          │                                ├─ top N ►                                   clk rst_n en
 vinn ─1k─┴─[sample TG]─ bottom plates N ─┘                                             code[9:0] done cal_done
                   switch drivers ◄── tap and segment lines, group selects, sample, reset, strobe, trim
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 1.2 Vpp full scale around 0.6 V |
| vref | in | 1.2 V reference into both ladders, about 21.5 kOhm (56 uA at 1.2 V, tt) |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 2 MHz, 20 cycles a conversion |
| rst_n | in | asynchronous reset, synchronised inside; calibration starts at release |
| en | in | conversions run while high; the current frame completes when it falls |
| code[9:0] | out | last result, updated with done |
| done | out | one-cycle pulse per conversion |
| cal_done | out | high once the trim search has finished |

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_adc | spice/sar_adc.sp | top level, typed out by design/top/generate.py |
| ref_ladder | spice/ref_ladder.sp | 256 rppd units of 168 ohm, typed out by design/dac/generate.py |
| tap_mux | spice/tap_mux.sp | even and odd tap sets, segment gate at the ladder then a tap gate per group of three segments, typed out by design/dac/generate.py |
| cap_dac | spice/cap_dac.sp | groups 4 2 1 1, sample, group and top-plate reset switches |
| comparator | spice/comparator.sp | bias, preamp, StrongARM, trim bank, strobe and output buffers, SR latch, drawn by layout/comparator.py |
| bias | spice/bias.sp | rppd from VDD into a latch pair replica, no loop |
| preamp | spice/preamp.sp | NMOS pair, rppd loads, mirrored tail |
| strongarm | spice/strongarm.sp | StrongARM latch |
| trim_bank | spice/trim_bank.sp | 5-bit binary MOS capacitors on the latch nodes, every plate driven both ways, and a half-step unit on trim_half |
| switch_driver | spice/switch_driver.sp | two inverters giving true and complement gate lines |
| sar_sequencer | rtl/sar_sequencer.sv | calibration, SAR search, tap decode, clock gates on idle registers |
| sar_adc_model | model/sar_adc_model.sv | real-number model of the converter around the sequencer |

Device sizes come from tables that our scripts make by running ngspice on the kit: design/gmid/gmid.py (gm/ID of sg13_lv devices), design/dac/rppd_sweep.py (ladder unit value and matching) and design/dac/switch_sweep.py (switch resistance at ss_cold and leakage at ff_hot_low). `make tables` runs them again.

## Comparator layout

![Comparator layout](doc/comparator_layout.png)

The comparator is drawn by layout/comparator.py, a short gdstk script that places the kit's PCells one device at a time and wires them. `make layout` writes build/layout/comparator.gds. The input pair is common-centroid with dummies, the StrongARM and its wiring are mirrored about one axis with vss shields between the pair spines, the trim units are mirrored on the two latch nodes, and the preamp loads and bias resistors are interleaved in one row.

signoff/comparator.toml judges the cell alone (DRC in the kit's deck, LVS, extraction, the decision row at tt, ss_cold and ff_hot_low, and two of the kit's rules measured by layout/rules.py). In signoff/sar_adc.toml the comparator is a drawn cell, so every bench there simulates its extracted netlist (parasitics "c"). The ladder, multiplexer, array and switch drivers are not drawn yet and are simulated from their schematics with estimated wire loads, so signoff labels those runs schematic.

| Figure | Value | Source |
|---|---|---|
| Size | 113.24 um by 100.08 um, 11,333 um2 | `make layout` |
| DRC, LVS, extraction | pass, 96 devices and 12 ports match | CI run of signoff/comparator.toml |
| Extracted wiring capacitance | 670.8 fF | same run |
| Largest distance to a substrate tie (LU.b, at most 20 um) | 16.31 um | same run, layout/rules.py |
| Spaces below the wide-line rules (none allowed) | 0 | same run, layout/rules.py |
| Decision time at tt, ss_cold, ff_hot_low (at most 20 ns) | 0.97 to 1.44 ns | same run |
| Planted missing via on latchp | caught by LVS | same run |

## Model

model/sar_adc_model.sv is a real-number SystemVerilog model of the converter. It holds the RTL sequencer unchanged and an analog part that follows the converter's equations: ladder taps picked by the sequencer's one-hot lines, charge sharing on the top plates with the group capacitances and the top-plate parasitic, kT/C from the sampled capacitance and the temperature, the tracking delay against the input level, top-plate leakage against the plate difference, the comparator's trip point for the trim code it sees, comparator and DAC-path noise, and the decision time. Noise is drawn from the model's own seeded generator. doc/linearity.md describes it.

Its parameters come from block simulations at the bench's own corner and sample (model/characterise.py), run through signoff's models and netlists: an operating point of both ladders, ac runs of the arrays for the group and top-plate capacitances and the tracking delay, a dc sweep of the plate leakage, a transient of the reset level, bisections of the comparator's trip point at the mid trim code 16, with each lower bit and the half step added to it, and at code 15, two decision times, and the noise and DAC-noise decks. Nothing is kept between benches.

- The linearity bench runs the model in Icarus on a ramp of 32 conversions per code and a coherent 47 kHz sine of 4096 samples, at every corner with five mismatch samples.
- The converter bench runs the model on its own four inputs with the trim code that the transistors chose and prints model_diff_lsb. On a mismatch sample the block decks hold other draws than the converter (failure note 'Model codes off by five on a mismatch sample'), so the model calibrates itself there.
- tests/test_model.py shows that the model's noise total matches the budget's terms (comparator, DAC path, kT/C, quantisation), each alone and together.
- The planted fault tests/faults/ladder_unit_twice_long.patch draws one ladder unit twice as long, and the linearity bench's DNL catches it.

## Sequencer logic

The sequencer has its own bench and flow, both command benches with no corners.

- benches/sequencer.py runs tb/sequencer_bench.sv around the model in Icarus. It checks calibration, every code against the model's noise-free expected code over 115 conversions, en falling mid-frame, reset in mid-conversion, no output before cal_done, the frame timing half cycle by half cycle and break-before-make between sample and the groups. It also runs tb/sequencer_reset.sv, which fails on any unknown output bit after reset.
- flow/run.py runs the stock OpenROAD flow from $FLOW_HOME on the sequencer for ihp-sg13g2 with CORNERS = slow fast, a 500 ns clock and a 5% derate, then reads the routing violations, the setup and hold slack at each corner with one corner loaded, and the power at 2 MHz from a gate-level activity of 20 conversion frames. Its build goes into build/flow.
- Idle registers are clocked through latch-and-AND clock gates, which synthesis maps to the kit's sg13g2_lgcp_1. Every output is still a flip-flop (failure note 'Sequencer flip-flops took the clock they never used').
- The planted fault tests/faults/groups_held_into_tracking.patch keeps the groups on the buses one cycle into tracking, and the sequencer bench catches it.

## Results

Figures are from the CI run (`.ci/run`, which calls `make check`) on a clean clone of commit 62c0da2, with logs in build/signoff/sar_adc and build/signoff/comparator. The comparator is its extracted layout in every transistor run. The ladder, multiplexer, array and switch drivers are schematics with estimated wire loads. Model rows come from the real-number model on parameters from block simulations of the same corner, and the logic rows from Icarus and the OpenROAD flow. Margin is the share of the limit left over.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Residual offset after calibration, 16 samples a corner | at most 2 mV | 0.55 mV | ff_hot_low | 73% | extracted comparator |
| Untrimmed offset, beside the residual | reported | 3.81 mV | ff_hot_low | | extracted comparator |
| Comparator noise, rms, estimate from .noise | at most 350 uV | 114 uV | ff_hot_low | 68% | extracted comparator |
| Decision time at 1 mV overdrive | at most 20 ns | 1.60 ns | ss_hot | 92% | extracted comparator |
| Code error of four DC inputs, tt | at most 2 LSB | 0 LSB | tt | 100% | extracted comparator, schematic DAC |
| Code error of four DC inputs, every corner | at most 2 LSB | 1 LSB | ff_hot, ff_hot_low | 50% | same |
| Code error on two mismatch samples (own row) | at most 2 LSB | 1 LSB | tt, both samples | 50% | same |
| Cycles from reset release to cal_done | at most 40 | 29 | every corner | 28% | same |
| Outputs before cal_done | none | none | every corner | | same |
| Power from VDD and VREF at 100 kS/s, without the sequencer | at most 100 uW at tt | 80.2 uW | tt (96.2 uW at ff_hot) | 20% | same |
| Model codes against transistor codes, four DC inputs | at most 1 LSB | 1 LSB | tt, ss_hot, ff_hot, ff_hot_low | 0% | model against the same transistor run |
| DNL from a ramp histogram, 5 samples a corner | at most 0.8 LSB | 0.41 LSB | ff_hot | 49% | model |
| SNDR at 47 kHz, 5 samples a corner | at least 57 dB | 57.54 dB | ff_hot_low | 0.54 dB | model |
| SNDR at 47 kHz, stretch | at least 58 dB | 57.54 dB, missed | ff_hot_low | | model |
| INL from a ramp histogram, stretch | at most 1 LSB | 1.05 LSB, missed | ff_hot_low | | model |
| Sequencer bench failures | none | none | | | RTL and model, Icarus |
| Unknown outputs after reset | none | none | | | RTL, Icarus |
| Routing violations | none | none | | | OpenROAD flow |
| Setup and hold slack, slow corner, 5% derate | at least 0 ns | 17.46 ns and 0.475 ns | slow | | OpenROAD flow |
| Setup and hold slack, fast corner, 5% derate | at least 0 ns | 18.93 ns and 0.199 ns | fast | | OpenROAD flow |
| Sequencer power at 2 MHz (own row) | at most 10 uW | 8.28 uW | typical library | 17% | OpenROAD flow |
| DAC settling, worse of the bit-2 and bit-4 steps (own row) | at most 200 ns | 189.2 ns | ss_hot | 5% | extracted comparator, schematic DAC |
| DAC-path noise, rms, worst of three taps, estimate (own row) | at most 150 uV | 87.6 uV | ss_hot | 42% | same |
| Change of the sampling time constant, 0.3 to 0.9 V (own row) | at most 3 ns | 2.56 ns | ss_cold | 15% | same |
| Top-plate droop over 5.5 us at full scale (own row) | at most 0.3 mV | 3.51 mV, not met | ff_hot_low | | same |

Droop is not met. The gate current of the comparator's input pair drains the held top plate, about 375 pA at ff_hot_low. Eight attempts are recorded in the failure note 'Held top plate drained by the comparator's input pair', and the best reached 0.323 mV. The row stands in signoff/pending with that figure. The model shows what it costs: at ff_hot_low the same parameters without the leakage give about 2 dB more SNDR and 0.6 LSB less INL, which is why the SNDR row has little margin there and the two stretch rows are missed.

The converter's power in ngspice leaves out the sequencer, which runs in d_cosim as logic with no supply current. The flow gives the sequencer 8.28 uW at 2 MHz on the typical library, with the activity of 20 conversion frames. Their sum at tt is 88.5 uW against the specification's 100 uW. Of the transistor part, 66.7 uW is the two ladders from VREF (55.7 uA at 1.197 V) and 13.5 uW comes from VDD.

The model's codes differ from the transistors' by 1 LSB at four corners, each time on one input, and by 0 at ss_cold. In the DC bench the model draws its noise, which the transistor transient does not have. At tt that alone moved the third input by one code: the model on the same run's tt parameter file with its noise set to zero gave 99, 901, 400 and 650, equal to the transistors (a rerun of the DC bench outside CI).

| Corner | DNL, worst of 5 | INL, worst of 5 | SNDR, worst of 5 | Model codes (transistors) |
|---|---|---|---|---|
| tt | 0.25 LSB | 0.43 LSB | 60.17 dB | 99, 901, 399, 650 (99, 901, 400, 650) |
| ss_cold | 0.25 LSB | 0.39 LSB | 60.44 dB | 99, 901, 400, 650 (the same) |
| ss_hot | 0.31 LSB | 0.42 LSB | 59.95 dB | 99, 901, 399, 650 (99, 901, 400, 650) |
| ff_hot | 0.41 LSB | 0.92 LSB | 58.36 dB | 100, 901, 399, 650 (99, 901, 399, 650) |
| ff_hot_low | 0.38 LSB | 1.05 LSB | 57.54 dB | 100, 901, 399, 650 (99, 901, 399, 650) |

The trim and the reference, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| Trim step, 16 samples | 0.74 to 0.78 mV | 0.51 to 0.55 mV | 0.87 to 0.92 mV | 1.09 to 1.13 mV | 1.19 to 1.27 mV |
| Trim range, 16 samples | 11.4 to 12.0 mV | 7.9 to 8.5 mV | 13.5 to 14.3 mV | 16.8 to 17.5 mV | 18.3 to 19.7 mV |
| Residual, signed, 16 samples | -0.36 to 0.36 mV | -0.23 to 0.23 mV | -0.45 to 0.45 mV | -0.52 to 0.48 mV | -0.45 to 0.55 mV |
| Preamp gain at top-plate common mode 0.70, 0.75, 0.80, 0.85 V | 7.2, 7.1, 7.0, 6.8 | 7.2, 7.1, 6.9, 6.8 | 5.1, 5.1, 5.0, 4.8 | 6.6, 6.4, 6.3, 6.2 | 5.4, 4.9, 3.5, 1.7 |
| Bottom plates against the ideal tap, four codes | 0.025 mV | 0.002 mV | 0.127 mV | 0.434 mV | 0.186 mV |
| Reference input resistance | 21.5 kOhm | 23.4 kOhm | 23.8 kOhm | 19.7 kOhm | 19.7 kOhm |
| Gain error from the bench's 50 ohm reference source | -0.23% | -0.21% | -0.21% | -0.25% | -0.25% |

The top plates sit at 0.75 V through a conversion when the input common mode is 0.6 V. At ff_hot_low the preamp gain falls fast above 0.8 V, so the input common mode has about 50 mV of room there before the gain drops below 3.5.

The converter's codes are read against the reference at the macro pin, since the converter is ratiometric. Inputs sit in the middle of codes 100, 900, 400 and 650 of the 1.2 V source, in that order, so the second frame samples the largest step.

| Corner | Codes | Ideal | Trim code |
|---|---|---|---|
| tt | 99, 901, 400, 650 | 99, 901, 400, 650 | 15 |
| ss_cold | 99, 901, 400, 650 | 99, 901, 400, 650 | 15 |
| ss_hot | 99, 901, 400, 650 | 99, 901, 400, 650 | 15 |
| ff_hot | 99, 901, 399, 650 | 99, 901, 400, 650 | 15 |
| ff_hot_low | 99, 901, 399, 650 | 99, 901, 400, 650 | 15 |
| tt, mismatch sample 1 | 99, 901, 400, 651 | 99, 901, 400, 650 | 16 |
| tt, mismatch sample 2 | 99, 900, 399, 650 | 99, 901, 400, 650 | 18 |

The bench places its inputs from the 1.2 V source, so with the lower reference at the pin the ideal codes of the outer two inputs are 99 and 901. Rows not met and parts not built are listed in signoff/pending, which CI prints.

## Running

| Command | What it does |
|---|---|
| `make converter` | the whole converter at tt: calibration, then four DC inputs, printing the codes |
| `make check` | the test command: checks the generated netlists, builds the sequencer and the layout, runs the tests and `signoff run` on each configuration in signoff/ |
| `make sim BENCH=offset CORNER=ss_cold` | one bench at one corner |
| `make layout` | the comparator's GDS into build/layout |
| `make netlists` | types out the ladder, multiplexer and top level again |
| `make tables` | the device sweeps behind the sizes |
| `make flow` | the sequencer through the stock OpenROAD flow, printing violations, slack and power |
| `make linearity-long` | the linearity bench at tt with 256 conversions per code and a 16384-point sine, on two mismatch samples |
| `make plots` | the datasheet's plots from a whole run in build/signoff/sar_adc |

make installs requirements.txt into build/venv on first use. The sequencer runs inside ngspice through d_cosim. `make sequencer` builds it from source with `ngspice vlnggen` (Verilator) into build/rtl, and nothing built is committed. `make converter` runs the converter bench with its two mismatch samples, so it starts three ngspice runs. On a fresh clone of commit 9b10ff5 it installed the packages, built the sequencer and the layout, printed the codes 99, 901, 400 and 650 with code_error_lsb = 0 and exited 0 after 1656 s, at the lowest priority beside a CI run.

## Tools

The project needs ngspice 45 with the SG13G2 OSDI models, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen, KLayout with its Python module in $PYTHON_EXE, Python 3 with NumPy, pytest, gdstk and matplotlib, and `signoff`, our sign-off command. `signoff run` prints its verdict as its last line, and only SIGNOFF PASS is signed off. `.ci/run` checks for the tools and calls `make check`, which installs the Python packages into build/venv.

## CPU time

The converter bench prints its own CPU seconds, and the linearity bench the model's share. These are from the CI run of 62c0da2, with all benches sharing eight cores.

| Corner | Converter CPU | Linearity, model part, worst of 5 |
|---|---|---|
| tt | 764 s | 46 s |
| ss_cold | 747 s | 45 s |
| ss_hot | 742 s | 41 s |
| ff_hot | 718 s | 41 s |
| ff_hot_low | 700 s | 36 s |
| tt, mismatch samples 1 and 2 | 751 s, 744 s | |

The converter's budget is 15 CPU minutes a corner, of which the model's characterisation and agreement take about two. Each linearity run spends about two minutes of ngspice on the block characterisation before the model runs. The whole of `.ci/run` took 5994 s of wall time, against an aim of 30 minutes. The spec rows of signoff/sar_adc.toml took 2895 s of it and its planted faults 2798 s, most of that the ladder fault's rerun of the 25 linearity runs, which we saw run two at a time. A second CI run and a fresh-clone `make converter` shared the machine over the last 40 minutes. That second run, on a clean clone of 9c2afab, which holds the same circuits, model and benches with the documents of this page, passed with the same verdicts (comparator SIGNOFF PASS, sar_adc SIGNOFF OPEN on the droop row alone, three faults caught) in 5726 s. The largest shares of the spec rows are the converter's seven runs, the 80 offset samples, the settling bench's 7 minutes a corner and the 25 linearity runs.
