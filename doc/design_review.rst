Design review
=============

The plan was reviewed before design work by working concrete cases through it. A second
reading of the plan and the specification added cases 9 to 11. Each row gives the failing
case, its severity, the fix, and the test or run that covers it now. Where the covering part
is not built yet, the row names the open item in signoff/pending that waits for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch-node trim refers to the input through the preamp gain and the latch pair's
       I/gm. With the preamp output common mode following VDD that gain moves 3 to 4 times
       over corners, and a binary search leaves up to a whole step of residual.
     - serious
     - Input pair sized for an untrimmed sigma of at most 1.5 mV, preamp output common mode
       set from a replica of the latch pair, half-step bias in the trim bank. The pair was
       later shortened to 12 um by 0.5 um against gate leakage onto the held plates, about
       2.2 mV of sigma in the preamp, and the trim capacitors grew to 1.4 um to cover it.
     - The offset bench prints trim_step_mv and trim_range_mv at each corner. The rows
       offset_residual and offset_untrimmed run 16 mismatch samples at all five corners.
   * - 2
     - kT/C of about 85 fF of tap bus is frozen into every decision, about 250 uV at
       105 C, which the noise budget left out.
     - serious
     - At least 0.25 pF on each bus, a tap-to-capacitor path under 40 kOhm and a preamp pole
       near the DAC pole. The model takes this term from the dacnoise run.
     - Own row dacnoise, at most 150 uV at every corner.
   * - 3
     - A flat 1-of-130 mux puts nine switches and up to 28 kOhm of tap in series, so bit 2
       does not settle in 250 ns at ss_cold.
     - serious
     - Two-level decode with three switches in series, each under 4 kOhm at 0.6 V at
       ss_cold from a device sweep.
     - Own row settling, at most 200 ns at every corner, with the worse of a bit-2 step and
       a bit-4 step onto stale nodes. 188.5 ns at ss_hot in the CI run of a568fce (failure
       note on DAC settling for the attempts that brought it under 200 ns).
   * - 4
     - Five corners of a 55 us whole-circuit transient took more CPU time than the
       30-minute CI run allows.
     - serious
     - A CPU table in the plan, at most 15 CPU minutes per converter corner, faults aimed
       at short benches.
     - Every bench prints cpu_seconds, and `.ci/run` ends with the CPU by bench, the CPU
       of all its children and its wall time. 1,714 s of wall time and 11,649 CPU s in the CI run of a568fce. The
       converter takes about 570 CPU s a corner (README, CPU time).
   * - 5
     - At ff, 1.08 V and 105 C a top plate near 1.02 V leaves the reset PMOS almost
       unbiased and its leakage drops the held charge by more than a quarter LSB.
     - minor
     - The ff_hot_low corner, and a T-switch for the top-plate reset with its middle node
       held at the tap while open.
     - Own row droop, at most 0.3 mV at every corner as the change of the plate difference.
       0.229 mV at ff_hot_low in the CI run of a568fce. The T-switch did not hold its
       top-side PMOS off, which now is 0.15 um wide and 3 um long (failure note 'Held top
       plate drained by the comparator's input pair', attempt 13).
   * - 6
     - A tracking time constant of 10 ns cannot be met, because the reset path through
       ladder node 160 alone takes about 20 ns.
     - minor
     - The fixed part is a delay. The change of the time constant over 0.3 to 0.9 V is
       held to 3 ns by the sample switch.
     - Own row tracking, at most 3 ns at every corner, the larger change of one side's
       time constant. 0.589 ns at ss_cold in the CI run of a568fce.
   * - 7
     - A trim step above 1 LSB lets the model and the transistors settle on different trim
       codes, which alone moves a code by more than 1 LSB.
     - minor
     - The converter bench hands the trim code that the transistors chose to the model.
     - The converter bench prints trim_code. Row model_agreement at every corner, 0 LSB
       against the model's noise-free codes in the CI run of a568fce.
   * - 8
     - With 200 uV of comparator noise, a single strobe on the last trim bits often picks
       the wrong side and leaves a whole step of residual.
     - minor
     - The last two trim bits take the majority of three strobes.
     - The row calibration_cycles at every corner, and offset_residual over mismatch.
   * - 9
     - The offset, noise and decision rows are judged in a configuration of kind models, so
       a drawn comparator whose wiring uses up trim range or breaks LVS would still pass.
     - serious
     - Once the comparator is drawn it gets a configuration of kind analog with the offset,
       noise and decision rows at their locked limits, and the converter loads the same
       extracted netlist.
     - signoff/comparator.toml (DRC, LVS, extraction and the decision row), and every bench
       of signoff/sar_adc.toml simulates the extracted comparator.
   * - 10
     - A bias fed from VREF keeps the preamp current fixed while VDD moves by 0.24 V, so the
       preamp output common mode and the latch overdrive follow VDD and the trim step spreads
       about 4 times over corners.
     - serious
     - The bias is derived from VDD through an rppd matched to the preamp loads into a
       replica of the latch pair, open loop, so the preamp output common mode follows the
       replica. No loop, so no stability row.
     - The offset bench at ff_hot against ff_hot_low, which differ only in VDD, prints the
       trim step at both: 2.78 to 2.98 mV and 2.25 to 2.36 mV over 16 samples in the CI run
       of a568fce, and 0.83 to 2.98 mV over all five corners. The figures of ee18d79 at the
       fast corners were clipped by the bench's window (failure note 'Offset bench window
       clipped the trim ends at ff_hot'). The level shift above the replica is four rppd units, because
       two left the input pair without drain voltage at ff_hot_low.
   * - 11
     - The model's inputs leave out the kT/C noise of the top plates and the top-plate
       droop, so the SNDR row could read above 57 dB where the circuit is below it.
     - serious
     - The model takes kT/C sampling noise per corner from the sampled capacitances and the
       temperature, and signal-dependent droop from the droop bench. Its noise total is
       tested against the budget's terms.
     - The linearity rows at every corner. The model integrates the plate leakage from the
       characterisation's dc sweep, and tests/test_model.py checks its noise total against
       the budget's terms.

Review of the first cut
-----------------------

The first cut of the whole converter was reviewed against its own runs. Each finding below
has its fix and the run or test that covers it now. Figures are from the CI run that the
README's results table names, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 12
     - The trim search keeps a bit when comp is 1, so it always ends just below zero, the
       half-step bias is absorbed and codes read low by up to a step. The offset bench's
       abs() hid the sign. Some searches left more offset than they started with.
     - serious
     - A half-step unit on its own line, trim_half, switched in by the sequencer when
       calibration ends. Every trim plate is driven in both states (PMOS pull-ups). The
       bench prints residual_signed_mv and trim_msb_ratio, the MSB transition over the mean
       step.
     - Row offset_residual, 16 samples at all five corners on the extracted comparator,
       with offset_untrimmed beside it. Worst residual 0.86 mV at ff_hot, signed -0.86 to 0.83 mV over all 80 samples in the CI run of ee18d79, trim range 12.8 mV or more at ss_cold against 6.02 mV untrimmed there. trim_msb_ratio 0.82 to 1.04 over the 80 samples there, and 0.59 to 1.04 in the CI run of a568fce, once the offset bench's windows no longer clipped the ends of the range (the low end at ff_hot, where the mean step takes in the preamp's clamped ends). Carry steps at codes 0 to 8 were all positive in 8 samples each at tt and ff_hot, run outside CI with the earlier 0.4 um capacitors. The trim capacitors grew to 0.8 um long, because the drawn latch nodes carry about 42 fF of wiring (failure note on the comparator trim range), and to 1.4 um with the shorter input pair.
   * - 13
     - The function rows sat at exactly 2 LSB. About 0.8 LSB was the reference current in
       the bench's 50 ohm source.
     - serious
     - Ideal codes from v(vref) at the macro pin. The bench prints the gain error against
       the source and the reference input resistance. Own row function_mismatch runs the
       converter at tt on two fixed mismatch samples.
     - Rows function_tt, function and function_mismatch, and the figures
       reference_gain_error_pct and reference_input_kohm of the converter bench.
       Worst code error 0 LSB at tt, 1 LSB at every corner and 1 LSB on both mismatch
       samples. Gain error -0.21 to -0.25%, reference input 19.7 to 23.8 kOhm.
   * - 14
     - The settling bench stepped one side only, and idle segment nodes hung about 1.5 pF
       on the ladder through the shared tap lines. The preamp gain fell to 1.82 with the
       top plates near 0.82 V.
     - serious
     - Both sides step, wire loads sit on the ladder nodes, and segment gates sit next to
       the ladder so an idle segment hangs nothing on it. The noise bench prints the
       preamp gain at top-plate common modes of 0.70 to 0.85 V.
     - Row settling at all five corners. The noise bench's preamp_gain figures. Settling 188.5 ns at ss_hot in the CI run of a568fce. Preamp gain 4.4 at 0.75 V and 3.0 at 0.85 V at ff_hot_low, so the input common mode has about 50 mV of room there (README).
   * - 15
     - The latch noise referral counted only the reset kT/C of 10 fF and left out the
       input pair's noise over the integration window.
     - serious
     - The noise bench reads the latch node capacitance from the extracted netlist with
       AC probes and refers both terms. The figure stays labelled an estimate.
     - Row noise at all five corners. 114 uV at ff_hot_low, with latch nodes of about 150 fF.
   * - 16
     - At ss_hot a bottom plate sat 0.77 mV above ladder node 160 for 4.6 us, from no
       known path.
     - serious
     - Traced to the DAC benches, whose fixed control lines met on one floating node
       (failure note on fixed control lines). The benches tie them to a net named high.
       The settling bench prints the DC error of the bottom plates over four codes.
     - The settling bench's dc_error figure at all five corners. Worst 0.43 mV at ff_hot, which is the ladder bent by junction leakage of the multiplexer, not a plate off its node (0.04 mV at most).
   * - 17
     - The last edge of a frame turned sample on and the groups off together, which tied
       vin to the ladder bus for a moment.
     - minor
     - Sample now opens and closes on falling edges, half a cycle after the groups open and
       before they close. Row 23 has the reviewer's reading of this change.
     - tests/test_sequencer_cosim.py looks for sample and any group line on together at
       every recorded point, and finds none.
   * - 18
     - The converter bench read the trim code on the edge that writes trim bit 0, and an
       output near mid-supply read as 0.
     - minor
     - The trim code is read a cycle after cal_done. A bit between 20% and 80% of VDD
       fails the run.
     - tests/test_converter_bench.py (test_measure_fails_on_mid_supply_code) and
       tests/test_measure.py (test_mid_supply_output_fails).
   * - 19
     - The planted comparator fault drew the latch tail with W and L swapped, fingers below
       the kit's minimum width, which no designer would draw.
     - minor
     - The new fault clocks the latch from clockb, the first stage of the strobe buffer, in
       the schematic and in the drawn gates alike, so LVS still matches and the decision
       bench must catch it. Three slips of one cross-coupled gate were tried first, and the
       decision bench did not see them (1.13, 0.83 and 0.81 ns). The bench now counts a
       decision only after the strobe edge and only when comp has the overdrive's sign.
     - The [[fault]] of signoff/sar_adc.toml on the decision row, in every CI run.
   * - 20
     - The measurement tests passed a doubled count and a power window with two starts,
       and measure() of the converter bench had no test on a recorded case.
     - minor
     - Counts are checked for equality, the power window runs from the first start to the
       last, and measure() runs on a synthetic record of known answer.
     - tests/test_measure.py (test_calibration_cycles_counts_edges,
       test_frame_power_known_value) and tests/test_converter_bench.py
       (test_measure_on_known_record).
   * - 21
     - `make converter` ran 11 minutes and exited 2 before printing the codes, because
       signoff sim fails on the unmeasured model_agreement row.
     - serious
     - The target reads the bench's own log for the four codes and the code error and
       exits 0 when they are there. make installs the Python packages and builds the
       layout itself.
     - `make converter` on a fresh clone of commit 241ccc4, which installed the Python
       packages, built the sequencer and the layout, printed codes 99, 901, 400 and 650
       with code error 0 LSB and exited 0 after 757 s.
   * - 22
     - The README's power figure left out the sequencer, which runs in d_cosim.
     - minor
     - The README says so. The logic's estimate comes with the flow.
     - The README's results table. The flow waits in signoff/pending (flow).

Readings of architecture changes
--------------------------------

Three changes alter the plan's architecture. One reviewer read each change against the plan,
the specification and the files. The changes had been built in an earlier session before
the reading, so the reading came after the build, not before it. The reviewer read the files
at commit 75af0f6 and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 23
     - Sample edge. The groups open at rising edge 0 and sample closes half a cycle later.
       The reset opens at edge 9, sample opens half a cycle later and the groups close at
       edge 10. Both ends break before they make, by 250 ns.
     - note
     - None needed. Releasing the groups half a cycle early, as the first review asked,
       would have met the rise of the bit-10 strobe. The sampling instant is still the
       opening of the reset at edge 9. Tracking with sample and reset both on drops from
       4.5 to 4.25 us, over 200 times the fixed time constant of about 20 ns.
     - tests/test_sequencer_cosim.py.
   * - 24
     - The tracking bench holds both switches on and steps the input by 10 mV, so it cannot
       see the large first step after sample closes, up to 0.6 V a side.
     - minor
     - The converter bench takes its inputs in the order 100, 900, 400, 650, so the second
       frame samples the largest step the switch can meet.
     - Rows function and function_tt at every corner, and function_mismatch.
   * - 25
     - The cosim test looked for sample and groups on together only 20 ns after rising
       edges of the first frame, never at the end of a conversion or on the return from en
       low.
     - minor
     - The test now looks at every recorded point of the whole record.
     - tests/test_sequencer_cosim.py.
   * - 26
     - Trim half step. The residual is the larger of the half unit and the local step less
       the half unit. The local step near the codes where searches stop varies more than
       the half unit's own mismatch.
     - note
     - None needed while the step is small. On the extracted comparator the step is 0.27
       to 0.60 mV, because the drawn latch nodes carry 35 to 37 fF of wiring.
     - Row offset_residual over 16 samples at five corners, with residual_signed_mv and the
       MSB step ratio printed for each sample.
   * - 27
     - The search cannot tell an out-of-range code 0 from a normal end there, and the half
       step then adds to the residual. The printed range leaves the half step out.
     - note
     - None needed. The range still covers the untrimmed spread at every corner.
     - Rows offset_untrimmed and offset_residual, and trim_range_mv of the offset bench.
   * - 28
     - The offset bench takes one strobe per bit where the sequencer takes the majority of
       three on the last two bits, and it holds its inputs through 3 kOhm where the macro
       strobes floating plates.
     - minor
     - None in the bench. The converter bench runs the sequencer's own search on the
       floating plates.
     - The converter bench's trim_code at every corner against the offset bench's
       trim_code. Nominal offset runs outside CI ended on code 15 at tt, ss_hot and ff_hot, as the converter did at every corner.
   * - 29
     - DAC decode order. Each tap has one segment gate next to the ladder into a node shared
       by three segments, and that node has one tap gate to the bus. There are still three
       switches in series, about 17 kOhm with 11 kOhm of ladder, under the 40 kOhm of the
       noise budget. The RTL decode matches the netlist's line names.
     - note
     - None needed.
     - tests/test_decode_netlist.py walks spice/sar_adc.sp from each of the 129 tap indexes
       of both sides to its bus and its ladder node, through the lines that the sequencer
       names.
   * - 30
     - The settling bench keeps the same tap position, and its floating nodes start at
       their own taps. A change of position hangs other groups' nodes on the bus with stale
       charge.
     - minor
     - The settling bench runs a second frame as the sequencer would, with the bit-4 trial
       that moves the tap position onto nodes left from tracking and from the first frame.
       settling.time_ns is the worse of the two steps. Bit 4 settled 31 to 42 ns sooner
       than bit 2 at every corner, so bit 2 still sets the figure.
     - Row settling at all five corners.
   * - 31
     - The bus capacitance now comes from tap gate junctions, which vary with voltage and
       corner, and the dacnoise bench looked at index 64 only.
     - minor
     - The dacnoise bench runs at tap indexes 0, 64 and 128 in one deck and takes the worst.
     - Row dacnoise at all five corners.
   * - 32
     - At 105 C each bus meets seven driven nodes through off tap gates, and ladder nodes up
       to 0.6 V away through off segment gates.
     - minor
     - The settling bench holds index 0 and index 128 after its step and prints the DC
       error of the bottom plates against the ideal tap.
     - The settling bench's dc_error_mv at every corner. The hold at index 128 lasts 8 us. The bus settles to its leakage level within about 100 ns, and a plate sat 0.04 mV off its tap at ff_hot.
   * - 33
     - The plan's Timing paragraph still gives 4.5 us of tracking, and its comparator port
       list has no trim_half.
     - note
     - The plan is a shared document that we do not edit. The README's ports and blocks
       carry the change.
     - The README.

Review of the corners, the model and the drawn comparator
---------------------------------------------------------

The landed tree was read bench by bench against its logs, with four short runs on copies of
the benches. The findings follow the review's own numbering, 14 to 18, as rows 34 to 38.
Figures are from the CI run of a568fce unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 34
     - The tracking bench took the smallest time constant of both sides against the largest,
       so the difference between the rising and the falling side counted as a change with
       the input level. A 4 um reset PMOS was dropped on a figure of 4.74 ns.
     - serious
     - The figure is the larger of the two per-side changes over 0.3 to 0.9 V, and
       side_difference_ns prints the split between the sides beside it. The final value is
       read 3.35 us after the step, since a slower reset settles later.
     - Own row tracking at every corner, 0.589 ns at ss_cold, with side_difference_ns 0.22
       to 10.3 ns, and 0.603 ns in the CI run of 9614242 with the array drawn. tests/test_dac_benches.py runs the bench's arithmetic on
       tests/cases/tracking_levels.sp.
   * - 35
     - The droop bench reported the worse plate. The plates drift toward each other, so the
       comparator sees more than that, and a held code of 512 over 5.5 us is a bound that
       no conversion reaches.
     - serious
     - top_mv is the change of the plate difference over the held code, still at most
       0.3 mV. conversion_mv beside it steps through a full-scale conversion's trial codes
       and compares the plate difference at equal DAC state. The top-side reset switch is
       0.15 um by 3 um, which met the row with 0.07 mV left at ff_hot_low.
     - Own row droop at every corner, 0.229 mV at ff_hot_low and 0.168 mV at ff_hot, with
       conversion_mv 0.037 mV at most. Attempts 11 to 15 are in the failure note 'Held top
       plate drained by the comparator's input pair'. tests/test_dac_benches.py runs the
       bench on tests/cases/droop_plates.sp. With the blocks drawn the CI run of 9614242
       gave 0.253 mV (failure note 'Droop up by a tenth after the comparator redraw').
   * - 36
     - model_agreement held the transistors to the model's noisy codes, while ngspice
       devices are silent in a transient. The transistors read about half a code low on
       the first input at ff_hot and ff_hot_low.
     - medium
     - model_diff_lsb compares the model's noise-free codes, and model_noisy_diff_lsb gives
       the noisy ones beside it. The low reading was traced to the bus levels, which the
       multiplexers' and arrays' leakage lifts at 105 C, and to the top-plate capacitance,
       which the model took with the plates in phase. Both are now model terms.
     - Row model_agreement, 0 LSB at all five corners. The failure note 'Model codes a
       quarter LSB high at ff_hot' has the plate differences trial by trial.
       tests/test_converter_bench.py checks that the noise-free codes are the ones judged.
   * - 37
     - The comparator is drawn large and not as mirror images, with unequal capacitance on
       its matched nets and no bench of the supply.
     - medium
     - The two halves are drawn as mirror images wire for wire, the pair nets between vss
       shields, the trim bank in common-centroid rows beside the latch and the resistors
       folded, in 7,620 um2 (failure note 'Comparator outputs coupled unequally to VDD').
     - Own row supply_ripple from benches/supply.sp at every corner in signoff/sar_adc.toml,
       and as the comparator's own row in signoff/comparator.toml, 0.0209% at most
       (ff_hot_low) against 0.15% in the CI run of 9614242, where the old drawing gave 1.15%.
       The README gives the matched nets' extracted capacitance before and after. The
       decision, offset and noise rows stay met in the same run (2.03 ns, 0.92 mV and
       115 uV at their worst corners).
   * - 38
     - CI took 5416 to 5726 s on eight cores and about 30,000 CPU s, and would take more
       than five hours on two cores.
     - serious
     - Each long bench made cheaper with its figures shown unchanged beside the old ones
       (doc/ci-time.md), the ladder fault on the one-run row dnl_nominal, the latch fault on
       the one-run row decision_nominal, block decks side by side, and a CPU table by bench.
     - 1,637 s of wall time and 10,985 CPU s in the CI run of 9614242, with the comparator,
       the arrays and the switch drivers drawn, printed at the end of `.ci/run`, with every
       row, corner, sample and fault run (1,714 s and 11,649 CPU s for a568fce). The
       README keeps the CPU table by bench.
   * - 39
     - A trim code found cold overcorrects hot, since its weight follows temperature, so the
       2 mV residual fails.
     - minor
     - Release rst_n again once the temperature moves, as the datasheet says.
     - Datasheet, Calibration. No bench holds a code across temperature.
