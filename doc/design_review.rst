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
     - tune.f3db_khz at every corner. Own row model_code_error on the model
       bench's sweep of the need over every code, 16 needs a step (at most half
       a step): 0.4688 at the three corners with the master's boundary
       capacitor at trial code 16, 0.656 without it, 0.969 with the half unit
       left out of the model's master (tests/faults/model_half_unit_dropped.patch)
       and 0.594 with the boundary capacitor switched by bit 4 alone
       (tests/faults/model_boundary_on_bit4.patch), both in
       tests/test_posy_model.py. The rounding crossing (rhigh bcs, cmim wcs,
       27 C) runs in make crossings (doc/crossings.md).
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
     - posy_search updates code_search once per search (logic bench, second
       search). make records, doc/records.md sections 1 and 2 (schematic, L1
       and L3 extracted): code 12 held at tt moves the edge +0.229 %/K from 0 to
       70 C, so the re-search interval is 8.8 K from the worst rounding; a
       search under a full-scale 10 kHz tone changed the filter's code once
       (13 to 12) and the output stayed within 2.25 mV of its ideal.
   * - DR-6
     - The CPU budget was undercounted.
     - serious
     - Only tune runs the whole-circuit search; thd uses a 5-step ac bisection.
     - README records the CPU time of each bench.
   * - DR-7
     - A 5 mV sigma comparator costs 0.5 to 0.8 % of edge error.
     - minor
     - 0.3 V reference, 3 mV sigma comparator, 30 mV per 1 % of balance.
     - comparator block bench, 16 fixed-seed samples at tt: offset sigma
       2.39 mV (largest 4.375 mV).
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
     - make records, doc/records.md section 3: -82.13 dB at 95 kHz, slow_cold,
       code 0, every wave node at least 290.7 mV from the rails (schematic).
   * - DR-15
     - The last OTA's wideband noise aliases in the ADC.
     - minor
     - Stated in the datasheet.
     - make records, doc/records.md section 4: 136.6, 140.6 and 134.8 uVrms
       from 100 Hz to 10 MHz at tt, slow_cold and fast_hot (schematic, master
       idle), against 106.5, 111.1 and 103.4 uVrms to 200 kHz.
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

A second reading of the plan found the cases below, numbered SR-n. Each case that a bench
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
   * - SR-1
     - Two code bits swapped between code_search and the filter banks pass every
       test-mode bench, while the chip is mistuned in normal use.
     - serious
     - The tune transient compares the code lines at the banks with code_search
       after the search, in normal mode.
     - tune.code_path_errors, own row code_path. The searched code at tt is 12
       (01100), so a swap of bits 2 and 3 would not show there; codes at the
       other corners differ.
   * - SR-2
     - Filter OTAs can rest with their outputs at vss after power-up, since the
       shunt two-port's inputs come only from OTA outputs.
     - serious
     - Bleed currents pull both first-stage outputs down while the input pair is
       off, so the output stage starts and the CMFB takes over.
     - tune.ota_cm_error_mv over the search, own row ota_start, and the OTA
       block bench with both input pairs off.
   * - SR-3
     - A search started with the supply ramp decides bit 4 before the bias has
       settled.
     - serious
     - 32 warm-up cycles; the tune bench raises tune_start 0.2 us after the ramp.
     - tune.f3db_khz.
   * - SR-4
     - tune_done stays high during a repeated search.
     - minor
     - tune_done falls when a tune_start edge is taken and rises with the new
       code, after master_en has fallen.
     - posy_search. Not yet: the logic bench with a second search.
   * - SR-5
     - No bench reads what the test mux brings to the pad.
     - serious
     - The tune transient selects the integrator during the search and B1 of L1
       with a tone afterwards, with 10 pF on the pad.
     - tune.atest_int_ratio and tune.atest_wave_ratio, own rows.

3. Review of the first whole filter
===================================

The first whole filter on transistors was read at a design review, with runs of
its benches. The table below keeps each finding (R2-n), its fix and the test or
run that covers it. Each repaired check was first seen to fail on the case named
in the last column, on a planted slip or on a known-bad input.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - At slow_cold the search ended on code 0, the bank's floor, with the edge
       3.1 % low; the corners alone needed 2.42:1 of the bank's 2.49:1.
     - serious
     - The bank keeps its two segments and decoder and is widened to 2.61:1:
       C0 3.25 pF, Cu 0.128 pF (3.95 % of C0), m = 1.64, so that the step from
       code 15 to 16 (3.0 %) lies inside the segments' own steps. The master's
       half units follow the new unit and the trim is 8.12 um. The steps bench
       puts 116.7 kHz at code 1.06 (slow_cold), 13.52 (tt) and 29.62
       (fast_hot), with steps of 2.38 to 3.74 %. A three-bit bank with decoded
       multipliers was not taken, since it adds about 18 switch MOS to each of
       the 26 banks.
     - Own rows code_margin (every corner) and code_margin_mismatch (eight
       samples) hold tune.code between 1 and 30; on the former bank
       code_margin reads 0 at slow_cold. The rounding crossing (rhigh bcs,
       cap_cmim wcs, 27 C) runs the whole tune bench in make crossings.
   * - R2-2
     - The startup row passed with the start-up device's gate tied to vss, and
       the held copy started from a .ic with uic, which is no equilibrium.
     - serious
     - The start-up bench releases two copies from zero current on a steady
       supply, with .ic and no uic, so that every other node starts from its
       own equilibrium. A copy with kick held at vss (start-up removed) stays
       at zero current at slow_cold; startup.start_us is the later of the
       ramp's settling and the real copy's release.
     - Rows startup, startup_released and startup_needed (slow_cold). The
       planted fault tests/faults/startup_gate_at_vss.patch fails the startup
       row at slow_cold (216 us at the 1 ms ramp, against 20 us).
   * - R2-3
     - A negated two-pole loop read 245.6 or 114.4 deg, and the sweep started
       at 100 kHz.
     - serious
     - The loop gain must lie within 90 deg of the positive real axis at the
       lowest frequency, margins are wrapped into (-180, 180] deg, and the
       filter's sweep starts at 10 Hz.
     - tests/test_stability.py: a negated loop must raise, an unstable
       three-pole loop reads its negative margin, the wrap has known answers.
       The negated case did not raise on the former script.
   * - R2-4
     - The master OTA's loop was never measured.
     - medium
     - scripts/master_stability.py probes the master OTA in every static state
       (reset on and off, phase 1 and 2, codes 0 and 31, chopper straight and
       crossed). It found 56.7 deg at tt with the reset on in phase 2 at code
       31, where the whole bank hung on the OTA output at unity feedback; phase
       1 now stays on while the reset is high.
     - Rows master_loop_differential (at least 60 deg) and
       master_loop_common_mode (at least 45 deg) at every corner.
   * - R2-5
     - thd.py returned a ratio only, so a halved source passed; a record of no
       whole number of periods read wrong with no error.
     - medium
     - thd.py prints the differential fundamental and stops on a record whose
       periods do not fall on whole samples.
     - Own row thd_fundamental (0.76 to 0.84 Vpp); tests/test_thd.py. A copy of
       thd.sp with the source halved failed the row at 0.3964 Vpp.
   * - R2-6
     - The edge, the ideal Chebyshev, the passband mask, the signed steps and
       the dynamic range had no known-answer test.
     - medium
     - One copy of the measurement lines (benches/measure_*.inc) serves the
       benches and the test; the edge is taken only for a positive
       low-frequency gain.
     - tests/test_measure.py runs a passive 0.5 dB Chebyshev ladder
       (tests/cases/chebyshev_ladder.cir) through ngspice: edge within 0.3 %
       of the value from its elements, passband within 0.02 dB, noise against
       4kT Re(Z_out). The ladder scaled by 2, a swapped output sign and a step
       sequence out of order must fail, and nine planted slips in copies of
       the lines each failed a test.
   * - R2-7
     - The edge drift after a search and a code change under signal are not
       characterised.
     - medium
     - The datasheet (doc/datasheet.md, section 6) gives the drift, the
       re-search interval and the code-change transient.
     - make records, doc/records.md sections 1 and 2: +0.229 %/K, 8.8 K from
       the worst rounding; one code step under a full-scale tone, back within
       0.8 mV of the ideal output 2.32 us after it.
   * - R2-8
     - The master trim also absorbs terms that extraction will move.
     - medium
     - The whole filter simulates the extracted posy_wave_series in L1 and L3,
       whose pole is 6.8 % longer than the schematic's. The steps bench at tt
       puts 116.7 kHz at code 12.29 (13.52 on the schematic), and the trim
       goes from 8.12 to 12.64 um, which balances the master bench at code
       12.83, half a code above, as before. The search then ends on code 12
       at tt (117.66 kHz), 1 at slow_cold (113.35 kHz, 2.9 % low, at the
       bottom code that the margin row allows) and 28 at fast_hot
       (118.77 kHz).
     - signoff sim of tune at the three corners and eight mismatch samples,
       and the rows of the clean-clone run in the README.
   * - R2-9
     - make check stopped in a fresh shell, .ci/run did not install the C++
       compiler, make tune was silent for 20 minutes.
     - medium
     - The Makefile installs the missing Debian packages and calls Debian's
       python3; make tune states its duration and ends with a summary; .ci/run
       installs make, patch, g++, numpy and pytest.
     - .ci/run in a clean clone with an empty HOME.
   * - R2-10
     - The whole run took about 300 CPU minutes.
     - medium
     - Not met. The search transient's rejected points come from the
       truncation error, not from Newton failures. Looser charge or relative
       tolerances cut it by 44 % but moved the master's integrator levels by
       up to 27 mV; trapezoidal integration cut it by 16 % at equal accuracy
       but stopped one mismatch sample; skipping the first Newton iteration of
       an operating point gave NaN. Taken: 3 us pseudo-transients for the
       operating points of small-signal runs (steps bench 24 % less at tt).
       Each attempt is in doc/failures.md, section 3. The clean-clone run of
       commit b6e8947 took 233.5 CPU minutes; the run of commit
       7c69233 took 232.2 with other runs on the machine, and that of
       commit 06f38d9 219.2 CPU minutes and 31.9 minutes on 8 cores. With
       the extracted two-port in L1 and L3 the whole filter costs more: the
       project's own netlist (fingers as m copies, shorted dummies dropped)
       runs the thd bench at about 1.26 times the schematic's CPU time
       against 2 times for Magic's netlist, and the clean-clone run of
       commit 4b27867 took 294.5 CPU minutes and 40.0 minutes on 8 cores.
     - The CPU time that .ci/run prints, quoted in the README.
   * - R2-11
     - The OTA bench's common-mode loop read -72.6 dB with no crossing.
     - minor
     - The forcing capacitor could not charge in the pseudo-transient operating
       point, so the sense pair was off; that run now starts from a Newton
       operating point, checked against the first.
     - ota bench at the three corners: 77.0, 77.7 and 75.4 deg. With the
       pseudo-transient restored in a copy the figure was not measured.
   * - R2-12
     - vcm is a bare divider offered to the ADC.
     - minor
     - The datasheet gives its allowed load (section 8): at least 4.4 MOhm to
       vss and at most 52 pF; vcm serves high-impedance loads only.
     - make records, doc/records.md section 7: the load sweeps at tt and
       slow_cold, bound by a 10 mV shift of vcm and its settling before the
       first integration window.
   * - R2-13
     - rst_n's release is not synchronised to clk.
     - minor
     - Two-flop synchroniser in rtl/posy_search.sv, asserted at once and
       released on the second rising clock edge; the tune and search decks read
       at the new times (search ends on the edge at 111.5 us).
     - Row logic_bench: the power-up case times master_en from the release;
       with the synchroniser removed it failed 4 checks (2 a simulator), and the
       planted fault tests/faults/start_from_first_stage.patch fails 48.
   * - R2-14
     - A full-scale tone above the band swings B1 of L1 at full input.
     - minor
     - Characterised, no change. At code 1, slow_cold, the output's residue is
       -59.0 dB at 1 MHz and -75.4 dB at 3 MHz, every wave node stays at least
       344 mV from the rails, and the output recovers within 2 mV in 10.3 us
       and 6.0 us after the burst (schematic).
     - make crossings, doc/crossings.md (run of commit b665b20).
   * - R2-15
     - THD is only simulated on a matched circuit.
     - minor
     - Characterised, no change.
     - make records, doc/records.md section 5: -100.43 to -100.03 dB at 10 kHz
       over the eight samples at tt, all at code 12 (schematic, L1 and L3
       extracted).
   * - R2-16
     - Noise was 111 uVrms at slow_cold and rises with a wider bank; 75 dB of
       range needs about five times the capacitance and about 4 mW.
     - minor
     - The noise stays within its row with the wider bank. The dynamic range
       row is a stretch row and stays missed at this power, about 69 dB.
     - noise row at every corner; dynamic_range printed (stretch goal, missed
       at 69.1 dB at slow_cold); the datasheet, section 5.5, gives the numbers.

4. Review of the corners, the drawn two-port and the search bench
=================================================================

The landing with corners closed and posy_wave_series drawn and extracted
(d7bb9ce), and then the plan of the search bench, were read at a design review.
The table below keeps each finding (R3-n), its fix and the test or run that
covers it. R3-6 to R3-10 concern the bank and the drawn two-port; they are
repaired together with the next bank, which is drawn and extracted after the
whole specification stands, so that the bank, the master's bank and the
two-port are drawn once.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - ngspice stopped the whole-circuit search transient of mismatch sample 7
       at 82.501 us (timestep too small at clk), so the three mismatch rows
       stood in signoff/pending.
     - serious
     - Search bench (scripts/search.py): the tuning path (cells/posy_tuning.spice,
       bias, master, comparator, mux, logic in d_cosim and the code drivers)
       searches on transistors, then the whole posy_ladder runs ac in test mode
       at the found code. posy_ladder instantiates posy_tuning first, so one
       seed gives its devices the same draws in both decks and in the whole
       circuit. Every pin of every whole-circuit bench and search deck has a
       1 pF pad.
     - Rows f3db_tuned_mismatch and passband_mismatch on search.f3db_khz and
       search.passband_db, code_margin_mismatch on search.code, at all 8
       samples. Both decks of each sample print the core bias current. The
       whole-circuit tune bench of sample 7 ran through once outside CI (code
       12, 116.538 kHz, 0.1348 dB, bias 4.89654 uA as in the search bench's
       sample 7).
   * - R3-2
     - A loop of gain 1e5 with five poles at 10 kHz read +118.7 deg (true
       margin -241 deg): each margin was wrapped into (-180, 180].
     - serious
     - The margin is 180 deg plus the phase unwrapped from the lowest
       frequency, with no wrap, at every unity crossing.
     - tests/test_stability.py: four- and five-pole loops read their unwrapped
       margins and fail; the negated loop fails. Both many-pole cases passed
       the former script.
   * - R3-3
     - A start-up stuck on (sense gate at vss) settled the bias at 15.3, 31.8
       and 52.1 uA and passed every row; start_us was the later of the ramp
       and the held copy.
     - serious
     - startup.start_us is the ramp's settling alone. Own rows startup_bias
       (6 to 15 uA, 40 us after the ramp, at every corner) and startup_kick
       (at most 0.01 uA in the kick device over the last 10 us). The start-up
       fault aims at the held copy's row; startup_needed says that only
       slow_cold tests the need for a start-up.
     - [[fault]] tests/faults/startup_stuck_on.patch fails startup_bias;
       tests/faults/startup_gate_at_vss.patch fails startup_released.
   * - R3-4
     - doc/crossings.md recorded commit b665b20.
     - medium
     - make crossings rerun at the head of the search bench and model.
     - doc/crossings.md (its header names the commit of the run).
   * - R3-5
     - The clean-clone run of d7bb9ce took 357 CPU minutes (294.5 in the quiet
       run of 4b27867); a 2-core CI machine would not finish in 120 minutes.
     - serious
     - The eight whole-circuit mismatch transients leave for the search bench;
       the master_loop, stability and steps operating points take gmin and
       source stepping first; the code search of the stability bench runs in
       one ngspice run; the model is skipped at the mismatch samples. The
       warm-up stays at 16 cycles, not 8, because the master OTA settles in
       7.14 us at slow_cold (doc/failures.md, section 2).
     - The clean-clone run of 7f4cb14 took 140.3 CPU minutes (user 139.5,
       system 0.7) and 20.3 minutes on 8 cores, each bench's CPU time against
       its cap in the README, section 4; the runs of 4cc45bf (154.7) and
       125c3ae (150.8) shared the machine with other runs.
   * - R3-6
     - The bank's track plan couples each bit's switched node to vg by 0.8 to
       58 fF, unrelated to its weight; the drawn pole steps 2.10 to 4.27 %.
     - serious
     - Not yet: shields and collector order come with the next bank, drawn
       after the specification stands, the master's bank from the same cell.
     - Not yet. The step rows read the schematic bank today
       (model_bank_step_min and model_bank_step_max, steps bench).
   * - R3-7
     - The corners need codes 0.2 to 28.8 with the extracted two-port, the
       largest step is 3.95 % against 4 %, and slow_cold ends on code 1 only
       through the master's tracking error.
     - serious
     - Not yet: a bank with range to spare at steps of 3.6 % or less, reviewed
       before it is drawn.
     - Not yet. code_margin and code_margin_mismatch hold codes 1 to 30 today.
   * - R3-8
     - The OTA pin plan makes the two-port's sides differ (60.4 against 75.4
       fF); common mode to differential -67.3 dB at 100 kHz.
     - medium
     - Not yet: mirrored pin order and shielded summing pairs come with the
       next drawing of the two-port.
     - Not yet.
   * - R3-9
     - Feedback and input arrays are common-centroid only p against n; a
       gradient of 0.9 %/100 um uses up the 0.5 % of the DC row.
     - medium
     - Not yet: interleaved feedback and input units come with the next
       drawing.
     - Not yet.
   * - R3-10
     - 19.9 % of the cell is empty; each bank's dummy ring is 38 % of its MIM.
     - medium
     - Not yet: OTAs in the centre column and one dummy ring a 2 by 2 block
       come with the next drawing.
     - Not yet.
   * - R3-11
     - One bank table and one time constant for all three two-ports cannot
       describe L1 and L3 drawn and C2 schematic; fitting the time constant to
       the filter ac would make the row pass by construction.
     - serious
     - Each model parameter comes from its own block alone at the corner of
       the run: the series pole from the extracted posy_wave_series, the shunt
       pole from posy_wave_shunt, the OTA pole from each two-port's own excess
       phase, the bank from posy_bank; none from the search transient or the
       filter ac.
     - Row model_agreement on search.model_error_pct at every corner: -0.16 %
       (tt, signoff sim search), -0.26 % (slow_cold) and -0.54 % (fast_hot)
       against the transistor edges.
   * - R3-12
     - A model master from R_m and the bank table picks codes 0 and 29 where
       the transistors pick 1 and 28; at tt the balance sits 0.17 of a code
       from a decision.
     - serious
     - The master's fractional balance comes from posy_master alone fed by
       posy_bias, interpolated between the codes around the balance; the
       search bench prints both balances and their distance to a decision.
     - search.model_code against search.code at every corner (12, 1 and 28);
       search.balance_code (posy_master alone) and search.model_balance_code
       (the model's master), 12.831 and 12.831 at tt, each 0.169 from a
       decision (search.balance_decision_distance and
       search.model_balance_decision_distance).
   * - R3-13
     - A resonant loop (pole pair at 5.88 MHz, damping 0.105) read +78.8 deg
       between the samples of a 10 points a decade sweep.
     - serious
     - Every sampled crossing and every local maximum above 0.5 is swept again
       at 200 points a decade over half a decade, and phase_margin refuses a
       feature that is not resolved.
     - tests/test_stability.py: both resonant loops fail (-47.2 and -34.0
       deg), and a coarse sweep of either is refused; both passed the former
       script.
   * - R3-14
     - A bank slip reaches only the master and C2, because L1 and L3 are
       extracted, and moves the whole filter's steps by tenths of a percent.
     - medium
     - The fault's row holds the schematic bank's own step table from the
       model's block run (model_bank bench, posy_bank alone).
     - [[fault]] tests/faults/bank_unit_missing.patch fails model_bank_step_min
       (smallest step 2.54 % to 0 %, largest 3.95 % to 5.64 % at tt). Run by
       hand outside signoff at tt: the master's balance moved from code 12.832
       to 13.830 and the model's search from code 12 to 13.
   * - R3-15
     - code_search, code_master and tune_done switch on the same clock edge,
       so a deck read as tune_done rises can catch a bit in transit.
     - medium
     - The tune and search decks read both codes one clock period after
       tune_done rises.
     - Own rows code_master_settled (tune, every corner) and
       code_master_settled_mismatch (search, 8 samples) hold the differing bits
       at 0; read at the deciding edge by hand at slow_cold the count was 2.


5. Later findings
=================

The findings below came from runs of the design after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L-1
     - Noise 122.17 uVrms with ss devices at 1.08 V and 70 C, which no locked
       corner reaches.
     - minor
     - OTA loads 2 um long against their flicker noise.
     - noise_searched in make crossings: 106.58 uVrms there.
   * - L-2
     - The trim holds only with C2 and the master schematic; drawn from
       posy_bank, their banks gain wiring capacitance.
     - minor
     - Datasheet section 9: trim_length must be set again.
     - None, words only.
