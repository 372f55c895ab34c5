# andeye datasheet

Every figure names its run: `signoff sim signoff/andeye.toml BENCH --corner C` on the commit
given (written BENCH, C below), or "CI", the whole `signoff run signoff/andeye.toml` of `.ci/run`
on a clean clone of the commit given (26e516b for the lane, model, logic and clock path;
303683f in sections whose blocks the rotator clock path left unchanged). A figure
from the transistors is from the schematic blocks (junction areas and estimated wire loads)
where it says schematic; in the lane and in the model's block runs the six slicers are the
extraction of the drawn slicer (`layout/slicer.py`, `doc/slicer_layout.md`) and the other blocks
stay schematic. A figure from the model (`model/`, described in `doc/model.md`) is an estimate
from the block runs of that corner, under the noise and jitter it states. Corners: tt 1.20 V
27 C; ss 1.14 V 105 C, res and cap wcs; ff 1.26 V -20 C, res and cap bcs.

## Summary

| figure | tt | ss | ff | row | from |
|---|---|---|---|---|---|
| lane symbol errors, on the logic's codes | 0 of 128 | 0 of 128 | 0 of 128 | 0 in >= 127 | extracted slicer (lane, 361c55b) |
| worst inner eye height / width | 80.4 mV / 0.636 UI | 81.6 mV / 0.564 UI | 86.2 mV / 0.634 UI | >= 35 mV / >= 0.45 UI | extracted slicer (lane, 361c55b) |
| opening of the worst eye at an estimated 1e-12 | 0.305 UI | 0.252 UI | 0.329 UI | >= 0.2 UI (stretch 0.3) | model (model) |
| model against transistors, height / width | 15.7 / 2.5 % | 9.7 / 3.6 % | 16.5 / 1.0 % | <= 20 % each | model replay (lane, 361c55b) |
| slicer alone, wrong or late decisions at +-2.5 mV | 0 | 0 | 0 | 0 | extracted slicer (slicer, signoff/slicer.toml) |
| logic bench failures / firmware bench failures | 0 / 0 | | | 0 / 0 | RTL and model (logic, firmware) |
| dtau at the centred point | 900 ps | 1077 ps | 758 ps | budget: jitter delay less CTLE's <= 500 / 700 ps | model (model) |
| sampling phase's step / range over the rotator's 64 codes | 21.8 / 984 ps | 24.2 / 983 ps | 20.4 / 984 ps | <= 40 ps / >= 500 ps | schematic (dline) |
| clock path's sensitivity to supply, code 32 | 0.86 ps/mV | 1.33 ps/mV | 0.55 ps/mV | <= 1.5 ps/mV at tt | model (block runs) |
| energy per bit, the clock path charged to one wire | 1.565 pJ | 1.327 pJ | 1.838 pJ | <= 4 pJ at tt | extracted slicer (lane, 361c55b) |

Runs: the CI run of 26e516b (`.ci/run` on a clean clone, empty HOME), every bench at its corners,
except the rows marked 361c55b: the lane bench on 361c55b at each corner (`signoff sim`).

## Lane (benches/lane.py; PRBS7 Gray PAM4 through pads and the 5 mm route, two PRBS7 neighbours)

The lane makes the block runs of its corner, builds the model, trains the Verilated logic on the
model's virtual lane of that corner (`model/training.py`), runs every leaf as transistors on the
codes that the logic found (rotator and vernier codes among them), and then replays the same stimulus
through the model. With the extracted slicer in all six places:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 | 128 / 0 | >= 127 / 0 |
| inner eye heights low / mid / high at the sampling instant | 86.8 / 93.9 / 80.4 mV | 81.6 / 94.8 / 82.3 mV | 91.6 / 98.6 / 86.2 mV | worst >= 35 mV (stretch 50 at ss) |
| inner eye widths low / mid / high at the thresholds in use | 0.636 / 0.656 / 0.638 UI | 0.564 / 0.626 / 0.616 UI | 0.634 / 0.676 / 0.656 UI | worst >= 0.45 UI |
| the model's replay: worst height / width | 93.0 mV / 0.620 UI | 89.5 mV / 0.584 UI | 100.4 mV / 0.628 UI | |
| height / width error of the replay against the transistors | 15.7 / 2.5 % | 9.7 / 3.6 % | 16.5 / 1.0 % | <= 20 % each |
| energy per bit, clock path charged to this wire | 1.565 pJ | 1.327 pJ | 1.838 pJ | <= 4 pJ at tt |
| dtau measured / expected from the trained code | 904 / 899 ps | 1081 / 1077 ps | 762 / 758 ps | |
| codes trained by the logic: thresholds e0 e1 e2 / o0 o1 o2; rotator code (Gray pins); vernier code (Gray pins) | 34 63 95 / 34 63 95; 31 (16); 3 (2) | 31 64 96 / 31 64 97; 16 (24); 2 (3) | 36 63 92 / 36 64 92; 43 (62); 1 (1) | |
| time: block runs, model and training, transistor lane, replay | 62, 7, 311, 0 s | 52, 6, 316, 0 s | 75, 8, 334, 1 s | |

Runs: the lane bench on 361c55b (`signoff sim signoff/andeye.toml lane --corner tt,ss,ff -j 3`),
the three corners side by side on eight cores, with the block runs other than the DAC table taken
from the store of `model/blocks.py` that an earlier lane run of the same circuits had filled. The eyes in
`doc/lane_eye_tt.png`, `doc/lane_eye_ss.png` and `doc/lane_eye_ff.png` are replotted from
the lane.raw of those runs (`benches/lane.py --from-raw`). Bench jitter: 10 ps rms common with a 100 MHz
first-order low-pass on every wire and on the clock, 5 ps rms independent on each; clock duty
48/52. A lane run compares 128 symbols (256 bits) after 28 ns of start-up, which the limiter's
trim needs: it shows a working lane, not an error rate. The eye is read at the sampling instant:
the bank clock's crossing of vdd/2 plus the slicer's aperture delay (slicer bench). Energy counts
the slice's supply and both 50 uA bias currents over the compared window, the whole clock path
charged to this one wire; with the clock path shared by eight wires it is lower.

## Model (model/, the `model` bench)

The statistical eye of the eight data wires and the clock at an estimated 1e-12, from the block
runs of each corner. Jitter as the specification sets it: 5 ps rms white on data and on clock,
10 ps rms common with a 100 MHz first-order spectrum, correlated through each edge's spacing from
dtau (the clock path's jitter-transfer delay at the code less the CTLE's), and the banks
displaced by the path's duty error measured with the bench's 48/52 clock at the pad. Noise: the
CTLE's (from its block run) and 1 mV rms assumed for the slicer; 2.5 mV of residual offset after
trim and half the slicer's memory come off each eye.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| opening of the worst of the three eyes over both banks | 0.305 UI | 0.252 UI | 0.329 UI | >= 0.2 UI (stretch 0.3) |
| worst slicer | d1 e0 (low eye) | d1 e0 | d1 e0 | |
| the same with the two 10 ps terms independent (15.8 ps an edge) | 0.189 UI | 0.152 UI | 0.197 UI | printed |
| the same at dtau = 1 UI | 0.333 UI | 0.292 UI | 0.349 UI | printed |
| dtau at the chosen code | 900 ps | 1077 ps | 758 ps | |
| edge sigma early / late, bank E | 10.82 / 12.36 ps | 11.45 / 12.77 ps | 10.23 / 11.99 ps | |
| chosen rotator code | 32 | 16 | 11 | |
| jitter-transfer delay less the CTLE's, worst code | 925 ps | 1136 ps | 790 ps | project rows: <= 500 ps tt, <= 700 ps ss (unmet) |
| phase integral error, settled / duty error held | 8.0 / 1.2 ps | 8.6 / 1.0 ps | 6.6 / 0.7 ps | project rows: <= 20 ps / <= 5 ps |

Runs: the model bench of the CI run of 26e516b. The bathtub of the worst slicer at each corner
is `doc/bathtub.png`; the pulse responses of an inner wire to itself and to its neighbours are
`doc/channel_pulses.png` (both from `python3 -m model.plot` on the model runs of 0a1b99a and
99c4909, part of `make plots`; the openings there are 0.306 / 0.248 / 0.330 UI). The long delay line that the rotator replaced gave 0.252 / 0.163 / 0.271 UI at tt /
ss / ff (CI of 303683f).

The planted fault `tests/faults/ctle_zero_tenfold.patch` (the CTLE's zero at 4.3 GHz instead of
430 MHz) is judged by the row opening in CI: the patched copy opens 0.100 to 0.136 UI, under 0.2 at all three corners, so the fault is caught (CI of 26e516b; the copy takes the block runs that its patch leaves unchanged from the store, and runs the CTLE's own).

## Logic and firmware (logic/, firmware/, the `logic` and `firmware` benches)

The logic is described in `doc/logic.md` (ports, registers, training and mission mode) and the
firmware in `doc/firmware.md`. Both benches run the Verilated logic around the model's virtual
lane, one ck250 cycle at a time, with the block parameters of `tests/cases/model_params_*.json`
(the model bench's block runs at tt, ss and ff with the drawn slicer and the rotator clock
path, committed: from `signoff sim` of the model bench on d2afd2c, with the vernier's table
from `signoff sim signoff/andeye.toml vernier` at each corner). The virtual lane
carries the bench's jitter (10 ps rms common with a 100 MHz first-order spectrum, 5 ps rms on
each wire and on the clock, duty 48/52), the CTLE's noise and 1 mV rms on each slicer.

| figure | result | row | run |
|---|---|---|---|
| failed checks, 32 cases | 0 | logic_failures, 0 | logic |
| unknown output bits after a power-on reset (Icarus, 40 cycles, every register) | 0 | logic_reset, 0 | logic |
| beyond-reach level: timed out, unreachable, the other five trained | 1 | logic_unreachable, 1 | logic |
| failed checks of the firmware, 13 cases | 0 | firmware_failures, 0 | firmware |
| the firmware saw the time-out flag and left that slicer alone | 1 | firmware_unreachable, 1 | firmware |
| cells after yosys synthesis | 9,308 | | `make logic` |
| delay pins from a flop / steps that toggle one pin, phase 0 to 63 to 0 and vernier 0 to 7 to 0, on the kit's cells | 9 of 9 / 144 of 144 | | `make logic-gates` |
| ck250 cycles to train (tt, ss, ff) | 22,566 / 22,670 / 25,645 | | lane (training step), runs of the Lane section |

The logic bench's cases: the tt, ss and ff block parameters, gain 0.8 and 1.2, lines of 1.2 and
2.5 UI and the ff corner's own 1.2 UI line, a 66 mV (3 sigma) offset on e1 and on e2 (also at
gain 1.2, where e2 is clipped), the clock dividers in all eight start states, a level beyond
the DAC's reach (400 mV on o0), a supply step of -30 and -60 mV and a drift (clock path 40 ps
later, DAC scaled by 0.97) in mission mode, probes at the eye's edges, and a functional and a
soft reset in the middle of training. Each case checks the trained codes against the model's
own centre for the same gain, offsets, line and supply: thresholds within 3 codes, the mean
sampling instant within 0.1 UI modulo one UI, 2,000 cycles of payload with no slicer error,
re-centring within 16 burst periods, 4 clean cycles after every burst, and no delay step of
more than one code. The register and firmware repairs added the logic cases
rst_after_training_ss, rst_after_training_ff and manual_mission_-70mv, and the firmware cases
rst_pulse_ss, rst_pulse_ff, manual_mission_-70mv_tt, dwell_1024 and dwell_4092; the logic on
the rotator added ss_supply_to_end, tt_skew_0, tt_skew_+10ps, outer_e0_+25mv and
outer_o2_-25mv (`doc/logic.md`, `doc/firmware.md`). Runs: the logic and firmware benches of
the CI run of 26e516b (logic: 32 cases in 307 s on 4 workers, build 1c583130; firmware: 99
checks in 13 cases, 253 s). The firmware's drift case steps the supply by what moves the clock path 157 ps at
the corner's sensitivity: -183 mV at tt, which moves the instant 0.263 UI.

| codes trained on the model of the corner | tt | ss | ff |
|---|---|---|---|
| lane runs of the Lane section: thresholds e0 e1 e2 / o0 o1 o2 | 34 64 94 / 34 63 95 | 32 63 97 / 31 64 97 | 36 64 92 / 36 63 93 |
| the same runs: rotator / vernier codes | 31 / 2 | 47 / 4 | 42 / 3 |
| logic bench, case tt / ss / ff_own_line: thresholds | 33 63 94 / 34 63 94 | 32 63 97 / 32 63 97 | 37 63 93 / 36 64 92 |
| the same run: rotator / vernier codes | 31 / 2 | 16 / 1 | 42 / 4 |
| the model's own centre | 34 64 94, 32 | 31 64 97, 16 | 36 64 92, 11 |

The model's centre is one of two points a UI apart; the logic keeps the one in codes 16 to 47,
so 47 at ss and 42 at ff sit 31 codes, about one UI (32 codes), from the model's 16 and 11. After a -60 mV supply step at tt, mission mode moved the rotator from code 31 to code 28,
the model's centre at that supply, 9.3 ps away once settled, and the thresholds stayed within
3 codes. The training trace of the tt case is `doc/training_trace.png`.

## Slicer layout (layout/slicer.py, signoff/slicer.toml)

The two-stage slicer (an integrator and an nmos latch reset low, with its buffers and output
latch) is drawn by `layout/slicer.py` (`make layout`) with the kit's PCells, mirror-symmetric
about the input pairs' axis, in two tiers. `doc/slicer_layout.md` gives the floorplan and every
net's wiring; `doc/slicer_layout.png` is the drawing.

| figure | tt | ss | ff | row | run |
|---|---|---|---|---|---|
| DRC / LVS / extraction | clean / 31 devices match / runs | | | | signoff run signoff/slicer.toml on 75fab7f |
| size, area | 16.60 x 15.51 um, 257 um^2 | | | | the same |
| wiring capacitance, all nets / lq, lqb / xn, xp | 31.6 fF / 3.500, 3.499 fF / 2.139, 2.139 fF | | | | the same |
| wrong or late decisions at +-2.5 mV after full-scale decisions of the other sign | 0 | 0 | 0 | 0 | the same |
| slowest settling past vdd/2 at q and qb after the sampling edge | 355 ps | 505 ps | 254 ps | within 800 ps | the same |

The planted fault `tests/faults/slicer_layout_tail_via.patch` leaves out the Via1 that joins the
input pairs' sources to the tail; LVS finds the tail net split.

## Flow (flow/)

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow (`make flow` into
build/flow); the bench `flow` runs it in its own folder and times the routed database at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, one corner a session, with the
project's constraints (`flow/constraint.sdc`: ck250 at 4 ns, port budgets from the tree's mean
arrival, a 5 % derate early and late) and OpenRCX's parasitics.

| figure | value | row |
|---|---|---|
| setup / hold slack at the slow corner | +0.215 / +0.305 ns | slack_slow (>= 0) |
| setup / hold slack at the fast corner | +0.965 / +0.119 ns | slack_fast (>= 0) |
| detailed-routing violations left | 0 | route_violations (0) |
| derate early and late | 5 % | flow_derate (>= 5 %) |
| cells after synthesis (slow library) / utilisation of the core, final | 13,030 / 35 % (placed at 30 %, placement density 0.45) | |
| run time, four threads | 933 s, routing 494 s | |

Figures from the flow bench of the CI run of 26e516b, the logic on the rotator. The bench
counts detailed-routing violations only: the antennas that the run's own step repairs are not a
figure, and no bench reads the ORFS antenna report afterwards. A read takes two cycles: hold
bus_addr over two rising edges (`doc/logic.md`); the constraints give the read data two cycles.

## Release check

You cut a release only when `signoff run CONFIG --release` passes; it admits nothing in
`signoff/pending`. Its run on a clean clone of commit 60ca36b (empty HOME, eight cores):

| configuration | verdict | spec | faults | open items |
|---|---|---|---|---|
| signoff/andeye.toml | SIGNOFF FAIL (exit 1) | 29 of 31 items, 2197 s | 3 of 3 caught, 228 s | jitter_delay_tt (924.6 ps against 500), jitter_delay_ss (1136 ps against 700): the project's rows on the architecture's jitter-delay budget; every locked row met |
| signoff/slicer.toml | SIGNOFF PASS (exit 0) | 2 of 2 | 1 of 1 caught | none |

The two-stage slicer's release check, `signoff run signoff/slicer.toml --release` on fa794d3:
SIGNOFF PASS (DRC, LVS, extraction, spec 2 of 2, the layout fault caught; area 257.47 um^2).
The lane configuration's release check was not run again on it: a whole run takes over half an
hour, and the session's last CI run of fa794d3 was still running; its rows still pending are
listed in `signoff/pending`.

## Clock path (clkrx, rotator, limiter, dline as the vernier, clkgen)

Runs: the dline and model benches of the CI run of 26e516b (`.ci/run`, clean clone); `signoff
sim signoff/andeye.toml BENCH --corner tt,ss,ff` of the dline_step and limiter benches on
commit 0a1b99a (the same blocks); the clkrx bench on
115bbbd (the clkrx of today), and at ss_cold through `benches/crossed.toml`; the rotator and
vernier benches on c3352de (both unchanged since). clkgen's figures are the demux bench's of
the CI run of 303683f (clkgen is unchanged). Every figure is from the schematic blocks.

| figure | tt | ss | ff | budget or row | run |
|---|---|---|---|---|---|
| largest phase step between adjacent rotator codes, either bank | 21.8 ps | 24.2 ps | 20.4 ps | row <= 40 ps; 25 ps | dline |
| smallest such step, code stepped every 4 ns | 12.2 ps | 11.2 ps | 12.4 ps | | dline |
| range over the 64 codes | 984 ps | 983 ps | 984 ps | row >= 500 ps; one period | dline |
| integral error from a straight line, code stepped every 4 ns, either bank | 8.7 ps | 10.6 ps | 7.7 ps | | dline |
| the same with the trim settled, either bank | 8.0 ps | 8.6 ps | 6.6 ps | <= 20 ps (project row phase_inl) | model |
| duty error 2.6 to 4 ns after each code write, worst code | 3.8 ps | 4.9 ps | 3.7 ps | | dline |
| duty error with the code held (codes 0 to 28, the 48/52 pad clock) | 1.2 ps | 1.0 ps | 0.7 ps | <= 5 ps (project row bank_duty) | model |
| jitter-transfer delay pad to ck_e, worst of codes 0 to 28 | 940 ps | 1154 ps | 804 ps | | model |
| the same less the CTLE's delay | 925 ps | 1136 ps | 790 ps | <= 500 ps tt, <= 700 ps ss (project rows; unmet) | model |
| sampling phase's sensitivity to supply at code 32 | 0.86 ps/mV | 1.33 ps/mV | 0.55 ps/mV | <= 1.5 ps/mV at tt | model |
| code stepped 0 to 63 to 0, bits skewed: extra / missing / runt edges of ck_e and ck250 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 | dline_step |
| clkrx: third harmonic I / Q at the rotator's input | 1.45 / 2.32 % | 1.63 / 2.11 % | 1.74 / 2.64 % | <= 3 % (R24) | clkrx |
| clkrx: Q against I phase / amplitude balance | 90.9 deg / 0.02 % | 89.4 deg / 0.02 % | 90.0 deg / 0.09 % | 90 +- 3 deg / +-5 % | clkrx |
| clkrx: I amplitude / common mode below vdd | 174 / 242 mV | 156 / 257 mV | 183 / 230 mV | | clkrx |
| clkrx: least tail headroom / group delay / power | 284 mV / 310 ps / 1.33 mW | 233 mV / 312 ps / 1.19 mW | 348 mV / 298 ps / 1.50 mW | >= 150 mV (R34) / 150 ps / | clkrx |
| clkrx at ss_cold: least tail headroom / third harmonic / phase | | 185 mV / 2.12 % / 89.8 deg | | >= 150 mV (R34) | clkrx, crossed |
| rotator: step / integral error, clean quadrature | 16.0 / 1.26 ps | 16.7 / 2.03 ps | 16.4 / 1.86 ps | | rotator |
| rotator: amplitude / common mode / least tail headroom / power | 209 to 239 mV / 0.95 V / 377 mV / 0.41 mW | 199 to 224 mV / 0.88 V / 313 mV / 0.36 mW | 216 to 248 mV / 1.01 V / 451 mV / 0.48 mW | | rotator |
| rotator: glitches over the code sweep | 0 | 0 | 0 | 0 | rotator |
| limiter: duty error of ck_e / ck_o, trim settled | 3.3 / 4.9 ps | 3.3 / 6.2 ps | 1.8 / 2.8 ps | 5 ps | limiter |
| limiter: settling after a step of the input's second harmonic / after the clock starts, supply already up | 14.5 / 25.5 ns | 18.7 / 19.7 ns | 25.4 / 20.4 ns | 80 ns after a code write (R23) | limiter |
| limiter: group delay / least tail headroom / power | 186 ps / 314 mV / 0.46 mW | 208 ps / 259 mV / 0.37 mW | 157 ps / 399 mV / 0.62 mW | / >= 150 mV / | limiter |
| vernier: step / range / code-0 delay / duty error | 4.7 / 28.6 / 79.6 / 0.94 ps | 6.2 / 37.9 / 112.4 / 0.68 ps | 3.6 / 22.8 / 57.9 / 0.42 ps | <= 10 ps ss / >= 1.2 rotator steps ff / <= 120 ps ss / <= 2 ps | vernier |
| clkgen insertion, in to ck_e | 161 ps | 222 ps | 121 ps | 100 ps | demux, CI of 303683f |
| clkgen ck_e against ck_o skew / duty error | 2.0 / 2.4 ps | 1.8 / 2.5 ps | 1.7 / 1.7 ps | 5 ps | demux, CI of 303683f |

The dline bench steps the rotator's code through all 64 values while the clock runs, one code
every 4 ns after a 30 ns lead-in, with the vernier at step 4, and takes each bank's phase from
the last edge that comes 2.6 ns or more after the code's write. The edges before it are not
settled: the limiter's 1.2 ns coupling reads the rotator's part-cycle step as an offset, which
moves the next two edges by up to 12 ps at ss. The limiter's trim settles over tens of ns, so
the duty read 4 ns after a code write is not the duty the lane samples with: the model takes the duty
from its block runs that hold codes 0 to 28 for 130 ns (repeated every 32 codes, where the
rotator's weights repeat with the sign turned), and moves each bank's phase by half the
difference. The limiter bench drives the limiter from a stand-in rotator (1 GHz, 200 mV, 4 %
second harmonic whose phase steps every 40 ns) into the vernier and clkgen; it starts from its
operating point, so its settling counts from the clock starting with the supply already up.
After a supply ramp from zero the trim is not settled within 30 ns. ck_o's 6.0 ps at ss
in that bench is over the 5 ps budget; in the whole path the model's held runs read 1.0 ps. Read
0.8 to 2 ns after each write, as the bench did before, the phase at ss fell 0.4 ps from code 7
to 8 (`doc/failures.md`); the logic waits 80 ns after a write before it counts.

## Crossed corners (benches/crossed.toml, `make crossed`, outside CI)

Each block's shortest bench at the crossings that the specification's ranges allow. The locked
corners stay tt, ss and ff; these runs show where a block leaves its budget between them. You
run them all with `make crossed`, which calls `signoff sim benches/crossed.toml pad ctle thdac
slicer clkrx rotator limiter vernier dline demux --corner C -j 2` for the six corners.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot_low | ff | 1.14 V | 105 C | bcs |
| ss_fast_rc | ss | 1.14 V | 105 C | bcs |
| ff_slow_rc | ff | 1.26 V | -20 C | wcs |
| sf_hot_low | sf | 1.14 V | 105 C | typ |
| fs_hot_low | fs | 1.14 V | 105 C | typ |

The runs behind the table, each `signoff sim benches/crossed.toml BENCH --corner C`:

| bench | commit | what was simulated |
|---|---|---|
| pad | 5b14ead | the pad as in the product |
| ctle | df2a780 | the CTLE with its two-stage common-mode amplifier |
| thdac | 361c55b | the DAC under test with its bank's five other slicers and their DACs on the data nets, driven by pad_esd and the CTLE |
| slicer | 75fab7f | the two-stage slicer as extracted from its layout |
| clkrx, rotator, limiter, vernier, dline, dline_step, demux | dbfffcf and 5b14ead | the rotator clock path as merged |

The thdac and ctle benches also run at a seventh corner, ff_hot_high (ff, 1.26 V, 105 C, bcs),
which takes in fast transistors at the high supply and the hot end together (`signoff sim
benches/crossed.toml thdac ctle --corner ff_hot_high`): DAC step 4.944 mV, reach 309.9 /
310.5 mV (361c55b); CTLE common mode 0.7863 V, peaking 2.75 dB, DC gain -1.07 dB, compression
4.0 / 0.36 / 6.7 %, power 1.92 mW (df2a780).

The limiter bench stops at ss_cold on its own check (settling 32.7 ns after the clock starts,
against its 31 ns window); the values marked "(copy)" come from a copy of that deck which runs on past the check,
not from the bench. The model's block runs and the lane were not run at the crossed corners.
Bold marks a miss against the row or budget in the last column.

| bench | figure | ss_cold | ff_hot_low | ss_fast_rc | ff_slow_rc | sf_hot_low | fs_hot_low | row or budget |
|---|---|---|---|---|---|---|---|---|
| pad | capacitance at 1 GHz (fF) | 198.8 | 202.0 | 201.0 | 199.3 | 201.8 | 202.3 | row pad_cap 180 to 220 |
| pad | series R x C (ps) | 7.41 | 6.45 | 6.42 | 7.43 | 6.87 | 6.88 | < 10 (budget) |
| ctle | DC gain (dB) | 0.249 | -1.15 | -1.36 | 0.452 | -0.810 | -0.722 | 0.8 to 1.2 (-1.94 to +1.58 dB) |
| ctle | peaking at 1 GHz (dB) | **3.55** | 2.68 | **2.46** | **3.95** | 2.99 | 3.12 | 2.5 to 3.5 (R5) |
| ctle | compression, low eye (%) | 8.00 | 4.78 | 8.51 | 4.46 | 6.05 | 4.55 | <= 10 |
| ctle | compression, middle eye (%) | 0.218 | 0.361 | 0.370 | 0.280 | 0.300 | 0.312 | <= 10 |
| ctle | compression, high eye (%) | 3.25 | 6.24 | 3.20 | 4.05 | 3.63 | 5.14 | <= 10 |
| ctle | output common mode (V) | 0.7132 | 0.7116 | 0.7132 | 0.7870 | 0.7125 | 0.7118 | 0.625 vdd: 0.7125 / 0.7875 |
| ctle | input capacitance (fF) | 16.4 | 15.7 | 14.7 | 17.6 | 15.4 | 16.0 | <= 20 |
| ctle | power (mW) | 1.34 | 1.58 | 1.57 | 1.63 | 1.44 | 1.44 | <= 3 |
| thdac | DAC step / reach up / reach down, bank on the data, the CTLE driving (mV) | 4.31 / 268.6 / 273.5 | 4.44 / 278.3 / 280.9 | 4.37 / 274.1 / 278.2 | 4.88 / 307.2 / 310.0 | 4.41 / 276.8 / 280.9 | 4.44 / 279.1 / 282.2 | rows <= 5, >= 150; goal 270 |
| slicer | latch time constant (ps) | 26.7 | 25.2 | 33.9 | 17.2 | 29.7 | 28.9 | <= 50 (R33) |
| slicer | 1 mV resolved / 5 mV resolved (ps) | 333 / **290** | 250 / 208 | 361 / **305** | 184 / 156 | 301 / **252** | 304 / **256** | < 450; 250 budget |
| slicer | clock-to-q (ps) | **496** | **317** | **503** | 247 | **397** | **404** | 300 budget |
| slicer | aperture (ps) | 69.9 | 24.4 | 51.5 | 22.9 | 40.8 | 29.7 | reported |
| slicer | wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkrx | third harmonic at I (%) | 0.987 | 2.15 | 2.19 | 0.888 | 1.86 | 1.83 | <= 3 (R24) |
| clkrx | third harmonic at Q (%) | 2.12 | 2.69 | 2.7 | 2.07 | 2.4 | 2.4 | <= 3 (R24) |
| clkrx | Q against I phase (deg) | 89.8 | 90.0 | 89.9 | 89.8 | 90.7 | 90.7 | 90 +- 3 |
| clkrx | I/Q amplitude balance (%) | 0.0773 | -0.0385 | -0.116 | 0.229 | -0.0175 | 0.0258 | +-5 (R24) |
| clkrx | least tail headroom (mV) | 185.1 | 321.0 | 235.3 | 345.8 | 255.9 | 298.5 | >= 150 (R34) |
| clkrx | group delay (ps) | **323.0** | **293.7** | **292.5** | **320.3** | **306.5** | **306.1** | 150 aimed (budget_clkrx_delay, open) |
| clkrx | input capacitance (fF) | 5.36 | 5.6 | 5.3 | 5.67 | 5.33 | 5.48 | <= 10 |
| clkrx | power (mW) | 1.13 | 1.35 | 1.22 | 1.47 | 1.24 | 1.3 | <= 1.5 |
| rotator | largest step, clean quadrature (ps) | 16.3 | 16.6 | 16.4 | 16.1 | 16.6 | 16.6 | path <= 25 (budget), row 40 |
| rotator | integral error, clean (ps) | 1.97 | 1.94 | 1.7 | 1.31 | 1.78 | 1.67 | path <= 20 |
| rotator | largest step, 3 % H3 and 5 % imbalance (ps) | 17.6 | 16.8 | 16.7 | 17.5 | 16.7 | 16.7 | path <= 25 |
| rotator | integral error, distorted (ps) | 5.79 | 5.11 | 4.84 | 5.79 | 4.94 | 4.93 | path <= 20 |
| rotator | glitches over the sweep, clean | 0 | 0 | 0 | 0 | 0 | 0 | 0 (R28) |
| rotator | glitches, distorted | 0 | 0 | 0 | 0 | 0 | 0 | 0 (R28) |
| rotator | least output amplitude (mV) | 209.6 | 194.9 | 180.7 | 237.2 | 193.5 | 200.7 | reported |
| rotator | least tail headroom (mV) | 273.5 | 391.7 | 314.1 | 449.7 | 332.9 | 371.4 | >= 150 (R34) |
| rotator | power (mW) | 0.326 | 0.439 | 0.373 | 0.469 | 0.383 | 0.415 | <= 1.5 |
| limiter | duty error of ck_e, trim settled (ps) | stops; 3.21 (copy) | 4.71 | 2.88 | 2.15 | **5.03** | **5.06** | <= 5 (R23) |
| limiter | duty error of ck_o, trim settled (ps) | stops; **7.5** (copy) | 4.01 | **5.51** | 3.36 | **15.6** | **18.1** | <= 5 (R23) |
| limiter | settling after a second-harmonic step (ns) | stops; 30.7 (copy) | 20.4 | 18.7 | 12.4 | 19.5 | 18.5 | <= 80, 20 ck250 cycles (R23) |
| limiter | settling after the clock starts, supply already up (ns) | stops; **32.7** (copy) | 16.4 | 16.7 | 25.4 | 17.5 | 18.5 | <= 31, the bench's first window |
| limiter | trim overshoot (%) | stops; 22.7 (copy) | 2.49 | 6 | 4.76 | 7 | 7 | reported |
| limiter | limiter least tail headroom (mV) | stops; 174.3 (copy) | 382.1 | 259.6 | 398.0 | 318.4 | 305.5 | >= 150 (R34) |
| limiter | limiter group delay (ps) | stops; 209.9 (copy) | 171.2 | 201.9 | 160.9 | 190.9 | 190.7 | reported |
| limiter | limiter power (mW) | stops; 0.332 (copy) | 0.536 | 0.372 | 0.607 | 0.437 | 0.442 | reported |
| vernier | largest step (ps) | 5.9 | 4.51 | 6.19 | 3.6 | 5 | 5.64 | <= 10 (at ss) |
| vernier | range (ps) | 33.7 | 28.5 | 37.9 | 22.8 | 31.8 | 33.9 | >= 1.2 rotator steps (at ff) |
| vernier | code-0 delay (ps) | 107.4 | 73.2 | 112.4 | 57.9 | 89.5 | 92.0 | <= 120 (at ss) |
| vernier | duty error (ps) | 1.54 | 0.596 | 0.682 | 0.42 | 1.06 | 0.796 | <= 2 |
| vernier | and clkgen, duty error at ck_e, no trim (ps) | 3.46 | 5.73 | 4.71 | 3.58 | 3.49 | 6.55 | reported (the limiter trims ck_e) |
| dline | largest phase step between adjacent rotator codes, either bank (ps) | **26.4** | 20.7 | **26.2** | 19.0 | 22.7 | 21.8 | row delay_step <= 40; budget 25 |
| dline | smallest phase step, either bank (ps) | 8.39 | 11.4 | 9.52 | 11.5 | 10.6 | 12.2 | reported |
| dline | range over the 64 codes (ps) | 986.1 | 982.5 | 978.9 | 985.1 | 984.2 | 982.7 | row delay_range >= 500; one period |
| dline | integral error, code stepped every 4 ns, either bank (ps) | 16.7 | 8.19 | 12.6 | 6.54 | 8.57 | 7.73 | <= 20 (budget; row phase_inl is the model's) |
| dline | bank O less bank E less half a period, 2.6 to 4 ns after each write, worst code (ps) | **6.62** | 3.66 | **7.66** | 4.8 | **8.79** | **8.26** | 5 (R23; the row bank_duty holds each code) |
| dline_step | clock path, code 0 to 63 to 0: extra, missing, runt edges of ck_e and ck250 | 0 | 0 | 0 | 0 | 0 | 0 | 0 (R28) |
| demux | wrong samples | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| demux | samples that differ 1 ns about the edge | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| demux | clkgen ck_e against ck_o skew (ps) | 3.71 | 2.04 | 1.83 | 1.74 | **9.1** | **6.44** | <= 5 |
| demux | clkgen duty error (ps) | 2.43 | 1.57 | 2.54 | 1.72 | 6.01 | 4.37 | reported |
| demux | clkgen insertion, in to ck_e (ps) | **214.9** | **150.1** | **222.1** | **120.6** | **178.2** | **185.8** | 100 (budget_clkgen_insertion, open) |
| demux | load flip-flops setup slack (ps) | 156.9 | 151.8 | 192.3 | 109.2 | 140.9 | 167.7 | >= 100 |
| demux | load flip-flops hold margin (ps) | 122.6 | 234.6 | 109.5 | 289.2 | 174.6 | 180.3 | reported |
| demux | retiming flip-flop setup slack (ps) | 599.6 | 667.9 | 628.4 | 663.1 | 630.7 | 635.2 | >= 100 |

What fails, and why (doc/failures.md gives each attempt):

- **The DAC's reach up at ss_cold** is 268.6 mV, 1.4 mV short of the project's 270 mV goal
  (second review, case 1); the rows hold. The threshold refers 1.04 times thp - thn there
  against 1.07 at ss.
- **The bank clocks' duty and skew at the skewed corners.** With the limiter's trim holding
  ck_e at 50 %, ck_o carries what clkgen's splitter and bank drivers leave: 15.6 / 18.1 ps at
  sf_hot_low / fs_hot_low, and clkgen's skew is 9.1 / 6.4 ps there.
- **The limiter at ss_cold** settles 32.7 ns after the clock starts, with the supply already up,
  and overshoots 22.7 %.
- **The path's largest phase step** is 26.4 / 26.2 ps at ss_cold / ss_fast_rc, at code 0 to 1
  right after the lead-in (row delay_step met).
- **clkrx's group delay, clkgen's insertion and the slicer's timing** stay over their open
  budgets, as at tt, ss and ff.
- **The CTLE's peaking** is 3.55 / 2.46 / 3.95 dB at ss_cold / ss_fast_rc / ff_slow_rc, outside
  2.5 to 3.5 dB: its gm comes from a fixed bias and its degeneration from rppd, which the crossed
  corners push apart. A triode degeneration that tracks the pair's gm (branch wt-ctle16) holds
  2.70 to 3.30 dB at all nine corners, but the lane's operating point failed with it at ss and
  ff, so it is not in the product yet.
- Every locked row that these benches carry holds where measured: pad capacitance, delay step
  and range at all six corners, the DAC rows at five of six.

## Channel (channel/route.toml, benches/channel.sp; the project's own model, tt)

| figure | value | row |
|---|---|---|
| loss at 1 GHz, 40 ohm source, ideal 200 fF at each die, over DC | 3.000 dB | 2.9 to 3.1 |
| far-end crosstalk from one neighbour at 1 GHz | -30.00 dB | -30.5 to -29.5 |
| the same loss with pad_esd as the receiving die (design-review R2) | 2.990 dB tt, 3.009 ss, 2.975 ff | none |
| per wire: L, C, R at DC, Z0, delay | 3.125 nH, 0.855 pF, 245.7 ohm, 60.5 ohm, 51.7 ps | |
| per wire: R at 1 GHz and at 10 GHz (skin branch), loss tangent at 1 GHz | 245.7 ohm, 253.3 ohm, 0.0080 | |
| mutual capacitance a-v and v-b, a-b | 60.6 fF (7.1 % of c), none (the victim screens them) | |
| ladder | 25 sections of 0.200 mm; micro-bump 15 pH, 30 mohm, 10 fF at each end | |

The per-wire values are the table's totals (`totals` in `channel/gen_ladder.py`). The loss and
crosstalk against frequency are drawn in `doc/channel_loss.png` by `python3
channel/plot_loss.py` (part of `make plots`). It runs ngspice `.ac` from 1 MHz to 10 GHz, 50
points a decade, on the circuit of the channel bench with the ideal dies, and takes the DC
reference at 1 Hz. The through curve is 20 log10 |H(f) / H(DC)| of the victim's far pad over its
source, and the crosstalk curve is the victim's far pad with aggressor a driven, on the same
reference. The plot marks the 1 GHz values, which it computes again from its own sweep. It
leaves out the pad_esd copy, which needs the kit's models.

## Blocks

Runs: each block's bench at tt, ss and ff (`signoff sim signoff/andeye.toml BENCH`); the slicer's rows on
the extracted two-stage slicer of 75fab7f, the thdac rows from the thdac bench of 361c55b (the bank's
six slicers on the data, driven by pad_esd and the CTLE), the rows marked df2a780 from the ctle bench
on that commit, the other rows from earlier runs named in `doc/design_review.rst`.

| block | figure | tt | ss | ff | budget or row | run |
|---|---|---|---|---|---|---|
| pad_esd | capacitance at 1 GHz, seen from the pad with the CTLE's input on core | 199.7 fF | 202.1 fF | 198.0 fF | row 180 to 220 | pad |
| pad_esd | series resistor, pad to core at DC | 34.8 ohm | 36.1 ohm | 33.2 ohm | | pad |
| pad_esd | series R x whole C | 6.9 ps | 7.3 ps | 6.6 ps | < 10 ps | pad |
| ctle | DC gain | 0.96 (-0.35 dB) | 0.96 | 0.95 | 0.8 to 1.2 | ctle |
| ctle | peaking at 1 GHz | 3.27 dB | 3.32 dB | 2.91 dB | 2.5 to 3.5 dB | ctle |
| ctle | eye compression low / mid / high | 5.6 / 0.3 / 3.3 % | 6.1 / 0.3 / 3.4 % | 5.7 / 0.3 / 4.3 % | <= 10 % | ctle |
| ctle | output common mode (target 0.625 vdd) | 0.7499 V | 0.7128 V | 0.7871 V | +-25 mV | ctle, df2a780 |
| ctle | delay, L1 to L2 step | 15.0 ps | 17.2 ps | 13.9 ps | | ctle |
| ctle | power, input capacitance | 1.60 mW, 16.0 fF | 1.32 mW, 15.8 fF | 1.94 mW, 16.2 fF | 3 mW, 20 fF | ctle, df2a780 |
| thdac | largest step at the slicer input, the CTLE driving the data | 4.650 mV | 4.406 mV | 4.897 mV | row <= 5 mV (design 4.3 to 4.95) | thdac, 361c55b |
| thdac | smallest step at the slicer input | 4.616 mV | 4.331 mV | 4.844 mV | design 4.3 to 4.95 | thdac, 361c55b |
| thdac | reach up / down at the slicer input (from codes 16 and 112) | 292.0 / 296.0 mV | 276.3 / 280.7 mV | 307.6 / 310.3 mV | row >= 150 mV, goal 270 mV | thdac, 361c55b |
| thdac | threshold at code 64 | +0.088 mV | -0.024 mV | +0.178 mV | | thdac, 361c55b |
| thdac | threshold over thp - thn, codes 0 to 127 | 1.068 | 1.066 | 1.069 | | thdac, 361c55b |
| thdac | power | 85 uW | 68 uW | 104 uW | 150 uW | thdac |
| thdac | DAC alone at DC, step of thp - thn at code 63 to 64 | 4.336 mV | 4.108 mV | 4.557 mV | | thdac, 361c55b |
| thdac | DAC alone at DC, common mode over all 128 codes | 0.62497 vdd | 0.62502 vdd | 0.62493 vdd | 0.625 vdd | scratch DC deck |
| slicer | clock-to-q rise / fall | 318 / 350 ps | 450 / 503 ps | 224 / 247 ps | 300 ps at ss | slicer |
| slicer | resolve 5 mV / 1 mV (lq, lqb vdd/2 apart) | 215 / 252 ps | 305 / 361 ps | 156 / 184 ps | 250 ps at ss / 450 ps | slicer |
| slicer | latch regeneration time constant | 22.6 ps | 33.9 ps | 17.2 ps | <= 50 ps (R33) | slicer |
| slicer | aperture delay after the clock's crossing | 34.7 ps | 51.5 ps | 22.9 ps | | slicer |
| slicer | power at 1 GHz (own supply) | 145 uW | 129 uW | **165 uW** | 150 uW | slicer |
| slicer | clock pin load, and its power from the clock path at 1 GHz | 16.8 fF, 24 uW | 17.2 fF, 22 uW | 12.8 fF, 20 uW | | slicer |
| slicer | memory of the last decision near the trip point, largest | 0.47 mV | 0.66 mV | 0.20 mV | | thdac, 361c55b |
| slicer + thdac | threshold error after trim, worst of the samples measured | 2.37 mV (five of six, c572c66) | not run | not run | row <= 12 mV | offset |
| slicer + thdac | raw offset, six samples (sigma) | -35.1 to +64.0 mV (37.7, 75fab7f) | not run | not run | 8 mV sigma (budget) | offset |
| demux4 | samples wrong at ck250 / setup slack of the retiming flop | 0 / 659 ps | 0 / 628 ps | 0 / 663 ps | 0 / >= 100 ps | demux |
| clkgen + 2 demux4 | power | 0.98 mW | 0.85 mW | 1.12 mW | | demux |
| clkrx, rotator, limiter, dline, clkgen | see Clock path above | | | | | |

The delay code is Gray-coded (c = k xor (k >> 1), c0 the least significant bit); the threshold
code is binary, threshold = (code - 64) x step at the slicer input.

Device count: pad_esd 3 (and a pad-metal capacitor), ctle 34, thdac 82 (x6), slicer 31 (x6),
demux4 84 (x6), clkrx 53, rotator 163, limiter 41, dline 58, clkgen 44: 1,581 devices with
both pads, 1,176 of them MOS (counted from the instance lines of `ip/`).

## demux4 timing (demux bench)

These figures come from `signoff sim signoff/andeye.toml demux --corner C` with one demux4 on
ck_e and one on ck_o, the pattern's d changing 225 / 159 / 270 ps after the edge at tt / ss /
ff, behind the present clkgen.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| errors at the checked ck250 edges (48 samples, t > 8 ns) | 0 | 0 | 0 | 0 |
| samples that differ 1 ns before or after those edges | 0 | 0 | 0 | 0 |
| retiming flip-flop setup time (110 % of clock-to-q) | 41 ps | 72 ps | 37 ps | |
| hold time (a change of d later than this after the edge is ignored) | 39 ps | 49 ps | 3 ps | |
| clock-to-s0 | 120 ps | 166 ps | 87 ps | |
| load flip-flops on ck4, setup slack / hold margin | 154 / 218 ps | 192 / 109 ps | 109 / 289 ps | >= 100 ps setup slack at ss |
| power of the two demux4s | 0.159 mW | 0.141 mW | 0.181 mW | 1.5 mW for six |

One demux4 takes about 0.08 mW, so six take about 0.48 mW at tt.

## What the block benches print

Each block bench prints its figures as `name = number`. The thdac, slicer and offset benches
print no figures and exit with code 1 when a search fails or a decision comes out wrong. The drive and load of each bench are in the interface document,
under Block benches.

| bench | stimulus | figures and their definitions | rows |
|---|---|---|---|
| channel | `.ac` at 1 Hz (the DC reference, where the die capacitors and the dielectric branch are open) and at 1 GHz, from the open-circuit source to the far pad | `loss_db` = -20 log10 \|H(1 GHz) / H(DC)\| with the victim driven; `fext_db` = 20 log10 (\|V_far,victim(1 GHz)\| / \|H(DC)\|) with aggressor a driven and the other sources at 0 behind their 40 ohm; `loss_pad_esd_db` as `loss_db` with pad_esd at the receiving dies | channel_loss, channel_fext |
| pad | operating point, then `.ac` at 1 GHz | `cap_ff` = Im(Y_pad) / (2 pi f) at 1 GHz; `series_r_ohm` = 10 mV over the current of the second pad; `rc_ps` = the two multiplied, the strictest reading of the 10 ps limit | pad_cap |
| ctle | operating point at vcm; DC sweep over the seven level offsets from -200 to +200 mV; `.ac` at 1 kHz and 1 GHz; transient L1 to L2 step | `cm_v` output common mode at vcm; `power_mw` from vdd, bias included; `gain_db` small-signal (outp - outn) / (in - ref) at DC; `peaking_db` = \|H(1 GHz)\| / \|H(DC)\|; `cin_ff` CTLE input at 1 GHz; `comp_low_pct`, `comp_mid_pct`, `comp_high_pct` = 100 (1 - output eye step / (G_small x input eye step)); `delay_ps` from the pad's 50 % to the zero crossing of outp - outn | none |
| thdac | DC table of all 128 codes, then trip points at six codes by transient bisection, the CTLE driving the data | `step_mv` and `step_min_mv` largest and smallest difference of adjacent codes at the slicer input; `reach_up_mv` threshold at code 127; `reach_down_mv` magnitude of the threshold at code 0 (both carried from codes 112 and 16); `zero_mv` trip at code 64; `power_uw` the DAC's own supply, mean over the 128 codes at DC | dac_step, dac_reach_up, dac_reach_down |
| slicer | code 64, data 5 mV each side of the threshold toggling every cycle; an aperture search | `ckq_rise_ps`, `ckq_fall_ps` from clk at vdd/2 to q at vdd/2; `ckq_ps` the larger; `resolve_ps` from clk at vdd/2 to on and op apart by vdd/2, the slower of two decisions; `power_uw` own supply at 1 GHz; `clk_cap_ff` charge from the clock over a rising half cycle over vdd; `clk_power_uw` = clk_cap_ff x vdd^2 x 1 GHz; `errors` wrong decisions among eight (must be 0); `aperture_ps` the effective sampling instant after clk crosses vdd/2 at the pin | none (datasheet and the slicer's budget) |
| offset | six fixed-seed mismatch samples, one run each | `raw_mv` trip of inp - inn at code 64; `trim_error_mv` largest \|trip - target\| of the three trimmed codes; `code_lo`, `code_mid`, `code_hi` trimmed codes for -130, 0 and +130 mV; `err_lo_mv`, `err_mid_mv`, `err_hi_mv` trip less target, signed | trim_error (at most 12 mV), raw_offset (reported) |
| dline | the forwarded clock at 48/52 through the route, pad, clkrx, rotator, limiter, the vernier at step 4 and clkgen (bank loads 145 fF); the rotator's code counts in Gray code, one code every 4 ns after a 30 ns lead-in, in two block runs of `benches/dline.sp` (codes 0 to 31 and 32 to 63) that the model and lane benches of the corner share through the block store; `benches/dline_figures.py` runs them or takes them from the store and joins the two halves | `step_ps`, `step_min_ps` largest and smallest phase step of bank E between adjacent codes; `range_ps` code 63 less code 0; `inl_ps` integral error from a straight line; `duty_ps` worst duty error over the codes, 2.6 to 4 ns after each write | delay_step, delay_range |
| dline_step | the code steps 0 to 63 to 0 one code every 2 ns with its bits skewed 0 to 100 ps, while the clock runs (`benches/dline_step_figures.py`) | `ck_e_extra`, `ck_e_missing`, `ck_e_runts` and the same of ck250 (all must be 0); periods and shortest pulses; `ck250_count_error`; `errors` their sum | none (design-review R28) |
| clkrx | the forwarded clock through one route and pad_esd into clkrx, loaded by the rotator | `h3_i_pct`, `h3_q_pct`, `h2_i_pct`, `h2_q_pct` harmonics at the rotator's input; `iq_phase_deg`, `iq_balance_pct`; `amp_i_mv`, `amp_q_mv`, `cm_mv`; `tail_a_mv`, `tail_b_mv`, `tail_i_mv`, `tail_q_mv` each tail's headroom; `group_delay_ps`; `power_mw`; `cin_ff` | none (R24, R34) |
| rotator | ideal quadrature (then 3 % third harmonic and 5 % imbalance) into the rotator, its code swept while the clock runs, loaded by the limiter | `step_ps`, `step_min_ps`, `inl_ps`; `amp_min_mv`, `amp_max_mv`, `cm_mv`; `settle_ps`, `jump_ps`, `settle_step_ps` after a code write; `glitches`; `duty_change_ps`; `delay_ps`; `tail_min_mv`; `power_mw` | none (R24, R28) |
| limiter | a stand-in rotator (1 GHz, 200 mV, 4 % second harmonic whose phase steps every 40 ns, then 10 ps of 100 MHz phase modulation) into the limiter, the vernier and clkgen | `duty_ck_e_ps`, `duty_ck_o_ps` with the trim settled; `settle_code_ns`, `settle_start_ns` to within 1 ps, `settle_start_2ps_ns`; `overshoot_pct`; `group_delay_ps`; `delay_ps`; `trim_reach_mv`; `tail_mv`; `power_mw` | none (R23, R34) |
| vernier | the vernier alone and in front of clkgen, all eight codes | `step_ps`, `min_step_ps`, `range_ps`, `delay0_ps`, `duty_err_ps`, and the same at ck_e; `power_uw` | none (the vernier's budget) |
| demux | one demux4 on ck_e and one on ck_o behind clkgen, known patterns | `demux_errors`, `window_errors`; `skew_ps`, `duty_err_ps` of ck_e against ck_o; `clk_delay_ps` clkgen's insertion; setup and hold figures of the retiming and load flip-flops; `power_mw` | none (design-review R9, clkgen's budget) |
| model | a command (`benches/model.py`): the block runs of the corner (pad, CTLE transfer, DAC table and settling, slicer aperture through clkgen's driver, the clock path's phase table at every code, its jitter transfer at codes 0 to 28 and its phase at vdd -+ 30 mV), then the statistical eye | `opening_ui` the worst slicer's opening at an estimated 1e-12; `opening_independent_ui`, `opening_dtau_1ui_ui` the same with the jitter's two 10 ps terms independent and at dtau = 1 UI; `dtau_ps`; `sigma_early_ps`, `sigma_late_ps` of bank E; `delay_step` the rotator code chosen; `phase_ps`; `jitter_delay_ps`, `jitter_excess_ps` at the worst code; `phase_inl_ps`; `duty_ps`; `ps_per_mv` | opening; project rows jitter_delay_tt, jitter_delay_ss, phase_inl, bank_duty |
| lane | a command (`benches/lane.py`): the same block runs, the model's codes, the transistor lane, the replay | `symbol_errors`, `symbols`, `eye_height_mv`, `eye_width_ui`, `energy_pj_per_bit`, `dtau_ps` from the transistors; `model_eye_height_mv`, `model_eye_width_ui`, `model_dtau_ps` from the replay; `height_error_pct`, `width_error_pct` the replay against the transistors | lane_prbs, eye_height, eye_width, energy, model_height_agreement, model_width_agreement |

The thdac bench first tabulates thp - thn at all 128 codes at DC, loaded by the slicer's
threshold gates, and the CTLE's DC curve from the pad's level to outp - outn. The data nets are
driven as in the slice: 40 ohm into pad_esd and the CTLE at 0.75 vdd plus the search's level, with
its bank's two other slicers and bank O's three on the same nets at their lane codes, and all six
clocked through clkgen. It then finds the trip at the slicer input at codes 64, 63, 96, 112, 32
and 16 only, because a transient search of all 128 codes does not fit in a minute, and because the
trips of codes 0 and 127 lie beyond the CTLE's swing at fast and at slow cold corners. Each
transient holds four decisions: a level 10 mV below every bound (which must decide 0), the
up-search's probe, a level 10 mV above every bound (which must decide 1) and the down-search's
probe. Each search starts at the level aimed through the CTLE's DC curve, steps out from it,
doubling, until it holds a 0 below and a 1 above, and bisects to 50 uV at the pad. The trip is
outp - outn where ck_e crosses vdd/2, midway between each search's last 0 and last 1, and the
mean of the two searches; their difference, the slicer's memory of its last decision, is echoed
per code. A forced decision that comes out wrong moves the aim 5 mV past it and doubles the
forced margin; a search not done in 30 runs fails the bench. Between the measured codes the
referral trip - (thp - thn) is interpolated linearly, and beyond codes 16 and 112 it continues
the line of the last two measured codes, which gives the table at the slicer input. The step 63
to 64 (the MSB carry) is measured directly, and the carries 31 to 32 and 95 to 96 are the DC step
plus the interpolated referral. The bench writes `thdac_table.txt` (code, thp - thn and
threshold at the slicer input, in mV) in its run folder.

The slicer bench's aperture search steps the data at the slicer input by 40 mV, from 20 mV below
the DAC's DC threshold to 20 mV above it, with a 20 ps linear edge at the source, at a time dr
relative to a rising clock crossing. The cycle before is a whole cycle at the old value, so the
slicer decides old. A step that comes early enough is decided new, and the flip point is
bisected over dr in eight runs from a bracket of -100 to +150 ps, down to 0.98 ps. Each run of
four cycles holds old 0, a rising-step probe, new 1 and a falling-step probe with its own
bisection. The instant runs from clk at vdd/2 at the slicer's pin to the step's midpoint (inp -
inn at the threshold) at the slicer's pins, both measured in the last run, and `aperture_ps` is
the mean of the rising and falling steps, each echoed. The bench's clock is a 50 ps edge through
100 ohm, and a slower clock edge in the lane moves the instant relative to the vdd/2 crossing.
The lane reads the eye height at the clock's crossing plus this delay, and the model takes it as
the slicer's aperture.

The offset bench runs once per mismatch sample, with the kit's mismatch sections (mos, res and
cap) and the sample's seed, so every transistor and rppd of the slicer and its DAC carries its
own draw in every analysis of one run. `raw_mv` comes from a bracket of +-80 mV about zero in
ten bisections (0.16 mV). For each target T of -130, 0 and +130 mV the bench predicts a code
from the raw trip and the DAC's DC slope (codes 0 and 127), refined as codes are measured, and
measures its trip (bracket +-8 mV, seven bisections, 0.13 mV). It then steps one code at a time
towards T (bracket +-3.2 mV about the last trip plus one DC step, six bisections, 0.1 mV) until
two adjacent codes' trips lie on either side of T, and keeps the one nearer T. The trip search
is the thdac bench's. A trip not found in four brackets, or no straddling pair within six
steps, fails the run.
