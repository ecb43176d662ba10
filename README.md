# sar_adc

sar_adc is a 10-bit, 100 kS/s fully differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -20 to 105 C. It digitises the on-die temperature and supply sensors of an SoC for its power manager. The comparator trims its own offset at each reset release and holds that trim until the next one, and no code leaves the macro before cal_done.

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
| cap_dac | spice/cap_dac.sp | groups 4 2 1 1, sample, group and top-plate reset switches, drawn by layout/cap_dac.py |
| comparator | spice/comparator.sp | bias, preamp, StrongARM, trim bank, strobe and output buffers, SR latch, drawn by layout/comparator.py |
| bias | spice/bias.sp | rppd from VDD into a latch pair replica, no loop |
| preamp | spice/preamp.sp | NMOS pair, rppd loads, mirrored tail, output clamps |
| strongarm | spice/strongarm.sp | StrongARM latch |
| trim_bank | spice/trim_bank.sp | 5-bit binary MOS capacitors on the latch nodes, every plate driven both ways, and a half-step unit on trim_half |
| switch_driver | spice/switch_driver.sp | two inverters giving true and complement gate lines, drawn by layout/switch_driver.py |
| sar_sequencer | rtl/sar_sequencer.sv | calibration, SAR search, tap decode, clock gates on idle registers |
| sar_adc_model | model/sar_adc_model.sv | real-number model of the converter around the sequencer |

Device sizes come from tables that our scripts make by running ngspice on the kit: design/gmid/gmid.py (gm/ID of sg13_lv devices), design/dac/rppd_sweep.py (ladder unit value and matching) and design/dac/switch_sweep.py (switch resistance at ss_cold and leakage at ff_hot_low). `make tables` runs them again.

## Layout

Three blocks are drawn, each by a short gdstk script that places the kit's PCells one device at a time and wires them. layout/kit.py holds what the three scripts share. `make layout` writes build/layout/comparator.gds, cap_dac.gds and switch_driver.gds, one after the other. Each block has a configuration of its own (signoff/comparator.toml, cap_dac.toml and switch_driver.toml, kind analog), where signoff judges DRC in the kit's deck, LVS and extraction, one row on the block alone, and two of the kit's rules that layout/rules.py measures. In signoff/sar_adc.toml the three are drawn cells, so every bench there simulates their extracted netlists (parasitics "c"). The ladders and the multiplexers are not drawn yet and are simulated from their schematics with estimated wire loads. So are the routes between blocks, which the level that instantiates the blocks carries as estimates (the buses from the multiplexers, the input lines, the top plates to the comparator and the gate lines from the drivers).

| Block | Size | Devices and ports matched in LVS | Extracted wiring | Own row | Source |
|---|---|---|---|---|---|
| comparator | 67.06 um by 113.62 um, 7,620 um2 | 100 devices, 12 ports | 903.6 fF | VDD ripple at 100 MHz on the preamp output difference, input referred, 0.0125 to 0.0209% (at most 0.15%) | CI run of 9614242, signoff/comparator.toml |
| cap_dac | 66.55 um by 125.27 um, 8,337 um2 | 38 devices, 27 ports | 233.5 fF | largest group ratio error, 0.029% (at most 0.5%) | CI run of 9614242, signoff/cap_dac.toml |
| switch_driver | 3.60 um by 6.74 um, 24 um2 | 4 devices, 5 ports | 2.5 fF | slowest 10 to 90% edge into nine group switches, 0.74 ns (at most 3 ns) | CI run of 9614242, signoff/switch_driver.toml |

### Comparator

![Comparator layout](doc/comparator_layout.png)

The two halves are mirror images about one vertical axis, device for device and wire for wire. The left half carries inp, pren, latchp, outp and setp, and the right half their partners. layout/comparator.py stops when a device does not face its image with every net swapped. Only the complement inverters, the output driver, the bias replica and the half-step unit have a dummy for an image.

- The pair nets take mirrored Metal4 spines between vss spines. A pair that must cross the axis, such as the clamps' sources and the latch outputs, lies on two Metal3 tracks between two vss tracks.
- A net that is its own image, such as nbias, runs as far on both sides of the axis.
- The input pair is four units a side with a dummy at each end. It is mirrored, not common-centroid. The two centroids lie 7.5 um apart (four units of 1.88 um pitch), so a gradient of 1 mV/mm in threshold gives about 8 uV, which the trim takes out with the rest.
- The trim bank stands beside the latch in four rows a side, each bit's units paired about the middle of the bank, with the pull-up row between them.
- The thirteen rppd units are folded into six legs each (l=14.06u b=5, which the model counts as the 88 um of an unfolded unit) and stand in one row under the block, each output's loads on its own side.

The matched nets before and after the redraw, extracted at tt with `signoff extract signoff/comparator.toml comparator` on df04af0 and on 9614242, in fF summed over each net's wiring capacitors:

| Nets | Before | Difference | After | Difference | To VDD before | To VDD after |
|---|---|---|---|---|---|---|
| inp, inn | 4.48, 2.86 | 1.61 | 4.23, 4.23 | 0.00 | 0.01, 0.00 | 0.00, 0.00 |
| prep, pren | 66.45, 58.55 | 7.90 | 54.50, 55.02 | 0.52 | 13.30, 1.25 | 1.53, 1.53 |
| latchp, latchn | 54.75, 53.64 | 1.11 | 55.63, 56.33 | 0.69 | 2.84, 0.80 | 0.55, 0.55 |
| inp to pren, inn to prep | 1.93, 0.92 | 1.01 | 0.95, 0.95 | 0.00 | | |

latchn keeps 0.7 fF more than latchp from the half-step unit. prep and pren now couple to each other by 6.29 fF, where they coupled by 2.00 fF, since they run on neighbouring tracks, which loads both alike.

benches/supply.sp holds the comparator in reset at trim code 16, puts an ac source on VDD and reads the preamp output difference, over the differential gain at 1 kHz. Its own row supply_ripple in signoff/sar_adc.toml allows 0.15% at 100 MHz at every corner.

| Corner | Gain | 1 MHz before | 1 MHz after | 100 MHz before | 100 MHz after |
|---|---|---|---|---|---|
| tt | 6.39 before, 6.36 after | 0.033% | 0.0031% | 0.76% | 0.0136% |
| ss_cold | 6.49 before, 6.47 after | 0.040% | 0.0035% | 0.73% | 0.0125% |
| ss_hot | 4.61 before, 4.60 after | 0.051% | 0.0046% | 1.02% | 0.0173% |
| ff_hot | 5.42 before, 5.46 after | 0.030% | 0.0030% | 0.93% | 0.0169% |
| ff_hot_low | 4.35 before, 4.42 after | 0.038% | 0.0034% | 1.15% | 0.0209% |

Before is the old drawing at df04af0 with the same bench (failure note 'Comparator outputs coupled unequally to VDD'). After is CI run of 9614242.

### Capacitor array

![Capacitor array layout](doc/cap_dac_layout.png)

layout/cap_dac.py draws one side, and the positive and negative arrays are the same cell.

- Six by four units of 7 um by 7 um. The two by four core stands in the middle, ringed by sixteen dummy units with both plates on vss. The core rows read 3 0 1 0 and 0 1 0 2 from the bottom, so groups 0 and 1 have their centroids on the array's centre and the two single units stand mirrored about it.
- The top plate is a TopMetal1 trunk in the channel between the core rows, over a vss Metal5 shield, with the same stub to every core unit. It drops to the reset switch through a spine of its own, between vss tracks.
- Each bottom plate leaves on Metal4 under vss Metal5 and the dummies, to Metal3 collectors below the array.
- The sample, group and reset switches stand in an NMOS row and a PMOS row below the array, each group's three switches together.

benches/cap_groups.sp holds the top plate at 0.75 V through a source and drives each group in turn from the even bus, the others on the odd bus at ac ground. The current into the top plate gives each group's capacitance. Extracted array, CI run of 9614242:

| Corner | Group 0 | Group 1 | Group 2 | Group 3 | Ratios against 4:2:1:1 | Largest error | Top plate to ground |
|---|---|---|---|---|---|---|---|
| tt | 301.06 fF | 150.55 fF | 75.27 fF | 75.24 fF | 4.00001, 2.00023, 1.00002, 0.99974 | 0.026% | 28.10 fF |
| ss_cold | 330.40 fF | 165.22 fF | 82.60 fF | 82.58 fF | 4.00001, 2.00021, 1.00002, 0.99976 | 0.024% | 28.12 fF |
| ff_hot_low | 271.74 fF | 135.89 fF | 67.94 fF | 67.91 fF | 4.00002, 2.00025, 1.00002, 0.99971 | 0.029% | 28.09 fF |

The top plate to ground is the whole plate's capacitance less the four groups. The ratio error is that of the extracted wiring alone, since this run draws no mismatch. Its row allows 0.5%, where it would move bit 9 or bit 10 by at most 0.01 LSB against the 0.8 LSB of the DNL row.

Wiring added to each plate and bus by the drawing, from the extracted netlist of the same run, in fF. The schematic's estimates before the drawing stand beside it.

| Net | Wiring | Of it to vss | Estimate before |
|---|---|---|---|
| bottom0 (group 0) | 35.58 | 20.36 | 8 |
| bottom1 (group 1) | 24.30 | 13.36 | 5 |
| bottom2 (group 2) | 17.97 | 8.85 | 3 |
| bottom3 (group 3) | 17.18 | 9.10 | 3 |
| top | 32.91 | 25.56 | 30 |
| even bus inside the cell | 18.46 | 3.46 | 20 for the whole bus |
| odd bus inside the cell | 25.98 | 7.55 | 20 for the whole bus |
| vin inside the cell | 34.07 | 8.47 | 10 for the whole line |

The bus and input estimates now stand for the routes outside the cell alone, 20 fF a bus, 10 fF an input line and 15 fF from each top plate to the comparator, at the level that instantiates the array. The wiring on the bottom plates slows the DAC's settling, which a first drawing took to 198.75 ns at ss_hot (failure note 'Capacitor array wiring and DAC settling').

### Switch driver

![Switch driver layout](doc/switch_driver_layout.png)

layout/switch_driver.py draws the two inverters like a standard cell, NMOS at the bottom and PMOS at the top, one column a stage. The vss and vdd rails run on Metal1 from edge to edge, so copies abut side by side and in mirrored rows that share a rail. A three by three array of copies, built by a throwaway script and not by a check of ours, was clean in the kit's DRC decks (failure note 'Switch driver in mirrored rows'). in is on Metal2 at the left, out and outb at the right. benches/driver_edge.sp drives the gates of nine tg_c group switches and the undrawn gate line estimate of spice/sar_adc.sp with the extracted driver, from a 1 ns input edge, with the switches' sides at 0.3 V or at 0.9 V.

| Corner | Edge, sides at 0.3 V | Edge, sides at 0.9 V |
|---|---|---|
| tt | 0.611 ns | 0.584 ns |
| ss_cold | 0.719 ns | 0.721 ns |
| ff_hot_low | 0.626 ns | 0.741 ns |

The slowest edge is at ff_hot_low with the sides at 0.9 V. The 3 ns limit comes from the edges that the schematic was sized for into about 0.15 pF at ss_cold. CI run of 9614242.

## Model

model/sar_adc_model.sv is a real-number SystemVerilog model of the converter. It holds the RTL sequencer unchanged and an analog part that follows the converter's equations: ladder taps picked by the sequencer's one-hot lines, charge sharing on the top plates with the group capacitances and the top-plate parasitic, kT/C from the sampled capacitance and the temperature, the tracking delay against the input level, top-plate leakage against the plate difference, the comparator's trip point for the trim code it sees, comparator and DAC-path noise, and the decision time. Noise is drawn from the model's own seeded generator. doc/linearity.md describes it.

Its parameters come from block simulations at the bench's own corner and sample (model/characterise.py), run through signoff's models and netlists: an operating point of both ladders, ac runs of the arrays for the group capacitances, the top-plate capacitance with the plates driven in opposite phase and the tracking delay, the bus levels of ladders, multiplexers and arrays together at nine tap indexes, a dc sweep of the plate leakage, a transient of the reset level, searches of the comparator's trip point at the mid trim code 16, with each lower bit and the half step added to it, and at code 15, two decision times, and the noise and DAC-noise decks. Nothing is kept between benches.

- The linearity bench runs the model in Icarus on a ramp of 32 conversions per code and a coherent 47 kHz sine of 4096 samples, at every corner with five mismatch samples.
- The converter bench runs the model on its own four inputs with the trim code that the transistors chose. ngspice devices are silent in a transient, so model_diff_lsb holds the transistors to the model's noise-free codes, and model_noisy_diff_lsb gives the codes with noise beside it. On a mismatch sample the block decks would hold other draws than the converter (failure note 'Model codes off by five on a mismatch sample'), and model_agreement is judged on the nominal sample, so the bench runs neither the block decks nor the model there.
- tests/test_model.py shows that the model's noise total matches the budget's terms (comparator, DAC path, kT/C, quantisation), each alone and together.
- The planted fault tests/faults/ladder_unit_twice_long.patch draws one ladder unit twice as long, and the own row dnl_nominal (DNL at tt on the nominal sample, one linearity run) catches it.

## Sequencer logic

The sequencer has its own bench and flow, both command benches with no corners.

- benches/sequencer.py runs tb/sequencer_bench.sv around the model in Icarus. It checks calibration, every code against the model's noise-free expected code over 115 conversions, en falling mid-frame, reset in mid-conversion, no output before cal_done, the frame timing half cycle by half cycle and break-before-make between sample and the groups. It also runs tb/sequencer_reset.sv, which fails on any unknown output bit after reset.
- flow/run.py runs the stock OpenROAD flow from $FLOW_HOME on the sequencer for ihp-sg13g2 with CORNERS = slow fast, a 500 ns clock and a 5% derate, then reads the routing violations, the setup and hold slack at each corner with one corner loaded, and the power at 2 MHz from a gate-level activity of 20 conversion frames. Its build goes into build/flow.
- Idle registers are clocked through latch-and-AND clock gates, which synthesis maps to the kit's sg13g2_lgcp_1. Every output is still a flip-flop (failure note 'Sequencer flip-flops took the clock they never used').
- The planted fault tests/faults/groups_held_into_tracking.patch keeps the groups on the buses one cycle into tracking, and the sequencer bench catches it.

## Results

Figures are from the CI run (`.ci/run`, which calls `make check`) on a clean clone of commit 9614242, with logs in build/signoff/sar_adc, comparator, cap_dac and switch_driver. The comparator, the capacitor arrays and the switch drivers are their extracted layouts in every transistor run. The ladders and multiplexers are schematics with estimated wire loads, and so are the routes between the blocks. Model rows come from the real-number model on parameters from block simulations of the same corner, and the logic rows from Icarus and the OpenROAD flow. Margin is the share of the limit left over.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Residual offset after calibration at the temperature and supply of the calibration, 16 samples a corner | at most 2 mV | 0.92 mV | ff_hot | 54% | extracted comparator |
| Untrimmed offset, beside the residual | reported | 6.31 mV | ff_hot_low | | extracted comparator |
| Comparator noise, rms, estimate from .noise | at most 350 uV | 115 uV | ff_hot_low | 67% | extracted comparator |
| Decision time at 1 mV overdrive | at most 20 ns | 2.03 ns | ss_hot | 90% | extracted comparator |
| Decision time at tt (own row, the latch fault's) | at most 20 ns | 1.23 ns | tt | 94% | extracted comparator |
| VDD ripple at 100 MHz on the preamp output difference, input referred (own row) | at most 0.15% | 0.0209% | ff_hot_low | 86% | extracted comparator |
| Code error of four DC inputs, tt | at most 2 LSB | 1 LSB | tt | 50% | extracted comparator, arrays and drivers |
| Code error of four DC inputs, every corner | at most 2 LSB | 1 LSB | every corner | 50% | same |
| Code error on two mismatch samples (own row) | at most 2 LSB | 1 LSB | tt, samples 1 and 2 | 50% | same |
| Cycles from reset release to cal_done | at most 40 | 29 | every corner | 28% | same |
| Outputs before cal_done | none | none | every corner | | same |
| Power from VDD and VREF at 100 kS/s, without the sequencer | at most 100 uW at tt | 80.3 uW | tt (96.2 uW at ff_hot) | 20% | same |
| Model's noise-free codes against transistor codes, four DC inputs | at most 1 LSB | 0 LSB | every corner | 100% | model against the same transistor run |
| DNL from a ramp histogram, 5 samples a corner | at most 0.8 LSB | 0.32 LSB | ff_hot | 60% | model |
| DNL at tt on the nominal sample (own row, the ladder fault's) | at most 0.8 LSB | 0.22 LSB | tt | 73% | model |
| SNDR at 47 kHz, 5 samples a corner | at least 57 dB | 59.79 dB | ff_hot_low | 2.79 dB | model |
| SNDR at 47 kHz, stretch | at least 58 dB | 59.79 dB | ff_hot_low | 1.79 dB | model |
| INL from a ramp histogram, stretch | at most 1 LSB | 0.47 LSB | ss_hot | 53% | model |
| Sequencer bench failures | none | none | | | RTL and model, Icarus |
| Unknown outputs after reset | none | none | | | RTL, Icarus |
| Routing violations | none | none | | | OpenROAD flow |
| Setup and hold slack, slow corner, 5% derate | at least 0 ns | 17.46 ns and 0.475 ns | slow | | OpenROAD flow |
| Setup and hold slack, fast corner, 5% derate | at least 0 ns | 18.93 ns and 0.199 ns | fast | | OpenROAD flow |
| Sequencer power at 2 MHz (own row) | at most 10 uW | 8.28 uW | typical library | 17% | OpenROAD flow |
| DAC settling, worse of the bit-2 and bit-4 steps (own row) | at most 200 ns | 192.5 ns | ss_hot | 4% | extracted comparator, arrays and drivers |
| DAC-path noise, rms, worst of three taps, estimate (own row) | at most 150 uV | 83.9 uV | ss_hot | 44% | same |
| Change of one side's sampling time constant, 0.3 to 0.9 V (own row) | at most 3 ns | 0.603 ns | ss_cold | 80% | same |
| Change of the top-plate difference over 5.5 us at code 512, full-scale input (own row) | at most 0.3 mV | 0.253 mV | ff_hot_low | 16% | same |

Beside its row the tracking bench prints the split between the rising and the falling side at equal input level, 0.39 to 11.0 ns (largest at ss_hot), and the droop bench the change of the plate difference over a full-scale conversion through its own trial codes, 0.040 mV at most (ff_hot_low). The tracking figure takes each side on its own, since the two sides step in opposite directions and their split is no change with the input level.

Four rows moved when the blocks were drawn, each within its limit and each traced in a failure note.

- Settling went from 188.5 to 192.5 ns at ss_hot with the wiring of the drawn array, about 50 fF a side on the bottom plates and the buses inside the cell ('Capacitor array wiring and DAC settling').
- Decision time went from 1.83 to 2.03 ns at ss_hot, as the mirrored drawing carries more wiring on the clock and strobe nets ('Slower decision on the first mirrored drawing').
- Droop went from 0.229 to 0.253 mV at ff_hot_low. The mirrored comparator's preamp sits about 20 mV lower when held at full scale, and the input device that is on leaks about 17% more gate current into the high plate ('Droop up by a tenth after the comparator redraw').
- The code error went from 0 to 1 LSB at tt and the slow corners. The nominal comparator's trip point after the trim moved up inside its half-step band, to 0.27 to 0.56 mV over the corners ('One code high after the comparator redraw').

Droop is met. The top side of the plate's reset T-switch is a PMOS 0.15 um wide and 3 um long beside an NMOS 0.15 um by 0.5 um. At ff_hot_low that side leaks about 5.7 pA from the upper plate and 2.1 pA into the lower one, where the 0.4 um by 1 um PMOS leaked about 29 pA, and most of what is left is the comparator's input pair. The narrow switch slows the plate in track to a time constant of about 330 ns at ss_cold, which the 4.5 us of tracking still covers more than ten times. Its lag is nearly the same at every input level, so it shifts the sampling instant, and a 47 kHz full-scale sine through the arrays at ss_cold had its third harmonic at -76.7 dB (failure note 'Held top plate drained by the comparator's input pair', attempts 11 to 15). The leakage figures and the sine are from the schematic array of that work, and were not run again on the drawn blocks.

The converter's power in ngspice leaves out the sequencer, which runs in d_cosim as logic with no supply current. The flow gives the sequencer 8.28 uW at 2 MHz on the typical library, with the activity of 20 conversion frames. Their sum at tt is 88.6 uW against the specification's 100 uW. Of the transistor part, 66.7 uW is the two ladders from VREF (55.7 uA at 1.197 V) and 13.6 uW comes from VDD.

The model's noise-free codes equal the transistors' at every corner. It runs with the trim code that the transistors chose, and its codes with noise are printed beside, one code apart on one input at every corner. The multiplexers' and arrays' leakage lifts the bus levels at 105 C, and the top-plate capacitance counts the preamp's Miller gain when the plates move in opposite phase. Both are model terms (failure note 'Model codes a quarter LSB high at ff_hot').

| Corner | DNL, worst of 5 | INL, worst of 5 | SNDR, worst of 5 | Model codes, noise-free (transistors) |
|---|---|---|---|---|
| tt | 0.28 LSB | 0.44 LSB | 60.24 dB | 99, 901, 400, 651 (the same) |
| ss_cold | 0.25 LSB | 0.46 LSB | 60.44 dB | 99, 901, 400, 651 (the same) |
| ss_hot | 0.25 LSB | 0.47 LSB | 59.94 dB | 100, 901, 400, 651 (the same) |
| ff_hot | 0.32 LSB | 0.35 LSB | 59.83 dB | 99, 902, 400, 651 (the same) |
| ff_hot_low | 0.28 LSB | 0.35 LSB | 59.79 dB | 99, 902, 400, 651 (the same) |

The trim and the reference, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low |
|---|---|---|---|---|---|
| Trim step, 16 samples | 1.20 to 1.24 mV | 0.82 to 0.86 mV | 1.43 to 1.48 mV | 2.49 to 2.81 mV | 2.08 to 2.24 mV |
| Trim range, 16 samples | 18.5 to 19.2 mV | 12.7 to 13.3 mV | 22.1 to 22.9 mV | 33.6 to 39.3 mV | 29.8 to 32.8 mV |
| Untrimmed offset, 16 samples | up to 5.91 mV | up to 5.88 mV | up to 6.27 mV | up to 6.08 mV | up to 6.31 mV |
| Residual, signed, 16 samples | -0.52 to 0.58 mV | -0.39 to 0.39 mV | -0.67 to 0.70 mV | -0.67 to 0.92 mV | -0.70 to 0.83 mV |
| Preamp gain at top-plate common mode 0.70, 0.75, 0.80, 0.85 V | 6.5, 6.4, 6.2, 6.1 | 6.6, 6.5, 6.3, 6.2 | 4.7, 4.6, 4.5, 4.4 | 5.6, 5.5, 5.3, 5.2 | 4.5, 4.4, 4.2, 3.4 |
| Bottom plates against the ideal tap, four codes | 0.025 mV | 0.002 mV | 0.127 mV | 0.432 mV | 0.186 mV |
| Reference input resistance | 21.5 kOhm | 23.4 kOhm | 23.8 kOhm | 19.7 kOhm | 19.7 kOhm |
| Gain error from the bench's 50 ohm reference source | -0.23% | -0.21% | -0.21% | -0.25% | -0.25% |

The mean step at the fast corners includes the ends of the range, where the preamp reaches its output clamps, so the step at the MSB transition is 0.66 to 0.79 of it at ff_hot and 0.75 to 0.93 at ff_hot_low. The mismatch samples of the mirrored drawing draw other devices than the old drawing's, since mismatch follows the extracted netlist's device order, so their offsets do not compare one to one with earlier runs.

The top plates sit at 0.75 V through a conversion when the input common mode is 0.6 V. At ff_hot_low the preamp gain falls above 0.8 V, so the input common mode has about 60 mV of room there before the gain drops below 4.

The converter's codes are read against the reference at the macro pin, since the converter is ratiometric. Inputs sit in the middle of codes 100, 900, 400 and 650 of the 1.2 V source, in that order, so the second frame samples the largest step.

| Corner | Codes | Ideal | Trim code |
|---|---|---|---|
| tt | 99, 901, 400, 651 | 99, 901, 400, 650 | 15 |
| ss_cold | 99, 901, 400, 651 | 99, 901, 400, 650 | 15 |
| ss_hot | 100, 901, 400, 651 | 99, 901, 400, 650 | 15 |
| ff_hot | 99, 902, 400, 651 | 99, 901, 400, 650 | 15 |
| ff_hot_low | 99, 902, 400, 651 | 99, 901, 400, 650 | 15 |
| tt, mismatch sample 1 | 99, 901, 399, 650 | 99, 901, 400, 650 | 16 |
| tt, mismatch sample 2 | 98, 900, 399, 650 | 99, 901, 400, 650 | 17 |

The bench places its inputs from the 1.2 V source, so with the lower reference at the pin the ideal codes of the outer two inputs are 99 and 901. signoff/pending is empty, and CI prints it.

## Running

| Command | What it does |
|---|---|
| `make converter` | the whole converter at tt: calibration, then four DC inputs, printing the codes |
| `make check` | the test command: checks the generated netlists, builds the sequencer and the layout, and runs the tests beside `signoff run` on each configuration in signoff/ |
| `make sim BENCH=offset CORNER=ss_cold` | one bench at one corner |
| `make layout` | the GDS of the comparator, the array and the switch driver into build/layout |
| `make netlists` | types out the ladder, multiplexer and top level again |
| `make tables` | the device sweeps behind the sizes |
| `make flow` | the sequencer through the stock OpenROAD flow, printing violations, slack and power |
| `make linearity-long` | the linearity bench at tt with 256 conversions per code and a 16384-point sine, on two mismatch samples |
| `make plots` | the datasheet's plots from a whole run in build/signoff/sar_adc |

make installs requirements.txt into build/venv on first use. The sequencer runs inside ngspice through d_cosim. `make sequencer` builds it from source with `ngspice vlnggen` (Verilator) into build/rtl, and nothing built is committed. `make converter` runs the converter bench with its two mismatch samples, so it starts three converter runs, the nominal one with its block characterisation beside its transient. On a fresh clone of commit 9614242 it installed the packages, built the sequencer and the three layouts, printed the codes 99, 901, 400 and 651 with code_error_lsb = 1 and exited 0 after 495 s.

## Tools

The project needs ngspice 45 with the SG13G2 OSDI models, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen, KLayout with its Python module in $PYTHON_EXE, Python 3 with NumPy, pytest, gdstk and matplotlib, and `signoff`, our sign-off command. `signoff run` prints its verdict as its last line, and only SIGNOFF PASS is signed off. `.ci/run` checks for the tools and calls `make check`, which installs the Python packages into build/venv.

## CPU time

Every bench prints `cpu_seconds` for its own run, and `.ci/run` ends with a table of CPU by bench (measure/run_cpu.py), the CPU of all its children from the shell's `times`, and its wall time. The aim is 30 minutes on eight cores and 12,000 CPU s in all, so that a machine of two cores still lands within 120 minutes. doc/ci-time.md shows each bench's figures before and after it was made cheaper, side by side at the same corner and sample.

Before is the fresh clone of 31e8460 that the review of the corners, the model and the drawn comparator measured (finding 18), in seconds of run time with eight cores shared. The two later columns are the CI runs of a568fce (comparator drawn) and 9614242 (comparator, arrays and drivers drawn), in CPU seconds that each run printed.

| Bench | Runs | Before, seconds a run | Before, total | a568fce, total CPU s | 9614242, CPU s a run, largest | 9614242, total CPU s |
|---|---|---|---|---|---|---|
| offset | 80 | 96 | 7,655 | 2,724 | 38 | 2,178 |
| converter | 7 | 925 | 6,476 | 3,916 | 578 | 3,516 |
| linearity | 25 before, 26 after with dnl_nominal | 203 | 5,078 | 3,070 | 149 | 3,263 |
| settling | 5 | 454 | 2,272 | 725 | 167 | 798 |
| decision | 5 | 150 | 752 | 200 | 41 | 196 |
| tracking | 5 | 120 | 602 | 244 | 52 | 252 |
| droop | 5 | 82 | 412 | 65 | 16 | 77 |
| flow | 1 | not measured apart | | 215 | 218 | 218 |
| dacnoise | 5 | not measured apart | | 109 | 26 | 120 |
| noise | 5 | not measured apart | | 29 | 8 | 29 |
| supply | 5 | | | | 2 | 7 |
| sequencer | 1 | not measured apart | | 0 | 0 | 0 |
| decision, signoff/comparator.toml | 3 | not measured apart | | 104 | | |
| supply, signoff/comparator.toml | 3 | | | | 2 | 6 |
| groups, signoff/cap_dac.toml | 3 | | | | 0 | 1 |
| edge, signoff/switch_driver.toml | 6 | | | | 3 | 14 |
| ladder fault, linearity | 25 before, 1 after | 203 | 5,078 | | | |
| latch fault, decision | 5 before, 1 after | 150 | 752 | | | |

The whole `.ci/run` of 9614242 took 1,637 s of wall time and 10,985 CPU s, where a568fce took 1,714 s and 11,649 CPU s and the measurement of 31e8460 6,002 s and 29,971 CPU s. Of the wall time, the spec rows of signoff/sar_adc.toml took 1,471 s and its three faults 115 s, and the tests ran beside the sign-off. The converter's two mismatch samples are the last long runs to start and set the end of the spec rows. On a machine of two cores the run would take about 10,985 / 2 s, about 92 minutes, an estimate that assumes the CPU stays the same and both cores stay busy.

The first CI run with all three blocks drawn, on f04c8c5, took 1,828 s and 12,259 CPU s, over both aims. The offset bench's narrower windows and 1 ns steps, the trapezoidal rule in the offset and converter benches, the converter's model on the nominal sample only and the supply row in place of the decision row in signoff/comparator.toml brought it back, with every code the same and every offset figure the same in the runs compared, but for one cell of three trip points at ff_hot. doc/ci-time.md gives each bench's change and figures, and a trial that ran the block decks side by side, which cost more CPU than it saved.
