# Leeway-clockgen: block interfaces and conventions

What every block may assume of its neighbours: the electrical and timing
conventions between the blocks. The ports, codes and budgets are those of the
architecture (sections Blocks and Codes and frequency plan). The logic's
sequences and register map are in its own notes, `doc/logic.md`.

## Supplies, levels, corners

- `vdd` is the corner's supply (1.14, 1.20 or 1.26 V), `vss` is 0 V. Kit
  devices only: `sg13_lv_nmos`, `sg13_lv_pmos`, `rsil`, `rppd`, `cap_cmim`.
  The coil alone is an ideal pi model.
- Every digital control (codes, enables, `rst_n`, `psel`, `pre0-7`) is a
  CMOS level from the logic: low 0 V, high `vdd`, edges of about 50 ps. It
  changes only just after a rising REF edge (codes) or a REF edge (`tdc_rst`).
- An enable low (`en`) stops the block's current (leakage only) and parks its
  outputs at a defined level with no toggling: CMOS outputs low (or held),
  CML outputs both at `vdd` (with no current, the loads pull both sides up; a
  common mode would need current). The ÷16 has its own en (the logic's en_div, shared with the ÷2); with en
  low it draws leakage only, ck2c rests low and divout high. The retime flop
  has no enable and DIV_RT holds its level.
- Bias: each of `ib_dco`, `ib_ai`, `ib_div`, `ib_buf` is a 50 uA DC current
  that `leeway_bias` sources (PMOS mirror from `vdd`) into a diode-connected
  NMOS inside the consumer; the consumer mirrors it by its own ratio. The port
  node sits at that diode's gate-source voltage (about 0.4 to 0.7 V). The DCO
  benches take ib_dco and ib_ai from `leeway_bias` itself, since the DCO's
  frequency follows those currents closely; the core's own swing deck and
  the other block benches feed each port from an ideal 50 uA source.

## Codes (sense of each, for the search and the filter)

| code | bits | sense |
|---|---|---|
| AIC | aic0-1 | higher code: higher frequency |
| CAP | cap0-4, binary, cap0 LSB | higher code: more capacitance, lower frequency |
| AIF | aif0-2 | higher code: higher frequency |
| FINE | fb0-3 binary LSBs, fu0-14 unary cells of 16 LSB, fu0 first | FINE = fb + 16 * (cells on); higher FINE: higher frequency |
| GCB | gcb0-3 | higher code: larger KDCO, k(0) = 1.0 up to k(15) >= 2.1 |

## Tank and clocks

- The tank nodes `tp`, `tn` sit at `vdd` in DC (coil centre tap `ct` to
  `vdd` inside `leeway_dco`). `leeway_dco` (core and coil) has the core's
  ports. `leeway_div2_cml` and `leeway_outbuf` take `tp`/`tn` as `ip`/`in`,
  each loading the tank by at most 20 fF a side.
- CK2 = DCO / 2 (2 GHz): `ck2p`/`ck2n` CML from the ÷2; `ck2c` is the CMOS
  CK2 that `leeway_div16_tspc` makes and gives to itself and `leeway_retime`.
- `leeway_div16_tspc`: while `rst_n` is low the Johnson state `j0-7` is held
  at `pre0-7`; counting starts on the first rising `ck2c` edge that samples
  `rst_n` high. `divout` is the ÷16 output (50 % duty, 125 MHz at lock).
- `leeway_retime`: `q` = `d` (`divout`) re-sampled on the rising `ck2c` edge
  (`psel` low) or, half a CK2 cycle later, on the falling one (`psel` high):
  psel high makes DIV_RT half a CK2 period (250 ps at lock) later; measured
  257 to 265 ps at 4 GHz in (schematic, `benches/div.tcl` at tt, slow and fast). `q` is DIV_RT.
- A preset `pre` k Johnson steps on from all zeros brings the first divout
  edge after the release k CK2 cycles (k × 500 ps) earlier.

## Phase detector (dither and TDC) and its timing

- REF reaches the TDC's `start` through `leeway_dither`, which delays it by
  T0 + d·Δt_d/8. The dither block is the start line's own stage (a NAND with
  en, three binary units of a PMOS pass device and a 2.1 fF MIM), so its
  step follows the TDC's step over the corners. `stop` is DIV_RT.
- The logic runs d through every code once in each block of 8 REF cycles,
  in bit-reversed order XORed with a mask that a 15-bit LFSR (x^15 + x^14 +
  1, fixed seed) renews each block, sets it on the rising edge before the
  edge it delays, and subtracts it: e = code − 15.5 + (d − 3.5)/8. The
  filter works in 1/16 of a TDC step. A block's codes sum the quantizer's
  error to within Δt/8, so its noise lies near REF/2 rather than in the
  loop's band.
- Thermometer output: `q_i` goes high when stop lags the TDC's own start by
  more than the i-th threshold, about (i + 1) Δt plus the entry offset; code
  = number of ones (0 to 32). Stop before start gives 0, stop more than the
  range after start gives 32, for any lag within ±T_ref/2 (DIV_RT late: code
  high). The thresholds are referred to the TDC's start port, so the lock
  point seen from REF is T0 + 3.5 dither steps + the flip point between codes
  15 and 16 (239 ps at tt and 369 ps at slow, bench `tdc`, schematic).
- Outputs are valid about one line traversal after the later of the two edges
  (1.19 ns at tt, 1.67 ns at slow, bench `tdc`, schematic) and hold until
  reset. The logic samples `q0-31` on the falling REF edge and drives
  `tdc_rst` (port `rst`) high while REF is low. The TDC clears its outputs no
  earlier than 200 ps after `rst` rises (710 ps at tt, 487 ps at fast) and is
  re-armed before the next rising REF.
- DIV_RT late (DCO slow) gives e > 0, which raises FINE and the frequency.

## Logic in the loop deck

- The RTL runs in ngspice's `d_cosim` with Icarus (`simulation="ivlng"`),
  through `leeway_logic_cosim`: one input vector and one output vector in
  ports of at most 8 bits. In a `d_cosim` instance line each port list is
  written most significant bit first.
- Analog to digital: `adc_bridge` at vdd/2 with 1 ps delays; digital to
  analog: `dac_bridge` 0 to vdd with 50 ps edges. The logic's outputs reach
  the deck 1 ns after each REF edge (the d_cosim `delay`), in the model and
  in every transistor deck. The logic's own clock-to-output estimate
  (`logic::out_delay`, 0.49 ns, `doc/logic.md`) was meant to be used here,
  but the benches looked it up relative to their own namespace and ran with
  1 ns; with 0.49 ns the model's wakes misread their count looks at tt and
  fast, which the failure notes leave open.
- Benches start from preset codes through the logic's parameters (P_AIC to
  P_BIAS_LEN) with the search and the tuning off (P_CTRL = 4'b1100, tracking
  and dither on); the model's cold start runs with every enable on.

## Benches and their cost

- Benches are Tcl drivers (`benches/NAME.tcl`) over plain ngspice decks, run
  through `benches/lib/sim.tcl`. Under `signoff` they read `$SIGNOFF_HEADER`
  and `$SIGNOFF_NETLIST`; alone (`CORNER=tt tclsh benches/NAME.tcl`) they
  write the same corner header from the specification's corner table.
- One thread a run (`set num_threads=1`), trap integration, a fixed seed
  where a source is random. Each transient's cost is bounded by a count of
  time points, checked after the run (`rusage all`); a run over its count
  fails.

## Model bench

- The `model` bench measures the blocks at its corner (the DCO's code table,
  drift and start on the real bias, native KDCO and the GCB k table, the dividers' delay, the
  TDC's thresholds and the dither step) and runs the behavioural loop with
  them: a cold start followed by 16 standby and wake spans 40 °C away, the
  in-lock response, the temperature ramp and, at tt, the noise budget.
- REF enters the model as digital events at its crossings (a `d_source`
  file), and the divider's release reaches the model through a 1 ps edge.
  An analog REF pulse cut the time step at each of its corners, and a 50 ps
  release left the landing a few ps dependent on the time step.
- Bandwidth and peaking come from one run in lock with six tones of 1 ps
  each (0.5 to 6 MHz, phases spread so that their sum stays near 3 ps); each
  tone's response is read over whole periods of every tone, and the loop's
  gain is fitted to the six points. Against six single-tone runs at tt (same
  codes, an ideal TDC of the nominal step) the fitted bandwidth was 2.80 MHz from the sum and
  2.61 MHz from single tones, and the points differed by 0.5 to 2.2 dB, the
  spread of the dithered detector's noise over 5,000 cycles.
- The loop_gain figure is G 2^s = KDCO 2^s T_REF K_TDC / F0, with both
  factors from the transistors. KDCO is the DCO's slope over FINE ±16 at the
  lock codes. After the kick the frequency creeps by 1 to 3 MHz over about
  30 ns, so the first window starts 40 ns in and FINE steps lo, hi, lo, hi,
  lo, which cancels a linear drift.
- K_TDC is the dithered detector's gain where the loop sits. The dither
  delays the start by its first delay plus d times its measured step, so
  over a block the mean code rises by 1/8 code at every threshold plus each
  of those delays. The loop holds the mean code at 15.5, and K_TDC is the
  rise of the line through the risers' middles over one dither period (8
  steps) centred there. For an even TDC with a dither step of Δt/8 this is
  1/Δt. A code 15 or 16 narrower than the dither's span brings the risers
  of its outer edge into that period, so at fast 1/K_TDC is 6.09 ps while
  the two codes' mean width is 6.79 ps (bench `model`, schematic).
- The gain fitted to the in-lock response is printed beside it as
  loop_gain_inlock. The two can differ by a few percent. With 1 ps tones the
  loop's phase swings by about ±3 ps, and the gain the loop sees depends on
  which risers lie within that swing and on the dither's sequence against
  the tones.
- The ramp runs −40 → 125 → −40 °C at 2 °C/µs, faster than a die moves, so
  the tracking has less time between its steps than in use.
- A wake that does not lock within its 2 µs span counts as 2 µs, a lower
  bound, and the relock figure is then that bound. A section that cannot
  measure (no lock codes, for example) prints no figure, so its row fails as
  not measured.
- The bench takes about 25 core-minutes a corner at slow and fast and 33 at
  tt with the noise budget. The transistor fits take most of it (DCO about 7
  to 9 minutes, TDC and dither about 6 to 9, dividers 1 to 2), and they run
  side by side, each a process of its own with one ngspice thread in its own
  folder of the run (`benches/lib/fit_job.tcl`). The bench waits for all
  three and then prints their figures in the usual order, so a corner takes
  its longest fit plus the model's runs on the clock: 812 s at tt against
  1,316 s with the fits one after another, with the same figures.

## Crossings

The sign-off's corners pair ss with 125 °C and ff with −40 °C.
`make crossings` runs the dco, tdc and bias benches once at each crossing
of 1.14 and 1.26 V with −40 and 125 °C, for each process corner with its
own passives, and keeps each log with its exit status in `build/crossings/`
(schematic, the circuits of commit 52f0074; KDCO is native, GCB 0, with
the mid-code slope in brackets).

| corner, V, °C | fmin, fmax (GHz) | KDCO (kHz/LSB) | FINE reach (MHz) | AIF step (MHz) | k(15) | f 100 ns after en (ppm) | TDC step (ps) | dither / (Δt/8) | bias output (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.14, −40 | 3.668, 4.211 | 54.63 (49.76) | 5.43 | 5.45 | 2.71 | −19.0 | 12.03 | 0.943 | 36.5 |
| tt, 1.14, 125 | 3.730, 4.311 | 77.90 (72.22) | 8.39 | 3.57 | 0.964 | −10.1 | 12.39 | 1.151 | 71.8 |
| tt, 1.26, −40 | 3.660, 4.197 | 51.47 (46.23) | 4.96 | 5.73 | 2.83 | −8.1 | 9.50 | 0.981 | 38.5 |
| tt, 1.26, 125 | 3.720, 4.352 | 84.92 (79.35) | 8.97 | 4.31 | 1.82 | −10.1 | stops at its memory check | — | 75.1 |
| ss, 1.14, −40 | 3.638, 4.183 | 34.46 (28.01) | 3.35 | 4.52 | 2.83 | 283.5 | 16.27 | 0.866 | 31.0 |
| ss, 1.14, 125 (slow) | 3.690, 4.267 | 55.08 (50.92) | 5.99 | 3.09 | 1.51 | −9.8 | 17.08 | 0.990 | 61.2 |
| ss, 1.26, −40 | 3.626, 4.171 | 40.42 (35.66) | 3.81 | 5.86 | 2.89 | −15.6 | 12.70 | 0.886 | 32.8 |
| ss, 1.26, 125 | 3.679, 4.297 | 61.71 (58.23) | 6.62 | 3.82 | 2.42 | −8.6 | 14.02 | 1.054 | 64.2 |
| ff, 1.14, −40 | 3.703, 4.246 | 77.01 (69.45) | 7.62 | 4.33 | 2.56 | −0.3 | 8.63 | 1.135 | 43.5 |
| ff, 1.14, 125 | 3.777, 4.363 | 82.39 (82.65) | 9.61 | 2.98 | 0.650 | −8.4 | 8.99 | 1.349 | 85.3 |
| ff, 1.26, −40 (fast) | 3.696, 4.228 | 84.75 (77.76) | 8.36 | 6.71 | 2.71 | −9.8 | 6.96 | 1.005 | 45.6 |
| ff, 1.26, 125 | 3.767, 4.411 | 88.03 (83.67) | 9.31 | 3.28 | 1.03 | −5.1 | 7.59 | 1.405 | 89.1 |

The range holds at every crossing on the schematic. Three things do not.
FINE at ss and −40 °C reaches ±3.35 MHz, less than its AIF step, because the
DAC's current follows the bias's PTAT law and its resistor the rppd corner
(the logic notes give what the tuning does with it). At 125 °C and 1.14 V
with tt or ff transistors k(15) falls below 1, as the FINE device nears
cut-off at GCB 15, so the tuning cannot raise the gain there. The bias outputs leave the bias bench's
35 to 65 µA at eight crossings. Each stands in the pending list. The model
bench also runs at a crossing (`CORNER=slow VDD=1.14 TEMP_C=-40 tclsh
benches/model.tcl`). At ss, 1.14 V and −40 °C it tunes to −5.3 % and reads
3.60 MHz and 0.80 dB, locks from cold in 12.5 µs and holds lock through the
ramp, but one wake of 16 does not relock within 2 µs and the ramp moves the
edge by 109 ps (model, with its fits there).

## DCO core layout

The DCO core is drawn by one Magic script, `layout/leeway_dco_core.tcl`,
from the kit's device generators; the coil stays a pi model outside the
cell. `make layout` runs the script, adds the EXTBlock marker over the two
poly resistors (Magic writes them without it), has Magic extract the GDS
with capacitance (`layout/extract.toml` names it for `signoff extract`),
and folds each device's parallel fingers back into one instance with m
(`layout/merge_parallel.py`). LVS compares the layout with the schematic
less its `Ccw_` wire-load estimates, which the extraction replaces. The
folded netlist keeps the schematic's device names, so noise keys and probes
read as before, and it simulates about six times faster than the flat one
(the swing deck: 46 s against 236 s, 40 s for the schematic), with the same
swing to seven digits. The core's own configuration simulates it; the
loop's benches still simulate the schematic, for the reason at the end of
this section.

Most devices stand in rows, each in its own tie ring, with sources and
drains dropping to Metal3 tracks in the channel below a row and gates
rising to the channel above. Nets that span rows run on a Metal4 spine at
the left edge, where the ports are labelled. The bias and tuning lines (ga,
gc, gx, ib_ai, ib_dco, vfg, vfp, vp) stand left of the rails on the spine
and get a micron of room in the channels, because the code lines' edges
otherwise kick the active inductor's bias by megahertz for nanoseconds.
The cross-coupled pair and the active inductor's pairs share the top row,
each A B B A, with the tank on the shared middle diffusions; tp and tn leave
on two TopMetal2 straps to the top edge, where the coil connects.

The CAP bank needs its own floorplan. The switches sit in the middle of a
band between the core and the MIM arrays, the pull-downs and the ka
pull-ups to their left, the kb pull-ups to their right, and each bit's
inner nodes run on short Metal3 levels just under the arrays, the smaller
bits nearest. With the bank in ordinary rows its inner nodes carried 15 to
75 fF each and the CAP step fell to a third. The FINE switches sit in a row
under their own current cells for the same reason: a long cell drain
charges to vdd while the cell is off and dumps that charge into vfg when it
turns on.

The table gives each net's wiring capacitance to every other net and the
substrate (extracted: `make layout`, Magic with capacitance only, summed
over `build/extracted/leeway_dco_core.spice`).

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| tp, tn | 42, 39 | 5 |
| xp, xn | 37, 34 (13 of it between them) | 2 |
| ka0 … ka4 | 6, 10, 14, 22, 34 | none (the switch's junctions only) |
| vfg, vfp | 98, 264 | 2, 3 |

The tank's extra 35 fF a side takes the range down by about 5 %. With the
coil re-chosen at 13.9 nH (Q 11.9 at 4 GHz and 27 °C) the extracted core
covers 3.78 to 4.30 GHz at tt, 3.79 to 4.27 at slow and 3.79 to 4.24 at
fast, and with the FINE device 2.8 µm wide instead of 1.6 µm native KDCO is
back in its window (88.9, 81.9 and 80.0 kHz/LSB; extracted, bench `dco`
at each corner on the branch core-extracted-loop). The smaller bits still
carry more wiring per unit than the larger ones, so the bank's major carries
step about twice their share, and the band overlap stays above 30 % with
them. With those two changes and the extracted core in the loop, though,
the model's bandwidth at fast reads 3.71 to 4.00 MHz against its 3.75 MHz
limit (model on the extracted core, bench `model` at fast for FINE devices
of 2.4, 2.6 and 2.8 µm), because the in-lock gain there comes out 18 to 26 % above G*, so
the loop's benches keep the schematic until that is understood (see the
failure notes).

![DCO core layout](plots/dco_core_layout.png)

*The DCO core, 170 × 309 µm (extracted layout; `make layout`, then
`signoff run signoff/leeway_dco_core.toml`, DRC and LVS clean; drawn by
`doc/plots/plot_layout.py`).*

On its extraction the core with its coil swings 0.985, 1.061 and 1.009 V
peak at tt, slow and fast at the highest-frequency codes 100 ns after en
(row core_swing, at least 0.6 V; `signoff run
signoff/leeway_dco_core.toml` on the commit that added this section, which
ended SIGNOFF PASS with the lock comparison not applicable outside the
project's home). Its two faults are caught: the tail with 5 units instead
of 52 fails core_swing, and a missing via on bit 2's bank switch fails LVS.
