# andeye model

The model is a statistical eye of the eight coupled data wires and the forwarded clock, built
from the route's per-unit-length table and the block runs of one corner. It also gives the
codes that centre a slice, a virtual lane that the logic trains on one ck250 cycle at a time,
and a replay of the transistor lane's exact stimulus, measured as the lane measures it. Every
rate it prints is an estimate under the noise and jitter listed below.

## Channel and responses

`channel.py` reads `channel/route.toml` through `channel/gen_ladder.py` and places the wires
in a row (d0 d1 d2 d3 ck d4 d5 d6 d7). Neighbouring data wires couple through cm, and the
clock is screened, so it couples to nothing. Each wire has c to ground with its neighbours
grounded, as in the ladder. The line is solved exactly per frequency in its modes. Because
there is no mutual inductance, the real eigenvectors of the Maxwell matrix are the modes at
every frequency. The micro-bumps (series R and L, then the landing pad's C on the route side)
and the line are scikit-rf Networks, cascaded into one 2N-port. Any number of wires and any
row with screened wires can be built with `channel.row(names=..., screened=...)`.

`response.py` terminates each near end with a 40 ohm open-circuit driver and the
transmitting die's 200 fF, and each far end with `pad.cap_ff` (200 fF without params). It
returns the pulse and step responses of every wire to every driver, at the pad and at the
slicer input, on a 1 ps grid. The window is 32.768 ns, long enough for the CTLE's slow tail to settle. The channel is evaluated up to
100 GHz and set to zero above. The run fails when a response has not settled to 1e-4 of
its peak in the window's last tenth. The CTLE's transfer is interpolated in dB and
unwrapped phase against log f. It is `gain_dc` at DC and falls as one pole placed at its
last frequency above that. The driver's symbol is one UI with 50 ps linear edges.

## Block runs of the clock path

`model/blocks.py` runs the decks of `benches/blocks/` and two halves of the dline bench's deck
at the corner, eight at a time, and writes `params.json`. A finished run is kept in a store
(`build/blocks`, or `ANDEYE_BLOCK_STORE`, which `make test` sets) under a key of its deck, the
project files it includes, the corner's header, the kit and simulator files, and the
subcircuits it reaches in the netlist. The model and lane benches of a corner and a planted
fault's copy take a run from the store when their key matches, and wait for a run another
bench has started; `params.json` marks each run taken (`taken_from_store`). `make test` empties
the store first, so CI runs every deck once. For the clock path:

| run | what it holds | what the model takes |
|---|---|---|
| `clock_path_a`, `clock_path_b` | the dline bench's deck, codes 0 to 31 and 32 to 63, one every 4 ns after a 30 ns lead-in, the pad clock at 48/52 | each bank's phase at every code (`clock.rise_ps`, `clock.fall_ps`), from the last edge 2.6 ns or more after the code moved |
| `clock_jitter_0` .. `clock_jitter_28` | one rotator code each, 130 ns, every pad edge moved by a 10 ps, 100 MHz sinusoid | the jitter-transfer delay (`clock.jitter_delay_ps`), fitted over ten cycles after a 30 ns lead-in, and the duty error with the trim settled |
| `clock_vdd` | code 32 at vdd -30 mV and +30 mV, 34 ns each | `clock.ps_per_mv` |

A code step turns the rotator's output within one cycle, and the limiter's 1.2 ns coupling
reads the part-cycle as an offset for the next two edges (up to 12 ps at ss); from 2.6 ns on
an edge is within about 2 ps of its settled phase. The limiter's duty trim settles over tens
of ns, longer than the 4 ns a code gets in the stepping runs. The duty therefore comes from the held runs, repeated every 32 codes (the
rotator's weights repeat there with the sign turned), and each bank's phase is moved by half
the difference between the stepping run's duty and the settled one, since the trim moves both
edges alike. `clock.phase_inl_ps` is the larger integral error of the two settled tables from
their straight lines. A bank clock's pulse under 300 ps or over 700 ps after the path's first
10 ns fails the run, and so does a settled phase table that does not rise at every code.

## Statistical eye

Run it on a block run's parameters:

    python3 -m model.stateye RUN/params.json

For each data wire, `distribution.py` builds the distribution of the victim's own cursors
(the main one excluded) and of every aggressor's cursors at each 1 ps phase of one UI. Each
cursor multiplies an independent equiprobable PAM4 symbol (two binary parts of 2/3 and 1/3).
The distribution is formed as the product of cosines in the characteristic function, with
the Gaussian noise exact. The thresholds sit at each eye's vertical 1e-12 centre at its
best phase, quantised through the DAC table. `centre.py` places the mean of the two banks'
sampling instants at the centre of the six slicers' jittered 1e-12 window. It uses the
first centred point that the rotator's 64 codes reach with two codes to spare at either end;
the sampling phase at a code comes from the phase table of the block runs.
`stateye.py` reports each slicer's opening: twice the smaller side of the 1e-12 run about
its bank's instant, less half a delay step on each side. The bank's instant is the mean
moved by half the bank-to-bank displacement.

| assumption | value |
|---|---|
| target | BER 1e-12 |
| noise | `ctle.noise_mv_rms`, and 1.0 mV rms for a slicer (assumed), added in power |
| trip error against every eye | 2.5 mV residual offset after trim (offset bench worst 2.41 mV at ff), and half of `slicer.memory_mv` |
| jitter | 5 ps rms white on data, 5 ps rms on clock, 10 ps rms common with a 100 MHz first-order spectrum |
| edge sigma | sigma^2 = 5^2 + 5^2 + 2 x 10^2 x (1 - exp(-2 pi 100 MHz s)), s = abs(dtau - UI/2) before the instant and dtau + UI/2 after it, dtau = the jitter-transfer delay at the code (`clock.jitter_delay_ps` at codes 0 to 28, linear between them and repeating every 32 codes) less `ctle.delay_ps` |
| bank displacement | `clock.duty_ps[k]`, the duty error with the limiter's trim settled and the bench's 48/52 clock at the pad, signed (bank O late when positive) |
| delay quantisation | half the larger adjacent step of either clock table at the chosen step, each side |
| cursors below 5 uV | summed and charged against the eye |

The report also gives the opening with the two 10 ps terms taken as independent (15.8 ps an
edge) and with the spacings of dtau = 1 UI. The time in one UI is split per slicer into
ISI and crosstalk, random jitter, bank shift and step. The DAC and clock-path tables are
printed compactly. `stateye.evaluate()` returns all of it as a dict, with the worst
opening in `opening_ui` and its place in `worst`.

## Codes

    python3 -m model.centre RUN/params.json

This command prints the six threshold codes and the delay step (binary, and its Gray code
for the pins) for the transistor lane's victim. They come from the lane's own channel:
three coupled wires and the clock on its own route. `centre.lane_codes()` returns the same
as a dict with the expected dtau. An `offsets_mv` argument moves each slicer's code by its
own offset.

## Virtual lane

```python
from model import centre, params, vlane
p = params.load("RUN/params.json")
codes = centre.lane_codes(p)
lane = vlane.VirtualLane(p, seed=1, offsets_mv=None, gain_scale=1.0, clock_table=None,
                         supply_mv=0.0, divider_state=0, first_bank="e")
lane.set_codes(codes["thresholds"], codes["delay_step"])
bits = lane.cycle()            # 24 bits: q_e0_0..3, q_e1_*, q_e2_*, q_o0_*, q_o1_*, q_o2_*
lane.sent_levels(), lane.expected_bits()
```

Each cycle samples eight consecutive symbols, two a clock period. Bank E's sample comes
first, as in demux4, unless `first_bank="o"`. `divider_state` 0 to 3 moves the cycle by
two symbols a state. The slicer input is the sum of the step responses of every edge on
the victim and its two PRBS7 aggressors. The aggressors start from the states in
`tests/cases/lane_stimulus.toml`. The jitter follows the processes of
`benches/stimulus.py` (the common low-pass recursion through every boundary and clock edge
in time order, and white jitter per edge), drawn from `seed`. The CTLE noise is common to a
sample's three slicers, and each slicer adds its own noise. A sampling instant is the clock
edge's launch plus the clock wire's delay to the pad, `rise_ps[k]` or `fall_ps[k]`, and
`aperture_ps`. A supply offset shortens the path by `ps_per_mv` a millivolt. A code write
takes effect at the next cycle, and each DAC then settles first order with `thdac.tau_ns`.
A slicer leans towards its last decision by half of `slicer.memory_mv`.
`vlane.load_offsets(path, case)` reads six offsets of a named case from a TOML file.
`vlane.line_table(params, range_ui)` stretches the clock table to a line of 1.2 or 2.5 UI.
A cycle must take well under a millisecond. `tests/test_model_vlane.py` measures it and
prints the time.

`lane.drift(clock_ps, dac_scale)` moves every clock-path delay by `clock_ps` and scales every
DAC output about 0 mV from the present cycle on (the logic bench's temperature drift).

The logic is closed around the virtual lane by `model/rtl.py`, which verilates `logic/*.sv`
into a shared library under `build/rtl/` (one folder for each hash of the sources) and drives
it through ctypes. `model/training.py` trains it at a corner, as the lane bench does:

```python
from model import params, training
p = params.load("RUN/params.json")
result = training.train(p)     # thresholds, delay_step, status flags, cycles
```

| call | what it does |
|---|---|
| `rtl.Logic()` | builds if needed and loads the logic, with por_n and rst_n low |
| `Logic.reset(cycles, power_on=True)` | holds rst_n (and por_n) low for some cycles |
| `Logic.step(bits, write=None)` | one ck250 cycle with the 24 slicer bits and an optional register write |
| `Logic.read(addr)`, `Logic.write(addr, value)` | register access |
| `Logic.thresholds()`, `Logic.delay_step()`, `Logic.status()` | the codes at the pins and the status word |
| `rtl.Loop(lane, logic)` | the logic around a virtual lane; `run(cycles, until)`, `write`, `read` |

A code that the logic drives takes effect in the lane from the next cycle. The loop counts
delay changes of more than one step in `delay_jumps`.

## Replay

    python3 -m model.replay RUN/params.json [--thresholds 36,64,92,36,64,92 --step 14]

The replay rebuilds the lane's run from `benches/stimulus.py` with the lane's seeds, symbol
count and start-up, and measures it with `eye.py`. `eye.py` holds the lane's measurement as
plain functions. Sampling instants are the clock's pad crossings plus the clock table and
the aperture. Decisions at the DAC table's trip points lock to the sent pattern, and the
eye heights, widths and dtau follow as in `benches/lane.py`.

## Tests

`python3 -m pytest -q tests/test_model_*.py` runs them in about 25 s. They check the
following:

- a single-pole channel's pulse and step against their closed form;
- the route's loss and crosstalk at 1 GHz;
- ngspice on `channel/route3.sp` against the 3-wire network, within 0.3 % of the victim's
  peak and 1.5 % of the crosstalk's peak;
- Q = 7.034 against 1e-12;
- the edge sigma at zero and at long spacing;
- a main-cursor eye opened by jitter alone;
- worst picks in both orders;
- every way that a params.json can be garbled;
- the eye measurement on known waveforms;
- the virtual lane's decisions, settling, delay, offsets and cycle time;
- the replay's superposition.

The whole module's eye must finish within 30 s.

`model/standin.py` writes a params.json from the datasheet's tt figures with a one-zero,
two-pole CTLE. The tests use it, and you can use it to try the model before the block runs
exist. It is not a block run.
