# sar_adc datasheet

sar_adc is a 10-bit, 100 kS/s fully differential SAR converter for IHP SG13G2, built from sg13_lv devices. Each side samples its input on the bottom plates of a binary cap_cmim array (groups of 4, 2, 1 and 1 units of 74 fF) while the top plate is held at a 0.75 V ladder tap. A 256-unit rppd ladder on each side gives the coarse levels, and both sides move together for the first seven bits. Bits 8 and 10 move only the positive array and bit 9 only the negative one. The comparator is a resistively loaded preamp, a StrongARM latch and an SR latch, with a 5-bit capacitive trim on the latch nodes that the converter sets itself at power-up. A SystemVerilog sequencer runs the calibration and the conversions.

Figures below name their source. Transistors means the whole converter in ngspice with the extracted layouts of the comparator, the capacitor arrays and the switch drivers, and the ladders and multiplexers as schematics with estimated wire loads. Model means the real-number model in model/sar_adc_model.sv, with parameters from block simulations at the same corner. Flow means the sequencer through the stock OpenROAD flow.

## Operating conditions

| Item | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -20 to 105 C |
| VREF | 1.2 V |
| Clock | 2 MHz, 20 cycles a conversion |
| Input | 1.2 Vpp differential full scale around 0.6 V, from up to 1 kOhm |

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input |
| vref | in | reference of both ladders, about 21.5 kOhm at tt |
| vdd, vss | supply | |
| clk | in | 2 MHz |
| rst_n | in | asynchronous reset, active low, synchronised inside; calibration starts at its release |
| en | in | conversions run while high |
| code[9:0] | out | last result, updated with done |
| done | out | one-cycle pulse per conversion |
| cal_done | out | high once the trim search has finished |

## Timing

A frame is 20 clock cycles. Edges are counted from the rising edge that starts tracking.

| Edge | Event |
|---|---|
| rising 0 | code updates and done rises; groups leave the ladder buses; top-plate reset closes |
| falling 0 | sample switches close |
| rising 9 | top-plate reset opens, which fixes the sampled charge |
| falling 9 | sample switches open |
| rising 10 | groups connect to the ladder buses at trial code 512 |
| falling 10 to 19 | comparator strobed, one bit each |
| rising 11 to 19, then rising 0 | decision captured, next trial set |

The input must be settled during tracking, up to rising edge 9. Tracking takes 4.5 us, and the sampling path delays the input by about 65 ns at tt and 345 ns at ss_cold (group delay of the sample path in the model's characterisation of the CI run). A delay that hardly moves with the input level only shifts the sampling instant. When en falls, the frame in progress completes with its done pulse and the macro then tracks until en rises. code stays 0 and done stays low until cal_done.

## Calibration

At reset release the two-flop synchroniser starts the trim search. Both arrays stay on code 512 with the sample switches open, so the comparator sees its own offset only. Each of the five trim bits takes four cycles, MSB first: reset the top plates with the trial bit set, open the reset, strobe, keep the bit on comp = 1. The last two bits take the majority of three strobes. The search ends just below zero, so one half-step trim unit is switched in from cal_done on, which puts zero offset mid-step. The trim code is held until the next reset release. Its weight follows temperature while the input pair's offset does not, so the residual offset is within 2 mV only at the temperature and supply of the calibration. A die calibrated at -20 C and then converting at 105 C on slow transistors fails the 2 mV limit, so release rst_n again once the die temperature has moved.

![Trim search](trim_search.png)

At tt the search clears trim bit 4, keeps bits 3 to 0 and ends on code 15 after 29 cycles, the same at every corner (converter bench of the CI run, transistors).

## Transfer

Code N covers v(vinp) - v(vinn) from -VREF/2 + N × VREF/1024 to one LSB above, so the converter is ratiometric to the reference at its pin. One LSB is 1.17 mV at 1.2 V. Code 0 is returned below the range and code 1023 above it.

## Results

Figures are from the CI run on a clean clone of commit 9614242 (`.ci/run`). Transistor rows run at the five corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C), ff_hot (1.32 V, 105 C) and ff_hot_low (1.08 V, 105 C), with the passives at their matching extremes.

| Figure | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Residual offset after calibration at the temperature and supply of the calibration, 16 samples a corner | at most 2 mV | 0.92 mV | ff_hot | transistors, comparator alone |
| Untrimmed offset | reported | 6.31 mV | ff_hot_low | transistors, comparator alone |
| Comparator noise, rms, estimate from .noise | at most 350 uV | 115 uV | ff_hot_low | transistors, comparator alone |
| Decision time at 1 mV overdrive | at most 20 ns | 2.03 ns | ss_hot | transistors, comparator alone |
| Code error of four DC inputs after calibration | at most 2 LSB | 1 LSB | every corner | transistors |
| Cycles from reset release to cal_done | at most 40 | 29 | every corner | transistors |
| Outputs before cal_done | none | none | every corner | transistors |
| Power from VDD and VREF at 100 kS/s | at most 100 uW | 80.3 uW | tt | transistors, sequencer not included |
| Model's noise-free codes against transistor codes | at most 1 LSB | 0 LSB | every corner | model and transistors |
| DNL, ramp histogram, 5 samples a corner | at most 0.8 LSB | 0.32 LSB | ff_hot | model |
| INL, ramp histogram, 5 samples a corner | stretch, at most 1 LSB | 0.47 LSB | ss_hot | model |
| SNDR at 47 kHz, 0.5 dB below full scale, 5 samples a corner | at least 57 dB (stretch 58 dB) | 59.79 dB | ff_hot_low | model |
| DAC settling to a quarter LSB | at most 200 ns | 192.5 ns | ss_hot | transistors |
| DAC-path noise, rms, estimate | at most 150 uV | 83.9 uV | ss_hot | transistors |
| Change of one side's sampling time constant over 0.3 to 0.9 V | at most 3 ns | 0.603 ns | ss_cold | transistors |
| Change of the top-plate difference over 5.5 us at code 512, full scale | at most 0.3 mV | 0.253 mV | ff_hot_low | transistors |
| The same over a full-scale conversion's own trial codes | reported | 0.040 mV | ff_hot_low | transistors |
| VDD ripple at 100 MHz on the preamp output difference, input referred | at most 0.15% | 0.0209% | ff_hot_low | transistors, comparator alone |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 0.199 ns (hold, fast) | slow and fast | flow |
| Sequencer power at 2 MHz | at most 10 uW | 8.28 uW | typical library | flow |

Best model figures are at the cold and typical corners (60.4 dB and 60.2 dB of SNDR). The fast hot corners lose about 0.5 dB, part of it to the leakage of the held top plates, which the model takes from a dc sweep of the plate difference.

![DNL and INL at tt](dnl_inl.png)

![Spectrum at tt](spectrum.png)

The histogram of 32 conversions a code has its own scatter of about 0.1 LSB rms, which sets most of the DNL seen above. A longer record is `make linearity-long`.

## Power

| Part | Supply | Power at tt | Source |
|---|---|---|---|
| Two ladders | VREF | 66.7 uW (55.7 uA at 1.197 V at the pin) | transistors |
| Comparator, switch drivers, switches | VDD | 13.6 uW | transistors |
| Sequencer at 2 MHz | VDD | 8.28 uW | flow, typical library, activity of 20 conversion frames |
| Total | | 88.6 uW, limit 100 uW | |

The transistor figure is the mean over whole frames of the converter bench at tt. The sequencer runs in ngspice as logic with no supply current, so its share comes from the OpenROAD flow's power report. The power rises to 96.2 uW at ff_hot without the sequencer.

![Power at tt](power.png)

## Layout

The comparator, the capacitor array and the switch driver are drawn, each clean in the kit's DRC and matching its schematic in LVS. One array cell serves both sides. The ladders and multiplexers are not drawn yet.

| Block | Script | Size |
|---|---|---|
| Comparator with its trim bank | layout/comparator.py | 67.06 um by 113.62 um |
| Capacitor array, one side | layout/cap_dac.py | 66.55 um by 125.27 um |
| Switch driver | layout/switch_driver.py | 3.60 um by 6.74 um |

The comparator's two halves are mirror images wire for wire. A VDD ripple at 100 MHz reaches the preamp output difference at 0.021% at most, referred to the input through the preamp's gain (supply bench, five corners). The array's groups match 4:2:1:1 to within 0.03% in its extracted wiring.

![Comparator layout](comparator_layout.png)

![Capacitor array layout](cap_dac_layout.png)

## Feedback and start-up

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up run.

- The comparator's bias is a resistor from VDD into a diode-connected replica of the latch pair. Its current is set by the resistor with no loop, and it has one operating point.
- The preamp is an open-loop differential pair with resistor loads and a mirrored tail. Its output clamps, a cross-coupled follower pair from VDD and a diode pair between the outputs, are off at balance and conduct only once the outputs part by about a threshold.
- The StrongARM latch and the SR latch regenerate by design. The StrongARM resets on every low strobe, and the sequencer reads the SR latch only after a strobe.
- The ladders are passive and the switch drivers are inverters.

## Open items

signoff/pending is empty in the CI run of 9614242. The ladders and multiplexers are simulated from their schematics with estimated wire loads, since they are not drawn yet, and so are the routes between blocks.
