# andeye

andeye is a PAM4 receive slice for chiplet-to-chiplet links across a silicon interposer. It runs
single-ended at 2 GBd (4 Gb/s a wire) with a half-rate forwarded clock, in IHP SG13G2 1.2 V CMOS.
A module is eight data wires and one clock wire over about 5 mm of interposer route. The
forwarded clock rides its own copy of the route, so it carries most of the data's common jitter;
the slice samples each data eye with that clock, and the correlated jitter cancels in the eye.
The sampling phase is set by a rotator that interpolates quadrature phases of the 1 GHz clock,
so the code moves the phase while the common jitter reaches the slicer after the path's group
delay alone; a short switched-load vernier behind it trims a wire's phase below one rotator
step. The bench drivers put the same seeded low-pass jitter on the data and the clock, and the
lane prints the phase it samples at and the clock-to-data delay difference of the jitter (dtau).

```
 din_pad --[pad_esd]--+--[ctle]--outp/outn--+--[slicer e0]--[demux4]--q_e0[3:0]
                      |     ^ ref (rppd     |--[slicer e1]--[demux4]--q_e1[3:0]    (6 slicers:
                      |       divider+cmim) |--[slicer e2]--[demux4]--q_e2[3:0]     e0 e1 e2 on ck_e,
                      |                     |--[slicer o0..o2]--[demux4]--q_o*      o0 o1 o2 on ck_o)
                      |      [thdac] x6 -- thp/thn into each slicer (code 7 bits each, from logic)
 clk_pad --[pad_esd]--[clkrx]--I,Q--[rotator]--[limiter]--[dline]--[clkgen]--ck_e, ck_o, divided
                                       ^ 6 bits (Gray)     ^ ck_e   ^ 3 bits   clocks, ck250
 q_*[23:0] + ck250 --> logic (training, PRBS checkers, registers) --> codes, payload words
```

Every leaf is a hand-written SPICE subcircuit in `ip/` on the kit's devices (sg13_lv MOS,
rppd, cap_cmim, ESD diodes), with the reason for each size beside it; `ip/rx_slice.sp` wires
them. The route is the project's own coupled RLGC ladder (`channel/`). The contract between the
blocks (levels, common modes, timing, loads) is `doc/interfaces.md`.

## Results

Each figure names its run and says where it comes from: the transistors, with the six slicers
as the extraction of their drawn layout (`layout/slicer.py`) and every other block as its
schematic (junction areas and estimated wire loads), the route model, or the model (`model/`, a
statistical eye built from block runs of the same corner; its rates are estimates under the
specification's noise and jitter, listed in `doc/model.md`). A run is `signoff sim
signoff/andeye.toml BENCH --corner C`; "CI" is the whole `signoff run signoff/andeye.toml` of
`.ci/run` on a clean clone of commit a516872, and every figure below is from that run unless
it names another. The slicer is now a two-stage comparator, the DAC's rows are measured with
the bank's six slicers on the data nets driven by pad_esd and the CTLE, and the CTLE holds its
common mode to the DAC's with a two-stage amplifier. The thdac and lane benches on 361c55b
(`signoff sim`) gave the same figures as the CI run.

| row (locked limit) | tt | ss | ff | run | from |
|---|---|---|---|---|---|
| lane symbol errors, 127 symbols or more, on the logic's codes (0) | 0 of 128 | 0 of 128 | 0 of 128 | lane, CI | extracted slicer |
| worst inner eye height at the slicer input (>= 35 mV; stretch 50 at ss) | 80.4 mV | 81.6 mV | 86.2 mV | lane, CI | extracted slicer |
| worst inner eye width at the thresholds in use (>= 0.45 UI) | 0.636 UI | 0.564 UI | 0.634 UI | lane, CI | extracted slicer |
| energy, clock path charged to one wire (<= 4 pJ/bit at tt) | 1.565 pJ/bit | 1.327 | 1.838 | lane, CI | extracted slicer |
| opening of the worst eye at an estimated 1e-12 (>= 0.2 UI) | 0.305 UI | 0.255 UI | 0.329 UI | model, CI | model |
| model against transistors, eye height (<= 20 %) | 15.7 % | 9.7 % | 16.5 % | lane, CI | model and extracted slicer |
| model against transistors, eye width (<= 20 %) | 2.5 % | 3.6 % | 1.0 % | lane, CI | model and extracted slicer |
| channel loss at 1 GHz (2.9 to 3.1 dB) | 3.000 dB | | | channel, CI | route model |
| channel far-end crosstalk at 1 GHz (-30.5 to -29.5 dB) | -30.00 dB | | | channel, CI | route model |
| pad capacitance at 1 GHz (180 to 220 fF) | 199.3 fF | 201.8 fF | 197.5 fF | pad, CI | schematic |
| DAC step at the slicer input, the bank's six slicers on the data, the CTLE driving (<= 5 mV) | 4.650 mV | 4.406 mV | 4.897 mV | thdac, CI | extracted slicer |
| DAC reach up / down, carried from the trips of codes 112 and 16 (>= 150 mV) | 292.0 / 296.0 mV | 276.3 / 280.7 mV | 307.6 / 310.3 mV | thdac, CI | extracted slicer |
| delay step: the sampling phase's largest step between rotator codes (<= 40 ps) | 21.8 ps | 24.2 ps | 20.4 ps | dline, CI | schematic |
| delay range: the sampling phase over the 64 codes (>= 500 ps) | 983 ps | 983 ps | 983 ps | dline, CI | schematic |
| threshold error after trim, mismatch samples at tt (<= 12 mV) | 2.39 mV (worst of six samples) | | | offset, CI | extracted slicer |
| raw offset, six samples (reported) | -36.0 to +65.7 mV, 39.0 mV sample sigma | | | offset, CI | extracted slicer |
| slicer alone: wrong or late decisions at +-2.5 mV (0) | 0 | 0 | 0 | slicer (signoff/slicer.toml) | extracted slicer |
| failed checks of the logic bench, loops closed around the model (0) | 0 of 32 cases | | | logic, CI | RTL and model |
| unknown output bits after reset, Icarus (0) | 0 | | | logic, CI | RTL |
| beyond-reach level timed out and flagged (1) | 1 | | | logic, CI | RTL and model |
| failed checks of the firmware bench (0) | 0 of 13 cases | | | firmware, CI | C, RTL and model |
| firmware saw the time-out flag (1) | 1 | | | firmware, CI | C, RTL and model |
| routed logic: setup / hold slack at the slow and fast corners (>= 0), violations (0), derate (>= 5 %) | slow +0.215 / +0.305 ns, fast +0.965 / +0.119 ns; 0; 5 % | | | flow, CI | routed logic, OpenRCX |

The logic and firmware benches ran on the model's block runs of tt, ss and ff committed in
`tests/cases/` (from `signoff sim signoff/andeye.toml model` at each corner on d2afd2c, the
blocks of 26e516b, with the vernier's table from its own bench at each corner). The logic's
delay pins come from flops: on the kit's cells, 144 of 144 phase and vernier steps toggle one
pin (`make logic-gates`, CI).

The forwarded clock's path, which sets how much of the common jitter cancels. The pad clock
reaches the rotator through clkrx's quadrature pair; the rotator's code moves the phase, and the
common jitter reaches ck_e after the path's group delay alone:

| figure (project rows and figures) | tt | ss | ff | run | from |
|---|---|---|---|---|---|
| dtau at the centred point: clock edge to the data edge it samples | 900 ps | 1089 ps | 758 ps | model, CI | model (block runs) |
| dtau measured in the lane | 904 ps | 1081 ps | 762 ps | lane, CI | extracted slicer |
| opening with the jitter's 10 ps terms independent / at dtau = 1 UI | 0.189 / 0.333 UI | 0.155 / 0.295 UI | 0.197 / 0.349 UI | model, CI | model |
| jitter-transfer delay less the CTLE's, worst of codes 0 to 28 (project rows: <= 500 ps tt, <= 700 ps ss) | 925 ps, unmet | 1136 ps, unmet | 790 ps | model, CI | model (block runs) |
| sampling phase's integral error, settled (project row phase_inl, <= 20 ps) | 8.0 ps | 8.6 ps | 6.6 ps | model, CI | model (block runs) |
| bank duty error with the code held (project row bank_duty, <= 5 ps) | 1.2 ps | 1.0 ps | 0.65 ps | model, CI | model (block runs) |
| sampling phase's sensitivity to supply at code 32 | 0.86 ps/mV | 1.33 ps/mV | 0.55 ps/mV | model, CI | model (block runs) |

The long switched-load line that this path replaces sampled at dtau = 2 / 3 / 2 UI and left
the opening at ss at 0.163 UI. The rotator path samples at 1.8 / 2.2 / 1.5 UI, over the
architecture's jitter-delay budget, but its even phase steps and its settled duty error of about
1 ps meet the opening at every corner. The attempts at a shorter path are in
`doc/failures.md` (The rotator clock path: the jitter-transfer delay).

The lane's codes are found by the logic itself. Its SystemVerilog (`logic/`, described in
`doc/logic.md`) is built by Verilator into a shared library and trained, one ck250 cycle at a
time, on the model's virtual lane of the corner; the transistor lane then runs on the codes it
found, the rotator's code and the vernier's trained code among them. The firmware (`firmware/`,
`doc/firmware.md`) brings the slice up through the register map on the same harness.

| trained codes (lane, CI: training on the model of the corner) | tt | ss | ff |
|---|---|---|---|
| thresholds e0 e1 e2 / o0 o1 o2 | 34 63 95 / 34 63 95 | 31 64 96 / 31 64 97 | 36 63 92 / 36 64 92 |
| rotator code (Gray pins) / vernier code (Gray pins) | 31 (16) / 3 (2) | 16 (24) / 2 (3) | 43 (62) / 1 (1) |
| ck250 cycles to train | 22,666 | 23,680 | 23,702 |

![training and a mission-mode re-centring at tt](doc/training_trace.png)

Block figures against their architecture budgets are in `doc/datasheet.md`, with the crossed
corners. Plots: the route's loss `doc/channel_loss.png`, its pulse responses
`doc/channel_pulses.png`, the bathtub of the worst slicer at each corner `doc/bathtub.png`
(the model runs above), the eyes of the lane runs above `doc/lane_eye_tt.png`,
`doc/lane_eye_ss.png` and `doc/lane_eye_ff.png`, the training trace above (the logic
bench's tt case on the committed block runs), and the slicer's layout `doc/slicer_layout.png` (`doc/slicer_layout.md`).

![the lane's eye at tt, extracted slicer](doc/lane_eye_tt.png)

![bathtub of the worst slicer, tt / ss / ff](doc/bathtub.png)

The lane is a short run: 128 symbols (256 bits) compared at one corner; it proves no low error
rate. Its jitter is the bench's: 10 ps rms common with a 100 MHz first-order low-pass on every
wire and the clock, 5 ps rms independent on each, clock duty 48/52. The model's error rates are
estimates at 1e-12 with the specification's jitter (5 ps rms on data and clock, 10 ps rms
common with a 100 MHz first-order spectrum, 2 % duty) and the noise it prints.

What is not met or not built yet stands in `signoff/pending`, which CI prints: the clock path's
jitter-transfer delay against the architecture's budget (the project's rows jitter_delay_tt and
jitter_delay_ss), the rotator path at the crossed corners, the crossed-corner misses, and the
architecture budgets still missed. Design failures met on the way are in `doc/failures.md`;
the design reviews' findings and the runs that answer them are in `doc/design_review.rst`.

## Commands

    make lane      # the lane at the typical corner: block runs, model, training, every block as transistors, replay
    make test      # what CI runs: the ladders rebuilt and checked, own tests, the whole sign-off, the pending list

`.ci/run` installs the Python packages the scripts import (`requirements.txt`: NumPy, SciPy,
scikit-rf, matplotlib, pytest) and runs `make test`, which also synthesises the logic with yosys
(`make logic`, which fails on a latch), draws the slicer (`make layout`), and runs both
sign-offs: `signoff/andeye.toml` (the lane and every row) and `signoff/slicer.toml` (the slicer
alone: DRC, LVS, extraction and slicer_decisions). Other targets: `make lane-quiet` (the same
lane with both neighbours still, design-review R5), `make lane-behav` (the lane on the
behavioural stand-ins of `benches/behav/`, for the deck, decode and compare alone), `make plots`,
`make blocks` (the benches with no locked row, at every corner) and `make crossed` (each
block's shortest bench at the crossed corners of `benches/crossed.toml`, outside CI).

The project needs, on the machine: `signoff` (the project's sign-off), ngspice 45 with OSDI, the
IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog, Yosys with read_slang, gcc and
g++, Python 3.11, GNU make and git.

## Sign-off

`signoff run signoff/andeye.toml` judges every row of the specification's locked limits
(`signoff/andeye.limits.toml`, an equal copy of the lock) at the typical, slow and fast corners,
plus the planted faults of `tests/faults/`; `signoff run signoff/slicer.toml` judges the drawn
slicer alone against `signoff/slicer.limits.toml`. The last line of each is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`; `make test` accepts PASS or OPEN and fails on anything else. The present verdicts
(`.ci/run` on a clean clone of a516872 with an empty HOME, which passed in 23 minutes 21 s and
134 CPU minutes on eight cores) are SIGNOFF OPEN for the lane's configuration (spec 29 of 31
items, the two open being the project's jitter-delay rows; goals 2 of 2; all three planted
faults caught) and SIGNOFF PASS for the slicer's. Earlier runs took 33 minutes 40 s and 194 CPU
minutes (cccabd3) and 37 minutes 24 s and 219 CPU minutes (26e516b); the machine's speed moves
CPU minutes by a tenth or more between runs.
The release check (`--release`) is
recorded in `doc/datasheet.md` with the run it was made on; it ends SIGNOFF FAIL for the lane's
configuration on jitter_delay_tt and jitter_delay_ss alone. No release is cut.

## Files

| folder | what |
|---|---|
| `ip/` | the leaf blocks, one subcircuit a file, and `rx_slice.sp` |
| `model/` | the statistical eye, virtual lane and replay (Python, NumPy, scikit-rf), the Verilated logic's harness and training; `doc/model.md` |
| `logic/` | the training logic, one SystemVerilog module a file; `doc/logic.md` |
| `firmware/` | the bring-up firmware in C; `doc/firmware.md` |
| `channel/` | the route's per-unit-length table, the ladder generator and its generated ladders, the loss plot script |
| `benches/` | plain ngspice decks (channel, pad, ctle, thdac, slicer, offset, clkrx, rotator, limiter, vernier, dline, dline_step, demux), the block runs' decks (`blocks/`), the model, lane, logic and firmware scripts, the Icarus reset test, the bench drivers, behavioural stand-ins, the crossed corners |
| `tools/` | generators and their switch-level decoder checks (the rotator's and the vernier's netlists), the PRBS checker's masks |
| `layout/` | the slicer's klayout.db script; `doc/slicer_layout.md` |
| `flow/` | the logic's OpenROAD flow (configuration, constraints, script) |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | own tests (pytest), `cases/` own inputs (seeds, start states), `faults/` planted test bugs |
| `doc/` | datasheet, interfaces, the model's guide, review table, failure notes, plots |
