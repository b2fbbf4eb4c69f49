# Logic

The logic runs entirely in the REF domain (125 MHz). It samples the TDC's
thermometer on the falling REF edge, holds the TDC in reset while REF is low,
and changes every other output just after a rising edge. `leeway_logic` holds
the sequencer (`leeway_seq`), the frequency count (`leeway_count`), the
three-step search (`leeway_search`), the calibration (`leeway_kcal`, with
`leeway_lsfit`, `leeway_div` and `leeway_retune`), the wake and recovery
acquisition (`leeway_wake`, with `leeway_slope` and `leeway_div`), the PI
filter (`leeway_filter`), tracking (`leeway_track`), lock and loss of lock
(`leeway_lockdet`), the dither LFSR (`leeway_dither`), the TDC decode and the
registers (`leeway_regs`). `leeway_logic_cosim` packs it for ngspice's
d_cosim with one input and one output vector in ports of at most 8 bits.

## Cold start

After reset the sequencer waits `bias_len` REF cycles (1 µs) for the bias,
turns the DCO, the ÷2 and the output buffer on and waits `dco_len` cycles
(128 ns) with the ÷16 held at its preset. Then it releases the divider to run
free and starts the search.

The count reads the Johnson state j[7:0] through two flops at every REF edge,
decodes it to a position P (0 to 15) and adds 16 + ((P[k] − P[k−1] + 8) mod
16 − 8) CK2 cycles a REF cycle. A word that is not a Johnson state (two bits
caught changing) keeps the last position, and the next cycle's advance makes
up for it, so the count of a window is off by at most the two end samples.
A window starts on the second REF cycle after a code change, so the DCO has
a whole cycle to settle, and it ends 4 cycles plus the window after the
change. The target is 16 counts a REF cycle.

The search is successive approximation, MSB first:

| step | code | window | one count | kept when |
|---|---|---|---|---|
| 1 | AIC (CAP 16, AIF 1) | 8 cycles | 31 MHz | count ≤ target |
| 2 | CAP, run on its complement (AIF 1) | 64 cycles | 3.9 MHz | count ≤ target |
| 3 | AIF | 128 cycles | 1.95 MHz | count ≤ target + 1 |

Since a higher CAP code lowers the frequency, the CAP step runs on ~CAP; all
three steps then end on the code that leaves the DCO just below the target,
and AIF, starting from code 1, has six codes of headroom above it. A rail in
AIC or CAP simply hands on to the next step. When AIF ends at a rail with
more than one AIF step still to go (at code 7, from the count at 7; at code
0, estimated from the count at 1), we trade one CAP code for `n` AIF codes,
move AIF by the residual in nominal AIF steps (`aif_counts`) and count once
more at 128 cycles. search_fail is raised only when CAP sits at the rail the
count asks for and the final count is beyond FINE's reach at GCB 0
(`reach`, 4 counts by default) by more than the count's 2-count error; the
status then says which way it missed, lock is never claimed and the
sequencer rests until standby or reset. The search takes 6.1 µs, and about
1 µs more on the path with a trade.

After the search the divider is held at its preset for a cycle and released
on a REF edge (pre, psel), and the release sample is skipped. The first
DIV_RT edge then lands wherever the divider and retiming delays put it,
which differ by corner and die, so the logic searches for the landing rather
than trusting a preset. A saturated first sample (given one more cycle to
come into range) restarts the divider with the preset one Johnson state on
(500 ps earlier) when DIV_RT is late, or one back when early. Once the
saturated side flips, the range lies between the last two landings, and one
restart half a step back (the other retiming flop) lands between them. A
landing in range but more than 6 TDC steps off the centre tries the half
step toward the centre once and keeps whichever lands nearer. The preset
found is written to the DIV register for the wakes and the next cold start.
With pre and psel at their reset values this takes 5 to 12 samples and
about 0.1 µs in the bench (tt, slow and fast divider delays). A first
landing in range keeps the preset as it is. Acquisition then runs at GCB 0
with the preset s, and when the lock detector has seen 16 cycles with
|e| ≤ 1.5 the calibration starts.

The landing of any one restart falls in a 500 ps window set by the preset,
at a place set by the DCO's phase, which the logic cannot see. The search
therefore centres the landing it saw, not the window, and the window the
wakes then meet can sit up to 250 ps off the TDC's centre. The wake's own
landing checks below cover both sides.

## Calibration

Loop-gain tuning holds I and drives FINE = round(I) − 16, + 16, − 16 LSB for
12, 24 and 12 cycles. A least-squares fit of the 49 samples with |e| ≤ 13
against the summed FINE offset gives G0, the TDC steps of drift a REF cycle
a FINE LSB. The fit has a third term, linear in time, so a frequency error
left by an I that has not settled after the first lock does not bias it (at
the first lock I can still be 10 LSB off, which a two-term fit reads as a
G0 more than twice too high). s is the largest value in −3 … 3 with
G0·2^s ≤ G*, and GCB the code whose k brings G0·2^s·k nearest G*.

A G0 under 3/8 G* is read again with the same ramp at ± 64 LSB and that
reading is used. At ± 16 LSB a G0 of G*/4 moves the edge by only 0.6 of a
TDC step, which the fit cannot separate from the dither (ss, 1.14 V, −40 °C
read 0.0008 for a true 0.0043). No corner of the sign-off reads a G0 that
low, so there the calibration runs as before; case `g0_0p3` takes this
branch and passes.

That first ramp swings the error over several codes, while lock uses codes
15 and 16, whose widths set the dithered detector's gain in lock. So once the loop has
locked again at the chosen GCB, with the dither running, a second ramp reads
the gain on those codes: for 126 cycles FINE = round(I) ∓ 16·2^s LSB (32 at
most), stepped down until e reaches +2 codes, then up until it reaches −2,
and so on. At G·2^s = G* the error moves about 0.22 codes a cycle, so with the
two cycles' delay from FINE to the sample it turns about 2.4 codes from the
lock point. A fixed pattern would not: after a
GCB change I still carries a frequency error for a few hundred cycles, which
moved a fixed ramp's samples up to 10 codes off the lock point in the logic
bench. The same three-term fit over the 127 samples gives G1·2^s directly,
to about 1.9 % (the dither's error; 2.3 % when it turns at 1.5 codes), and G0' = G1·2^−s/k(GCB) the native gain
as lock sees it. GCB is chosen once more from G0' at the same s; only when the
k it wants lies beyond the table is s chosen again. A k still below k(0) or
above k(15) is reported in STATUS2 (01 or 10), and the code at that end is
kept. G = G0'·k(GCB) and 1/G are then formed for the later steps.

Note that the gain the model's 1 ps response reads in lock is not quite the
one this ramp reads. Under a phase that moves less than a code, what counts
is where the dither's eight start delays fall against the edges of codes 15
and 16, not their mean width. At fast, code 16 (5.7 ps) is narrower than the
dither's span (6.1 ps), so the first delay against code 16's upper edge falls
inside the lock's phase spread, and the response reads 1.14 G* where the
mean width of codes 15 and 16 gives 1.03 (model, bench `model` at fast with
the cached transistor fits; bandwidth 3.53 MHz).

The AIF step A comes from a second fit with FINE held: AIF +1, −1, +1 code
for 8, 16 and 8 cycles about its code (moved one code off a rail first), so
the phase swings ±8 A·G steps and returns. The residual r = nA − C of a
trade comes the same way from 16 cycles at CAP + 1 and AIF + n (or CAP − 1,
AIF − n) between 8 at the base codes; C is read back as nA − r. An A above
120 LSB is more than FINE's half range, so neither tracking nor re-centring
could move I by it. Because A·G·2^s is the AIF step in TDC steps, which
GCB does not change, halving 2^s halves A: s goes one lower, GCB is chosen
again for twice the k where k(15) allows it, and A is measured again. At the
sign-off corners A reads 70 to 95 LSB and this never happens; in the bench
only one run of `cold_slow_cold` reaches it, and `g0_0p22_a_high`, written
for it, ends in search_fail before the calibration (below). Re-centring
moves AIF by round((I − 128)/A), with one CAP trade when AIF would pass a
rail, and I by the frequency moved. The calibration then waits for lock,
sets codes_valid and cal_done, and lock is claimed. In the bench the search
takes 6.1 µs and the aligned restart and acquisition 0.3 to 1.2 µs. The
in-lock ramp made the calibration 0.7 µs longer on average (up to 1.1 µs)
than the verifying ramp it replaced, so a cold start now locks in 11.3 to
13.6 µs.

## Loop filter and dither

The dither runs in blocks of 8 REF cycles. Within a block d takes every
code once, in bit-reversed order (0, 4, 2, 6, 1, 5, 3, 7) XORed with a 3-bit
mask, and the mask is renewed on the block's first cycle from the LFSR
(x^15 + x^14 + 1, fixed seed, three steps a block). d is set on the rising
edge before the edge it delays. Each block thus spreads the TDC's decision
over all eight eighths of a step, so the quantizer's error summed over a
block stays within Δt/8 and most of what is left sits near REF/2, above the
loop's band. The mask keeps the order from repeating, so the error leaves no
fixed pattern (and no spur) on FINE. We first drew a fresh random code every
cycle, which puts the whole Δt/√12 (4.9 ps at 17 ps steps) into the loop's
band as white noise: at slow it moved the locked edge by 1.7 ps rms and
tripped the lock criterion's 50 ppm window in about 0.2 % of the 16-cycle
windows. With the blocks the edge moves 0.9 ps rms and its 4-cycle mean at
most 5.4 ps over 16 cycles against the window's 6.4 ps, also with the
dither step 25 % off Δt/8 (20,000 cycles in lock at slow, the behavioural
loop of the logic bench, model).

The error is e = code − 15.5 + (d − 3.5)/8, with the d that delayed the
sample being read, and the filter runs in 1/16 TDC steps: I += Ki·e, FINE =
clamp(I + Kp·e, 0, 255), Kp = 8·2^s, Ki = 2^−3·2^s, I with 8 fractional bits,
one REF cycle from sample to FINE. The acquisition schedule is the first
build's (I held while saturated, `hold_len` cycles with I held and Kp
doubled, `acq_len` cycles with Kp doubled, then nominal), except after a
wake's last look, which leaves I and the phase in place, so the loop starts
at its nominal gains. The signed FINE offset register is added after the
filter, so a bench can step FINE by +64 LSB with a register write.

## Tracking, lock and loss of lock

In lock, tracking keeps I inside 128 ± 48. Once I has stayed outside for 128
REF cycles it takes one step toward the centre and moves I by the step's
residual on the same edge, so the DCO's frequency does not jump, and while I
stays outside a further step follows every 16 cycles. On each side the first
of these that the codes allow is taken:

| step | codes | I moves by |
|---|---|---|
| AIF | one code, within its half (0–3 or 4–7) | A |
| CAP trade | CAP one code, AIF back by m codes within the half | C − mA, plus the carry's deviation at a carry into CAP bit 2, 3 or 4 |
| AIC trade, at a CAP rail | AIC one code, CAP back by k codes | the learnt residual, 0 … C |
| AIF across its half, with CAP and AIC at their rails | one code | A |

AIF stays within its half because the bank's MSB is short of binary: at
fast the 3-to-4 step is 3.5 MHz against 7.1 MHz for the others. Of the AIF
counts whose steps fit within the CAP step, so that the trade moves I toward
the centre and never against the drift, m is the one that brings I nearest
128; at fast, where a CAP code is 1.24 AIF steps, that is usually none. The
AIC trade is there for fast, whose DCO at fixed codes rises 162 MHz (18 CAP
codes) from −40 to 125 °C: after a cold start at −40 °C on AIC 3, CAP
reaches its rail near 65 °C. Once a burst runs, the steps follow the drift at 33 MHz/µs
(slow, one AIF step every 16 cycles) to 55 MHz/µs (fast), ten times the
worst drift at 2 °C/µs (3.3 MHz/µs, fast at −40 °C).

Each residual is learnt. After a step with no other step in the 128 cycles
before it, we compare I's change over the 64 cycles after it with its change
over the 64 before, so the ramp's own slope drops out. I takes 64 % of a
frequency error into itself within 64 cycles at the nominal gains, nearly
whatever G is, so the difference is scaled by 25/16. An AIF step's error goes
into A and a trade's into C, or into the deviation of the carry it took. A
and C are both tank steps over KDCO, which rises by 60 % over the ramp, so an
AIF step's error, or a lone CAP step's, scales the other register in
proportion; the first of each after a calibration does not, because its
error is the calibration's own. A, C and r = nA − C go back into the
calibration's registers, where a wake finds them.

A step never taken before is first probed in the dwell: one cycle at its
codes with I moved by the predicted residual, and the TDC's kick read two and
three samples later against the two before. Samples go in pairs because the
dithered loop idles in a two-cycle wobble of up to 3/4 step, and a dwell
holds up to 16 probes with falling weights. We probe every AIC trade
(starting from 8 CAP codes and half a CAP step), a carry into CAP bit 3 or 4
the first time (15 to 16 is 2.6 MHz longer than the other steps at slow), and
C after a calibration or an AIC trade, whose KDCO change (up to a third) A
then follows. No probe runs in the first 64 cycles of tracking, while a
wake settles, or where its offset would take I within 24 LSB of FINE's ends.

Lock is claimed after 16 cycles with |e| ≤ 1.5, and claimed again by the
same criterion after a loss; a lost lock is never final. Loss of lock
(outside acquisition and calibration) is 4 saturated samples in a row, or 64
cycles with FINE within 8 of a rail while AIF and CAP are at their rails on
the same side. EVENTS counts losses of lock and the recoveries that ended
locked. Tracking runs whenever the loop is locked outside the calibration.

Recovery. A loss of lock in RUN hands the loop to `leeway_wake` from the
present codes (STATUS2[2] while it runs), as on a wake: it reads the offset,
moves it into the codes and lands the edge in the centre, and the loop
acquires again. Every acquisition is bounded: it ends locked within 128 REF
cycles, or it goes back to the wake (on a TDC saturated three samples
running, or 16 after a preset start, whose loop pulls in from wherever the
preset lands; a loss once its schedule ends; or the bound; three times in all),
which reads the offset left, and past that a new search starts. An
acquisition after a search that does not lock sets search_fail and
STATUS2[3], and the sequencer rests in FAIL until the next standby. No state
of the sequencer waits without a bound.

## Standby and wake

Standby acts from any state: the output stops on the first edge, the DCO,
dividers and TDC on the next; the bias stays on and every code, I, s, A, C,
pre and psel are kept. A measurement that had a code stepped puts it back.
codes_valid is set only by a finished calibration (or, with tuning off, by
the first lock) and cleared when a search starts and by reset; a wake
without it runs the cold start.

A wake with valid codes runs the DCO for `wake_len` cycles (64 ns) at the
stored codes and I, and `leeway_wake` restarts the divider from the stored
pre and psel. The landing falls anywhere in a 500 ps window (the DCO's phase
and the ÷2 state at the release), against a TDC span of 220 ps at fast and
545 ps at slow. The DCO as built moves 40 to 90 MHz for 40 °C at fixed
codes, up to 180 ps a cycle, so the edge may cross the TDC in one sample.
The wake repeats looks, coarse then fine, until the offset is within FINE's
reach, lands the edge in the centre and hands over to the loop.

A look. FINE is held at I + X. The TDC's samples with |e| ≤ 14 (every dither
code leaves such a sample unsaturated) give a least-squares slope, from two
samples on: a look ends when it has its samples (4 for the first, `wake_n`
for the others, `wake_n` + 4 after a quiet first look) or when the edge
leaves the range. Where the edge leaves within two samples or never enters,
the count reads it: the Johnson advance, summed, gives the phase in CK2
cycles, and its slope over 8 samples (after 3 skipped, which the hold is in)
gives ΔF = −slope·256·A/aif_counts, if it moves 0.06 counts a cycle or more.
A TDC look gives ΔF = slope/G + X.

Landing. An edge saturated twice on one side is moved 250 ps toward the
range: by switching the retiming flop while the divider runs (DIV_RT is high
from both flops when psel changes, so there is no runt), which goes one way
only from each flop, or by a restart with the other flop and the preset one
Johnson state on or back. Twice at most on one side; saturated on the far
side after that, the edge sits in the gap between the two flops' ranges (at
fast the TDC spans less than 250 ps) and FINE pulls it in by 63 LSB; still
out of range, it is landed again from the stored preset, and the second time
250 ps toward the range, since a landing at an unchanged frequency repeats.

The move. AIF takes round(ΔF/A), CAP codes where AIF would pass a rail (AIF
landing near its middle), and I the rest; the codes also take I's distance
from 128, so that tracking has nothing to do right after the wake (only
once a calibration has measured A and C: before it, 1/G, A and C are the
defaults taken at the s in use, and the codes move for the offset alone). A
move read from the count, or one that leaves the edge more than 15 steps
from the centre, restarts the divider aligned to REF from the stored preset;
otherwise the next look runs straight on, with X = e·(1/G)/(n + 5) pulling
the phase to the centre over it. The last look is one of 8 samples or more
whose offset is within 24 LSB and leaves I within 16 to 240: its offset
goes into I alone, since a code step can miss its measured size (AIF's
carry from 3 to 4 is about half a step on the DCO as built) while I's error
is only G's. At the storing temperature a first look under one AIF step
moves no code (quiet), and a quiet wake's last move under 0.08 TDC step a
cycle keeps the stored I.

G as the wake measures it. G moves with temperature by a third or more over
40 °C on the DCO as built, and a look converts its slope with it. Two TDC
looks in a row with only I and X between them give G again (the slope
changes by G times the FINE change); the division runs while the next look
samples, and the wake uses the result from then on, within half and twice
the calibration's.

Hand-over. The fitted line gives the phase where the last move acts (the
mean of e plus slope·(n − 1)/2, carried six cycles on), and FINE is offset by
e·(1/G)/m for the shortest m of 2, 4, 8 or 16 cycles that keeps the offset
within ±127 LSB; the loop then acquires with Ki four times and Kp twice the
nominal for its schedule. Seven looks at most are made in a wake; after the
seventh the loop takes what it has, and the acquisition's own bound applies.

## Registers

Writes take effect on the rising REF edge with `we`. A write with any field
out of its range is refused whole (the register keeps its value) and sets
status bit 6 until the next accepted write. Reset values are parameters of
`leeway_logic` and `leeway_logic_cosim` (in brackets).

| addr | name | bits | range |
|---|---|---|---|
| 0 | CODES | [1:0] AIC (P_AIC), [6:2] CAP (P_CAP), [9:7] AIF (P_AIF), [13:10] GCB (P_GCB) | [15:14] zero |
| 1 | LOOP | [7:0] FINE preset (P_FINE), [10:8] s (P_S) | s −3 … 3 |
| 2 | DIV | [7:0] pre (P_PRE), [8] psel (P_PSEL); written by the landing search | pre a Johnson state |
| 3 | ACQ | [7:0] hold_len (P_HOLD, 8), [15:8] acq_len (P_ACQ, 24) | any |
| 4 | TIMING | [7:0] dco_len (P_DCO_LEN, 16), [15:8] bias_len (P_BIAS_LEN, 125) | not 0 |
| 5 | CTRL | [3:0] {dither, tracking, tuning, search} (P_CTRL, 1111), [6:4] n (P_N, 4), [10:7] reach in counts (P_REACH, 4), [14:11] AIF step in half counts (P_AIF_COUNTS, 4) | n, reach, step not 0 |
| 6 | WAKE | [7:0] wake_len (P_WAKE_LEN, 8), [11:8] wake_n, samples of the wake's second look (P_WAKE_N, 8) | wake_len not 0, wake_n ≥ 3 |
| 7 | FINE_OFS | signed FINE offset | −128 … 127 |
| 8 | STATUS | [0] lock, [1] lol, [2] search_fail, [3] missed low (target above the codes), [4] cal_done, [5] codes_valid, [6] write refused, [7] acquisition busy, [15:8] FINE | read only |
| 9 | I | I, 8.8 | read only |
| 10 | COUNT | last window's count | read only |
| 11 | G0 | G at GCB 0, Q20 | read only |
| 12 | G | G at the chosen GCB, Q20 (P_G until measured) | read only |
| 13 | A | AIF step, FINE LSB, Q4 (P_A) | read only |
| 14 | C | CAP step, FINE LSB, Q4 (P_C) | read only |
| 15 | GSTAR | G*, Q20 (P_GSTAR, 14156 = 0.0135) | ≥ 1024 |
| 16–31 | K0 … K15 | k(GCB), Q8 (P_KTAB; 1 + 0.075 GCB until the DCO's figures are in) | 256 … 1023 |
| 32 | EVENTS | [7:0] losses of lock, [15:8] recoveries | read only |
| 33 | STATUS2 | [1:0] the in-lock gain wanted a k below k(0) (01) or above k(15) (10) at the last tuning, [2] a recovery from a loss of lock under way, [3] an acquisition after a search did not lock | read only |

With search and tuning off (P_CTRL 4'b1100 or 4'b0000) the logic starts as
the first build did: bias, DCO on, release from the preset pre and psel,
FIRST, acquisition from the preset codes. With dither off, d = 0 and
e = code − 15.5. `logic::compile` in `benches/lib/logic.tcl` compiles with
P_CTRL = 0 when a bench's presets do not name it.

## Output delay in the decks

The d_cosim `delay` stands for the logic's clock-to-output into the deck. We
take it from the kit's typical Liberty (`sg13g2_stdcell_typ_1p20V_25C`): a
`sg13g2_dfrbpq_1` clock-to-Q with a 0.1 ns clock edge into a `sg13g2_buf_4`
(3.7 fF plus 5 fF of wire) is 0.22 ns rising, 0.21 ns falling; the `buf_4`
driving the heaviest code line, cap4 (its 16 switch, pull-up and pull-down
gates, about 0.2 pF, and 50 fF of wire), is 0.27 ns rising, 0.22 ns falling.
The rising edge, 0.49 ns, is `logic::out_delay` (seconds). It is an estimate
until the logic's flow gives the routed figure. The decks still run with 1 ns
(the design notes say why), and `tests/rtl/tb_loop.sv` with 0.49 ns
(`od_ps`); its wake cases read much the same at 1 ns.

## Verification

`tclsh benches/logic.tcl` (the sign-off's bench `logic`) compiles the RTL with
each case's parameters, runs the reset test `tests/rtl/tb_reset.sv` (every
output of `leeway_logic` known from REF edge 0 under reset, through 3,000
cycles of random inputs, and after a second reset) and the cases in
`tests/cases/logic/` on `tests/rtl/tb_loop.sv`. That bench closes the loop
around a behavioural loop: the DCO frequency from the codes (AIC steps of
4.7 %, a binary CAP bank, AIF steps, KDCO with the k table, a temperature
drift), the CK2 phase integrated per REF cycle, the ÷16 started on the first
CK2 edge after the release, retimed by psel, j sampled with per-bit skews,
the dither delay (each REF edge's start delayed by the code the logic set on
the edge before), a TDC of 32 thresholds, and standby with a random DCO
phase and ÷2 state on each start. It checks every count window (within 2
counts of the CK2 cycles between its edges), the search's outcome, the loop
gain, G0, G, A and r against the model's own values, FINE after re-centring,
lock held, wakes (50 ppm and 20 ps, the edge averaged over 4 cycles), the
landing search's last landing inside the TDC's range, and tracking through
temperature ramps. A case may set `div_preset = 0` to leave pre and psel at
their reset values (otherwise the bench writes the ones that centre the
landing window for its own delays), and `phases` to wake from that many
start phases, each woken both ways, and `dco_fit` to run a corner's
transistor DCO (its fit from the model bench, with its drift and its gain's
change over temperature). `centres = N` with `centre_span = F` runs a case
N times, the DCO's centre moved by F/N from one run to the next (case
`cold_slow_cold` sweeps one AIF step at ss, 1.14 V and −40 °C). It prints
`failures` and `checks` and a line for each case. A case may list one kind of check as a known miss
(`listed_miss`, for a row that stands unmet in the pending list): such a
check that fails is printed as a MISS and counted in `misses`, and the
case's other checks count as usual. Under the kind `low_gain` (the cases
`cold_slow_cold`, `g0_0p2` and `g0_0p22_a_high`, for the crossing that stands unmet in the
pending list) every check of the case is such a miss. The upset cases print the time from a
loss of lock to lock claimed again, and the bench prints the worst
(`recovery_us`). A compile error, a missing case file, an unreadable line
or a case that runs 300 s stops it with an error. The Icarus benches
`tests/rtl/tb_filter.sv` and `tests/rtl/tb_logic.sv` check the filter
against its equations and the preset start, registers (range checks
included), standby and wake.

Figures (model: the behavioural loop of `tests/rtl/tb_loop.sv`; bench
`tclsh benches/logic.tcl` at commit 15ebdbb, run folder `build/run/logic-tt`,
2.5 minutes of one core):

| item | figure |
|---|---|
| cold start to lock, 67 cases with search and tuning | 6.33 … 13.28 µs |
| start from preset codes (P_CTRL 0, and 4'b1100) | 1.06 µs, 1.20 µs |
| landing search from pre 0, psel 0 (DIV_RT 287, 436, 224 ps after ck2c) | tt 5, slow 8, fast 12 samples; cold start 11.44, 11.52, 11.60 µs |
| loop gain in lock after tuning, G·2^s/G*, native G0 0.3 … 2.5 G* | 0.95 … 1.02 |
| G read in lock against the model's, 67 cold starts | mean 1.00, 2.3 % rms |
| loop gain in lock after tuning with code 15 or 16 0.3 LSB wide or narrow | 0.94 … 1.07 (A 9 % low with code 16 narrow, a listed miss) |
| a k table ending at 1.3 with G0 = 0.55 G* | GCB 15, STATUS2 10, 0.72 G* |
| count error, every window of every case | ≤ 2 counts |
| A, error against the model, every cold start but the listed miss | within 2.4 LSB at s = −1 (44 cases), 4.3 LSB at s = 0 (15 cases) |
| wake at the storing temperature, 16 start phases and both ÷2 states | tt 0.21 … 0.48 µs, slow 0.41 … 0.48 µs, fast 0.24 … 0.54 µs |
| wake 40 °C away (13 MHz at fixed codes), 8 start phases | tt 0.37 … 0.46 µs, slow 0.35 … 0.46 µs, fast 0.41 … 0.74 µs (1 over 0.6) |
| wake 40 °C away after the landing search, 8 start phases | tt 0.32 … 0.46 µs, slow 0.38 … 0.54 µs, fast 0.38 … 0.78 µs (2 over) |
| wake 40 °C away on the transistor DCO's fits, 16 wakes each | tt up 0.41 … 0.82 µs (2 over), tt down 0.41 … 0.76 µs (7), slow 0.39 … 0.76 µs (4), fast 0.47 … 1.51 µs (11) |
| loss of lock to lock again (FINE step, temperature step, ramp of 20 °C/µs) | 0.21 … 1.30 µs |
| a target 2 MHz beyond FINE's reach, each end of the range | search_fail in 10.2 and 11.6 µs |
| temperature ramp −40 → 125 → −40 °C at 2 °C/µs, first build's typical DCO (`ramp_full`) | 34 steps, 10 CAP trades, no loss of lock, edge within 19.3 ps of its 16-cycle mean |
| the same ramp on the transistor DCO's fits (`asbuilt_ramp_tt`, `_slow`, `_fast`) | no loss of lock; edge within 8.7, 9.5 and 8.7 ps of its 16-cycle mean |
| the same ramp at fast from AIC 3, CAP 17 (`asbuilt_ramp_fast_aic3`) | one AIC trade, no loss of lock, edge within 7.4 ps |

At ss, 1.14 V and −40 °C (`cold_slow_cold`, the transistor DCO's fit
there, eight centres across one AIF step; logic bench at commit 52f0074,
model) two of the eight cold starts pass every check. In the
others FINE's span at GCB 0 barely covers an AIF step, so the acquisition
ends with FINE near a rail and the first ramp runs against it: the tuning
ends between 0.75 and 8.0 of G*, or A is misread (16 listed misses).
On the linear DCO, `g0_0p2` (G0 0.2 G*, an AIF step of 171 LSB) locks in
14.15 µs and misreads G in lock (3 listed misses). `g0_0p22_a_high` (G0
0.22 G*, A 162 LSB) ends in search_fail 11.88 µs after reset and never
locks: the acquisition, still using the 48 LSB A it has before a
calibration, leaves FINE at a rail, and the sequencer rests in its failed
state (with search_fail in STATUS, 3 µs checked) until a standby and a wake
start a new search (`tclsh benches/logic.tcl g0_0p2 g0_0p22_a_high`,
model).

The wakes over 0.6 µs are the bench's listed misses: they stand with the
relock row, which is unmet at tt, slow and fast on the DCO as built. The
model bench's relock figures (0.528, 0.576 and 0.920 µs at tt, slow and
fast, clean-clone CI run of b1e3280) hold only with the decks' 1 ns output
delay; with the logic's own 0.49 ns it reads 2.0 µs at tt and fast (a lower
bound) and 1.84 µs at slow. The sweeps of 48
wakes over 24 start phases in the failure notes were made on the previous
wake and have not been run on this one.

A's error is the fit's noise and G's error together; the bench holds it to
an error that moves the edge by less than 3/4 Δt at the next tracking step.
