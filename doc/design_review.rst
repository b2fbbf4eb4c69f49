Design review
=============

Each finding of the design reviews of the architecture, with its severity, the fix or the
reason for none, and the test or run that covers it. Severity: high (a
binding row or lock fails), medium (a budget or a sequence fails at a corner
or mode change), low (cost or margin). Status as of the sign-off run named in
README; "open" findings also stand in the pending list with their figures.

First review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Tuning measured G at GCB 8; with native KDCO at 0.7 of target the bank
       railed and the loop ran at 0.70 G* (2.06 MHz).
     - high
     - G0 measured at GCB 0; s = floor(log2(G*/G0)); GCB from the k table;
       one verifying ramp, recomputed once if off by more than 7 %.
     - Logic bench cases ``g0_0p3`` to ``g0_2p5`` and ``ktable_off``; bench
       ``model`` row loop_gain at every corner.
     - met: loop_gain +8.55 / +1.09 / −3.60 % (tt / slow / fast); logic cases pass
   * - R2
     - A one-sided ramp of 32 LSB ran past ±15.5 codes for G above 1.0 to
       1.5 G*; the fit read G up to 34 % low.
     - high
     - Symmetric ramp −16/+16/−16 LSB over 12/24/12 cycles, fit over
       \|e\| ≤ 13, loss of lock masked during tuning.
     - Logic bench case ``g0_2p5_dt7`` (2.5 G*, Δt 7 ps); loop_gain at fast.
     - met: logic case passes; loop_gain −3.60 % at fast
   * - R3
     - A Gray counter read 16 counts low in 8 to 12 % of REF samples, 31 MHz
       at W3.
     - high
     - Count from the Johnson state's advance, 16 + ((P[k] − P[k−1] + 8) mod
       16 − 8) a cycle; AIF cut to 3 bits.
     - Logic bench cases ``jskew_small``, ``jskew_large``, ``jskew_wrap``
       (count error at most 2 over every window).
     - met: logic cases pass
   * - R4
     - The first DIV_RT edge after a wake falls anywhere in 500 ps against a
       TDC span of ±140 ps; loss of lock fired on a normal wake.
     - high
     - Retime on either CK2 edge (psel), one 250 ps correction, I held while
       saturated, loss of lock masked during acquisition.
     - Logic bench cases ``wake_typ``, ``wake_slow``, ``wake_fast`` (16 start
       phases, both ÷2 states); bench ``model`` row relock at every corner.
     - open: logic wake cases pass; relock unmet at every corner (1.584 µs at slow, over 2 µs at tt and fast; the DCO drift)
   * - R5
     - The search ended at an AIC rail and raised search_fail though CAP
       reached 4.0 GHz.
     - high
     - Rails in AIC and CAP hand on; search_fail only at the CAP rail the
       count asks for and beyond FINE's reach.
     - Logic bench cases ``centre_plus9``, ``centre_minus9``,
       ``search_fail_slow``, ``search_fail_fast``.
     - met: logic cases pass
   * - R6
     - A GCB change after the search moved FINE's lock code by up to 68 LSB,
       near the loss-of-lock line.
     - medium
     - Re-centre: AIF by round((I − 128)/A), I by the same.
     - Logic bench cases ``gcb0_recentre``, ``gcb15_recentre``; the model's
       cold start at every corner.
     - met: logic cases pass; the model locks from cold at every corner
   * - R7
     - CK2, bias and en_tdc ports did not connect.
     - high
     - ck2p/ck2n into the ÷16, ck2c to the retime flop, each bias output to
       its consumer, en_tdc to the TDC and the dither.
     - ``tests/connectivity.tcl`` in ``make test``; the whole-loop runs.
     - covered
   * - R8
     - 3.60 to 4.40 GHz at typical did not cover the ±9 % corner spread.
     - high
     - At least 3.55 to 4.55 GHz at typical with wire loads; dividers over the
       whole range.
     - Bench ``dco`` (range_low, range_high, band_overlap) at every corner.
     - met at every corner on the schematic; range_high unmet on the
       extracted core at fast (3.97 GHz)
   * - R9
     - The cold-start budget summed to 16.1 µs.
     - medium
     - Budget 12.8 µs (13.8 with an AIF rail) with bias and DCO start.
     - Bench ``model`` row cold_lock with its breakdown at every corner;
       logic bench cold cases.
     - met: cold_lock 10.92 / 11.55 / 10.95 µs
   * - P1
     - A mid-tread error wanders inside one code: 3.1 ps rms at Δt 12 ps.
     - high
     - Mid-rise error e = code − 15.5, now with the dither.
     - ``tests/rtl/tb_filter.sv``; bench ``model`` row jitter (real
       quantizer).
     - open: tb_filter passes; jitter unmet
   * - P2
     - Nominal gains relock in 140 to 180 REF cycles from ±125 ps.
     - high
     - Acquisition schedule (I held, Kp doubled, then Ki, then nominal).
     - ``tests/rtl/tb_filter.sv``; bench ``model`` row relock.
     - open: relock unmet
   * - P3
     - 1.5 cycles of latency give 3.87 MHz at +15 % gain.
     - medium
     - One REF cycle of latency; G* derived for it.
     - ``tests/rtl/tb_filter.sv``; bench ``model`` row bandwidth.
     - met: bandwidth 3.07 / 2.41 / 3.33 MHz

Second review of the architecture (cases 1 to 5)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - In lock the mid-rise detector acts bang-bang: the model tracked 1 ps
       of REF modulation at 8 MHz (+1.2 dB).
     - high
     - Subtractive dither on the TDC start (S1).
     - Bench ``model`` rows bandwidth and peaking with 1 ps of modulation.
     - met: bandwidth as P3, peaking 0.89 / 1.05 / 0.84 dB
   * - 2
     - At fixed codes the DCO moved −45.7 MHz from 27 to 125 °C against
       FINE's ±7.6 MHz.
     - high
     - Drift budget ±20 MHz and tracking carries (S2).
     - ``make drift``; bench ``model`` rows temp_track_lol and
       temp_track_phase.
     - open: drift at fixed codes unmet; the ramp loses lock at tt and fast
   * - 3
     - Codes stored hot and woken cool leave several MHz for I.
     - high
     - Wake measures ΔF from the TDC slope and moves AIF at once (S7, T2).
     - Logic bench cases ``wake_40c_typ``, ``wake_40c_slow``,
       ``wake_40c_fast``; bench ``model`` row relock.
     - open: logic cases pass; relock unmet
   * - 4
     - The search could end outside FINE's reach with search_fail low.
     - high
     - AIF at code 1 during the CAP search; search_fail rule (S5, T3).
     - Logic bench cases ``cap_step_typ_*``, ``cap_step_fast_*``.
     - met: logic cases pass
   * - 5
     - A standby during calibration stored unfinished codes.
     - medium
     - codes_valid set only by a finished calibration, cleared by a search;
       a wake without it runs the cold start.
     - ``tests/rtl/tb_logic.sv``; logic bench cases ``standby_search``,
       ``standby_tuning``, ``standby_carry``.
     - met: tb_logic and logic cases pass

Review after the first loop (S1 to S9)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - FINE still for 15 cycles, then a 16-code jump, in the transistor loop.
     - high
     - ``leeway_dither`` (the start line's stage, step Δt/8) and the
       subtraction in the filter.
     - Bench ``tdc`` prints the dither step at every corner; bench ``model``
       rows bandwidth and peaking.
     - met: dither step within 7 % of Δt/8 at every corner; bandwidth met
   * - S2
     - FINE cannot follow the DCO's temperature drift.
     - high
     - Curvature term in the active inductor's bias; tracking by AIF and CAP.
     - ``make drift``; bench ``model`` rows temp_track_lol and
       temp_track_phase; logic bench cases ``ramp_full``, ``ramp_rails``.
     - open: a bias that met the drift budget at every corner broke the cold start at fast and was not taken (failure notes); temp_track_lol and temp_track_phase unmet
   * - S3
     - Startup loop gain 1.1 to 1.3 at slow with the lowest-Q band.
     - high
     - The core's current and pair raised within the power margin.
     - Bench ``dco`` (startup_gain at every corner); core configuration
       row core_swing.
     - open: 2.05 / 1.99 / 2.22 (schematic), three attempts recorded; starts in 10 mismatch samples at slow; core_swing met on the extracted core at every corner
   * - S4
     - Native KDCO 35 to 160 kHz/LSB; FINE ±4 MHz at slow.
     - high
     - Native KDCO 55 kHz/LSB to twice the corner's target; FINE ±7 MHz at
       GCB 0.
     - Bench ``dco`` (kdco_khz, fine_reach_mhz at every corner).
     - open: native KDCO 65.7 / 55.1 / 84.8 kHz/LSB met; FINE reach ±6.80 / ±5.99 / ±8.36 MHz unmet
   * - S5
     - The search could end outside FINE's reach.
     - high
     - AIF at code 1 during the CAP search; search_fail on the final count.
     - Logic bench cases ``cap_step_*``, ``search_fail_*``.
     - met: logic cases pass
   * - S6
     - The ÷16 drew 0.1 to 0.3 mA in standby; the output buffer failed its
       duty above 4.3 GHz at slow.
     - medium
     - ``en`` on the ÷16; the buffer over the DCO's range within the
       device ratings.
     - ``make blocks CORNER=tt|slow|fast``.
     - open: ÷16 standby 2.9 / 19.7 / 3.3 nA and buffer duty met; the buffer's stop at 4.6 GHz at slow unmet
   * - S7
     - A wake 40 °C away left the edge 35 ps off at 0.6 µs.
     - high
     - ΔF from the TDC slope at wake, AIF moved at once.
     - Bench ``model`` row relock; logic bench cases ``wake_40c_*``.
     - open: logic cases pass; relock unmet
   * - S8
     - The whole transistor loop at every corner would pass 120 minutes.
     - medium
     - Benches ``settle`` and ``inlock`` at every corner; the 40-cycle run at
       tt only.
     - CI's own time, printed by ``.ci/run``.
     - met: settle and inlock met at every corner, CI time 48 minutes (clean-clone CI run of b065b8a)
   * - S9
     - The TDC bench cost 17 core-minutes a sample; DNL up to 0.83 LSB.
     - high
     - A bench of at most 4 core-minutes a sample; larger arbiter and line
       devices.
     - Bench ``tdc`` rows tdc_dnl and tdc_dnl_mid over 30 samples.
     - open: DNL unmet after three attempts; bench 12,400 to 14,100 time points (about 3.9 core-minutes) a sample

Review of the revision (T1 to T5)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - A read from the settled I catches only 46 % of the step; each carry
       left 26 LSB.
     - high
     - A and C from the TDC slope with FINE held.
     - Logic bench cases ``ramp_full``, ``ramp_rails``; bench ``model`` row
       temp_track_phase.
     - open: logic ramp cases pass; temp_track_phase unmet (the DCO drift)
   * - T2
     - A wake 40 °C away needs several AIF codes.
     - high
     - AIF by round(ΔF/A) at once, with a CAP carry.
     - Logic bench cases ``wake_40c_*``; bench ``model`` row relock.
     - open: logic cases pass; relock unmet
   * - T3
     - search_fail fired at fast on searches that would lock.
     - high
     - An AIF rail hands on to CAP; search_fail beyond FINE's reach and the
       count's error.
     - Logic bench cases ``cap_step_fast_*``; bench ``model`` row cold_lock
       at fast.
     - met: logic cases pass; cold_lock met at fast
   * - T4
     - The native KDCO window gave ±3 to 6 MHz at fast at GCB 0.
     - high
     - Native KDCO at least 55 kHz/LSB at every corner.
     - Bench ``dco`` (kdco_khz, fine_reach_mhz).
     - open: native KDCO met at every corner; FINE reach unmet at tt and slow
   * - T5
     - A code 16 of 0.5 LSB gives about 1.5 G* in lock.
     - high
     - Codes 15 and 16 within 0.3 LSB DNL; the model's bandwidth uses the
       measured thresholds.
     - Bench ``tdc`` row tdc_dnl_mid; bench ``model`` row bandwidth.
     - open: tdc_dnl_mid unmet after three attempts; bandwidth from the measured thresholds met

Third review (U1 to U12)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - Bias noise reaches the frequency unfiltered: jitter 4.13 ps at tt, the
       free-running DCO near −81 dBc/Hz at 1 MHz.
     - high
     - Filters of 50 kHz or lower on the reference's mirror gate and the
       core's bias lines; tuning mirrors sized against flicker.
     - Bench ``model`` row jitter at tt and the noise budget by source;
       bench ``dco`` pushing.
     - open: not built yet (the tank and bias revision); jitter unmet
   * - U2
     - The active inductor supplies about 55 % of the tank's inductive
       susceptance, so the frequency follows its bias (5.4 MHz per 1 %,
       drift 40 to 90 MHz per 40 °C).
     - high
     - Coil and MIM bank set 4 GHz, the active inductor at most 20 %,
       pushing at most 2 MHz per 1 %.
     - Bench ``dco`` (share and pushing), ``make drift`` at every corner and
       AIC code.
     - open: not built yet (the tank and bias revision)
   * - U3
     - The enable switches empty a bias filter in standby, so a wake would
       wait for it.
     - high
     - Filtered lines kept through standby, currents switched in their own
       paths, a bypass for the cold start.
     - The DCO within ±100 ppm 100 ns after en with stored codes; bench
       ``model`` row relock.
     - open: not built yet (the tank and bias revision)
   * - U4
     - A loss of lock was permanent: no path back from RUN, lock claimed only
       after a clear, tracking stopped.
     - high
     - Lock claimed again by its own criterion; a loss in RUN handed to the
       wake from the present codes, then the bounded acquisition and a new
       search; tracking in every locked state; EVENTS counts losses and
       recoveries.
     - Logic bench cases ``upset_fine_fast``, ``upset_temp_tt``,
       ``upset_temp_slow``, ``upset_temp_fast``, ``upset_ramp_tt``,
       ``upset_ramp_fast`` (each loses lock and locks again by itself;
       logic.recovery_us the worst).
     - met: each loses lock and locks again by itself, the worst in 1.296 µs (a
       temperature step at slow; logic bench)
   * - U5
     - A wake whose offset crosses the TDC in two or three samples never
       relocked.
     - high
     - ``leeway_wake``: two-sample slopes, looks repeated coarse then fine,
       the count beyond the TDC's range, no acquisition that holds I on a
       saturated TDC.
     - Logic bench cases ``asbuilt_wake_tt_up``, ``asbuilt_wake_tt_down``,
       ``asbuilt_wake_slow``, ``asbuilt_wake_fast`` (16 wakes each on the
       corner's transistor DCO fit); bench ``model`` row relock.
     - open: relock unmet at tt, slow and fast (logic bench wakes up to
       0.82, 0.76 and 1.51 µs; the model bench's 0.528 and 0.576 µs at tt
       and slow hold only with a 1 ns output delay); the wakes over 0.6 µs
       are the logic bench's listed misses
   * - U6
     - Tracking too slow for the drift as built; A and C measured once while
       KDCO changes about threefold over the ramp.
     - high
     - A step every 16 cycles after the first dwell; AIF within its half;
       trades that bring I nearest 128; an AIC trade at a CAP rail; each
       step's residual learnt and probed where never taken; A, C and r back
       into the calibration.
     - Logic bench cases ``asbuilt_ramp_tt``, ``asbuilt_ramp_slow``, ``asbuilt_ramp_fast``,
       ``asbuilt_ramp_fast_aic3``, ``ramp_full``; bench ``model`` rows temp_track_lol and
       temp_track_phase.
     - met: no loss of lock, edge within 15.5, 12.5 and 17.3 ps of
       its running mean (tt, slow, fast); logic ramp cases pass
   * - U7
     - A target between FINE's reach and reach + 2 counts was neither
       reached nor flagged; acquisition waited for ever.
     - high
     - Every acquisition bounded at 128 REF cycles, then the wake again
       (three times in all), then a new search, or search_fail after a
       search.
     - Logic bench cases ``beyond_reach_high``, ``beyond_reach_low`` (2 MHz
       beyond FINE's reach: search_fail in 10.2 and 11.6 µs),
       ``search_fail_fast``, ``search_fail_slow``, ``g0_0p3``.
     - met: logic cases pass
   * - U8
     - The tuned gain (fit over \|e\| ≤ 13) missed the in-lock gain on codes
       15 and 16 (1.02 against 1.15 G\* at fast).
     - medium
     - The tuning's last measurement is a 126-cycle ramp in lock, turning
       at ±2 codes; GCB set once more from it through the k table, a k
       beyond the table in STATUS2.
     - Bench ``model`` rows loop_gain, bandwidth and peaking, with the
       in-lock fit printed beside loop_gain; logic bench cases
       ``inlock_code15_wide``, ``inlock_code16_wide``,
       ``inlock_code16_narrow``, ``gcb_rail_high``.
     - met: loop_gain 2.88, 2.44 and 10.64 % against the in-lock
       fit's 0.36, -0.90 and 15.17 % (within 5 points at every
       corner); bandwidth 3.05, 3.01 and 3.53 MHz; the logic
       cases pass but inlock_code16_narrow's A, a listed miss
   * - U9
     - The TDC's matching was held to a 0.6 mW sub-budget while the PLL
       draws 11 of 32 mW; two arbiter types with different offsets.
     - medium
     - TDC budget 1.5 mW, one arbiter type on every tap.
     - Bench ``tdc`` rows tdc_dnl and tdc_dnl_mid.
     - open: not taken in this revision; both rows unmet after three
       recorded attempts
   * - U10
     - The drawn tank's wiring is narrow and one-sided.
     - medium
     - Wide upper-metal tank, tail and x-node wiring, tp and tn mirrored,
       series resistance estimated below 2 Ω a side.
     - LVS, DRC and core_swing on the redrawn core.
     - open: not redrawn yet (the tank and bias revision)
   * - U11
     - The tank-gated devices see about 1.75 V at fast.
     - high
     - Swing or tank common mode set so every device stays within the
       kit's rating at fast.
     - Bench ``dco`` prints the worst gate and drain voltages at fast.
     - open: not built yet (the tank and bias revision)
   * - U12
     - Pending figures went stale.
     - low
     - Each pending figure from the run it names.
     - Read at review.
     - met: the pending list's figures for relock, tracking, loop gain and
       the logic bench come from the clean-clone CI run of b1e3280

Review of the third revision (V1 to V5)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - Every wake kicks the filtered bias lines with a tail's channel charge
       (about 2000 ppm, decaying over 3 µs).
     - high
     - Cancel the kick, or close the bypass briefly after every en and AIC
       change.
     - The DCO's wake deck at every corner.
     - open: not built yet (the tank and bias revision)
   * - V2
     - Verify, recompute and a stepping loop of GCB in lock would take
       about 480 cycles (cold start 16.6 µs at fast).
     - medium
     - One in-lock measurement of 126 cycles replaces the verifying ramp;
       GCB set once from the measured ratio.
     - Bench ``model`` rows cold_lock and loop_gain against the in-lock fit.
     - met: cold_lock 11.66, 11.44 and 12.02 µs; loop_gain within 5
       points of the in-lock fit at every corner
   * - V3
     - An update of A and C from I's change reads the temperature ramp.
     - high
     - The residual is the change of I's slope across the step (I's change
       over the 64 cycles after it less that over the 64 before); a read
       with another step in the 128 cycles before it is skipped.
     - Bench ``model`` row temp_track_phase; logic bench cases ``asbuilt_ramp_tt``, ``asbuilt_ramp_slow``, ``asbuilt_ramp_fast``,
       ``asbuilt_ramp_fast_aic3``, ``ramp_full``.
     - met: temp_track_phase 15.5, 12.5 and 17.3 ps
   * - V4
     - A wake read from the count leaves nanoseconds of phase.
     - high
     - After a move read from the count the divider restarts aligned to REF
       from the stored preset and psel is picked again.
     - Bench ``model`` row relock at fast; logic bench case
       ``asbuilt_wake_fast``.
     - built; relock at fast unmet (0.920 µs, the worst of 16 wakes)
   * - V5
     - The range does not close with the active inductor at 20 %.
     - high
     - CAP span 15 % or more, AIF span at least 1.5 CAP steps at every AIC
       code.
     - Bench ``dco`` at every corner and AIC code.
     - open: not built yet (the tank and bias revision)

Crossings of supply and temperature
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - X1
     - At ss, 1.14 V, −40 °C FINE's gain is a third of nominal; the tuning
       ended at up to 2.92 of G*. With G0 0.22 G* and A 162 LSB a cold
       start ends in search_fail.
     - high
     - Tuning reads a low G0 again at ± 64 LSB and keeps A under 120 LSB; the
       DAC's law is open.
     - Logic bench cases ``cold_slow_cold``, ``g0_0p22_a_high``;
       ``make crossings``.
     - open
