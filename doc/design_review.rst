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
     - met at every corner (schematic)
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
