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

- **The ÷16 bench crashed instead of failing** when the chain missed its
  4 GHz range point: reading the flop-B margin at 4 GHz raised a Tcl error,
  and the counting and self-correction sections never ran. Found by the
  lean ÷16 attempt below. Fix: the margin reads 0 there, so the check fails.
- **Attempt (not kept): a lean ÷16** (139 transistors against 164: plain
  9-transistor TSPC bits whose output node is j, the preset written through
  a transmission gate while the counter's own gated clock is held, rst_n
  sampled on the falling ck2c, self-correction from two 3-transistor first
  stages, every one of the 256 states in the Johnson cycle within 10 clocks,
  found by an exhaustive search; no single 2-input gate does it). Every
  check of `benches/div.tcl` passed at tt and fast; at slow it divides only
  up to 3.75 GHz in (span 3.3 to 4.4 GHz) and both self-correction runs fail
  (j outputs, now dynamic nodes of about 16 fF, fall too slowly). The
  asynchronous write of pre with CK2 stopped costs about 4 transistors a bit,
  so about 90 in all is out of reach without dropping it. The 164-transistor
  cell stays (scratch copy, schematic).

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
tdc --corner tt|slow`, `--samples 2` at tt, or `CORNER=... tclsh
benches/tdc.tcl`) and from single- and two-pair decks on the same cell and
mismatch sample. The first cell (NMOS sense-amp and PMOS latch arbiters,
584 transistors) was redrawn as a lean cell of static latches (437); the
notes say which cell each is about.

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
  decision thus depends on the time step at about the 0.1 LSB level, and the
  flip points carry that uncertainty. The bench first kept 10 ps; it now uses
  20 ps, for the sign-off's time (below, "Sign-off time"): the whole bench at
  tt nominal on the sense-amp cell with 20 ps gives step 14.6 ps and DNL
  1.09 LSB against 14.82 ps and 1.04 LSB with 10 ps (flip points within
  about 1 ps of each other), in 28,930 time points against 56,142 (scratch
  copy, schematic).
- **The TDC's codes came in pairs** (sense-amp cell, 584 transistors;
  typical, nominal: DNL 1.04 LSB). The even (NMOS sense-amp) and odd (PMOS
  latch) arbiters of a stage pair flipped at almost the same lag: the two
  types differed in offset by about one LSB. Fix: the cell was redrawn
  (437 transistors) with static latch arbiters, NAND2 pairs on the rising
  taps and NOR2 pairs on the falling taps, whose offsets differ by about
  0.2 LSB (2.2 ps at tt with equal tap MIMs; the NOR2 flips later); the start
  line's MIM is split 18 % above and below its mean between even and odd
  stages to offset it. Bench `tdc`, tt: DNL 0.19 LSB, no even-odd pattern.
  The split tracks the step, the type offset does not quite: a residual
  pattern of about 0.13 LSB remains at slow (odd early) and at fast (odd late).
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
- **Open: the redrawn TDC misses DNL under mismatch** (tt, `signoff sim
  signoff/leeway.toml tdc --samples 2`: 0.69 LSB at code 8 in sample 1,
  0.62 at code 31 in sample 2, against 0.5; nominal 0.19). In the
  clean-clone sign-off run of commit 7d90b4f: 29 of the 30 samples complete
  with 0.39 to 0.83 LSB, 13 of them within 0.5; sample 21 stops because the
  bench allows 10 bisection rounds and its arbiter 31, whose flip lay far
  from the refitted prior, was still being bisected (brackets of 0.5 ps)
  when they ran out; nominal 0.19 (tt), 0.22 (slow), 0.42 (fast). Code widths
  spread about 0.25 LSB rms (2.6 ps) with mismatch. Not yet split between
  stage mismatch (2.5/5 um line inverters) and arbiter offset (1 um NAND2
  inputs, 2 um NOR2 inputs). Fixes to try: larger arbiter input devices,
  then wider or longer line devices within the 0.6 mW budget (0.53 mW tt).
- **A node named xp0.sa inside the cell was a new node**, not pair 0's
  tap: ngspice does not resolve instance paths in a subcircuit's netlist.
  Fix: the even taps are ports of the pair subcircuit (sa<j>, pa<j>).
- **Attempts on the sense-amp cell before it was redrawn (not kept).**
  Start at the top of the stop gate's stack, stop second: at slow the bench
  still stopped on q0 (0 and 1 over 25.95 ps, was 26.33), so that stack
  order alone was not the cause. An uneven split of the start line's MIM
  between the two stages of a pair (sides 1.0/3.2, 1.0/2.9, 1.5/2.9 um and
  none/3.0 um) against the paired codes: every variant stopped the bench at
  tt and slow, on q2 (0 and 1 over 3.3 to 7 ps) or on the cycle after a
  +3.5 ns lag (the memory); steps 9.8 to 11.6 ps at tt, 17.4 to 19.6 ps at
  slow. The arbiters' type offset and memory were in the arbiters, which the
  redrawn cell replaces.
- **The bench's prior placed round 2 up to half an LSB off** (redrawn cell):
  the tap crossings of the timing deck carry a bow of about ±0.5 LSB (the
  arbiters' decisions in that cycle load the lines) that the flip points do
  not show (tt: within ±0.14 LSB of a line). Fix (bench, cost only): after
  round 1, round 2 is placed on a line refitted to every code read so far
  (about 37); every flip point is still bracketed by readings. tt: 111 pairs
  and 27,867 time points instead of 172 and 41,982, same flip points to the
  bench's resolution.
- **Known and accepted: a short q pulse after the clear** (redrawn cell).
  On the clear the stop line returns idle first, so an arbiter that read 0
  shows a short high pulse on q while the start line follows. It comes at
  least 200 ps after rst rises and ends before REF rises; the logic samples
  q on the falling REF edge, before rst, and the bench checks that every q
  is low before each pair.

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

- **The whole loop missed the frequency lock by a little** (51.56 ppm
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
  So the model put the main cause in the preset's frequency error, absorbed
  only through the integral path, not in the TDC's DNL; the transistor runs
  below (attempt 3 and the fix) show the reverse: the wide code of the old
  TDC set the figure, and the loop locks with the preset error unchanged
  once the codes are even. Attempt 1 (model only, not kept):
  the second review's case-3 fix (I held 16 cycles, then loaded with the mean
  FINE of the last 8) made it worse (44 to 71 ppm), since with the edge
  landing 5 LSB from the threshold that mean still carries the pull-in.
  Attempt 2 (whole transistor loop, schematic, tt, a scratch copy run alone
  while the sign-off ran; not in this build): the filter runs from the first
  REF edge after the release (the release sample skipped, below) and the DCO
  runs 8 REF cycles before the release, as the architecture's wake does,
  instead of 3. It locks: 4.69 ppm and 2.64 ps over cycles 24 to 40 (power
  11.03 mW, duty 50.19 %), the edge still on code 14 but still.
  Attempt 3 (whole transistor loop, sense-amp TDC, schematic, tt,
  `CORNER=tt tclsh benches/loop.tcl` in a scratch copy): the release sample skipped (now in the product) with the DCO on for
  3 REF cycles as before: 51.56 ppm and 4.38 ps again. FINE no longer drops
  at the release (114, then 218 on the first real sample), but the pull-in
  again ends inside the 28 ps wide code 14, where the error stays at -1.5 and
  the integral path ramps FINE and the edge at a fixed rate; that ramp, not
  the start, sets the figure. Attempt 2 had the edge settle still in the same
  code; its longer DCO start changed the landing, not this mechanism.
  Fix: the redrawn TDC, whose codes are even (DNL 0.19 LSB at tt), with the
  release sample skipped and the DCO on for 3 REF cycles. The clean-clone
  sign-off run of commit 7d90b4f (bench `loop`, schematic, tt): 1.562 ppm,
  3.43 ps, 10.93 mW, duty 50.18 %; the first edge lands at 309.3 ps
  (predicted 305.6), FINE pulls in by cycle 10 and holds at 105 to 108.
- **The filter acted on the sample taken at the release edge.** DIV_RT is
  held high by the divider's preset until its first edge, so the TDC read
  code 0 at the release edge; the proportional path drove FINE to 0 for one
  REF cycle and moved the landing about 18 ps later. Fix: the sequencer
  (`rtl/leeway_seq.sv`) passes through a state FIRST for the release cycle
  and starts acquisition on the next REF edge; `tests/rtl/tb_logic.sv` checks
  that the release edge's sample leaves FINE at its preset and that the next
  sample drives it (it fails on the earlier sequencer).
- **The alignment run cost as much as the loop's first cycles.** It ran the
  whole deck to find the first edge's landing (616 s of the whole-loop job in
  the clean-clone sign-off run). Fix: the alignment run stands the TDC in by
  the load of its stop input, with its outputs low (the logic reads no TDC
  output before the release), and stops one REF cycle after the release:
  260 s, the same landing (lag -2444.4 ps with pre 0 and psel 0, predicted
  305.6 ps after alignment; schematic, tt; bench `loop` in the clean-clone
  sign-off run of commit 7d90b4f).
- **Tried and dropped: presetting FINE from the alignment run's frequency.**
  Over the 29 DCO cycles before the release the whole deck's DCO runs at
  3.9801 GHz at the near-lock codes (FINE 114), about 20 MHz under the
  frequency it settles to (the loop later holds it near 4.0 GHz at FINE 105
  to 109): the DCO, started from en with no kick, is still settling then, so
  the measurement would have set FINE to its rail. The bench now only
  reports that frequency. The 8 FINE codes between the near-lock preset and the locked FINE
  likely come from that settling and from the near-lock sweep's ideal
  50 uA bias currents (not separated by a run); the loop absorbs them.
- **The logic's outputs reached the deck 1 ns after each REF edge.** Cause:
  d_cosim's output delay defaults to 1 ns, and the deck did not set it (the
  design notes said that no XSPICE default was used). Not yet changed: the
  model and the transistor loop both carry it, and the design notes say so;
  it is to be set to the flow's clock-to-output delay with the model issue.

## Sign-off time

- **The sign-off took 169 minutes, over CI's 120** (clean-clone run of commit
  2ba73d4). Cause: signoff serves its bench runs in the order of the
  specification's rows, as many at once as it has cores; the whole-loop run
  (about 85 minutes, the longest) comes after the 3 DCO and 33 TDC runs, so
  it started 77 minutes in, when the 29th of them had ended. The runs cost
  what they cost: about 13.6 us of one core a transistor a Newton iteration
  here (the kit's PSP model; a 502-transistor ring measured alone), and the
  30 mismatch samples of the TDC are a row of the specification. Fix, in
  three parts: (1) the Makefile gives the sign-off as many job slots as it
  has runs (`-j 40`), so every run starts at once, and every bench but the
  whole loop runs its ngspice at the lowest priority (nice 19): the
  whole-loop run keeps one core from the start while the others share the
  rest, and the sign-off ends with the longer of the two; (2) the TDC bench
  takes a 20 ps largest step (37 % fewer Newton iterations, same figures
  within its resolution; see "TDC"); (3) the whole loop's alignment run
  leaves the TDC out (616 to 260 s; see "Whole loop"). With the redrawn TDC
  (437 transistors) and its bench's refitted prior, the clean-clone CI run of
  commit 7d90b4f took 105 minutes (6,322 s): the whole-loop run ended after
  about 100 minutes on the clock (75 minutes of its own core, 82,787 time
  points), the TDC runs about 17 core-minutes each. Under CI's 120 minutes
  with 15 to spare; more room is listed as open (`ci-time`).
