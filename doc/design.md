# Leeway-clockgen: block interfaces and conventions

What every block may assume of its neighbours. The ports, codes and budgets
are those of the architecture (sections "Blocks" and "Codes and frequency
plan"); this page fixes the electrical and timing conventions that the
architecture leaves to the designers. A block file's header repeats the part
that concerns it.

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
  common mode would need current). The ÷16 and the retime flop have no enable:
  with the ÷2 off, ck2c rests high and divout and DIV_RT hold their level.
- Bias: each of `ib_dco`, `ib_ai`, `ib_div`, `ib_buf` is a 50 uA DC current
  that `leeway_bias` sources (PMOS mirror from `vdd`) into a diode-connected
  NMOS inside the consumer; the consumer mirrors it by its own ratio. The port
  node sits at that diode's gate-source voltage (about 0.4 to 0.7 V). A block
  bench feeds the port from an ideal 50 uA source from `vdd`.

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

## Phase detector (TDC) and its timing

- `start` is REF (CMOS, 125 MHz, 50 % duty), `stop` is DIV_RT.
- Thermometer output: `q_i` goes high when stop lags start by more than the
  i-th threshold, about (i + 1) Δt minus the stage offset; code = number of
  ones (0 to 32). Stop before start gives 0, stop more than the range after
  start gives 32, for any lag within ±T_ref/2 (DIV_RT late: code high).
- Outputs are valid about one line traversal after the later of the two
  edges (measured 1.16 ns at tt, 1.63 ns at slow, 0.85 ns at fast on the
  redrawn cell, bench `tdc` in the clean-clone sign-off run of commit
  7d90b4f, schematic; the logic samples 4 ns after REF
  rises) and hold until reset. The logic samples `q0-31` on the falling REF edge and drives
  `tdc_rst` (port `rst`) high while REF is low. The TDC clears its outputs no
  earlier than 200 ps after `rst` rises (delayed reset: the logic's sampling
  has hold margin) and is ready when `rst` falls, before the next rising REF.
- Error, mid-rise: e = code − 15.5 (odd integers 2 code − 31 in the RTL). DIV_RT
  late (DCO slow) gives e > 0, which raises FINE and the frequency.

## Logic in the loop deck

- The RTL runs in ngspice's `d_cosim` with Icarus (`simulation="ivlng"`),
  through `leeway_logic_cosim`: one input vector and one output vector. In a
  `d_cosim` instance line, each port list is written most significant bit
  first (seen here: the first node of the list is the vector's top bit).
- Analog to digital: `adc_bridge` at vdd/2 with 1 ps delays; digital to analog:
  `dac_bridge` 0 to vdd with 50 ps edges. The logic's outputs (codes, enables,
  `tdc_rst`) reach the deck 1 ns after each REF edge: `d_cosim`'s own output
  delay, left at its default of 1 ns in this build (found after the first
  whole-loop run; it stands for the logic's clock-to-output delay and the
  DAC's settling, and adds an eighth of a REF cycle to the loop's latency).
  The model and the transistor loop carry the same delay; setting it to the
  flow's clock-to-output delay comes with the model issue.

## Benches and their cost

- Benches are Tcl drivers (`benches/NAME.tcl`) over plain ngspice decks, run
  through `benches/lib/sim.tcl`. Under `signoff` they read `$SIGNOFF_HEADER`
  and `$SIGNOFF_NETLIST`; alone (`CORNER=tt tclsh benches/NAME.tcl`) they
  write the same corner header from the specification's corner table.
- One thread a run (`set num_threads=1`), trap integration, a fixed seed
  where a source is random. Each transient's cost is bounded by a count of
  time points, checked after the run (`rusage all`); a run over its count
  fails.

## Rules for the parts still to build (second review of the plan)

Taken from the second review's cases; each part, when built, follows its rule
and its bench shows it. The review table lists each case and its status.

- Bandwidth and peaking (case 1) are measured in lock with about 1 ps of REF
  phase modulation, not only by a large step or a z-domain sum, since the
  mid-rise error acts as a bang-bang detector for small errors. A dither of
  the detector offset over one TDC step is the first fix to try.
- Temperature tracking (case 2): while locked, when I leaves its middle range
  the logic steps AIF by one code and offsets I by the same frequency, so
  FINE follows the oscillator from −40 to 125 °C; AIF keeps room for the whole
  drift from any search result. A bench locks, then ramps the temperature.
- Wake after a temperature change (case 3): the I-held phase of the
  acquisition lasts about 16 REF cycles, then I is loaded with the mean FINE
  of its last 8; the relock bench stores the codes at one temperature and
  wakes at another.
- Search (case 4): AIF is held at code 1 during the CAP search; FINE reaches
  at least ±7 MHz at GCB = 0 at every corner; search_fail rises whenever the
  final count lies outside FINE's reach, whatever the rails.
- Standby and wake (case 5, built): codes_valid is set only when calibration
  completes (in this first logic, by lock) and cleared when a search starts
  and by reset; a wake without it runs the cold start; I is saved for the wake
  only while lock is true.
