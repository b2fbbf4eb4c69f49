# Review table

The project's review table: each finding of the design review of the plan
(R1 to R9, P1 to P3, in the design review's section "Findings" and "Found
while writing the plan"), and the test or run that covers it. "Not yet"
names the issue of the plan that brings the part the test needs. A second
review of the plan (cases 1 to 5) follows, each case with what was run and
what it showed.

## Design review of the plan

| finding | what it guards | test or run that covers it | status |
|---|---|---|---|
| R1 loop-gain tuning rails GCB | G0 at GCB = 0, s from G*/G0, measured k table | the `model` bench's loop_gain at every corner; a logic-bench sweep of native G0 from 0.3 to 2.5 G* | not yet: logic and model issue (no tuning in this build) |
| R2 tuning ramp out of TDC range | symmetric ±ΔN ramp, fit over \|e\| ≤ 13 | logic-bench cases at G0 = 2.5 G* and Δt = 9 ps; loop_gain at fast | not yet: logic and model issue |
| R3 count tears by a divider cycle | count from the Johnson state's advance | logic bench with J skewed against REF, samples across the wrap | not yet: logic and model issue (j0-7 reach the logic; the count is not built) |
| R4 wake landing and loss of lock on wake | retime on either CK2 edge (psel), one 250 ps correction, I held while saturated, loss of lock masked | part: `tests/rtl/tb_logic.sv` (wake restarts the divider from the stored pre and psel, the release edge's own sample left out, acquisition from the first unsaturated sample, no loss of lock while acquiring); `leeway_retime` has both edges (`benches/div.tcl`); the landing correction and the model's relock sweep over start phase and ÷2 state: not yet, logic and model issue |
| R5 a rail in AIC taken as search_fail | rails hand on; search_fail only at all three rails | logic bench with the centre ±9 % off, and with an unreachable target | not yet: logic and model issue |
| R6 GCB moves FINE's lock code | re-centre AIF after tuning | model cold start ends with FINE within 128 ± 48; logic-bench case at GCB 0 and 15 | not yet: logic and model issue |
| R7 CK2 and bias ports did not connect | ck2p/ck2n into ÷16, ck2c to retime, each bias output to its consumer, en_tdc | `tests/connectivity.tcl` (every net of `leeway_pll` on two or more pins, every instance with its subcircuit's port count), in `make test`; the transistor loop run (bench `loop`) | covered |
| R8 range target below the ±9 % spread | ≥ 3.55 to 4.55 GHz at typical with wire loads, dividers over the whole range | bench `dco` at every corner (fmin_ghz, fmax_ghz, the typical span against the plan); `benches/div.tcl` over the range at each corner | covered by runs; see the results for what is met |
| R9 cold-start budget summed to 16.1 us | bias 1.0, DCO 0.13, search 6.0, acquisition 2.0, tuning 1.2, lock 2.0 | the model's cold_lock at every corner, with the breakdown | not yet: logic and model issue |
| P1 mid-tread error fails jitter | e = code − 15.5 | `tests/rtl/tb_filter.sv` (e2 = 2 code − 31 against the equations); the transistor loop runs the mid-rise error; the jitter row (model, real quantizer) | part: the row is not yet (model issue) |
| P2 nominal gains relock too slowly | acquisition schedule: I held while saturated, 8 cycles Kp doubled with I held, 24 with Kp doubled, then nominal | `tests/rtl/tb_filter.sv` (the schedule against its reference), `tests/rtl/tb_logic.sv`; the transistor loop acquires with it; relock at every corner | part: the relock row is not yet (model issue) |
| P3 latency moves the bandwidth | one REF cycle of latency | `tests/rtl/tb_filter.sv` (FINE at edge k+1 from the sample of edge k); bandwidth at every corner | part: the bandwidth row is not yet (model issue) |

## Second review of the plan (cases 1 to 5)

Cases found by reading the plan and the specification. Each was taken with
the shortest run that shows it; where the part is not built, its rule is in
the part's description and the case is on the pending list.

| case | in our words | run | what it showed | status |
|---|---|---|---|---|
| 1 bang-bang bandwidth in lock | with the mid-rise error, any small error gives e = ±0.5, so in lock the loop tracks small phase modulation far above 3 MHz; a large-step bandwidth measurement would pass the row | `model/response.tcl` (model, tt: REF phase modulation, loop locked) | held: 1 ps of modulation at 8 MHz is tracked (+1.2 dB); 10 ps at 3 MHz gives −8 dB, so the figure depends on amplitude | still open, listed; the bandwidth and peaking rows will be measured in lock with about 1 ps of modulation, and the offset dither comes with the model issue |
| 2 FINE cannot follow temperature drift | the coil's resistance rises with temperature and pulls the tank down by more than FINE reaches, so a link that warms up loses lock | `benches/drift.tcl` (schematic, DCO at fixed mid codes, tt process, 27, 125 and −40 °C) | held: at FINE 128 the DCO moves −45.7 MHz from 27 to 125 °C and −50.3 MHz from 27 to −40 °C, against FINE's reach of ±15.5 MHz at 27 °C, ±7.6 MHz at 125 °C and ±22 MHz at −40 °C | still open, listed; tracking by AIF steps with an equal offset of I, and a lock-then-ramp temperature bench, come with the logic and model issue |
| 3 relock after a temperature change in standby | codes stored hot and woken cool leave a few MHz that I absorbs too slowly for 0.6 µs | not run: the relock bench is the model's | not built yet | listed; the relock bench will store at one temperature and wake at another; the I-held phase and the loading of I from the mean FINE are in the design notes' rules for the parts still to build; a model attempt at the load of I is in the design-failure notes (whole loop) |
| 4 search ends outside FINE's reach | a count two high can reject the right CAP code and leave AIF short of the target by more than FINE reaches, with search_fail low | `benches/dco.tcl` (FINE reach at GCB 0 at each corner) | part: FINE reaches ±10.1 MHz at tt, ±19 MHz at fast, only ±4.07 MHz at slow (the rule asks ±7 MHz); the search is not built | not built yet, listed with the slow reach as unmet; the search will hold AIF at code 1 during the CAP search and raise search_fail whenever the final count is outside FINE's reach |
| 5 standby during calibration | a standby mid-search or mid-tuning stored unfinished codes, and a wake trusted them | `tests/rtl/tb_logic.sv` (standby during the cold start, then wake) | held for the first logic; fixed: a codes-valid flag set by a finished calibration (in this issue: by lock) and cleared by reset; a wake without it runs the cold start; I is kept only while locked | fixed |
