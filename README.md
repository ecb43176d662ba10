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
| vref | in | 1.2 V reference, feeds both ladders (about 46 uA) |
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
| ref_ladder | spice/ref_ladder.sp | 256 rppd units of 202 ohm, typed out by design/dac/generate.py |
| tap_mux | spice/tap_mux.sp | even and odd tap sets, tap switch then segment switch, typed out by design/dac/generate.py |
| cap_dac | spice/cap_dac.sp | groups 4 2 1 1, sample, group and top-plate reset switches |
| comparator | spice/comparator.sp | bias, preamp, StrongARM, trim bank, strobe and output buffers, SR latch |
| bias | spice/bias.sp | rppd from VDD into a latch pair replica, no loop |
| preamp | spice/preamp.sp | NMOS pair, rppd loads, mirrored tail |
| strongarm | spice/strongarm.sp | StrongARM latch |
| trim_bank | spice/trim_bank.sp | 5-bit binary MOS capacitors on the latch nodes with a half-step bias |
| switch_driver | spice/switch_driver.sp | two inverters giving true and complement gate lines |
| sar_sequencer | rtl/sar_sequencer.sv | calibration, SAR search, tap decode |

Device sizes come from tables that our scripts make by running ngspice on the kit: design/gmid/gmid.py (gm/ID of sg13_lv devices), design/dac/rppd_sweep.py (ladder unit value and matching) and design/dac/switch_sweep.py (switch resistance at ss_cold and leakage at ff_hot_low). `make tables` runs them again.

## Results

Figures are from the schematic with estimated wire loads, from the CI run (`.ci/run`, which calls `signoff run signoff/sar_adc.toml`) on a clean clone of commit d064f86, with logs in build/signoff/sar_adc. No figure here comes from the model or an extracted layout yet. The untrimmed offset is reported beside the residual.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Residual offset after calibration | at most 2 mV | 1.83 mV | ff_hot, 16 mismatch samples a corner | schematic |
| Untrimmed offset, beside the residual | reported | 3.41 mV | 80 samples over five corners | schematic |
| Trim step | reported | 0.81 to 1.19 mV | sample 1 at each corner | schematic |
| Trim range | reported | 14.2 to 19.4 mV | sample 1 at each corner | schematic |
| Comparator noise, rms | at most 350 uV | 134 uV | ff_hot_low | schematic, estimate from .noise |
| Decision time at 1 mV overdrive | at most 20 ns | 0.61 ns | ss_hot | schematic |
| Code error of four DC inputs, tt | at most 2 LSB | 2 LSB | tt | schematic |
| Code error of four DC inputs, every corner | at most 2 LSB | 2 LSB | tt, ss_hot, ff_hot, ff_hot_low | schematic |
| Cycles from reset release to cal_done | at most 40 | 29 | every corner | schematic |
| Outputs before cal_done | none | none | every corner | schematic |
| Power from VDD and VREF at 100 kS/s | at most 100 uW at tt | 68.8 uW | tt (83.5 uW at ff_hot) | schematic |
| DAC settling, bit-2 step of one side | at most 200 ns | 230 ns, not met | ss_hot (192 to 230 ns over corners) | schematic |
| DAC-path noise, rms | at most 150 uV | 114 uV | ff_hot | schematic, estimate from .noise |
| Model agreement, DNL, SNDR, logic and flow rows | | not measured | | waiting in signoff/pending |

The converter's codes at each corner, for inputs in the middle of codes 100, 400, 650 and 900:

| Corner | Codes | Trim code |
|---|---|---|
| tt | 98, 399, 650, 900 | 15 |
| ss_cold | 99, 399, 650, 900 | 15 |
| ss_hot | 98, 399, 650, 900 | 15 |
| ff_hot | 98, 399, 649, 900 | 15 |
| ff_hot_low | 98, 399, 649, 900 | 15 |

The function rows are met with no margin at four corners. About one LSB of the error is an offset against the trimmed comparator, and up to 0.8 LSB at the ends of the range is the gain error that the reference current (46 uA) makes in the bench's 50 ohm reference source. The note on converter bench accuracy in doc/failures has the diagnosis.

Rows not met and parts not built are listed in signoff/pending, which CI prints.

## Running

| Command | What it does |
|---|---|
| `make converter` | the whole converter at tt: calibration, then four DC inputs, printing the codes |
| `make check` | the test command: checks the generated netlists, builds the sequencer, runs the tests and `signoff run` on each configuration in signoff/ |
| `make sim BENCH=offset CORNER=ss_cold` | one bench at one corner |
| `make netlists` | types out the ladder, multiplexer and top level again |
| `make tables` | the device sweeps behind the sizes |

The sequencer runs inside ngspice through d_cosim. `make sequencer` builds it from source with `ngspice vlnggen` (Verilator) into build/rtl, and nothing built is committed.

## Tools

The project needs ngspice 45 with the SG13G2 OSDI models, Verilator, Python 3 with NumPy and pytest, and `signoff`, our sign-off command. `signoff run` prints its verdict as its last line, and only SIGNOFF PASS is signed off. `.ci/run` checks for the tools, installs the Python packages into build/venv and calls `make check`.

## CPU time

The converter bench prints its own CPU seconds. These are from the same CI run, with all benches sharing eight cores.

| Corner | Converter CPU |
|---|---|
| tt | 542 s |
| ss_cold | 507 s |
| ss_hot | 497 s |
| ff_hot | 512 s |
| ff_hot_low | 509 s |

The budget is 15 CPU minutes a corner. The whole of `.ci/run` on a clean clone took 840 s of wall time, against an aim of 30 minutes.
