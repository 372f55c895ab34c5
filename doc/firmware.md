# andeye firmware

The firmware brings one receive slice up through the logic's register map and keeps it trained.
It is plain C11 in `firmware/andeye_fw.c` with its interface in `firmware/andeye_fw.h`, and it
touches the hardware only through three functions that you hand in: a register read, a register
write and a wait of a number of ck250 cycles. On the bench these are Python callbacks into the
Verilated logic on the virtual lane, and in a product they would be the bus of the host.

You build it as a shared library:

    gcc -std=c11 -O2 -fPIC -shared -o libandeye_fw.so firmware/andeye_fw.c

`benches/firmware.py` does this itself into `build/firmware/` and rebuilds when a source is
newer than the library.

## Interface

You fill a `struct andeye_slice` with the access functions (`io`) and the configuration
(`config`), then call the entry points with it. The slice also carries the results.

| entry point | what it does |
|---|---|
| `andeye_defaults(&config)` | fills the configuration with the values below |
| `andeye_bring_up(&slice)` | soft reset, configuration, training and mission mode |
| `andeye_service(&slice)` | checks that mission mode runs and has not drifted, and retrains when it has to |
| `andeye_burst_cycles(&config)` | the longest mission burst of a configuration, in cycles |
| `andeye_training_polls(&config)` | the status polls that one training is allowed |
| `andeye_result_name(code)` | the short name of a return code, for logs |

| member of `io` | type |
|---|---|
| `context` | `void *`, handed back to every call |
| `read` | `uint32_t (*)(void *context, uint32_t address)` |
| `write` | `void (*)(void *context, uint32_t address, uint32_t value)` |
| `wait` | `void (*)(void *context, uint32_t cycles)` |

| member of `config` | default | meaning |
|---|---|---|
| `dwell` | 64 | symbols a bank counts at each point (multiple of 4, up to 4092) |
| `timeout` | 8192 | cycle limit of one threshold search (up to 65535) |
| `settle` | 24 | wait in cycles after a code write before a count (up to 255) |
| `burst_period` | 2048 | mission-mode burst period in cycles (up to 65535) |
| `probe_margin` | 3 | mission-mode probe margin in codes (up to 255) |
| `ui_codes` | 32 | one UI in delay steps (1 to 63); you must set it from the corner's clock-path table |
| `poll_cycles` | 256 | cycles waited before each status poll |
| `watch_cycles` | 1024 | length of the window in which payload errors are counted |
| `drift_errors` | 4 | payload errors a window may exceed the healthy window's by, plus an eighth of the healthy count |

The bench sets `ui_codes` as `model.training.ui_codes` gives it, 63 steps times 500 ps over the
rising-edge table's range from step 0 to step 63. The rotator's 64 codes span one clock period,
so this is 32 at tt, ss and ff with the parameters in `tests/cases/`.

| result in the slice | meaning |
|---|---|
| `status` | the last status word read |
| `thresholds[6]`, `delay`, `vernier` | codes of e0 e1 e2 o0 o1 o2, the rotator code and the vernier code, as last read at the end of a training or at a service call |
| `unreachable`, `timed_out`, `clipped` | the status fields of the last training, one bit a slicer |
| `flagged` | slicers left alone (unreachable or timed out), kept until the next bring-up |
| `baseline_errors` | payload errors in the window taken right after training |
| `window_errors` | payload errors in the last service window (0 when no window ran) |
| `polls` | status reads of the last call |
| `trainings` | trainings started since the last bring-up |

## Return codes

| code | name | meaning |
|---|---|---|
| 0 | `ANDEYE_OK` | trained, locked and in mission mode; from a service call, no drift seen |
| 1 | `ANDEYE_FLAGGED` | trained and in mission mode, with one or more slicers in `flagged` |
| 2 | `ANDEYE_RETRAINED` | a service call found mission mode stopped or drifted and trained again successfully |
| -1 | `ANDEYE_ERR_ARGUMENT` | a missing access function or a configuration value outside its field |
| -2 | `ANDEYE_ERR_NO_ANSWER` | the configuration did not read back, or a status word had reserved bits set |
| -3 | `ANDEYE_ERR_STUCK` | the sequencer stayed busy after a soft reset or did not finish within its training polls |
| -4 | `ANDEYE_ERR_FAILED` | training ended with the failed bit (no open delay step) |
| -5 | `ANDEYE_ERR_UNLOCKED` | training ended without the locked bit |
| -6 | `ANDEYE_ERR_BURST` | the longest burst of the configuration exceeds half the burst period |

Both entry points check the configuration before they touch the bus, so -1 and -6 come back
with no register read or written. Any other negative code leaves the slice out of mission mode,
and you must call `andeye_bring_up` again before calling `andeye_service`.

## Configuration rules

The configuration registers (dwell, timeout, settle, burst, ui_codes) are written and read back
before every start of a training, in a bring-up and in every retrain alike. The firmware does
not rely on them keeping their values across a reset, because a host cannot tell which reset
the slice last saw, and writing them costs ten bus accesses against a training of tens of
thousands of cycles.

A mission burst must leave at least half of its period to payload. The firmware refuses a
configuration with `ANDEYE_ERR_BURST` when

    2 x (10 x settle + 9 x dwell / 4 + 198) > burst_period

The bracket is `andeye_burst_cycles`, the longest burst in ck250 cycles. A burst is ten
measurement points: the lock check, a high and a low probe at each of the three levels, the
delay's two probes and the return to the trained step. Each point takes `settle` + 7 cycles, the
first nine count for `dwell`/4 cycles each, and the lock check seeds its checkers for 2 cycles.
The delay walks out and back by at most 126 steps, one a cycle.

The firmware polls one training at most `andeye_training_polls` times, `poll_cycles` apart. The
limit is the logic's longest training, T, divided by `poll_cycles` (integer division), plus 2:

    T = 1466 x (settle + dwell / 4 + 7) + 2 x 656 + 6 x timeout + 316

The 1466 points are 9 trials at each of the 64 scan steps and at the placed step (585), 136 for
each slicer (the points after its time-out and its walks up and down of at most 128 codes,
while its search before that is bounded by `timeout` cycles), the 64 rescan steps and the final
check. 656 of them seed their checkers for 2 cycles. The last 316 cycles cover four walks of
the delay across its 63 steps and the changes of phase. A bring-up adds at most 8 polls of its
soft reset.

| dwell | settle | timeout | longest burst | shortest burst period | training polls | bring-up polls |
|---|---|---|---|---|---|---|
| 64 | 24 | 8192 | 582 | 1164 | 469 | 477 |
| 72 | 26 | 12288 | 620 | 1240 | 588 | 596 |
| 1024 | 24 | 8192 | 2742 | 5484 | 1843 | 1851 |
| 4092 | 24 | 8192 | 9645 | 19290 | 6236 | 6244 |

The defaults take 582 of 2048 cycles for a burst. Dwell 1024 is refused at the default period
of 2048 and needs at least 5484 (the bench uses 8192), and dwell 4092 needs at least 19290 (the
bench uses 20480). On the bench the logic's bursts took at most 494 cycles at dwell 64
and 2654 at dwell 1024, and a training at dwell 4092 took 496,166 cycles, which the fixed limit
of 262,144 cycles that the firmware had before would have cut off as stuck.

## Bring-up

`andeye_bring_up` runs these steps.

1. Check the configuration as above.
2. Write soft reset to control and poll status until busy is clear. At most 8 polls are made,
   `poll_cycles` apart.
3. Write dwell, timeout, settle, burst (period and margin) and ui_codes, then read all five
   back. A mismatch means that no logic answers.
4. Write start to control and poll status every `poll_cycles` cycles until busy is clear and
   done or failed is set, for at most `andeye_training_polls` polls. With the defaults a training
   may take 120,064 cycles (about 0.5 ms at 250 MHz) before the firmware gives up.
5. Read the status fields, the six threshold codes and the delay. Every slicer marked in
   unreachable or timed_out is added to `flagged`.
6. Write mission_en, then clear the counts and count payload errors over `watch_cycles` cycles
   as the healthy window (`baseline_errors`).

Every wait is bounded, so a logic that never answers or never finishes ends in a named error
after at most 8 + `andeye_training_polls` status polls, never in a hang. A status word of all
ones has reserved bits set and is caught at the first poll. A bus that reads all zeros fails the
read-back of step 3.

## Service

You call `andeye_service` periodically, for example once every burst period. It reads status
and keeps any new unreachable bit that the mission loop raised. Mission mode counts as running
when all of these hold:

- status shows busy clear, done and locked set and failed clear;
- the sequencer's phase (status bits 27:24) is not idle (0);
- control reads back mission_en set and manual clear;
- the five configuration registers read back as configured.

The phase is read because leaving manual mode has been seen to park the sequencer in idle with
done and locked still set, and no burst runs from there. When mission mode is not running, the
service call retrains at once. Otherwise it clears the counts, counts payload errors over
`watch_cycles` cycles, and retrains when that count exceeds `baseline_errors` by more than
`drift_errors` plus an eighth of `baseline_errors`. A retrain writes the configuration, writes start, polls as in bring-up, and
enters mission mode again with a new healthy window. A functional reset (rst_n) clears done, so
the next service call retrains with the configuration written again.

The healthy window is taken as a reference, and not zero, because a flagged slicer keeps making
payload errors at a steady rate. Comparing against that rate keeps such a slicer from causing a
retrain at every call, and the eighth of it covers that rate's spread. On a lane with no
flagged slicer the healthy count is 0, so five payload errors in a window retrain: mission
mode moves the phase by one vernier step a burst, and a step in the supply that moves the
instant by a quarter UI needs a training, not the loop.

## Flagged slicers

The firmware never writes a threshold or delay register, so a flagged slicer is left where the
logic put it (at an end code) and the mission loop leaves it alone as well. A retrain is a
training of the whole slice, in which a slicer that is still beyond reach times out again. The
`flagged` mask is not cleared by a retrain, only by `andeye_bring_up`, so you always see every
slicer that has been flagged since bring-up.

## Bench

Run it from the project's root:

    python3 benches/firmware.py
    python3 benches/firmware.py --cases rst_pulse_ss

It writes its table to `$SIGNOFF_DIR/firmware_cases.txt` (else `build/firmware/`) and prints
`failures` (failed checks over all cases) and `unreachable_flagged` (1 when the firmware saw the
time-out flag of the slicer beyond reach and reported it). `--cases` runs the named cases and
the ones that they continue on. Every case prints each check and then PASS or MISS. A case that
raises an error gets a failed check "case ran to its end", and the others still run. The bench
exits non-zero when it cannot build or when a case raised an error. `python3 -m pytest
tests/test_firmware.py` builds the library and, in about a second, runs the stuck, silent and
dwell_4092 cases and the configuration and mission-mode rules on a register file.

Three register targets stand in for the logic where the check is about the firmware alone: a
register file that goes busy on start and never finishes, a bus that reads one word, and a
register file whose sequencer trains for a set number of cycles. Every other case runs the
firmware on the Verilated logic and the virtual lane of a corner (seed 11). The limits are the
same in every case that has them: thresholds within 3 codes of `model.centre`, the banks' mean
sampling instant within 0.1 UI of the model's centre phase (modulo one UI), and, in 4096 cycles
of mission mode ("clean cycles"), no wrong slicer bit outside bursts and every whole burst no
longer than `andeye_burst_cycles`.

| case | set-up | checks |
|---|---|---|
| stuck | register file that goes busy on start and never shows done | returns stuck; at most 8 + `andeye_training_polls` status polls and that many `poll_cycles` waited |
| silent_zero, silent_ones | every read returns 0 or 0xFFFFFFFF | returns no_answer within the same bound |
| dwell_4092 | register file whose training takes 496,166 cycles (the logic's at dwell 4092) | dwell 4092 at period 2048 refused with burst by both entry points, with no bus access; at period 20480 bring-up returns ok after the whole training, within its poll bound, with the configuration in the registers |
| bring_up_tt, _ss, _ff | dividers 0/e, 2/o, 1/e | returns ok, nothing flagged, polls within the bound; thresholds, instant and clean cycles |
| beyond_reach_tt | a 400 mV offset on o0 | returns flagged with o0 alone, timed_out seen for o0; o0 at an end code; the other five and the instant within the limits; a service call after 2048 cycles returns ok and leaves o0 flagged at its code |
| drift_tt | after bring-up, a supply step that moves the clock path 157 ps (-183 mV at tt) | the step moves the instant more than 0.1 UI from the new centre; four service calls 2048 cycles apart each return ok or retrained; then thresholds, instant and clean cycles at the new supply |
| rst_pulse_ss, rst_pulse_ff | continue on bring_up_ss and _ff: the host's configuration becomes dwell 72, settle 26, timeout 12288, burst period 4096 and margin 4; rst_n (not por_n) is held low for 2 cycles with the lane running, and the bench writes the old reset values (dwell 64, timeout 8192, settle 24, period 2048, margin 3, ui_codes 32) as a reset of the old kind left them | the old values differ from the configuration; service returns retrained within the poll bound; the five registers hold the configuration; thresholds, instant and clean cycles |
| manual_mission_-70mv_tt | continues on bring_up_tt: manual on for 64 cycles, then mission_en alone for 64 cycles, then a -70 mV supply step | four service calls 2048 cycles apart each return ok or retrained, and ok only with the phase out of idle, done and locked set, mission_en set and manual clear; then thresholds, instant and clean cycles at the new supply, with at least one burst in them |
| dwell_1024 | continues on drift_tt | dwell 1024 at period 2048 refused with burst by both entry points, with no bus access and the logic's registers unchanged; the logic's own burst at dwell 1024 (the bench writes the dwell) is longer than 1024 cycles and no longer than `andeye_burst_cycles`; on a register file, bring-up accepts it at period 8192 and writes the configuration |
| dwell_4092_training (only with `--cases`) | bring-up at dwell 4092 and period 20480 on the tt lane | returns ok within the poll bound; thresholds and instant |

The dwell_4092 case does not train the logic at dwell 4092, because that takes half a million
cycles (269 s on this machine). It checks the firmware against the training length that
dwell_4092_training measured; you run that case again, and update `LONGEST_DWELL_TRAINING` in
the bench, when the training sequence changes. The acceptance at long dwells is checked on a
register file for the same reason, while the burst estimate is checked against the logic.

The rst_pulse cases use a configuration of their own because the defaults equal the logic's
reset values in every register, so a reset of the old kind would change nothing with them.

## Results

With the logic sources whose build key is `1c5831300c4633f8`, all 99 checks of the 13 cases
passed in 253 s (the firmware bench of the CI run of 26e516b, beside the rest of the sign-off).
The table gives the last call's return code and status polls against the bound, the cycles that
each case ran or waited (for the cases that continue, their own), the largest threshold error,
the sampling instant's distance from the model's centre and the seconds.

| case | rc | polls / bound | cycles | threshold (codes) | instant (UI) | seconds |
|---|---|---|---|---|---|---|
| stuck | stuck | 470 / 477 | 120,320 | | | 0 |
| silent_zero | no_answer | 1 / 477 | 256 | | | 0 |
| silent_ones | no_answer | 1 / 477 | 256 | | | 0 |
| dwell_4092 | ok | 2007 / 6244 | 514,816 | | | 0 |
| bring_up_tt | ok | 94 / 477 | 25,418 | 1 | 0.041 | 25 |
| bring_up_ss | ok | 91 / 477 | 24,641 | 1 | 0.042 | 28 |
| bring_up_ff | ok | 90 / 477 | 24,382 | 1 | 0.025 | 25 |
| beyond_reach_tt | flagged, then service ok | 121 / 477 | 32,411 | 1 | 0.041 | 33 |
| drift_tt | ok (one retrain) | 1 / 477 | 66,205 | 1 | 0.019 | 61 |
| rst_pulse_ss | retrained | 97 / 596 | 30,092 | 1 | 0.042 | 30 |
| rst_pulse_ff | retrained | 106 / 596 | 32,423 | 0 | 0.025 | 30 |
| manual_mission_-70mv_tt | ok | 1 / 477 | 16,946 | 1 | 0.029 | 16 |
| dwell_1024 | ok on the register file | 2 / 1851 | 7549 | | | 5 |
| dwell_4092_training (run on its own on the logic of 26e516b, build 1c583130) | ok | 1984 / 6244 | 514,928 | | 0.030 | 364 |

In the beyond-reach case o0 timed out at code 0, and the service call counted 1976 payload
errors in its window against 2064 in the healthy window, so it did not retrain. In the drift
case the lane kept its lock, but the first service window counted 11 payload errors against a
healthy 0, so the call retrained, and the delay moved from step 31 to step 21 (the model's step
21 at the new supply). After the rst_n pulse the sequencer read idle with done clear, the
service call retrained with the host's configuration written again, and the delay came back to
the model's centre (step 16 at ss, step 42 at ff, one UI from the model's 11). After manual
mode the sequencer read phase 7 with trained and locked set, and every service call returned ok
with mission mode running. The logic's bursts took 489 to 493 cycles at dwell 64 (estimate
582), 527 and 531 with the rst_pulse configuration (estimate 620), and 2653 at dwell 1024
(estimate 2742).

The new cases were also run against copies of the firmware with each repair taken out. With
train() not writing the configuration, rst_pulse_ss missed on the registers (dwell 64, timeout
8192, settle 24 and period 2048 left in them). With the service's check reduced to busy, done
and locked, every service call of manual_mission_-70mv_tt returned ok on the idle sequencer and
no burst ran in the 4096 cycles after them. With the fixed limit of 1024 polls and no burst
rule, dwell_4092 went on to train at period 2048 instead of refusing it, and at period 20480 it
returned stuck after 262,400 cycles of waiting.
