===============================
posy-ladder design review
===============================

1. Findings
===========

The plan was reviewed against the requirements by working concrete cases through
it at the worst corner. The table below keeps each failing case, its severity,
the fix and the bench or run that covers it. "Not yet" marks a part that comes
later, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The master's half unit had the wrong sign, so a search floored to a code
       0.5 to 1.5 steps low (edge 5.5 % high at 1.39 times typical RC).
     - serious
     - Master fixed capacitance C0 - Cu/2 (and (m - 1)(C0 - Cu/2) with bit 4),
       made by switched half units of opposite charge.
     - tune.f3db_khz at every corner. Not yet: the model's sweep of the need over
       every code, and the listed crossing run at rhigh bcs, cmim wcs, 27 C.
   * - DR-2
     - ngspice rebuilds d_cosim at every analysis and its outputs read 0 at the
       operating point, so a code mux inside the logic would put code 0 on every
       bank in ac and noise.
     - serious
     - Code mux of five sg13g2_mux2_1 in posy_ladder, code_force set from the
       searched code, every ramped source with a dc value.
     - tune.op_code_error and steps.code_errors print and check the bank gate
       levels at the operating points, and tune.op_supply_ua (own row
       bias_alive) fails a bias resting at zero current.
   * - DR-3
     - The OTA's phase margin was budgeted at the typical load only, not at code
       31 and the fast_hot bandwidth.
     - serious
     - Impedance raised by 1.5, OTA designed for the heaviest load, CM amplifier
       at about half the input pair's gm.
     - stability.pm_diff_deg and stability.pm_cm_deg at the searched code and
       codes 0 and 31, every corner.
   * - DR-4
     - A series and a shunt two-port close a loop of gain -1 through two OTAs
       above the band, which a lone-OTA bench cannot see.
     - serious
     - Damping resistor R_s of R/20 in series with every capacitive input.
     - stability bench breaks every OTA output inside the whole filter, so each
       return ratio holds the loops between two-ports.
   * - DR-5
     - After a search the edge drifts +0.23 %/K with rhigh.
     - serious
     - A search can run at any time, code_search changes only when it ends; the
       datasheet gives the re-search interval.
     - posy_search updates code_search once per search. Not yet: the model run
       from 0 C to 70 C and the transistor run of a repeated search.
   * - DR-6
     - The CPU budget was undercounted.
     - serious
     - Only tune runs the whole-circuit search; thd uses a 5-step ac bisection.
     - README records the CPU time of each bench.
   * - DR-7
     - A 5 mV sigma comparator costs 0.5 to 0.8 % of edge error.
     - minor
     - 0.3 V reference, 3 mV sigma comparator, 30 mV per 1 % of balance.
     - comparator block bench. Not yet: its mismatch run.
   * - DR-8
     - Start-up and phase margin were budgeted exactly at their limits.
     - minor
     - Budgets of 10 us and 65 deg.
     - startup.start_us, stability rows.
   * - DR-9
     - One code of disagreement fails the 2 % model row.
     - minor
     - The model's master takes its balance from transistor block runs.
     - Not yet (model).
   * - DR-10
     - The test pad loads intp or B1 of L1 with about 10 pF.
     - minor
     - Series resistor in posy_mux; the stability bench selects B1 of L1 onto a
       10 pF pad.
     - stability rows.
   * - DR-11
     - d_cosim draws no supply current.
     - minor
     - The logic's power at 1 MHz from the typical Liberty is added to
       tune.power_mw.
     - tune.power_mw, with power_analog_mw printed beside it.
   * - DR-12
     - Bank-switch Ron and OTA gain spread were left out of the edge budget.
     - minor
     - Ron C of 2 ns or less at slow_cold, OTA gain 60 dB at every corner.
     - bank and OTA block benches, tune rows.
   * - DR-13
     - Each charge packet kicks the master's virtual ground.
     - minor
     - Carried in the 0.5 % offsets and kick term.
     - tune.f3db_khz at every corner.
   * - DR-14
     - Near the edge at full scale L1.B2 and C2.B2 swing over the whole range at
       1.08 V.
     - minor
     - Stated in the datasheet.
     - Not yet: the recorded THD run at 95 kHz, slow_cold.
   * - DR-15
     - The last OTA's wideband noise aliases in the ADC.
     - minor
     - Stated in the datasheet.
     - Not yet: the recorded .noise run to 10 MHz.
   * - DR-16
     - C0 = 5.3 pF left 0.2 % spare at slow_cold code 0.
     - minor
     - C0 = C(typical)/1.49, 2 % spare at each end.
     - tune prints the code at every corner.
   * - DR-17
     - The MIM area was underestimated.
     - minor
     - The 1.5 times impedance brings it to about 0.2 mm2.
     - Not yet: area of the drawn two-port.

2. Second review
================

A second reading of the plan found the cases below. Each case that a bench
covers was first run on that bench at the typical corner, and its own row in
signoff/posy_ladder.toml holds it at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Two code bits swapped between code_search and the filter banks pass every
       test-mode bench, while the chip is mistuned in normal use.
     - serious
     - The tune transient compares the code lines at the banks with code_search
       after the search, in normal mode.
     - tune.code_path_errors, own row code_path. The searched code at tt is 12
       (01100), so a swap of bits 2 and 3 would not show there; codes at the
       other corners differ.
   * - R2-2
     - Filter OTAs can rest with their outputs at vss after power-up, since the
       shunt two-port's inputs come only from OTA outputs.
     - serious
     - Bleed currents pull both first-stage outputs down while the input pair is
       off, so the output stage starts and the CMFB takes over.
     - tune.ota_cm_error_mv over the search, own row ota_start, and the OTA
       block bench with both input pairs off.
   * - R2-3
     - A search started with the supply ramp decides bit 4 before the bias has
       settled.
     - serious
     - 32 warm-up cycles; the tune bench raises tune_start 0.2 us after the ramp.
     - tune.f3db_khz.
   * - R2-4
     - tune_done stays high during a repeated search.
     - minor
     - tune_done falls when a tune_start edge is taken and rises with the new
       code, after master_en has fallen.
     - posy_search. Not yet: the logic bench with a second search.
   * - R2-5
     - No bench reads what the test mux brings to the pad.
     - serious
     - The tune transient selects the integrator during the search and B1 of L1
       with a tone afterwards, with 10 pF on the pad.
     - tune.atest_int_ratio and tune.atest_wave_ratio, own rows.
