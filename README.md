# Leeway-clockgen

Leeway-clockgen is a 4.0 GHz all-digital PLL, product IP on IHP SG13G2
low-voltage CMOS (1.2 V ±5 %, -40 to 125 °C), that makes the forwarded clock
of a die-to-die link on a chiplet accelerator: it drops the clock in standby
and brings it back, locked, within 0.6 µs. An LC DCO whose gyrator-C active
inductor sets the coarse, fine and tracking frequency (and, through a
gain-control bank, the oscillator gain), a MIM bank for the middle steps, a
CML ÷2 and a TSPC ÷16 from a 125 MHz reference (N = 32), a retiming flop, a
32-stage vernier TDC with a dithered start, and a logic block in the REF
domain: a proportional-integral filter with an acquisition schedule, a
three-step search, loop-gain tuning, temperature tracking in lock, standby
and wake.

```
 REF 125 MHz ─┬────────────────────────────────────────────► TDC start
              │        ┌──── logic (REF domain, SystemVerilog) ◄──── 32-code thermometer
              │        │ sequencer · PI filter · lock/LOL · registers
              │        └─ AIC CAP AIF FINE GCB · enables · pre · psel ─┐
              │                                                        ▼
 bias (on in standby) ─► DCO core + coil ─► CML buffer ─► CML-to-CMOS ─► OUT (100 fF)
                           │ 4 GHz
                           ▼
                      CML ÷2 ─CK2─► TSPC ÷16 (Johnson, ck2c) ─► retime (psel) ─► DIV_RT ─► TDC stop
```

## Results

<!-- results:begin -->
Figures of the last sign-off run (`make test in a clean clone of commit 66d30d2 (.ci/run; signoff run signoff/leeway.toml -j 40)`), written by doc/results.py;
tag: what was simulated (schematic: hand-written transistor blocks with
estimated wire loads; model: the behavioural loop, fed by the schematic
blocks measured at the same corner). A row not met, or with
no figure, stands in `signoff/pending` with its reason and best figure.

| row | figure | tt | slow | fast | samples (worst) | limit | tag | status |
|---|---|---|---|---|---|---|---|---|
| range_low | dco.fmin_ghz | 3.689 | 3.6901 | 3.6962 | — | ≤ 3.9 GHz | schematic | met |
| range_high | dco.fmax_ghz | 4.3108 | 4.2674 | 4.2284 | — | ≥ 4.1 GHz | schematic | unmet (extracted) |
| band_overlap | dco.overlap_pct | 61.04 | 55.2 | 80.55 | — | ≥ 20 % | schematic | met |
| tdc_step | tdc.step_ps | 10.94 | 17.08 | 6.961 | — | ≤ 18 ps | schematic | met |
| tdc_dnl | tdc.dnl_lsb | — | — | — | none of 30 | ≤ 0.5 LSB | — | not measured |
| tdc_dnl_mid | tdc.dnl_mid_lsb | — | — | — | none of 30 | ≤ 0.3 LSB | — | not measured |
| loop_gain | model.loop_gain_err_pct | 2.88 | 2.44 | 10.64 | — | -15 … 15 % | model | met |
| bandwidth | model.bw_mhz | 3.051 | 3.008 | 3.533 | — | 2.25 … 3.75 MHz | model | met |
| peaking | model.peaking_db | 0.89 | 0.899 | 0.81 | — | ≤ 2 dB | model | met |
| cold_lock | model.cold_lock_us | 11.657 | 11.441 | 12.017 | — | ≤ 15 us | model | met |
| relock | model.relock_us | 0.528 | 0.576 | 0.92 | — | ≤ 0.6 us | model | unmet |
| jitter | model.jitter_ps | 4.195 | — | — | — | ≤ 2.5 ps | model | unmet |
| jitter_stretch | model.jitter_ps | 4.195 | — | — | — | ≤ 2.0 ps, stretch | model | unmet (stretch) |
| loop_lock_freq | loop.freq_err_ppm | 9.347 | — | — | — | ≤ 50 ppm | schematic | met |
| loop_lock_phase | loop.phase_err_ps | 1.357 | — | — | — | ≤ 20 ps | schematic | met |
| power | loop.power_mw | 11.06 | — | — | — | ≤ 32 mW | schematic | met |
| model_agreement | inlock.step_err_pct | 16.68 | — | — | — | ≤ 20 % | schematic | met |
| ref_spur | loop.spur_dbc | -68.21 | — | — | — | ≤ -45 dBc, stretch | schematic | met (stretch) |
| duty | loop.duty_pct | 51.41 | — | — | — | 45 … 55 %, stretch | schematic | met (stretch) |
| corner_lock_freq | settle.freq_err_ppm | 11.719 | 3.906 | 6.25 | — | ≤ 50 ppm | model with schematic TDC | met |
| corner_lock_phase | settle.phase_err_ps | 0.794 | 0.463 | 2.319 | — | ≤ 20 ps | model with schematic TDC | met |
| corner_count | inlock.count_err | 0.0 | 0.0 | 0.0 | — | ≤ 0 counts | schematic | met |
| corner_sign | inlock.wrong_sign | 0.0 | 0.0 | 0.0 | — | ≤ 0 cycles | schematic | met |
| temp_track_lol | model.track_lol | 0.0 | 0.0 | 0.0 | — | ≤ 0 events | model | met |
| temp_track_phase | model.track_phase_ps | 15.496 | 12.465 | 17.272 | — | ≤ 20 ps | model | met |
| logic_failures | logic.failures | 0.0 | — | — | — | ≤ 0 | RTL with the model | met |
| logic_checks | logic.checks | 122281.0 | — | — | — | ≥ 100 | RTL with the model | met |
| logic_setup | flow.setup_slack_ns | — | — | — | — | ≥ 0 ns | — | not measured |
| logic_hold | flow.hold_slack_ns | — | — | — | — | ≥ 0 ns | — | not measured |
| logic_drc | flow.drc_violations | — | — | — | — | ≤ 0 | — | not measured |
| logic_lvs | flow.lvs_errors | — | — | — | — | ≤ 0 | — | not measured |
| logic_antenna | flow.antenna_violations | — | — | — | — | ≤ 0 | — | not measured |
| logic_electrical | flow.electrical_violations | — | — | — | — | ≤ 0 | — | not measured |
| logic_power | flow.power_mw | — | — | — | — | measured, stretch | — | not measured |

range_high on the drawn core (`signoff/pending`): unmet on the extracted core at fast: 3.97 GHz at the top of its range (3.53 to 3.97 GHz with the present 15.7 nH coil), at least 4.10; the sign-off's dco bench simulates the schematic, which reaches 4.2284 GHz there (bench dco, extracted; budget-layout_margin).
<!-- results:end -->

The sign-off keeps no figure for a row when any of its runs fails, so the
TDC's DNL rows show none. The bench's own figures in the same run (its
command logs; schematic): of the 30 mismatch samples at tt, 29 complete with
worst DNL 0.32 to 0.72 LSB (16 within 0.5) and codes 15 and 16 within
0.497 LSB (17 within 0.3), and sample 15 stops at the bench's memory check.
Both rows are unmet and listed in `signoff/pending`.

Status of this build: every block is a transistor circuit on kit devices
(schematic, with estimated wire loads), the logic is RTL co-simulated in the
loop, and the model takes its parameters from the blocks simulated at the
same corner. The DCO core is also drawn (Magic, from the kit's device
generators): its own configuration passes DRC and LVS and meets its swing
row on the extracted netlist at every corner (0.985, 1.061 and 1.009 V at
tt, slow and fast, at least 0.6 V; SIGNOFF PASS in the same clean-clone
run), while the loop's benches still simulate its schematic (the failure
notes say why). The DCO's range and band overlap are met at every corner
on the schematic only: the drawn core reaches 3.97 GHz at fast with the
present coil, short of 4.10 GHz (bench dco, extracted), and range_high
stands unmet there in `signoff/pending`. Met at every corner: the TDC's
step, the model's loop gain after tuning, bandwidth, peaking and cold
start, temperature tracking through a −40 to 125 °C ramp, the settling
run's lock (settle), and the inlock run's count and sign. Met at tt: the
whole transistor loop's lock, phase, power, duty and reference spur, and
the model's agreement with it on a FINE step. The logic bench passes every
check except its listed misses, which stand with the relock row. Not met:
the TDC's DNL under mismatch (after three recorded attempts), relock from
standby at every corner, and jitter in the model. The model bench's relock
figures above (0.528, 0.576 and 0.920 µs) hold only with the decks' 1 ns
logic output delay; with the logic's own 0.49 ns it reads 2.0 µs (a lower
bound) at tt and fast and 1.84 µs at slow. The logic bench's wakes on the
transistor DCO's fits reach 0.82, 0.76 and 1.51 µs at tt, slow and fast
(model; logic bench at commit 15ebdbb, the logic notes). The logic's flow is not
built yet. Each stands in `signoff/pending` with its figure and the run
that gave it. The DCO's drift at fixed codes, several times its budget, and
its gain's change with temperature are behind the relock misses.

The crossings of supply and temperature that the corners leave out were run
once (`make crossings`, schematic; the design notes' table). At ss, 1.14 V
and −40 °C FINE's gain is a third of nominal and its reach falls short of
an AIF step, and the logic bench's cold starts there (case
`cold_slow_cold`) still miss the loop gain after tuning at most centres.
A cold start with G0 at 0.22 G* and A at 162 LSB (case `g0_0p22_a_high`)
ends in search_fail and never locks: there is no clock until a standby and
a wake start a new search. The tuning now reads a low G0 again with a wider
ramp and keeps A within FINE's half range, while the DAC's law, the cause,
stays open after three recorded attempts (failure notes, DCO core and
coil). The crossing and the other findings there stand in `signoff/pending`.

The lock transient of the whole transistor loop and its cycle table
(schematic, tt) are in `doc/plots/lock_transient.png` and
`doc/loop_results.md`; the phase noise by source at tt (model estimate) is
`doc/plots/phase_noise.png`. Each names the run it comes from. Design notes:
`doc/design.md` (block conventions, the model bench) and `doc/logic.md`
(the logic's sequences and registers). Design failures met so far, with
cause and fix: `doc/failures.md`. The review table, each finding with its
severity, fix, covering test and status: `doc/design_review.rst`.

## Commands

    make          # the main job: the whole transistor loop at tt, its lock-transient plot and results
    make test     # the tests: RTL benches and reset test, connectivity, the measurements' tests, then `signoff run`

`make` sets up what it needs (a Python virtual environment with matplotlib
under `build/`) and runs the loop through the sign-off's bench runner (about
85 minutes of one core). `make test` ends in `signoff run` on each
configuration in `signoff/`: the PLL's (the dco, tdc, model, settle and
inlock benches at tt, slow and fast, the TDC also over 30 mismatch samples at
tt, the 40-cycle loop at tt and the logic bench once) and the DCO core's
(DRC, LVS, and its swing deck on the extracted core at each corner). The sign-off serves its runs
in the order of the specification's rows; the Makefile starts 40 runs
at once (`-j 40`, `SIGNOFF_JOBS`, of 47 runs), the two whole-loop runs at tt (loop, and
inlock with its FINE step) at normal priority and every other run at the
lowest, so that the two longest keep a core each from the start (no figure
depends on it). `.ci/run` installs the Debian packages the tests use,
prints the pending list, calls `make test` and prints its own time. The
clean-clone CI run of commit 66d30d2 took 41 minutes on 8 cores (CI allows
120); its cost is the pending item `ci-time`.

Longer sweeps are make targets whose results are recorded in the design
notes, failures too: `make blocks CORNER=tt|slow|fast` (÷2, ÷16 and retime,
bias, output buffer), `make drift` (the DCO's temperature drift at fixed
codes) and `make crossings` (the dco, tdc and bias benches at each crossing
of 1.14 and 1.26 V with −40 and 125 °C, for each process corner). A bench
run alone takes such a crossing as `CORNER=slow VDD=1.14 TEMP_C=-40`.

## Tools the project needs

- the IHP SG13G2 process kit (`$PDK_ROOT/ihp-sg13g2`), with its ngspice models;
- ngspice (45, with XSPICE d_cosim and the Icarus bridge ivlng);
- OpenVAF (the model's Verilog-A DCO and dividers);
- Icarus Verilog (the logic in d_cosim and the RTL benches); Verilator lints;
- Magic (the DCO core's layout script and its extraction) and KLayout's
  Python module (`$PYTHON_EXE`, for the resistor marker and the layout
  picture); the sign-off runs the kit's KLayout DRC deck and Netgen;
- `signoff`, the project's sign-off command. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that all that fails is
  on the pending list, `signoff/pending`.

## Layout

`spice/` blocks (one hand-written subcircuit each), `layout/` the DCO
core's Magic script and the steps that turn its GDS into the simulated
netlist (`make layout`), `rtl/` logic, `model/`
behavioural loop, `benches/` Tcl drivers of plain ngspice decks, `signoff/`
the sign-off configuration (the locked limits and the project's benches) and
the pending list, `doc/` design notes (`design.md`, `logic.md`), the review
table (`design_review.rst`), the design-failure notes (`failures.md`) and
plots, `tests/` the project's own tests and planted faults.
