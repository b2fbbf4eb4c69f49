# Design failures

Each failure met while designing, with its cause and its fix, newest last
within each part. Block notes come from the designers of each block. Every
figure here is tagged by its section: schematic (the hand-written transistor
blocks with estimated wire loads) for the blocks and benches, model for the
behavioural loop; each section names the runs its figures come from.

## Logic and co-simulation

Figures: model (the behavioural loop, `model/model.tcl`) and the RTL benches.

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
- **A wake after a standby during the cold start trusted unfinished codes**
  (second review of the plan, case 5). Cause: wake always took the wake path,
  with I as it stood. Fix: a codes-valid flag, set by lock and cleared by
  reset; a wake without it runs the cold start; I is kept for a wake only while
  locked. Covered by `tests/rtl/tb_logic.sv`.

## Model

- **The model's phase node had no DC solution.** Cause: ddt(V(ph)) = f has no
  operating point; ngspice's gmin gave 10^15 cycles. Fix: `.ic` on the phase
  node, which fixes it during the operating point.

## DCO core and coil

From the block designer's report (bench `dco`, schematic runs).

- **The active inductor came out nearly resistive**, so AIC barely moved the
  frequency. Cause: M3's gate-drain capacitance coupled the tank straight into
  x, against the gyrator's phase. Fix: M1 at 12 µm, whose gate-drain
  capacitance from the other tank side cancels it (neutralisation).
- **FINE was non-monotonic.** Cause: FINE first injected a DC current at x.
  Fix: a tuning pMOS in triode at
  x whose gate is set by a current DAC into a resistor, so FINE sets only a
  conductance.
- **The frequency crept about 20 MHz over 25 ns at slow.** Cause: the tail's
  2f ripple rectified on the tail gate line. Fix: about 1 pF of MOS decoupling
  on each gate line; settled within 5 ns.
- **The coil's Q came out near 5.** Cause: the substrate loss of the pi model
  was too heavy. Fix: Rsub 150 Ω, giving Q 11.6 at 4 GHz and 27 °C, inside the
  10 to 12 of the plan.
- **The CAP bank's MSB step was non-monotonic.** Cause: the switch devices were
  not scaled with their capacitors. Fix: switches and capacitors scaled
  together as 2^i.
- **The swing was 0.40 V at first.** Cause: too little tail current. Fix: 1.3 mA;
  0.77 V peak at slow, where the budget asks at least 0.6 V (0.59 V at
  typical and 0.57 V at fast).
- **KDCO was 20 kHz/LSB at slow.** Cause: too small a tuning resistor, so too
  little gate voltage a FINE LSB. Fix: 6.4 kΩ; KDCO is 35 to 160 kHz/LSB over the
  corners, a spread wider than the gain-control bank covers (listed as unmet).
- **The bench printed a row under the wrong name** (the bench's prefix in the
  key). Fix: rows are printed under the specification's row names.

## Dividers and retiming

From the block designer's report (`benches/div.tcl`, schematic runs at tt,
slow and fast; every check of that bench passes) and the blocks' comments.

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
- The ÷16's CML-to-CMOS tail draws 0.1 to 0.3 mA in standby: the block has no
  enable port in the architecture's port list. Listed as unmet.

## Bias and output buffer

From the block designers' reports (`benches/bias.tcl`, `benches/outbuf.tcl`,
schematic runs) and the blocks' comments. The bias met its budget at every
corner on its first cut.

- **The output buffer's enable flop lost its race at typical**: with its
  master latch on the phase f2, q fell inside a pulse of the gate's clock and
  cut it. Fix: the master on the late phases f3 and f4, so its new value
  reaches a slave already shut.
- **The last output pulse came out 5 % short**, and at slow the shutdown left
  0.3 to 0.5 V glitches. Cause: q reached the gate in one gate from the
  slave, and the shutdown started in parallel with q. Fix: three inverters
  from the slave to the gate, and the shutdown from q two gates later.
- **A weak keeper let the master's edges nudge the slave** and shorten pulses.
  Fix: clocked inverters as the latches' feedback.
- **At slow a plain inverter chain walked off its trip point** at 4.6 GHz,
  where an inverter gains about 1. Fix: self-biased stages with feedback
  resistors and a duty loop on the first stage's bias. Still unmet: at slow
  the chain stops regenerating above about 4.3 GHz with 0.3 V a side; listed.
- The buffer's flop powers up in a random state. Fix in the logic: the
  sequencer raises en_out only after the DCO has run, and drops it a REF
  cycle before the DCO stops (its STOP state), so the buffer never stops on a
  dead clock.

## TDC

Figures: schematic, from the bench `tdc` (`signoff sim signoff/leeway.toml
tdc --corner tt|slow`, `--samples 2` at tt) and from single- and two-pair
decks on the same cell and mismatch sample. The block's designer stopped
before the bench was finished; it was finished and run afterwards.

- **The plan's twice-minimum line length did not fit the REF cycle.** Cause:
  at 0.26 µm the fast line alone takes 2.4 ns at typical and the slow line more
  than 3.4 ns at slow, leaving no time to return the lines idle before the next
  edge. Fix: minimum length; the stage mismatch in picoseconds came out about
  the same at either length.
- **A late DIV_RT spilled into the next cycle's arbiters.** Cause: a stop
  still high from a late edge was launched when REF rose again. Fix: stop
  enters through NAND3(stop, start, en), and falling REF forces the stop line
  idle.
- **The operating point took 1,600 iterations.** Cause: the arbiters' floating
  stack nodes defeat gmin stepping. Fix (bench): source stepping straight away.
- **The TDC bench stopped on a non-monotonic bit** (q4 read 1 at a lag of
  81.0 ps and 0 at 82.5 ps, typical). Cause: within about 0.1 LSB of its flip
  point an arbiter's decision does not follow the lag alone in simulation, so
  bisection there has no single answer. Fix (bench): such a span, up to
  0.15 LSB (about the bench's resolution), is the arbiter's grey zone and its
  bracket; its flip point is the middle; the count of grey zones is printed,
  and a wider span still stops the bench.
  A check of the simulator's part (one bisection round of 32 pairs at tt,
  each pair at an arbiter's expected flip point, 1,024 readings): with a
  5 ps instead of 10 ps maximum step 3 readings change, with 20 ps 6 and with
  50 ps 7 (that run needs half the time points). Near a flip point the
  decision thus depends on the time step at about the 0.1 LSB level; the
  bench keeps 10 ps, and its flip points carry that uncertainty.
- **Open: the TDC's codes come in pairs** (typical, nominal: DNL 1.04 LSB
  against 0.5). From q4 on, the even (rising-edge) and odd (falling-edge)
  arbiters of each stage pair flip at almost the same lag (81.7 and 81.4 ps,
  141.0 and 141.0 ps, ...), so the thermometer moves in steps of about two
  LSB. The lines themselves are even: the tap crossings of the timing deck
  give 10 to 15 ps a stage with no even-odd pattern. Likely cause, not yet
  shown on a single arbiter: the two arbiter types (NMOS sense amplifier on
  even taps, PMOS latch on odd taps) differ in effective offset by about one
  LSB, with the slow start tap's slew and the kick-back on the taps in it. Fix to try: match the two types' offsets
  (their input devices and loads), checked on one arbiter of each type.
- **Open: the TDC's arbiters remember the last decision.** With the same
  mismatch sample (typical, sample 2), q4 flips at 62 to 64 ps after a cycle
  that read code 32, above 68 ps after one that read code 0, and at 66 to
  68 ps from a clean start, with 8 ns between the cycles as in the loop
  (single- and two-pair decks). The bench therefore stops on the mismatch
  samples. Likely cause: charge left on the arbiters' internal stack nodes
  across the clear. Fix to try: equalise those nodes during the clear.
- **Open: at slow the TDC is non-monotonic near zero lag and its step is too
  large.** q0 reads 0 and 1 over 26 ps of lag around zero: the stop gate
  (NAND3 of stop, start, en) is slower when start arrives last (stop waiting
  at the top of the stack, start in the middle) than when stop does, so a
  stop just after start launches earlier than one just before it. The step
  is 23.2 ps at slow (the bench's fit to its first codes), against 18 ps.
  Fixes to try: start at the top of the stop gate's stack (the late input
  then always takes the slower path, which keeps the launch monotonic), and
  a smaller slow-line load (a typical step near 11.5 ps).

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

## Whole loop

Figures: schematic, from the bench `loop` at tt (`CORNER=tt tclsh
benches/loop.tcl`, run alone before the sign-off's run).

- **Open: the whole loop misses the frequency lock by a little** (51.56 ppm
  over cycles 24 to 40 against 50; phase 4.4 ps and power 11.03 mW meet their
  rows). The first DIV_RT edge lands 81 ps above the TDC's middle threshold;
  the pull-in stops at 204 ps inside code 14, which the TDC's paired flip
  points make 28 ps wide, so the error stays at −1.5 and only the integral
  path moves the edge, under 1 ps a cycle. The model (`model/model.tcl` in a
  scratch copy that takes the measured thresholds; model, tt, 72 cycles)
  separates two causes: with the first edge 81 ps late and the preset FINE
  8 LSB (0.72 MHz) high, as in the transistor run, it misses with even
  14.8 ps thresholds (52.8 ppm) and meets with the measured, paired ones
  (41.6 ppm); with no preset error it meets with either (20.8 and 22.4 ppm).
  So the preset's frequency error, absorbed only through the integral path,
  is the main cause, not the TDC's DNL. Attempt 1 (model only, not kept):
  the second review's case-3 fix (I held 16 cycles, then loaded with the mean
  FINE of the last 8) made it worse (44 to 71 ppm), since with the edge
  landing 5 LSB from the threshold that mean still carries the pull-in.
  Attempt 2 (whole transistor loop, schematic, tt, a scratch copy run alone
  while the sign-off ran; not in this build): the filter runs from the first
  REF edge after the release (the release sample skipped, below) and the DCO
  runs 8 REF cycles before the release, as the architecture's wake does,
  instead of 3. It locks: 4.69 ppm and 2.64 ps over cycles 24 to 40 (power
  11.03 mW, duty 50.19 %), the edge still on code 14 but still. To be taken
  into the product with the next clean-clone sign-off run.
- **Open: the filter acts on the sample taken at the release edge.** DIV_RT
  is held high by the divider's preset until its first edge, so the TDC reads
  code 0 at the release edge; the proportional path drives FINE to 0 for one
  REF cycle and moves the landing about 18 ps later. Fix to try: the filter
  runs from the first REF edge after the release.
- **The logic's outputs reached the deck 1 ns after each REF edge.** Cause:
  d_cosim's output delay defaults to 1 ns, and the deck did not set it (the
  design notes said that no XSPICE default was used). Not yet changed: the
  model and the transistor loop both carry it, and the design notes say so;
  it is to be set to the flow's clock-to-output delay with the model issue.
