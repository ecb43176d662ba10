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
       set from a replica of the latch pair, half-step bias in the trim bank.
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
     - Own row settling, at most 200 ns at every corner. Not met yet (201 ns at tt, 230 ns
       at ss_hot), because the tap switches also load the ladder; it stands in
       signoff/pending with the failure note on DAC settling.
   * - 4
     - Five corners of a 55 us whole-circuit transient took more CPU time than the
       30-minute CI run allows.
     - serious
     - A CPU table in the plan, at most 15 CPU minutes per converter corner, faults aimed
       at short benches.
     - The converter bench prints cpu_seconds at every corner. The README records the CPU
       time per corner (497 to 542 s in the CI run) and the CI wall time (840 s).
   * - 5
     - At ff, 1.08 V and 105 C a top plate near 1.02 V leaves the reset PMOS almost
       unbiased and its leakage drops the held charge by more than a quarter LSB.
     - minor
     - The ff_hot_low corner, and a T-switch for the top-plate reset with its middle node
       held at the tap while open.
     - The T-switch is in cap_dac. The droop bench waits in signoff/pending (droop_row).
   * - 6
     - A tracking time constant of 10 ns cannot be met, because the reset path through
       ladder node 160 alone takes about 20 ns.
     - minor
     - The fixed part is a delay. The change of the time constant over 0.3 to 0.9 V is
       held to 3 ns by the sample switch.
     - The tracking bench waits in signoff/pending (tracking_row).
   * - 7
     - A trim step above 1 LSB lets the model and the transistors settle on different trim
       codes, which alone moves a code by more than 1 LSB.
     - minor
     - The converter bench hands the trim code that the transistors chose to the model.
     - The converter bench prints trim_code. The row model_agreement waits for the model.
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
     - Waits in signoff/pending (comparator_layout).
   * - 10
     - A bias fed from VREF keeps the preamp current fixed while VDD moves by 0.24 V, so the
       preamp output common mode and the latch overdrive follow VDD and the trim step spreads
       about 4 times over corners.
     - serious
     - The bias is derived from VDD through an rppd matched to the preamp loads into a
       replica of the latch pair, open loop, so the preamp output common mode follows the
       replica. No loop, so no stability row.
     - The offset bench at ff_hot against ff_hot_low, which differ only in VDD, prints the
       trim step at both: 1.16 and 1.00 mV at sample 1 in the CI run, and 0.81 to 1.19 mV
       over all five corners. The level shift above the replica is four rppd units, because
       two left the input pair without drain voltage at ff_hot_low.
   * - 11
     - The model's inputs leave out the kT/C noise of the top plates and the top-plate
       droop, so the SNDR row could read above 57 dB where the circuit is below it.
     - serious
     - The model takes kT/C sampling noise per corner from the sampled capacitances and the
       temperature, and signal-dependent droop from the droop bench. Its noise total is
       tested against the budget's terms.
     - Waits in signoff/pending (model).
