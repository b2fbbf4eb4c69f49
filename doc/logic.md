# Logic

The logic runs entirely in the REF domain (125 MHz). It samples the TDC's
thermometer on the falling REF edge, holds the TDC in reset while REF is low,
and changes every other output just after a rising edge. `leeway_logic` holds
the sequencer (`leeway_seq`), the frequency count (`leeway_count`), the
three-step search (`leeway_search`), the calibration and wake measurements
(`leeway_kcal`, with `leeway_lsfit`, `leeway_div` and `leeway_retune`), the
PI filter (`leeway_filter`), tracking (`leeway_track`), lock and loss of lock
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
on a REF edge (pre, psel), the release sample is skipped, and a saturated
first sample switches the retiming edge once (below). Acquisition then runs
at GCB 0 with the preset s, and when the lock detector has seen 16 cycles
with |e| ≤ 1.5 the calibration starts.

## Calibration

Loop-gain tuning holds I and drives FINE = round(I) − 16, + 16, − 16 LSB for
12, 24 and 12 cycles. A least-squares fit of the 49 samples with |e| ≤ 13
against the summed FINE offset gives G0, the TDC steps of drift a REF cycle
a FINE LSB. The fit has a third term, linear in time, so a frequency error
left by an I that has not settled after the first lock does not bias it (at
the first lock I can still be 10 LSB off, which a two-term fit reads as a
G0 more than twice too high). s is the largest value in −3 … 3 with
G0·2^s ≤ G*, and GCB the code whose k brings G0·2^s·k nearest G*. A second
ramp at the chosen GCB (32 LSB when s ≥ 0, so that it swings the TDC as far
as the first one) checks the gain; if G·2^s is more than 7 % from G* the
choice is made once more from G0' = G1/k(GCB) and not checked again. 1/G is
then formed for the later steps.

The AIF step A comes from a second fit with FINE held: AIF +1, −1, +1 code
for 8, 16 and 8 cycles about its code (moved one code off a rail first), so
the phase swings ±8 A·G steps and returns. The residual r = nA − C of a
trade comes the same way from 16 cycles at CAP + 1 and AIF + n (or CAP − 1,
AIF − n) between 8 at the base codes; C is read back as nA − r. Re-centring
moves AIF by round((I − 128)/A), with one CAP trade when AIF would pass a
rail, and I by the frequency moved. The calibration then waits for lock,
sets codes_valid and cal_done, and lock is claimed. In the bench the search
takes 6.1 µs, the aligned restart and acquisition 0.3 to 1.2 µs and the
calibration 3.3 to 4.3 µs (tuning, A and C, re-centring and lock, which the
architecture's budget puts at 3.7 µs), so a cold start locks in 10.4 to
13.7 µs.

## Loop filter and dither

The dither LFSR (x^15 + x^14 + 1, fixed seed) gives three fresh bits d each
REF cycle, set on the rising edge before the edge they delay. The error is
e = code − 15.5 + (d − 3.5)/8, with the d that delayed the sample being read,
and the filter runs in 1/16 TDC steps: I += Ki·e, FINE = clamp(I + Kp·e, 0,
255), Kp = 8·2^s, Ki = 2^−3·2^s, I with 8 fractional bits, one REF cycle from
sample to FINE. The acquisition schedule is the first build's (I held while
saturated, `hold_len` cycles with I held and Kp doubled, `acq_len` cycles
with Kp doubled, then nominal). The signed FINE offset register is added
after the filter, so a bench can step FINE by +64 LSB with a register write.

## Tracking, lock and loss of lock

In lock, when I stays beyond 128 ± 48 for 128 REF cycles, AIF steps one code
toward the centre and I moves by A on the same edge. At an AIF rail the step
is a CAP trade instead, and I takes r. Lock is claimed after 16 cycles with
|e| ≤ 1.5 and only in the final state; loss of lock (outside acquisition and
calibration) is 4 saturated samples in a row, or 64 cycles with FINE within
8 of a rail while AIF and CAP are at their rails on the same side.

## Standby and wake

Standby acts from any state: the output stops on the first edge, the DCO,
dividers and TDC on the next; the bias stays on and every code, I, s, A, C,
pre and psel are kept. A measurement that had a code stepped puts it back.
codes_valid is set only by a finished calibration (or, with tuning off, by
the first lock) and cleared when a search starts and by reset; a wake
without it runs the cold start.

A wake with valid codes runs the DCO for `wake_len` cycles (64 ns) at the
stored codes and I, and restarts the divider from the stored pre and psel.
The landing falls anywhere in a 500 ps window (random DCO phase, ÷2 state),
against a TDC range of ±112 ps at fast. If the first sample is saturated and
the next one too, the retiming edge is switched: from the falling-edge flop
to the rising-edge one when DIV_RT is late, the other way when early. We
switch psel while the divider runs and do not restart with a new pre,
because a restart whose first sample is saturated has its ck2c edge at the
release and lands a whole CK2 cycle either way (seen in the bench: +182 ps
corrected to −541 ps). Only one direction is available at a time; the other
half of the landings is pulled in by the acquisition.

With FINE held at the stored I, the least-squares slope of up to `wake_n`
(12) unsaturated samples gives the frequency offset ΔF = slope/G; AIF moves
by round(ΔF/A) at once (with a CAP trade past a rail) and I takes the rest.
Before any retune, a slope under 0.15 TDC step a cycle (three times the
fit's own noise) is left to the loop, since the stored I is exact at the
storing temperature. If, after two samples, a drift of two steps a cycle or
more would carry the phase out of the TDC before the slope has its samples,
the retiming edge is switched to move the phase 250 ps the other way and the
fit starts again. When the slope was cut short or the codes moved, the
divider is restarted and a second look of 8 samples refines I (it needs 6,
so that a few noisy samples do not move the codes back); when the phase is
out of range after the move, one more restart lands it again, which is
quicker than pulling it in; then acquisition. The refining look moves AIF
at most to its rail and never trades a CAP code.

## Registers

Writes take effect on the rising REF edge with `we`. A write with any field
out of its range is refused whole (the register keeps its value) and sets
status bit 6 until the next accepted write. Reset values are parameters of
`leeway_logic` and `leeway_logic_cosim` (in brackets).

| addr | name | bits | range |
|---|---|---|---|
| 0 | CODES | [1:0] AIC (P_AIC), [6:2] CAP (P_CAP), [9:7] AIF (P_AIF), [13:10] GCB (P_GCB) | [15:14] zero |
| 1 | LOOP | [7:0] FINE preset (P_FINE), [10:8] s (P_S) | s −3 … 3 |
| 2 | DIV | [7:0] pre (P_PRE), [8] psel (P_PSEL) | pre a Johnson state |
| 3 | ACQ | [7:0] hold_len (P_HOLD, 8), [15:8] acq_len (P_ACQ, 24) | any |
| 4 | TIMING | [7:0] dco_len (P_DCO_LEN, 16), [15:8] bias_len (P_BIAS_LEN, 125) | not 0 |
| 5 | CTRL | [3:0] {dither, tracking, tuning, search} (P_CTRL, 1111), [6:4] n (P_N, 4), [10:7] reach in counts (P_REACH, 4), [14:11] AIF step in half counts (P_AIF_COUNTS, 4) | n, reach, step not 0 |
| 6 | WAKE | [7:0] wake_len (P_WAKE_LEN, 8), [11:8] wake_n (P_WAKE_N, 12) | wake_len not 0, wake_n ≥ 3 |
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
until the logic's flow gives the routed figure.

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
the dither delay, a TDC of 32 thresholds, and standby with a random DCO
phase and ÷2 state on each start. It checks every count window (within 2
counts of the CK2 cycles between its edges), the search's outcome, the loop
gain, G0, G, A and r against the model's own values, FINE after re-centring,
lock held, wakes (50 ppm and 20 ps, the edge averaged over 4 cycles), and
tracking through temperature ramps. It prints `failures` and `checks` and a
line for each case; a compile error, a missing case file, an unreadable line
or a case that runs 300 s stops it with an error. The Icarus benches
`tests/rtl/tb_filter.sv` and `tests/rtl/tb_logic.sv` check the filter
against its equations and the preset start, registers (range checks
included), standby and wake.

Figures (model: the behavioural loop of `tests/rtl/tb_loop.sv`; bench
`tclsh benches/logic.tcl`, run folder `build/run/logic-tt`, 1.5 minutes of
one core):

| item | figure |
|---|---|
| cold start to lock, 46 cases with search and tuning | 10.4 … 13.7 µs |
| start from preset codes (P_CTRL 0, and 4'b1100) | 1.06 µs, 1.79 µs |
| loop gain after tuning, G·2^s/G*, native G0 0.3 … 2.5 G* | 0.94 … 1.07 (0.90 with a k table whose first step is 50 %) |
| count error, every window of every case | ≤ 2 counts |
| wake at the storing temperature, 16 start phases and both ÷2 states | tt 0.21 … 0.42 µs, fast 0.21 … 0.60 µs, slow 0.34 … 0.46 µs |
| wake 40 °C away (13 MHz at fixed codes), 8 start phases | tt 0.38 … 0.56 µs, fast 0.34 … 0.57 µs, slow 0.50 … 0.74 µs |
| temperature ramp −40 → 125 → −40 °C at 2 °C/µs, tt | 51 AIF steps and 7 CAP trades, no loss of lock, edge within 19.3 ps of its 16-cycle mean |

One landing of the eight at slow 40 °C away (start phase 0.31) takes
0.74 µs, and the bench counts it as a failure. Over 16 start phases per
corner (run by hand on the same bench) the 40 °C wake exceeds 0.6 µs in 0 of
16 landings at tt, 1 of 16 at fast (1.58 µs: the offset there is 13.3 MHz
against FINE's 11.8 MHz reach, and the phase leaves the TDC before a slope
is read) and 1 of 16 at slow (0.74 µs).

A is measured to about ±3 LSB at s = −1 (the fit's noise and G's error
together), where the architecture asked about ±2 LSB; the bench holds it to
an error that moves the edge by less than 3/4 Δt at the next tracking step.
