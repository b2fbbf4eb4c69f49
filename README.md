# Leeway-clockgen

Leeway-clockgen is a 4.0 GHz all-digital PLL, product IP on IHP SG13G2
low-voltage CMOS (1.2 V ±5 %, -40 to 125 °C), that makes the forwarded clock
of a die-to-die link on a chiplet accelerator: it drops the clock in standby
and brings it back, locked, within 0.6 µs. An LC DCO whose gyrator-C active
inductor sets the coarse, fine and tracking frequency (and, through a
gain-control bank, the oscillator gain), a MIM bank for the middle steps, a
CML ÷2 and a TSPC ÷16 from a 125 MHz reference (N = 32), a retiming flop, a
32-stage vernier TDC, and a proportional-integral digital loop filter with an
acquisition schedule. A three-step search and loop-gain tuning come with the
next issue of the plan.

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
No sign-off run has filled this table yet.
<!-- results:end -->

The lock transient of the whole transistor loop (schematic, tt; made by
`make`, which runs `signoff sim signoff/leeway.toml loop --corner tt`) and its
cycle table are in `docs/plots/lock_transient.png` and `docs/loop_results.md`.
What is not met or not built yet, each item with its reason and best figure,
is the pending list `signoff/pending`; CI prints it. Design failures met so
far, with cause and fix: `docs/failures.md`. The review table (each finding
of the plan's design reviews and the test or run that covers it):
`docs/review.md`.

## Commands

    make          # the main job: the whole transistor loop at tt, its lock-transient plot and results
    make test     # the tests: logic benches, R7 connectivity, model lock, then `signoff run`

`make` sets up what it needs (a Python virtual environment with matplotlib
under `build/`) and runs the loop through the sign-off's bench runner (about
85 minutes on one core). `make test` ends in `signoff run` (about 100
minutes on 8 cores: the loop, the DCO at three corners, the TDC at three
corners and 30 mismatch samples). `.ci/run` installs the Debian packages the
tests use, prints the pending list and calls `make test`. Block benches
outside the sign-off: `make blocks CORNER=tt|slow|fast` (÷2, ÷16 and retime,
bias, output buffer) and `make drift` (the DCO's temperature drift at fixed
codes).

## Tools the project needs

- the IHP SG13G2 process kit (`$PDK_ROOT/ihp-sg13g2`), with its ngspice models;
- ngspice (45, with XSPICE d_cosim and the Icarus bridge ivlng);
- OpenVAF (the model's Verilog-A DCO);
- Icarus Verilog (the logic in d_cosim and the RTL benches); Verilator lints;
- `signoff`, the project's sign-off command. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that all that fails is
  on the pending list, `signoff/pending`.

## Layout

`spice/` blocks (one hand-written subcircuit each), `rtl/` logic, `model/`
behavioural loop, `benches/` Tcl drivers of plain ngspice decks, `signoff/`
the sign-off configuration (the locked limits and the project's benches) and
the pending list, `docs/` datasheet material, review table, design-failure
notes and plots, `tests/` the project's own tests, `layout/` and `flow/` for
the issues that draw the DCO core and place the logic.
