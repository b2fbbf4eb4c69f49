# Design failures

Each failure we met while designing, with its cause and its fix, or what
stands where it is not fixed. Notes run oldest first within each block, and
each names the run that showed it by command, corner and tag: schematic (the
hand-written transistor blocks with estimated wire loads), model (the
behavioural loop, or an estimate built on the schematic blocks) or
extracted. A "separate deck" is a one-off ngspice deck outside the benches.

## Logic and co-simulation

Runs are `tclsh benches/logic.tcl` (model) unless named. Its cases carry
their corner's figures. Sweeps are the wake cases with n_wakes 48 and phases
24, given as mean / worst / count over 0.6 µs, in µs.

- **The co-simulated logic stalled the transient.** Cause: ngspice's Icarus
  bridge (d_cosim with ivlng) passes only bits 0 to 7 of a vector port: an
  output bit above 7 that changes stalls the run, an input bit above 7 is
  never seen (seen here with a counter placed in bits 8 to 15). Fix:
  `leeway_logic_cosim` keeps one input vector and one output vector inside,
  carried in ports of at most 8 bits.
- **The logic never left its unknown state in co-simulation.** Cause: reset
  was low from time 0, so the asynchronous reset saw no falling edge, and it
  was released before the first REF edge. Fix: the benches hold reset over REF
  edge 0; the flops reset on that edge.
- **The acquisition's first cycle ran at nominal gains.** Cause: the filter
  registered acq_start and changed state one cycle late. Found by the filter's
  bench against its reference. Fix: the start acts in its own cycle.
- **The DCO started one REF cycle at FINE = 0.** Cause: the sequencer's preset
  strobe was registered, so I was loaded an edge after the DCO turned on. Found
  by the behavioural loop (a 70 ps drift before the release) and the logic
  bench. Fix: the strobe is decoded on the edge that turns the DCO on.
- **A wake after a standby during the cold start trusted unfinished codes.**
  Cause: wake always took the wake path, with I as it stood. Fix: a
  codes-valid flag, set by lock and cleared by reset; a wake without it runs
  the cold start; I is kept for a wake only while locked. Covered by
  `tests/rtl/tb_logic.sv`.
- **The count read 31 CK2 cycles for an advance of 15.** Cause:
  `5'(diff + 4'd8)` summed at 5 bits, so the mod-16 wrap never happened.
  Fix: the wrapped sum in its own 4-bit signal. (a tt case)
- **G0 read 2.3 times too high** (0.0339 against 0.0148). Cause: I was still
  12 LSB off the locked FINE, and a two-term fit took the phase drift for
  gain. Fix: a three-term fit (offset, drift, ramp), now within 1 % at tt.
- **The verifying ramp at s >= 0 read G near 0**, because its 32 LSB step
  overflowed the 6-bit FINE offset. Fix: a 7-bit offset. (g0_0p3, tt)
- **A step measurement was off by 3 to 4 LSB at fast.** A one-way AIF step
  walks the phase 16 A·G steps, past the fit's |e| <= 13. Fix: AIF +1, -1,
  +1 for 8, 16 and 8 cycles, a swing of ±8 A·G. (cap_step_fast_*, fast)
- **A standby in a tracking step's cycle kept I from before the step** with
  the codes from after it. Fix: I is kept from the new value, also on a
  tracking move. (standby_carry, tt)
- **The bench applied the dither one REF cycle late** (the code set on edge
  N-2, where the logic subtracts that of N-1), adding ±0.5 step to every
  sample (0.41 steps rms instead of 0.29). Fix: `tests/rtl/tb_loop.sv` uses
  the previous edge's code. The ±3 LSB error of A at s = -1 seen before was
  mostly this. A is now within 1.54 LSB at s = -1 (37 cases) and 1.89 LSB at
  s = 0 (9 cases). (a wake_40c_slow trace)
- **ktable_off tuned to 1.102 of G\*.** The verifying ramp accepted 7 % and
  reads G only to about 3 %. Fix: accept within 4.7 % (6/128), else choose
  again from G1/k(GCB). (ktable_off, tt)
- **The first wake took 1.2 to 1.8 µs 40 °C away, or never relocked.** The
  250 ps correction by a restart with pre + 1 landed a CK2 cycle off (now
  psel is switched while running), and four smaller faults followed. Fixed
  and on the corrected bench, sweeps 40 °C away still gave worst 1.576 /
  1.528 / 1.576 µs (tt / slow / fast). Cause: 12-sample looks with FINE
  held, restarts landing anywhere in the 500 ps window, I left to the
  integral path, and at fast a 224 ps TDC against 26.6 ps a cycle of drift.
  Fix: a new wake (a 4-sample coarse look, a look with FINE steering the
  phase to the centre, a FINE pulse sized from the fitted phase, landings
  moved either way). Sweeps 40 °C away: 0.436 / 0.576 / 0 (tt), 0.476 /
  1.528 / 2 (slow), 0.503 / 0.808 / 5 (fast). At the storing temperature:
  0.426 / 0.512 / 0, 0.461 / 1.256 / 3, 0.461 / 0.600 / 0.
- **Open: those few wakes over 0.6 µs.** Dropped on the new wake: a blind
  ±63 LSB pull (fast worst 1.58), a restart with the other flop every time,
  a two-code AIF move (fast worst 0.80) and a 10-sample second look. Of
  several variants of the first wake only a 6-sample minimum was kept, and
  the repair review finding S7 proposed (I loaded with the mean FINE at the
  end of HOLD) put 78 of 96 over. The outcomes move with every change of
  timing, so the margin is small.
- **The re-centring moved I by (I - 128) as well as by the AIF step**,
  because the wake's and the calibration's retune inputs were tied. Lock
  came up to 1 µs later (gcb15_recentre 12.64 to 13.48 µs) with no check
  failing. Fix: the calibration's own input rt_x.
- **At slow the locked loop's own wander tripped the 50 ppm test** in
  0.2 % of windows (edge 1.73 ps rms, worst 16-cycle change 8.5 ps against
  6.4), so landing_slow's wake 6 took 1.208 µs and 5 of 96 slow sweep wakes
  failed late. Cause: a fresh random dither code each cycle puts the whole
  Δt/√12 (4.9 ps at 17 ps) into the loop's band as white noise. Fix: every
  code once in each block of 8 cycles, bit-reversed, XORed with a mask the
  LFSR renews each block; 0.91 ps rms, worst 5.4 ps, also with the dither
  step 25 % off. (20,000 cycles in lock, slow; logic bench; wake sweeps)
- **Open: with the block dither the model's relock at slow reads 1.584 µs**
  (0.536 before, 2 of 16 wakes over 0.6 µs). The tuning chose GCB 4, not 2
  (loop gain +11.4 %, was +1.1 %), so after the first wake a tracking step
  came 1.55 µs in and moved the edge 15 ps through A's error at 85 °C. A
  second wake was left 15 ps off for 0.75 µs. (bench model, slow and tt)
- **Open: the cold start's landing search centres the landing it saw, not
  the 500 ps window**, because the DCO's phase is not visible to the logic.
  Later wakes meet a window up to 250 ps off centre, and 40 °C away 8 of 48
  exceed 0.6 µs at fast (worst 0.92 µs), 3 at tt (0.92) and none at slow
  (0.58). (landing_typ, slow and fast, then wake sweeps)
- **A tracking trade moved I against the drift, and tracking lost lock at tt
  and fast on the DCO as built.** Cause: n = round(C/A) AIF codes a trade
  (C − 2A < 0 at tt) and a step only every 129 cycles. Fix: the AIF count
  that brings I nearest 128 among those within the CAP step, and a step
  every 16 cycles after the first dwell. (asbuilt_ramp_*; bench model, tt
  and fast)
- **A tracking step across AIF's MSB left 3.6 MHz at fast**, since the 3 to
  4 step is half the others. Fix: AIF stays within its half, with a trade at
  the half's end.
- **The CAP trade from 15 to 16 at slow was 2.6 MHz off** (34.6 ps in the
  model's ramp), the CAP bank's MSB being 8 % heavy. Fix: an offset from C
  for each carry into bits 2, 3 and 4, probed at first use and learnt by
  reads.
- **Tracking never stepped.** A probe's I offset was read as I back inside
  the window, which reset the dwell. Fix: the window is judged on I without
  the probe's offset.
- **A read of −16 LSB came out as +32 LSB at slow (136 ps).** Cause: a
  20-bit product overflowed in the read's scaling, and the proportional
  scaling carried it into C. Fix: a 28-bit product, and no proportional
  scaling on the first read of each kind after a calibration.
- **Tracking lost lock at fast from AIC 3 in the logic bench**: an A probe
  with I − A took I below 0, FINE clamped and I was corrupted. Fix: a probe
  only where I plus its offset stays within 24 to 232.
- **A went stale at tt (32 ps in the model's ramp)**: reads needed 192
  cycles since the last step, so most were skipped. Fix: 128 cycles, and A
  and C scaled together, both being tank steps over KDCO.
- **Over-correction coupled A and C (22.7 ps at tt).** Cause: a read gain of
  1.25. Fix: gain 1.
- **Probes of A and C at the start of tracking read about 20 % low at tt and
  lengthened a wake**, because the dithered loop idles in a two-cycle wobble
  of about ±5 ps. Fix: samples read in pairs, no A probe at the start, and
  no probe in tracking's first 64 cycles.
- **The first trade at slow was 1.5 MHz off (19.98 ps)**, from the
  calibration's C. Fix: C probed as the trade itself before the first trade.
  A probe of a CAP step alone (224 LSB at slow) did not fit in FINE and broke
  the first wake at slow.
- **The carry from CAP 24 to 23 at fast was 17.7 ps off**: an offset learnt
  at AIC 3 was used at AIC 2. Fix: offsets probed again after an AIC trade.
- **Open, beyond the model: the AIC step's slow tail.** AIC and GCB steps
  settle with a 12 to 14 ns time constant carrying 15 to 30 % of the step
  (Model notes). At fast an AIC step is about 77 MHz, so the one AIC trade in
  the ramp would move the edge about 28 to 62 ps against its 128-cycle mean
  (a linear loop in Python), within the TDC's ±103 ps but over 20 ps. The
  model does not carry the tail, and one-cycle probes miss part of it. The
  remedy is the DCO's drift (162 MHz against ±20 MHz) or an AIC step that
  settles faster.
- **A loss of lock was final, and an acquisition could wait for ever.** The
  lock detector claimed lock only after a clear, RUN had no way back, and an
  acquisition held I on a saturated TDC with no bound (design review U4, U5,
  U7). Fix: lock claimed again by its own criterion, a loss in RUN answered
  by `leeway_wake` from the present codes, every acquisition bounded at 128
  REF cycles, then the wake again (three times), then a new search or
  search_fail. Cases upset_fine_fast, upset_temp_* and upset_ramp_* end
  locked and print the recovery time. (logic bench)
- **The wake's divide gave a wrong quotient under Icarus**, through a sized
  cast of a signed expression. Fix: `leeway_div` rewritten on unsigned
  operands of explicit width, with the bits a cycle as a parameter; one
  division checked against its known quotient. (logic bench)
- **The bench wrote the k table at the wrong addresses**: `5'(16 + g)` was
  widened with its sign into the six-bit address. Fix: `6'(16 + g)`.
  (logic bench)
- **With G from the first ramp (G0·k) G read 19 % high at G0 = 0.3 G\***,
  since that ramp swings only ±0.8 codes; "G read" and A failed in g0_0p3
  and asbuilt_wake_tt. Fix: G from the in-lock reading. (logic bench)
- **A fixed in-lock pattern left the lock codes.** After a GCB change, held I
  was about 3 LSB off (0.08 codes a cycle), so a ±9/18-cycle pattern swept e
  from 0 to +10 codes and read the same G whether or not code 16 was 0.3 LSB
  wide. Fix: the pattern turns at ±2 codes and the fit's time term removes
  the drift. Turning at 1.5 codes (2.3 % spread over 57 cold starts) left
  ramp_full at 20.7 ps (20 asked) and wake_40c_slow at 0.672 µs in some
  seeds; turning at 2 codes (1.9 %) passes both. (logic bench)
- **Listed miss: inlock_code16_narrow reads A 9 % low.** G is read on codes
  15 and 16, but A's measurement sweeps many codes, so a code 16 at its
  0.3 LSB limit moves A by that much. Not fixed; on the model's TDC at the
  three corners the two differ by at most 1.5 %. (logic bench)
- **An acquisition still pulling in was cut off by its bound.** With native
  G at 0.3 G\* (g0_0p3) the cold start's acquisition ran at a third of its
  gain and did not lock within 128 cycles, and after a ramp of 20 °C/µs at
  fast (upset_ramp_fast) the wake left I 60 LSB off, which the loop's
  integral path takes about 1 µs to undo: both ended in a new search, the
  second after 12.0 µs. Fix: a bound reached hands the loop back to the wake
  (three times in all with the other causes), which reads the offset left;
  g0_0p3 locks and upset_ramp_fast recovers in 1.24 µs. (logic bench)
- **A preset start at fast never locked after the wake moved into its own
  block**, so the model's in-lock response was not measured. With tuning
  off no calibration measures 1/G, A and C, and their defaults (taken at s
  = 0) were half the DCO's at s = −1; the wake's re-centring of I then moved
  AIF a whole step the wrong size, and each look undid the last. Fix: the
  defaults scaled by 2^s until measured, and no re-centring through the
  codes before a calibration. (bench model, fast: bandwidth 3.586 MHz)
- **Before a calibration the wake's looks diverged at fast.** With the
  default 1/G (74 against 44 at a 7 ps TDC step) each look moved 1.7 to 2.5
  times too far and the codes swung between AIF 0 and 5, so cap_step_fast_5
  took three wakes and 14.84 µs to lock once the acquisition's bound handed
  back to the wake. Fix: before a calibration the wake moves I alone (the
  search or the preset has left the offset within FINE's reach), so its
  second look measures G; 12.31 µs, and cold_fast 12.04 µs. (logic bench)
- **Relock 40 °C away on the DCO as built.** The wake was rebuilt in
  `leeway_wake` (looks repeated coarse then fine, two-sample slopes, the
  count beyond the TDC, restarts aligned after a count move, a FINE pull for
  the gap between the flops' ranges, G measured between looks, the last
  offset into I alone). Model relock, worst of 16: 0.640 / 1.448 / 1.216 µs
  (tt / slow / fast) with G from the first ramp, 0.528 / 0.576 / 0.920 with
  G from the in-lock reading (5 of 16 over 0.6 µs at fast). The logic
  bench's four asbuilt_wake cases (64 wakes on the transistor fits) leave 25
  over 0.6 µs; the ten wake cases' 112 wakes average 0.55 µs. What the wake
  meets at fast, read from the bench's +wprof lines: G 1.3 to 1.5 times the
  calibration's 40 °C warmer, so a look's ΔF is that much too large; AIF's
  carry from 3 to 4 half a step; a count blind below about 60 ps a cycle in
  8 samples; landings in the 30 ps gap between the two flops' ranges. Tried
  and dropped, counted as wakes over 0.6 µs in the wake cases against the
  version kept (31, 28 after the in-lock G): a ±127 LSB pull (fast cases 21
  against 15); a moving count asked to span two counts (38); a count that
  steps both ways taken as still (31); a landing fix on one saturated sample
  (32, and 48 failed checks in asbuilt_wake_fast); AIF kept within its half
  (33); G measured across code moves from the moves' sum (32); the true G
  given to the wake (29: the code moves, in FINE LSB, then carry G's error);
  a straight-on look up to 30 steps off (41); the loop at nominal gains after
  a settled hand-over (36), or Kp nominal (37) or Ki eight times (31) in its
  schedule; a 24-sample count after both 250 ps fixes (31); 6 or 10 samples
  a look (107, 40); after the in-lock G, the pull released once the edge is
  in (30; model at fast worst 1.112 µs), with a ±127 LSB pull (30; one fast
  model wake not relocked in 2 µs) and only under 1.5 steps a cycle (35;
  1.768 µs). Open: relock at fast. (logic bench wake cases; the model bench
  at each corner, run from a copy that reuses the corner's transistor fits)
- **Open: the decks never used the logic's 0.49 ns output delay.**
  `model::out_delay` and `loopdeck::out_delay` asked for `logic::out_delay`
  relative to their own namespace, found nothing and fell back to 1 ns, so
  every model and transistor-loop figure so far has 1 ns. With the lookup
  fixed, the model's wakes misread their count looks (AIF moved the wrong
  way at +43 MHz) and relock read 2.0 µs (a lower bound) at tt and fast and
  1.84 µs at slow, against 0.528, 0.576 and 0.920 µs at 1 ns; the logic
  bench's fitted wakes read much the same at 0.49 and 1 ns. The decks now
  state 1 ns outright until the model's count path at 0.49 ns is
  understood. (bench model at each corner, cached transistor fits; logic
  bench asbuilt_wake_* with od_ps 1000)
- **The settling run at fast ended 215.6 ppm and 42.0 ps off** (clean-clone
  CI run of 2507eb2). Cause: its preset start lands the first edge 300 ps
  behind REF, outside the TDC's range at fast (about 225 ps), and the
  acquisition's bound sent a TDC saturated three samples running to
  `leeway_wake`, while the loop was already pulling in at 17 ps a cycle;
  the wake's looks took the rest of the 40 cycles. Fix: after a preset
  start, which has no landing search, 16 saturated samples running end
  the acquisition (250 ps outside the range at about 17 ps a cycle); after
  a landing or a wake, which centre the edge, three as before. Logic bench
  case `preset_landing_fast` (a preset start landed 200 ps late at fast
  pulls in without a hand-over to the wake) fails on the old bound.
- **The planted CAP-sense fault ended the logic bench in an error, not a
  failure** (clean-clone CI run of 2507eb2): with the search walking CAP the
  wrong way no upset case recovered, so no recovery time was printed and
  the bench stopped on its own guard, and the fault's row had no value to
  fail. Fix: the guard stops the bench only when no case failed; with
  failures it says the failures stand for the missing time.

- **Open: at ss, 1.14 V and −40 °C the tuning missed the loop gain.** The
  first ramp read G0 from an edge that moved 0.6 of a TDC step, and the
  chosen s left A near 160 LSB. Fix (kept): a G0 under 3/8 G* is read again
  at ± 64 LSB, and an A above 120 LSB takes s one lower with twice the k. No
  case at the sign-off corners changes. Still open: at 6 of 8 centres the
  acquisition leaves FINE at a rail before the tuning (case
  `cold_slow_cold`, a listed miss; DCO core and coil below). (logic bench,
  model)

## Model

Runs are the model bench and its fits at tt (`CORNER=tt tclsh
benches/model.tcl` while it was being written), model, unless named. Some
used a stand-in for the TDC (thr_i = 45 + (i+1) dt, dt from the TDC bench).

- **The model's phase node had no DC solution.** Cause: ddt(V(ph)) = f has no
  operating point; ngspice's gmin gave 10^15 cycles. Fix: `.ic` on the phase
  node, which fixes it during the operating point.
- **The model's TDC codes depended on the time step** (FINE jumped to 0 or
  88 for a cycle at 0.5 to 2 ns). Cause: x was a 1 ps/ps sawtooth read at a
  REF edge that the adc bridges see a step late. Fix: x is the predicted
  edge against the nearest REF edge, flat between edges.
- **The first rewrite ran 4 times slower a cycle**, from 71 dac_bridge
  outputs and j changing every 500 ps. Fix: only the levels the analog side
  reads go through DACs, and j is given once a cycle (12 ms a REF cycle).
- **response::transfer read a lag as a lead.** Caught by
  `tests/model/test_response.tcl` (a known -30° case) and fixed.
- **KDCO from two transients carried the DCO's creep** (2.6 MHz over 60 ns
  after a kick): 81.1 kHz/LSB from two, 85.6 from one (AIC 1, CAP 6, AIF 2).
  Fix: fit::kdco_at steps FINE inside one transient. Note that AIC and GCB
  steps settle with a 12 to 14 ns time constant carrying 15 to 30 % of the
  step, inside the loop's band. (fit runs, schematic)
- **The model's DCO started at its settled frequency**, while the transistor
  DCO is -4.2 % 10 ns after en and still -1000 ppm at 64 ns. Fix: a start
  term f (1 - 0.136 exp(-t / 13.2 ns)) fitted at the corner (fit::start).
- **The fit's KDCO at a cold start's lock codes was 144 kHz/LSB against 81**
  on the transistors, so the tuning's gain came out -39 %. Cause: FINE's
  weight in the active inductor was taken as equal at every AIC. Fix: a
  weight per AIC and per AIF code. Now 88.5 against 85.6, 85.5 against 81.8
  and 121.4 against 124.2. (TDC stand-in)
- **The 1/sqrt(LC) fit misses by up to 8 MHz at AIC 3** with CAP 8 or 24,
  because the active inductor's inductance moves with the swing. Kept, at
  half a CAP step, and the bench prints the worst miss.
- **Every wake landed about 2.4 ns early** and relocked in 0.9 to 1.9 µs or
  not within 2 µs. Cause: the divider restarts from pre and psel, whose reset
  values suit no divider delay. Fix (bench): the model bench gives the logic
  the preset that centres the landing on the TDC's lock point, from the
  measured delays. The logic now also searches its landing at cold start.
- **The temperature ramp lost lock at the first CAP trade** (1 °C/µs, at
  -22 °C). Cause: the AIF step is 6.5 to 7.2 MHz and the CAP step 13 to
  15 MHz, so the logic's default of 4 AIF codes a trade overshoots by about
  13 MHz. Fix (bench): the logic gets this die's DCO constants from the fit.
- **Open: an AIF step near 125 °C moved the edge 190 ps** (track_phase
  153 ps against 20). Cause: FINE's gain changes about threefold over
  temperature (23.4, 15.6 and 7.6 MHz for FINE 128 to 255 at -40, 27 and
  125 °C), so A measured at calibration is off by 2x or more at the other
  end. Not fixed. (TDC stand-in)
- **The cold start's tuning chose s one too high at tt and two too high at
  slow** (loop gain +97 % and +347 %, fast +0.58 %) in the runs with the TDC
  stand-in. With the measured TDC thresholds, REF as digital events and the
  short release edge, the same bench gives -0.66 %, +11.33 % and +1.60 %
  (bench model at tt, slow and fast, model). Which change mended it was not
  separated.
- **An analog REF pulse set most of the model's time points** (28 of 34 a
  cycle). Fix: REF enters as digital events at its crossings; an 80-cycle
  run fell from 10,229 to 2,786 points (`tclsh model/model.tcl`, tt).
- **The model bench's figures were all lost at tt in the sign-off** because
  the bench exited non-zero whenever one figure could not be measured, and
  the noise budget stopped on a node of the old output buffer (`xob.s2`).
  Fix: a wake or cold start without lock is printed as its window, a lower
  bound; a figure that cannot be measured is left out, so that only its row
  fails; the noise budget follows the present buffer's chain.
- **The start fit at slow returned no start term** (the measured DCO still
  -637 ppm 64 ns after en, the fit 0 ppm) once its windows were cut to 70 ns
  to save time. Fix: windows to 102 ns again, and the bench prints the
  fit's worst miss (start_fit_err_ppm). (bench model, slow)
- **The model's DCO drift came from ideal bias currents.** The fits fed
  ib_dco and ib_ai from ideal 50 µA sources, while leeway_bias gives 37.5,
  49.8 and 73.5 µA at -40, 27 and 125 °C (tt), and the DCO's drift at fixed
  codes follows those currents. The fitted drift at tt was -48.49 MHz at
  -40 °C and +6.59 at 125 °C against -77.5 and +42.1 MHz on the real bias
  (`make drift`, schematic). Fix: every DCO fit deck runs on leeway_bias;
  the fit then gives -77.65 and +42.30 MHz at tt. With it the loop's rows
  that rest on tracking fail (relock at tt and fast, loss of lock in the ramp
  at tt and fast) where the ideal bias had shown 3 and 9 failed wakes and no
  loss of lock: those figures were the model's, not the DCO's. (bench model
  at tt, slow and fast, model)
- **Open: the DCO's start on the real bias is not one exponential.** It
  rises for about 20 ns, overshoots (+3,704 ppm at 22 ns at slow) and leaves
  a tail of about +600 ppm at 100 ns at slow; the fitted start term misses by
  up to 793 ppm at tt and 1,398 ppm at slow, mostly at 14 ns. Not fixed.
  (bench model, start_fit_err_ppm)
- **The model bench took 22 minutes on the clock at tt** (1,316 s), because
  its three transistor fits ran one after another (DCO about 8 minutes, TDC
  and dither 6.5, dividers 1) and a fault on a model row reruns the bench
  at every corner after the other runs. Fix: the fits run side by side, each
  a tclsh process with one ngspice thread in its own folder of the run, and
  the bench waits for all of them and fails with every failed fit's message.
  Same figures and notes at tt, 812 s on the clock. (`signoff sim
  signoff/leeway.toml model --corner tt` before and after, model)
- **A model run without its logic went on quietly.** ngspice lower-cases the
  path in d_cosim's `sim_args`, so a run folder with a capital letter in its
  path left the logic unloaded ("Unable to open input file", then only a
  warning on the port counts). The cold start then "never released the
  divider" and every loop row failed as not measured, which a planted fault
  would have taken for a catch. Fix: model::run fails on those messages and
  names the cause. (model bench fits run by hand in a copy whose folder had
  a capital letter, tt)
- **Most circuit slips we planted for the model-row fault were tuned out.**
  The tuning measures G0 on the DCO it has and checks its choice with a
  second ramp, the logic gets the measured k table, and the search does not
  need FINE. At tt: the tuning device at a tenth of its width (KDCO 9.7
  kHz/LSB) still locked in 11.9 µs with the loop gain at -1.7 %; the GCB
  diode's fixed part at one unit instead of ten (k(15) 1.9, KDCO 125) gave
  +0.9 % and 3.06 MHz; FINE's LSB cell at m=16 (non-monotonic FINE) locked
  in 14.45 µs with 2.73 MHz, though the nominal fit with only that cell's
  weight changed had given 15.7 µs and 4.0 MHz, so a slip that only bends
  FINE moves these rows by chance. Kept as the fault: the FINE DAC's
  load resistor at 0.86 µm instead of 8.6 µm (KDCO 7.1 kHz/LSB, FINE's reach
  0.81 MHz against a 6.7 MHz AIF step), where the cold start never locks
  (cold_lock 16 µs, a lower bound, against 10.92 unpatched). (model bench at
  tt, each slip's DCO fit with the nominal TDC and dividers; the kept slip
  also as the whole patched bench at tt and slow, 368 and 395 s on the
  clock, FINE's reach 0.56 MHz at slow; model)

- **KDCO at the lock codes read the kick's creep.** After the kick the
  transistor DCO creeps by 1 to 3 MHz for 30 to 40 ns, and the lo/hi pair
  taken from 20 ns read 4 to 6 % high (slow 61.27 against 57.49 kHz/LSB),
  which looked like the model's fit being 5.7 % low at slow. Fix: the first
  window at 40 ns, then FINE lo, hi, lo, hi, lo in 8 ns windows weighted
  1:4:1 (`fit::sandwich`); the fit then agrees within 1.2 % at the lock
  codes. (frequency traces and sandwich decks at slow and fast; bench model
  at every corner, schematic fits)
- **loop_gain took the TDC's gain from the mean width of codes 15 and 16.**
  At fast code 16 (5.71 ps) is narrower than the dither's span (6.1 ps), so
  the loop in lock also meets code 17's edges, and the in-lock fit read 11.9
  points above loop_gain. Fix: the gain of the dithered detector at its lock
  point, the rise of the mean code over one dither period there
  (`response::detector_gain`; fast 6.09 ps against 6.79). loop_gain and the
  in-lock fit are then 2.5, 3.3 and 4.5 points apart at tt, slow and fast.
  (bench model at every corner)
- **Open: the in-lock gain with 1 ps tones depends on the tone's amplitude
  and the dither's sequence.** At fast the effective step is 6.47 to 6.69 ps
  over 0.5 to 4 ps tones and moves about ±2 % with the dither's alignment,
  so fast keeps about half a point of margin on the 5 % agreement. (a Python
  copy of the loop, outside the project)

- **The DCO fit read AIF's steps 1.6 times too large at ss, 1.14 V, −40 °C**
  (7.25, 12.25 and 14.14 MHz against 4 to 5 MHz a code in static runs).
  Cause: the frequency there still creeps by 2.6 MHz after the first window,
  and every step was taken against it. Fix: the reference codes are read
  again at the end of the run, and where they moved by more than 0.5 MHz
  AIF's steps are taken against that later reading. A reference drawn
  linearly in time between the two reads gave 5.6 MHz a code, since the
  creep is nearly over by the AIF windows.
  Tried first: AIF's steps against a late reading at every corner. The
  corners' creep is only 0.1 to 0.26 MHz, yet the model's relock at tt and
  slow went from 0.528 and 0.576 µs to 1.648 and 1.544 µs (two wakes of 16
  each), and with the logic bench's fits made the same way a wake at fast
  no longer locked within 1.6 µs. The wake is that sensitive to a 3 to 6 %
  change of the AIF step, so the corners keep the fit as it was. (bench
  `model` at tt, slow, fast and the crossing, model)
- **A model bench run at −40 °C off the fast corner woke at −80 °C**: the
  wake's direction came from the corner's name. Fix: each wake goes the ways
  of ± 40 °C that stay inside −40 … 125 °C, which leaves tt, slow and fast as
  they were. (bench `model` at ss, 1.14 V, −40 °C)
- **The model bench stopped at ss, 1.14 V, −40 °C**: iverilog took the
  crossing's temperature variable TEMP for its temporary folder. Fix: the
  variable is TEMP_C. (bench `model` at the crossing)

## DCO core and coil

Runs are `CORNER=... tclsh benches/dco.tcl` and separate decks on the core,
schematic.

- **The active inductor came out nearly resistive**, so AIC barely moved the
  frequency. Cause: M3's gate-drain capacitance coupled the tank straight into
  x, against the gyrator's phase. Fix: M1 at 12 µm, whose gate-drain
  capacitance from the other tank side cancels it (neutralisation).
- **FINE was non-monotonic.** Cause: FINE first injected a DC current at x.
  Fix: a tuning pMOS in triode at x whose gate is set by a current DAC into a
  resistor, so FINE sets only a conductance.
- **The frequency crept about 20 MHz over 25 ns at slow.** Cause: the tail's
  2f ripple rectified on the tail gate line. Fix: about 1 pF of MOS
  decoupling on each gate line; settled within 5 ns. On the real bias it
  crept again (-486 ppm over 80 ns), because the nMOS-only bias switch sat
  at Vgs ~0.5 V (about 50 kΩ). Fix: transmission gates on gc and ga, and the
  creep decays with about 10 ns. (separate decks, slow)
- **The coil's Q came out near 5.** Cause: the substrate loss of the pi model
  was too heavy. Fix: Rsub 150 Ω, giving Q 11.6 at 4 GHz and 27 °C, inside
  the budgeted 10 to 12.
- **The CAP bank's MSB step was non-monotonic.** Cause: the switch devices were
  not scaled with their capacitors. Fix: switches and capacitors scaled
  together as 2^i.
- **The swing was 0.40 V at first.** Cause: too little tail current. Fix:
  1.3 mA; 0.77 V peak at slow, where the budget asks at least 0.6 V (0.59 V
  at typical and 0.57 V at fast).
- **The bench printed a row under the wrong name** (the bench's prefix in the
  key). Fix: rows are printed under the specification's row names.
- **The bench fed the core from ideal 50 µA sources**, while leeway_bias
  gives 37.5 / 49.8 / 73.5 µA at -40 / 27 / 125 °C (tt), 61 µA at slow and
  45.6 µA at fast. On the real bias FINE nearly stopped at slow (5 to
  16 kHz/LSB). Fix: every DCO deck instantiates leeway_bias, and the core was
  resized on it.
- **KDCO was too low at slow.** The first core gave 20 kHz/LSB, because too
  small a tuning resistor gave too little gate voltage a FINE LSB, and Rt
  went to 6.4 kΩ. On the real bias a lower conductance at x (hot, slow,
  large swing) turns FINE's two effects against each other. Fix: the triode
  load M5 from 8 to 16 µm (61 to 85 kHz/LSB, slow to fast). The wider GCB
  switches (below) then cost about 15 %: slow 55.1 kHz/LSB over the full
  range, FINE reach ±6.0 MHz (`CORNER=slow`). Not yet re-scaled, and an Rt
  8 % higher would give about 60 at slow and 92 at fast (limit 94).
- **GCB changes took about 4 ns to settle**, and switched-off diode units
  kept conducting from a floating source. Fix: 50 µA into the FINE DAC's
  diode (Rt halved) and pull-downs on the units' sources.
- **Open: a CAP change takes 10 to 20 ns to settle** (+47 MHz 3 ns after CAP
  15 to 16, +20 MHz after 10 ns, slow), through the switched cells' weak
  0.15/3 µm pulls. It matters for a tracking carry in lock, and the bench
  waits 10 ns after a CAP change.
- **Two devices in the core were named XMt** (the tail and the tuning pMOS).
  ngspice kept them apart by type, but the noise budget had to key devices
  by name and type, and a probe or an LVS would not cope. Fix: XMtune.
- **At slow the 4.0 GHz band fell at AIC 0** once the coil was cut to
  14.6 nH, where FINE gave only 45.8 kHz/LSB and AIF 1.27 CAP steps. Fix:
  coil 15.7 nH, 10 µA more into the FINE DAC at AIC 0 and 1, AIF units of
  0.35 µm and a 1.25 µm CAP unit (11 MHz steps). The layout margin is thin,
  as 12 fF more a side takes fmax at slow from 4.267 to 4.153 GHz, 53 MHz
  above range_high.
- **Open: the start-up loop gain stays under 2.5** (review finding S3; AC at
  the lowest-Q codes, slow, real bias). The first build gave 1.32, M1
  degeneration 1.69 (0.5 kΩ) and 1.89 to 1.90 (0.94 kΩ, kept). A larger pair
  and tail gave 2.06 but fmax 4.00 GHz at fast, and 0.75 mA in M1 2.96 (3.20
  with M3 longer) but fmax 4.02 to 4.05 GHz at slow and FINE near 0. The
  active inductor's own loss sets it. Under mismatch every one of 10
  samples still starts without a kick, with 1.029 to 1.129 V of swing
  against 0.6 V
  (`signoff sim signoff/leeway_dco_core.toml core --corner slow --samples
  10`, schematic, ideal bias).
- **Open: the drift at fixed codes follows the bias's temperature
  coefficient** (PTAT-like, 2x over the range). An ib_ai of about 0.62 PTAT
  plus 0.38 constant would cancel the slope, but needs a second,
  temperature-flat reference in leeway_bias. The final core against 27 °C at
  125 and -40 °C: tt +42.1 and -77.5 MHz, slow +19.6 and -67.3 MHz, fast
  +70.2 and -91.6 MHz (`tclsh benches/drift.tcl`, schematic).
- **Open: a bias that met the drift budget broke the cold start at fast.**
  We tried three laws for ib_ai. A flat share alone (a second constant-gm
  core on rsil, whose +3100 ppm/K cancels the devices' PTAT law) left the
  curvature, about -17 MHz (tt) and -22 MHz (slow) at both ends. A steeper
  ib_dco was no better (slow -28.9/-20.7 MHz). A cold term follows the two
  cores' process ratio and left slow 1 MHz inside the budget. The fourth
  law met it at every corner: two thirds PTAT, one third rsil, and a term
  that rises above 50 C (+2.7/-11.1, -7.7/-14.3 and +11.8/-6.5 MHz at tt,
  slow and fast, with the FINE DAC's reference on the tail line so that
  KDCO keeps its law). Range and overlap stayed met and k(15) rose to 2.3
  at slow. With it the model's ramp held lock at tt and slow (18.4 and
  13.6 ps) and slow relocked in 0.53 µs, but at fast the AIF step (9.54
  MHz) passed the CAP step (9.29 MHz), native KDCO reached 98.5 kHz/LSB
  (at most 94) and the cold start missed the lock criterion within 16 µs.
  Its frequency settled by about 8 µs, but the tuning's later steps moved
  the edge by 90 ps at 12.6 µs and by 87 ps at 15.8 µs. The same run on the
  present bias locks in 11.18 µs. Not taken. The next attempt must
  hold the AIF step under the CAP step at fast. (`make drift`, bench `dco`
  at every corner, bench `model` at fast with and without the change)
- **Fourth drift attempt: the drift held with a steep ib_dco instead of a
  flat ib_ai; not taken.** The third attempt's flat share raised ib_ai at
  −40 °C, and the DCO's AIF and FINE steps grow with both currents. So
  ib_dco was made 1.25 of the rppd core less 0.29 of the rsil core (37.9 µA
  at fast, −40 °C; 64.6 µA at slow, 125 °C) and ib_ai 0.82 rppd, 0.09 rsil
  and a smaller term above 50 °C, with XMgx back on ga. Drift: tt −1.7/−4.6,
  slow −14.6/−10.1, fast +12.8/+2.6 MHz at 125/−40 °C. At fast the AIF step
  is 7.85 MHz against a CAP step of 9.17 MHz and the cold start locks in
  11.54 µs; the ramp keeps lock at every corner (45.6, 16.1 and 18.5 ps at
  fast, tt and slow). But native KDCO at slow stays 55.2 kHz/LSB (58
  asked), because ib_dco there already sits at the bias bench's 65 µA check,
  and the model's loop gain at slow reads 16.44 % (at most 15) and its
  bandwidth 3.96 MHz: the tuning ended at GCB 15, and the k table written to
  the logic, taken at the reference codes (k 1.975), is short of the DCO's k
  at the lock codes (2.260). (`make drift`, bench `dco` and `model` at every
  corner, bias bench, schematic and model; branch of the attempt kept.) A k
  table from the lock codes, or more native KDCO at slow, is the next step.
- **The GCB table came out non-monotonic** (k(1) below k(0) at fast, k(4)
  below k(3) at slow). Causes: each code was measured inside the start-up
  creep, and the binary switches were all 0.3 to 0.6 µm. Fix: slopes taken
  late in the start-up run as 112/144/112 sandwiches, and switch widths
  0.3/0.6/1.2/2.4 µm. (`CORNER=fast` and `slow`, the first stepped bench)
- **Open: k(15) falls back at slow** (1.26 in the bench, 1.52 in separate
  runs). At GCB 15 vfg reaches about 0.3 V and Mt nears cut-off at 125 °C.
  Not fixed.
- **Open: the bench takes 13.5 to 14 core-minutes a corner** (tt 807 s, slow
  835 s), against 10. The 30 band runs and the 100 ns start-up dominate.

- **Open: at ss, 1.14 V and −40 °C FINE's gain is a third of nominal.** The
  DAC's voltage a LSB is its PTAT current times an rppd resistor: 0.444 mV
  there against 0.833, 0.899 and 0.990 mV at tt, slow and fast. Native KDCO
  reads 34.46 kHz/LSB (28.01 at mid-code), FINE reaches ±3.35 MHz against an
  AIF step of 4.52 MHz, and A is about 160 LSB. Three attempts, none kept.
  (1) Rt of rhigh, 1 × 1.63 µm: the resistor's −2300 ppm/K and its corner
  spread bring the LSB to 0.66 to 1.11 mV over every crossing and KDCO at the
  crossing to 56.56 (44.76 mid), but native KDCO at fast rises to 98.62, so
  fast tunes at s −2 and GCB 12: loop gain +20.5 %, cold start 13.3 µs and no
  lock before the ramp. The core's DRC, LVS and swing passed with nSD added
  over Magic's rhigh. (2) rhigh at 1.45 µm, fast's LSB unchanged: KDCO at the
  crossing +32 % but −12 % at slow, bandwidth at fast 3.777 MHz, relock at
  slow 1.71 µs. (3) the tuning held to low gain (Logic above). The corners
  that bound the design are ff at −40 °C (highest G0, 1.8 G*) and ss at
  125 °C (lowest, 0.48), so any law that raises the cold end raises fast.
  The DAC needs a voltage a LSB that follows the process (higher at ss) and
  not the temperature. A Vgs/R reference was tried in a deck and needs more
  headroom than 1.14 V leaves at ss and −40 °C. (bench `dco` at the
  crossing and each corner, bench `model` at each corner, schematic)
- **Open: crossings outside the corners** (`make crossings`, schematic): at
  125 °C k(15) falls to 0.650 (ff, 1.14 V), 0.964 (tt, 1.14 V) and 1.028
  (ff, 1.26 V), because Mt nears cut-off at GCB 15, and at ss, 1.14 V,
  −40 °C the frequency 100 ns after en is 283.5 ppm off (±100 asked). Open
  and in the pending list.
- **The dco bench crashed at ff, 1.14 V, 125 °C** (a domain error) on a
  quiet tank written as exact zeros before en: the crossings' cubic
  interpolation divided 0 by 0. Fix: the linear estimate where two of the
  four points are equal, and a known-answer case in the bench's self-test.

## DCO core layout

Runs are `make layout` and `signoff run signoff/leeway_dco_core.toml --only
drc,lvs` (DRC in the kit's KLayout deck, LVS in Netgen), and the `dco` bench
on the extracted core (`signoff sim signoff/leeway.toml dco --corner C`),
unless named.

- **Every gate failed pSD.i/pSD.j.** With a gate contact on one side only,
  the generator's own guard ring sits 0.22 µm from the free gate end (the
  deck asks 0.30). Fix: devices drawn without their own guard ring, and a
  tie ring around each row 0.6 µm from the devices.
- **Narrow devices failed M1.b and M2.b inside the generator's cell.** Their
  gate contacts and gate strap land too close to the diffusion contacts.
  Fix: gate_to_polycont of 0.5 µm under w = 0.3 µm and 0.36 µm above.
- **All 62 MIM units failed MIM.h.** At 1.25 µm Magic's cap_cmim gets a
  contact area too small for its TopVia1 rule to place a via. Fix: the
  script widens the contact area to the whole MIM; the unit size stays,
  which the kit's rules allow (MIM.a 1.14 µm, MIM.f 1.3 µm²).
- **LVS found no poly resistors.** Magic writes rppd without EXTBlock
  (111/0). Fix: `make layout` adds it over the resistor's poly.
- **The bank's step fell to a third (3.3 MHz at fast) and the range to
  3.53 to 3.97 GHz.** The bank's switches and pull-ups stood in rows far
  from the MIM arrays, so each inner node ran on long Metal3 tracks beside
  its partner and the rails: 15 fF on ka0, 75 fF on ka4 (24 fF of it to
  kb4). An off bit then kept most of its capacitance. Fix: the switches,
  pull-downs and pull-ups in a band right under the arrays, the inner nodes
  on short levels, the smaller bits nearest (ka0 6 fF, ka4 34 fF); the CAP
  step is back at 9 MHz. Open: the smaller bits still carry more wiring per
  unit, so the major carries step about twice their share.
- **Open: the drawn core runs 5 % slow.** The tank's wiring adds about
  35 fF a side over the schematic's 5 fF estimate (the pair's and gm3's
  shared diffusions, their tracks beside tl and s3, the MIM arrays' top
  plates). With the coil re-chosen at 13.9 nH (its Q kept at 11.9 at 27 °C)
  the extracted core covers 3.78 to 4.30 GHz at tt, 3.79 to 4.27 at slow and
  3.79 to 4.24 at fast, overlap 32, 50 and 53 %. Not taken yet, with the
  next two notes.
- **The FINE figures went wrong: a negative slope at GCB 0, and the stepped
  windows off by megahertz.** Two causes, both dynamic (a static deck gave
  a monotonic 46 kHz/LSB). The FINE cells' drains ran to their switches in
  another row, 80 to 110 fF each, charged to vdd while a cell was off and
  dumped into vfg when it turned on (vfg stepped 100 mV and took 10 ns to
  settle). And the code lines and the cells' drains ran beside ga on the
  spine and in the channels (21 fF from one cell's drain to ga), so every
  code step kicked the active inductor's bias. Fix: each FINE switch in a
  row right under its cell (its drain 8 to 10 fF), and the bias and tuning
  lines left of the rails on the spine with a micron of room in the
  channels (separate deck: a FINE step on the extracted core, then the
  bench at every corner).
- **Open: native KDCO fell to 30 kHz/LSB at tt on the extracted core.** The
  x nodes carry 35 fF of wiring (13 fF between them) against 2 fF
  estimated, which cuts what the FINE device's conductance does to the
  frequency. With the FINE device 2.8 µm wide instead of 1.6 µm it reads
  88.9, 81.9 and 80.0 kHz/LSB at tt, slow and fast, inside each corner's
  window (bench `dco`, extracted, 13.9 nH coil).
- **Open: with the extracted core in the loop the model's bandwidth at fast
  passes its 3.75 MHz.** With the 13.9 nH coil it reads 3.80, 3.71 and 4.00
  MHz with the FINE device at 2.8, 2.4 and 2.6 µm; tt and slow read 3.23 and
  3.35 MHz. The transistor loop gain at the lock codes is on target (loop_gain
  +0.2 to +2.6 %), but the in-lock gain fitted to the modulation response is
  1.18 to 1.26 of G* against 1.14 on the schematic. About 1.15 of it is the
  dithered detector's (its middle codes, the same on the schematic at every
  corner); the rest is where the tuning's GCB choice lands on the model's
  DCO, whose slope at the lock codes reads 2 to 3 % above the transistors'
  (+3 % here against −1 % on the schematic). A fit that took its mid-scale
  slope from FINE 112 and 144 made it worse (3.95 MHz at fast, 3.75 at slow)
  and was reverted. So the loop's benches
  stay on the schematic for now, and the core is signed off alone. (bench
  `model` at every corner and at fast for each width, extracted and model)
- **The extracted core simulated six times slower than the schematic.**
  Magic extracts every finger as its own device (723 instances against 112
  lines). Fix: `layout/merge_parallel.py` folds parallel fingers of equal
  size into one instance with m and gives it the schematic's name; the
  swing deck reads the same swing to seven digits in 46 s instead of 236 s.
- **The core's swing fault stopped being caught.** With a layout the core's
  configuration simulates the extracted core, and the patch touched only the
  schematic. Fix: the fault patches the schematic and the layout script
  alike and rebuilds the layout in its copy; a layout-only fault (a missing
  via on a bank switch) is caught by LVS.
- **The divider fit read a negative rise time** (−438 ps at tt on the
  extracted core). Its 20 % and 80 % points were both taken from 20 ns on, so
  a rise under way at 20 ns gave the next edge's 20 % point. Fix: the 80 %
  point is taken after the 20 % point. (bench `model`, tt)

## Dividers and retiming

Runs are `CORNER=tt|slow|fast tclsh benches/div.tcl`, schematic.

- **The ÷2's tail reference starved at slow.** Cause: an NMOS-only series
  switch on ib_div could not pass the port's ~0.6 V at slow. Fix: a CMOS
  switch (NMOS and PMOS halves).
- **The ÷2 sat on its symmetric point in simulation.** Cause: perfectly equal
  latch nodes. Fix: the master-to-slave wire loads are estimated as routed,
  one 5 µm and one 8 µm, which also breaks the simulator's tie.
- **The CK2 CML-to-CMOS converter failed at slow** (CK2 of ±0.13 V a side at
  2.3 to 2.5 GHz). Cause: push-pull mirrors, an R-loaded preamplifier,
  cross-coupled PMOS loads and AC-coupled self-biased inverters each lost the
  duty or the toggle there. Fix: an NMOS pair with a PMOS mirror and three
  inverters: 50 to 55 % duty up to 4.4 GHz in at slow, 6 GHz at tt.
- **Sampling the ÷16's output on both CK2 edges could not give 100 ps of
  setup and hold on both sides** (the half period is 192 ps at 5.2 GHz in).
  Fix: the retime samples on the rising edge only; flop B resamples flop A's
  output on the falling edge and psel high selects it (257 to 265 ps later).
- **The ÷16 drew 0.1 to 0.3 mA in standby**, having no enable. A first
  enable parked ck2c high and drew 95 to 104 µA at tt, through a path from
  the mirror's pull-up to co's pull-down, and with floating TSPC stages that
  settled mid-rail. Fix: the tail gate on en, mirror and co pulled to vdd so
  ck2c parks low, and divout's first stage a NAND with en: 2.9 nA at tt,
  19.7 nA at slow and 3.3 nA at fast, every other check passing.
- **The ÷16 bench crashed instead of failing** when the chain missed its
  4 GHz range point: reading the flop-B margin at 4 GHz raised a Tcl error,
  and the counting and self-correction sections never ran. Found by the
  lean ÷16 attempt below. Fix: the margin reads 0 there, so the check fails.
- **Attempt (not kept): a lean ÷16** of 139 transistors against 164, with
  plain 9-transistor TSPC bits whose output node is j and a self-correction
  from two 3-transistor first stages that brings every one of the 256
  states into the Johnson cycle within 10 clocks. Every check passed at tt
  and fast, but at slow it divides only up to 3.75 GHz in (span 3.3 to
  4.4 GHz) and both self-correction runs fail, because the j outputs, now
  dynamic nodes of about 16 fF, fall too slowly. The asynchronous write of
  pre with CK2 stopped costs about 4 transistors a bit, so about 90 in all
  is out of reach without dropping it. (trial copy of the cell)

## Bias and output buffer

Runs are `CORNER=tt|slow|fast tclsh benches/bias.tcl` and
`benches/outbuf.tcl`, schematic. The bias met its budget at every corner on
its first cut.

- **The output buffer's enable flop lost its race at typical**: with its
  master on the phase f2, q fell inside a pulse of the gate's clock and cut
  it. Fix: the master on the late phases f3 and f4. With the later
  converter (below) those phases died at slow, so out never stopped. Fix:
  the flop is clocked by v2 and vb = not v2, and q changes just after v2
  falls.
- **The last output pulse came out 5 % short**, and at slow the shutdown left
  0.3 to 0.5 V glitches. Cause: q reached the gate in one gate from the
  slave, and the shutdown started in parallel with q. Fix: the shutdown
  starts from q two gates later (qd). Three inverters between the slave and
  the gate went when the flop moved onto v2, where q must settle within
  v2's low half.
- **A weak keeper let the master's edges nudge the slave** and shorten pulses.
  Fix: clocked inverters as the latches' feedback.
- **At slow the output was no clock at 4.6 GHz with 0.3 V a side** (3 rising
  edges in 8 ns). Cause: there a kit inverter gains only about 1, and the
  CML stage gives 0.6 V pp a side. A plain chain and then self-biased stages
  with a duty loop stopped regenerating above about 4.3 GHz, and five
  variants of the CML stage and the loop failed too. Fix: both CML outputs
  AC-coupled into self-biased inverters tied by a cross-coupled pair at 1/3
  of their size, which switches on the differential crossing, and a smaller
  NAND with a taper. Duty at 3.5, 4.0 and 4.6 GHz with 0.3 and 0.8 V a side:
  50.89 to 51.86 % (tt), 51.26 to 52.42 % (slow), 50.32 to 51.01 % (fast).
- The buffer's flop powers up in a random state. Fix in the logic: the
  sequencer raises en_out only after the DCO has run, and drops it a REF
  cycle before the DCO stops (its STOP state), so the buffer never stops on a
  dead clock.
- **Parked with the tank running, the gates saw 1.78 V (tt) and 1.85 V
  (fast) gate-to-bulk**, over the kit's 1.65 V (SG13G2 Process
  Specification Rev. 1.2, sections 2.1 and 2.2). Cause: with the tail off
  the pair's bias rises to vdd and the AC-coupled tank adds 2/3 of its swing.
  Fix: a header in the loads' supply and a pull-down on the gates' bias,
  both on nr. Now 1.418 / 1.404 / 1.473 V (tt / slow / fast), standby 0.0069
  / 0.053 / 0.0076 µA.
- **Open: a short last pulse when en falls inside the gate delay between v2
  and vb**, where the master's PMOS half passes it poorly as the slave opens.
  Worst last pulse: 0.983 of a normal one at fast, 0.933 at tt (4.6 GHz,
  0.8 V), 0.574 at slow (four stops at 4.6 GHz). The master's NMOS half
  alone removed the 0.3 V runt at slow but left 0.786 to 0.88 at 0.8 V, so
  en's window is not the only cause there (trial copy, slow). Not kept.

- **Open, crossings: the bias outputs leave 35 … 65 µA** at 8 of 12
  crossings (31.0 µA at ss, 1.14 V, −40 °C to 89.1 µA at ff, 1.26 V,
  125 °C, the PTAT law), and the bias draws 0.41 and 0.48 mW at tt and
  125 °C (0.4 mW asked at typical). (`make crossings`)

## TDC

Runs are the bench `tdc` (`signoff sim signoff/leeway.toml tdc --corner
tt|slow`, `--samples 2` at tt, or `CORNER=... tclsh benches/tdc.tcl`) and
one- or two-pair decks on the same cell and mismatch sample, schematic. The
first cell (NMOS sense-amp and PMOS latch arbiters, 584 transistors) was
redrawn as a lean cell of static latches (437). The bench was later rewritten
as short probe transients with bounded rounds.

- **A line length of twice the minimum did not fit the REF cycle.** Cause: at
  0.26 µm the fast line alone takes 2.4 ns at typical and the slow line more
  than 3.4 ns at slow, leaving no time to return the lines idle before the
  next edge. Fix: minimum length; the stage mismatch in picoseconds came out
  about the same at either length.
- **A late DIV_RT spilled into the next cycle's arbiters.** Cause: a stop
  still high from a late edge was launched when REF rose again. Fix: stop
  enters through NAND3(stop, start, en), and falling REF forces the stop line
  idle.
- **The operating point took 1,600 iterations.** Cause: the arbiters' floating
  stack nodes defeat gmin stepping. Fix (bench): source stepping straight away.
- **The TDC bench stopped on a non-monotonic bit** (q4 read 1 at a lag of
  81.0 ps and 0 at 82.5 ps, typical). Cause: within about 0.1 LSB of its flip
  point an arbiter's decision does not follow the lag alone in simulation, so
  bisection there has no single answer. Fix (bench): such a span is the
  arbiter's grey zone and its bracket, its flip point the middle, and a
  wider span stops the bench (0.15 LSB in the first bench, 0.05 LSB now).
  Of 1,024 readings at expected flip points (tt), 3 changed with a 5 ps
  instead of 10 ps maximum step, 6 with 20 ps and 7 with 50 ps. The first
  bench then took 20 ps for the sign-off's time: DNL 1.09 LSB against 1.04
  (sense-amp cell, tt), in 28,930 time points against 56,142.
- **The TDC's codes came in pairs** (sense-amp cell, tt nominal: DNL
  1.04 LSB), because the even (NMOS sense-amp) and odd (PMOS latch)
  arbiters differed in offset by about one LSB. Fix: the cell was redrawn
  (437 transistors) with static latch arbiters, NAND2 pairs on the rising
  taps and NOR2 pairs on the falling taps, whose offsets differ by about
  0.2 LSB (the NOR2 flips later), and the start line's MIM is split 18 %
  above and below its mean between even and odd stages to offset it. Bench
  `tdc`, tt: DNL 0.19 LSB, no even-odd pattern. The first bench showed a
  residual pattern of about 0.13 LSB at slow and at fast.
- **The TDC's arbiters remembered the last decision** (sense-amp cell:
  charge on floating stack nodes across the clear). Fix: in the static
  latches the tap drives the device at the output node and the cross-coupled
  device sits at the rail side; it is on in the idle state, so every internal
  node is tied to a rail between cycles. Bench `tdc`: no grey zone at tt,
  slow or fast nominal.
- **At slow the step was 23 ps and q0 was not monotonic near zero lag**
  (sense-amp cell). Fix: new cell, tap MIM 7.8 fF mean (16.9 ps at slow,
  10.8 ps at tt); start at the top of both entry stacks.
- **q0 and q1 read 1 at a lag of -3.5 ns** (new cell, first draft). Cause:
  the start entry had a stack of 2, the stop entry 3, so start launched
  18 ps early. Fix: a tied-on device in the start entry's stack.
- **q0 read 1 with stop 20 ps before start** (new cell, tt: q0's flip at
  -25 ps). Cause: both latch types favour the slower start edge by about two
  LSB at tap 0. Fix: a 12 fF MIM on the start entry delays the start launch;
  q0 now flips at +20 ps (tt), +35 ps (slow), +13 ps (fast).
- **At slow the holds were not closed when start rose** (clrn at 0.69 V,
  80 ps after rst fell; the bench's arm check stopped). Cause: the clear
  inverter's 1 um PMOS. Fix: 3 um.
- **The clear came later than needed** (q0 cleared 586 ps after rst at fast,
  re-armed 3.1 ns after rst at slow, which lengthens every bisection pair).
  Fix: the clear inverter's NMOS at 0.35 um instead of 0.6 um (490 ps at fast,
  still >= 200).
- **A node named xp0.sa inside the cell was a new node**, not pair 0's
  tap: ngspice does not resolve instance paths in a subcircuit's netlist.
  Fix: the even taps are ports of the pair subcircuit (sa<j>, pa<j>).
- **Attempts on the sense-amp cell before it was redrawn (not kept).** The
  start at the top of the stop gate's stack still stopped the bench on q0 at
  slow. Four uneven splits of the start line's MIM between a pair's stages
  each stopped it at tt and slow, on q2 or on the memory. The type offset
  and the memory were in the arbiters, which the redrawn cell replaces.
- **The first bench's prior placed round 2 up to half an LSB off** (redrawn
  cell): the tap crossings of the timing deck carry a bow of about ±0.5 LSB
  that the flip points do not show. Fix (bench, cost only): round 2 was
  placed on a line refitted to every code read so far, 111 pairs and 27,867
  time points instead of 172 and 41,982 at tt. The probe bench places round
  2 on the other side of round 1's reading instead.
- **Known and accepted: a short q pulse after the clear** (redrawn cell).
  On the clear the stop line returns idle first, so an arbiter that read 0
  shows a short high pulse on q while the start line follows. It comes at
  least 200 ps after rst rises and ends before REF rises; the logic samples
  q on the falling REF edge, before rst, and the bench checks that every q
  is low before each pair.
- **The first bench's 20 ps step hid about 0.2 LSB of numerical DNL**: the
  tap crossings wandered up to 2.4 ps from stage to stage (1.2 ps rms)
  against a 1 ps step. Fix: probes at a 15 ps largest step (0.3 ps rms).
  (one-pair decks, tt)
- **The lines were launched in the operating point** in the probes and the
  noise decks, because with rst low from t = 0 the entry latches are
  bistable at DC. Fix: rst high at t = 0, falling before start, as the logic
  drives it. (tt, sample 1)
- **Bisection over separate transients stalled below about 0.3 ps**, the
  crossings' own resolution at the ports. Fix: resolution targets of 0.06
  LSB at the finest.
- **The codes alternated by up to 0.95 LSB once q carried the logic's 2 fF
  flops** (sample 2, tt). Cause: the falling-tap arbiter's q was its latch
  node, and the load moved its flip by about 0.55 LSB. Fix: q from that
  latch through two inverters, with a MIM balancing the first one's gate.
  Sample 2 then read 0.66 LSB, nominal 0.19.
- **Reading the odd arbiters at q could report a decision not yet made**,
  since their new output inverters swing fully from a latch node just past
  its threshold. Fix: every arbiter is read at its latch nodes. A ±0.27 LSB
  even/odd pattern at slow nominal (DNL 0.343) went with it (0.161), so that
  pattern was the bench's.
- **The TDC decks passed their point limit inside the model bench** (15144
  and 15264 against 15000, `CORNER=tt` and `slow tclsh benches/model.tcl`).
  The limit for all the TDC decks of a run is now 20,000.
- **Open: the TDC misses DNL under mismatch.** In the clean-clone sign-off
  run of commit 7d90b4f 29 of the 30 samples at tt gave 0.39 to 0.83 LSB, 13
  of them within 0.5, and sample 21 ran out of the first bench's 10 rounds
  (nominal 0.19 at tt, 0.22 at slow and 0.42 at fast).
  The split (sample 1) puts about 80 % of the code-width variance in the
  arbiters (offsets 1.52 ps rms, line residual 1.08 ps rms a stage). The kept
  cell on the probe bench gives 0.215 LSB at tt nominal (0.564 mW), 0.161 at
  slow nominal (`CORNER=slow`) and 0.721 at tt sample 2. Beyond the buffered
  falling-tap arbiter (above), every latch device twice as wide gave
  0.50 LSB on sample 2 at 0.680 mW, and that with narrower lines 0.40 LSB
  at 0.612 mW, both over the 0.6 mW budget. Unmet after three attempts: the
  split asks for about four times the latch area and twice the line area,
  about twice the TDC's power.
- **Open: mismatch sample 15 stops at the bench's memory check**: at a lag
  of +180 ps its code after a +3.5 ns lag reads 10 where the same lag read
  11 before, so a flip point of that sample lies at the check's lag and a
  small memory of the last decision moves it. Not analysed further; the
  other 29 samples complete (clean-clone sign-off run of a79de5c, bench tdc,
  schematic).
- **Open: the TDC bench takes about 12,400 to 14,100 time points a sample**
  where about 9,000 are asked (tt nominal 14,079, sample 1 12,383, sample 2
  13,664, slow 17,243). Each of the 95 to 110 probes is a transient of its
  own that walks both lines to its arbiter at the 15 ps largest step (70
  points for q0, 156 for q31), so the probes take 84 % of the points, the
  timing deck 13 % and the dither runs 3 %. A probe now stops as soon as one
  side of its latch is a quarter of the supply from idle, and its first step
  is its largest. The transients up to each stop are unchanged, so the
  brackets, flip points and printed figures are the same (flip points to
  the printed 0.01 ps, DNL to 0.001 LSB), and the points fell by 6 %
  (14,953, 13,142 and 14,570 before). The points saved are quiet ones, so
  the time hardly fell with them (297 s against 302 s, tt nominal run side
  by side). Every probe starts from the same idle state, which is now
  solved once and given to the probes as node sets: Newton then needs 4
  iterations instead of about 120 (0.12 s instead of 0.7 s a probe). Sample
  2 then took 231 s of one core against 294 s before, run side by side (tt
  nominal 235 s), about 3.9 core-minutes with six workers on the machine.
  The limit is now 19,000. Sample 15 still stops at the memory check, with
  the same codes.
- **Open: the flip points are not converged in the time step to 0.05 LSB.**
  The whole bench with a 12 ps largest step in the probes (tt nominal)
  moved the flip points by up to 0.35 LSB, and the three refined to 0.04 LSB
  by 0.10 to 0.15 LSB. DNL read 0.218 and 0.101 LSB (0.215 and 0.117 at
  15 ps). On round 1, a 30 ps step saved 25 % of the probes' points but
  moved the races at the taps by up to 11 ps. The timing deck at a 50 ps
  step moved the prior by up to 13 ps, and smooth source edges in place of
  the ramps moved the races by about 1 ps. The coarse arbiters' flip points
  are the middles of 0.3 to 0.5 LSB brackets, so a search with fewer probes
  moves them by up to half that. A bench that must repeat today's flip
  points within 0.05 LSB therefore keeps today's step, sources and search,
  and its points can only fall where a transient ends.
- **A probe whose stop condition was met on its last point stopped the next
  probe at its first point**, because ngspice keeps that pause pending, and
  ngspice can report a halt under "Too many iterations without convergence".
  Fix: the deck checks the condition at a probe's last point and, where it
  holds, runs a short transient that takes the pause. The benches accept an
  analysis message only right after a met condition or that transient's
  echoed line, and only with the transient reported interrupted. The dither
  runs met the same at slow, and no longer stop early (3 % of the points).

- **No operating point at ss and −40 °C.** Source stepping alone (noopiter
  gminsteps=0, which the latches need at the corners) failed on every deck.
  Fix: a deck whose operating point fails runs once more with the
  simulator's own order, gmin stepping first. (bench `tdc` at the crossing)
- **An arbiter stayed undecided 0.75 ns after its tap at ss, 1.14 V,
  −40 °C**, twice at the same lag, and the bench stopped. Fix: that lag is
  inside the arbiter's grey zone, so it is taken as the flip point (DNL
  0.343 LSB, step 16.27 ps there).
- **Open, crossings**: at tt, 1.26 V, 125 °C the cycle after a +3.5 ns lag
  reads one code higher than before it (the memory check), and at fast and
  125 °C the dither step is 1.35 to 1.41 of Δt/8 (within 25 % asked).
  (`make crossings`)

## Dither

- **The dither's bits did not add** with NMOS or transmission-gate switches
  (d = 3 gave 2.62 ps against 1.49 + 2.39). Causes: an NMOS pass conducts
  only below vdd - Vt, after the part of the fall that sets the delay, and
  the unused MIMs floated. Fix: PMOS pass devices and a keeper to vdd on
  every unit. (separate decks, tt, schematic)

## Noise budget

Runs are `CORNER=tt tclsh benches/lib/noise.tcl` and separate decks on the
same blocks, tt, model.

- **The DCO noise deck read the first bias point's noise for the second**,
  because in a control block the first analysis ignores `alter`s made before
  it. Fix: one `op` before the first alter in every held-circuit deck.
- **The ISF steps drifted by 80 fs a cycle** while the bias lines settled.
  Fix: two runs with opposite kicks, whose half difference cancels it.
- **The DCO's flicker share fell to zero near 60 MHz**, because each device's
  white floor was taken at the sweep's last point. Fix: a sweep to 1 GHz,
  the floor the lowest value from 10 MHz up.
- **The pushing check failed on a core with an RC filter on its bias**
  (-0.54 MHz predicted, -14.2 MHz in the transient), having used the
  transfer at 100 kHz against a DC push. Fix: the transfer also at 10 Hz,
  with the holding inductors at 1e9 H.
- **The frozen bias points overstated the bias devices' flicker transfer by
  up to 2x** (+50.4 MHz predicted for XMP2, +23.6 MHz in the transient).
  Fix: one pushing run for each of the 8 top devices, each scaled by (true /
  predicted)^2.
- **The noise deck missed a port after the ÷16 gained en.** Fix: instances
  connected by port name, an unconnected port failing the run.
- **The budget stopped inside the model bench** on "no vector xob.s2",
  because the new output buffer has no s2. Fix: the edge chain follows its
  present nodes.
- **Open: the jitter estimate is 10.7 ps rms against 2.5**, at the
  architecture's loop values. The DCO's flicker sets it, 8.42 ps from the
  core and 6.43 ps from leeway_bias, and L(1 MHz) is -72.4 dBc/Hz against
  the core's -105. An RC low-pass on the core's bias lines ga and gc gave
  2.07 ps and -87.7 dBc/Hz, but a wake would then wait about 10 µs for the
  filter. Adding it on vp moved the DCO to 4.44 GHz (2.60 ps, inconclusive).

## Benches

Figures: schematic, from the block benches named.

- **The output buffer's stop deck ended in an ngspice error at fast**
  ("timestep too small" on the last time point of the measured window, with
  the block parked). Fix: the transient runs 0.1 ns past the window; the
  measurement is unchanged (`CORNER=fast tclsh benches/outbuf.tcl`: every
  check passes).

- **A standalone run ignored a temperature set for it.** Cause: the bench
  library wrote the corner header's `.temp` and supply from the corner table
  alone, so the drift run's 125 and −40 °C would have run at 27 °C. Found
  while writing `benches/drift.tcl`. Fix: the header takes the temperature
  and supply through the same calls as the benches (`SIGNOFF_TEMP`,
  `SIGNOFF_VDD` when set); under the sign-off its own header is used, as
  before.

- **The loop bench called a failed cold start locked.** Case
  `g0_0p22_a_high` printed "cold start locked in 11.88 us" although the
  search had failed and lock was never claimed. Cause: the line printed the
  time at which the wait for lock ended, whether it ended in lock or in
  search_fail, and the failed state was checked only in the cases that
  expect a failed search. Fix: the line says search_fail or no lock, and a
  search_fail that a case does not expect gets the same checks of the
  failed state, its status and the wake out of it (logic bench, model).

## Whole loop

Runs are `CORNER=tt tclsh benches/loop.tcl` and `CORNER=... tclsh
benches/inlock.tcl`, schematic, unless named.

- **The whole loop missed the frequency lock by a little** (51.56 ppm
  over cycles 24 to 40 against 50; phase 4.4 ps and power 11.03 mW meet their
  rows). The first DIV_RT edge lands 81 ps above the TDC's middle threshold;
  the pull-in stops at 204 ps inside code 14, which the TDC's paired flip
  points make 28 ps wide, so the error stays at −1.5 and only the integral
  path moves the edge, under 1 ps a cycle. The model (with the measured
  thresholds; model, tt, 72 cycles) put the main cause in the preset FINE,
  8 LSB (0.72 MHz) high: it missed with even 14.8 ps thresholds (52.8 ppm),
  and with no preset error met with either (20.8 and 22.4 ppm). The
  transistor runs showed the reverse. Attempt 1 (model): the repair review
  finding S7 proposed made it worse (44 to 71 ppm). Attempt 2 (a trial copy,
  tt): the release sample skipped (below) and the DCO on 8 REF cycles
  instead of 3 locked at 4.69 ppm and 2.64 ps, the edge still on code 14.
  Attempt 3 (a trial copy, tt): the release sample skipped with the DCO on
  for 3 REF cycles gave 51.56 ppm again, the integral path ramping FINE and
  the edge at a fixed rate inside the wide code 14. Fix: the redrawn TDC,
  whose codes are even (DNL 0.19 LSB at tt), with the release sample
  skipped and the DCO on for 3 REF cycles. The clean-clone sign-off
  run of commit 7d90b4f (bench `loop`, schematic, tt): 1.562 ppm, 3.43 ps,
  10.93 mW, duty 50.18 %; the first edge lands at 309.3 ps (predicted
  305.6), FINE pulls in by cycle 10 and holds at 105 to 108.
- **The filter acted on the sample taken at the release edge.** DIV_RT is
  held high by the divider's preset until its first edge, so the TDC read
  code 0 there, and FINE went to 0 for one REF cycle, moving the landing
  about 18 ps later. Fix: the sequencer passes through a state FIRST for the
  release cycle and starts acquisition on the next REF edge, which
  `tests/rtl/tb_logic.sv` checks (it fails on the earlier sequencer).
- **The alignment run cost as much as the loop's first cycles** (616 s of
  the whole-loop job). Fix: the alignment run stands the TDC in by the load
  of its stop input, with its outputs low (the logic reads no TDC output
  before the release), and stops one REF cycle after the release. It takes
  260 s for the same landing (predicted 305.6 ps after alignment, bench
  `loop` in the clean-clone sign-off run of commit 7d90b4f, tt).
- **The DCO is still settling at the release.** Over the 29 DCO cycles
  before it the whole deck's DCO runs at 3.9801 GHz at FINE 114, about
  20 MHz under where the loop later holds it, and reaches 4.000 GHz only
  about 12 ns after the release (DCO on for 3 REF cycles, tt). Cause: en_dco
  starts the bias lines from zero and their decoupling charges from the
  50 µA references over tens of ns. The near-lock sweep never sees this, as
  it runs with en high from the operating point. So presetting FINE from the
  alignment run's frequency would have set FINE to its rail, and was
  dropped. In `inlock` the DCO is on for 4 REF cycles, so that run starts in
  lock.
- **The logic's outputs reached the deck 1 ns after each REF edge**, d_cosim's
  default output delay. Fix: `logic::out_delay`, 0.49 ns (a sg13g2_dfrbpq_1
  clock-to-Q into a sg13g2_buf_4 driving cap4, typical), in the model and
  every transistor deck.
- **The count of tank crossings in a REF cycle flipped between 31 and 33**
  when a crossing sat within the jitter of a REF edge (`inlock`). Fix: the
  tank's phase advance over the cycle, interpolated and rounded
  (`tests/loop/measure.tcl`).
- **At fast the whole deck's DCO ran 13 MHz under the near-lock sweep's**
  (3.987 against 4.000 GHz at FINE 110, KDCO 97 against 169 kHz/LSB), as the
  DCO bench had (see "DCO core and coil"): the sweep fed the DCO from ideal
  50 µA sources, and leeway_bias gives less at fast. Fix: loopdeck::near_lock
  sweeps with leeway_bias, picking FINE 119 and KDCO 141 kHz/LSB at fast.
  Its 6 ns settling also left the tank 0.7 MHz (165 ppm) low, so the
  frequency is counted again from 22 to 30 ns. (`CORNER=fast`, older RTL)
- **`inlock` at fast passed its first limit of 32,000 points** (35,347 for
  17 REF cycles, twice the typical corner's rate). The limit at slow and fast
  is now 45,000.
- **A run mixed two DCO netlists**: the core was edited in the tree while
  `inlock` ran at tt, and the near-lock sweep took the new one. Fix: each
  run copies its netlists into its folder at the start (loopdeck::snapshot).
- **`inlock` at fast stopped on its start check.** The first edge landed
  at 153.1 ps against the alignment's 163.0, so the first sample read
  e = +0.06 instead of about +2 (at slow 20 ps early, at tt 0.2 ps). Cause:
  the alignment deck stood the TDC in by 12 fF on each input, more than the
  stop input's own gates load DIV_RT, so its edge came late. In separate
  decks at fast with the same presets, the tank and CK2C edges of the
  alignment deck and the whole deck agree within 0.04 ps up to the first
  edge, while DIV_RT rose 6.7 ps earlier in the whole deck with a 3.3 ps
  faster rise. Fix: the alignment deck keeps the TDC's entry latches, its
  clear and its first two stage pairs (loopdeck::tdc_entry). In the same
  separate decks this lands DIV_RT on the whole deck's edge within 0.01 ps
  in 230 s of a core (the whole deck takes 522 s). The runs now land 3.1 ps
  early at fast (e = +1.06) and 5.0 ps early at slow (e = +2.06), and both
  read count_err 0 and wrong_sign 0. REF's delay through its source
  impedance, which the alignment does not see, is 0.8 to 0.9 ps of that, and
  the rest is not separated. (`CORNER=fast` and `slow`, schematic)

## Sign-off time

- **The sign-off took 169 minutes, over CI's 120** (clean-clone run of commit
  2ba73d4). Cause: signoff serves its runs in the order of the
  specification's rows, as many at once as it has cores, so the whole-loop
  run (about 85 minutes, the longest) started 77 minutes in, after most of
  the 3 DCO and 33 TDC runs. The runs cost about 13.6 us of one core a
  transistor a Newton iteration (the kit's PSP model, a 502-transistor ring
  measured alone). Fix: (1) the Makefile starts every run at once (`-j 40`)
  with every bench but the whole loop at nice 19, so the whole-loop run
  keeps one core from the start; (2) the TDC bench took a 20 ps largest
  step (37 % fewer Newton iterations), since replaced by the probe bench at
  15 ps (see "TDC"); (3) the whole loop's alignment run leaves the TDC out
  (616 to 260 s). The clean-clone CI run of commit 7d90b4f took 105 minutes
  (6,322 s), the whole-loop run 75 minutes of its own core (82,787 time
  points) and the TDC runs about 17 core-minutes each. That leaves 15
  minutes under CI's 120, and more room stands in the pending list
  (`ci-time`).
- **The sign-off of commit 8eef8dc took 116 minutes and failed** (the CI
  run of that commit). The inlock run at tt, as long as the 40-cycle loop
  (34 transistor cycles with its FINE step), ran niced and shared its core
  with about 40 other runs, and the new benches' rows had no pending rows.
  Fix: inlock at tt runs at normal priority beside the loop, and every row
  not met has its pending row.
- **Seven of the 47 bench runs started only after others had ended**
  (clean-clone run of a79de5c, 104 minutes): `-j 40` was below the count of
  runs, so inlock at slow and fast, settle and the logic bench waited for
  TDC samples to finish, and inlock at fast ended last, 100 minutes in.
  Tried: `-j 64` (clean-clone run of 87ce66d, 6,365 s): with all 47 runs at
  once every TDC run, niced, passed its 60-minute time-out, so the TDC rows
  had no value and the sign-off failed. Kept: `-j 40`, and the TDC bench's
  time-out at 110 minutes (its cost is bounded by its count of time points).
