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
| `andeye_service(&slice)` | checks for drift and retrains when the drift rule asks for it |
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
| `timeout` | 8192 | cycle limit of one threshold search |
| `settle` | 24 | wait in cycles after a code write before a count |
| `burst_period` | 2048 | mission-mode burst period in cycles |
| `probe_margin` | 3 | mission-mode probe margin in codes |
| `ui_codes` | 32 | one UI in delay steps; you must set it from the corner's clock-path table |
| `poll_cycles` | 256 | cycles waited before each status poll |
| `poll_limit` | 1024 | polls allowed for one training |
| `watch_cycles` | 1024 | length of the window in which payload errors are counted |
| `drift_errors` | 32 | payload errors a window may exceed the healthy window's by |

The bench sets `ui_codes` as `model.training.ui_codes` gives it, 63 steps times 500 ps over the
rising-edge table's range from step 0 to step 63 (33 at tt, 21 at ss and 51 at ff with the
parameters in `tests/cases/`).

| result in the slice | meaning |
|---|---|
| `status` | the last status word read |
| `thresholds[6]`, `delay` | codes of e0 e1 e2 o0 o1 o2 and the delay step, as last read at the end of a training or at a service call |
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
| 2 | `ANDEYE_RETRAINED` | a service call saw drift and trained again successfully |
| -1 | `ANDEYE_ERR_ARGUMENT` | a missing access function or a configuration value outside its field |
| -2 | `ANDEYE_ERR_NO_ANSWER` | the configuration did not read back, or a status word had reserved bits set |
| -3 | `ANDEYE_ERR_STUCK` | the sequencer stayed busy after a soft reset or did not finish within `poll_limit` polls |
| -4 | `ANDEYE_ERR_FAILED` | training ended with the failed bit (no open delay step) |
| -5 | `ANDEYE_ERR_UNLOCKED` | training ended without the locked bit |

A negative code leaves the slice out of mission mode, and you must call `andeye_bring_up`
again before calling `andeye_service`.

## Bring-up

`andeye_bring_up` runs these steps.

1. Write soft reset to control and poll status until busy is clear. At most 8 polls are made,
   `poll_cycles` apart.
2. Write dwell, timeout, settle, burst (period and margin) and ui_codes, then read all five
   back. A mismatch means that no logic answers.
3. Write start to control and poll status every `poll_cycles` cycles until busy is clear and
   done or failed is set, for at most `poll_limit` polls. With the defaults a training may take
   262144 cycles (about 1 ms at 250 MHz) before the firmware gives up.
4. Read the status fields, the six threshold codes and the delay. Every slicer marked in
   unreachable or timed_out is added to `flagged`.
5. Write mission_en, then clear the counts and count payload errors over `watch_cycles` cycles
   as the healthy window (`baseline_errors`).

Every wait is bounded, so a logic that never answers or never finishes ends in a named error
after at most 8 + `poll_limit` status polls, never in a hang. A status word of all ones has
reserved bits set and is caught at the first poll. A bus that reads all zeros fails the
read-back of step 2.

## Drift rule

You call `andeye_service` periodically, for example once every burst period. It reads status
and keeps any new unreachable bit that the mission loop raised. It retrains when status shows
busy, done clear or locked clear. Otherwise it clears the counts, counts payload errors over
`watch_cycles` cycles, and retrains when that count exceeds `baseline_errors` by more than
`drift_errors`. A retrain writes start, polls as in bring-up, and enters mission mode again with
a new healthy window.

The healthy window is taken as a reference, and not zero, because a flagged slicer keeps making
payload errors at a steady rate. Comparing against that rate keeps such a slicer from causing a
retrain at every call.

## Flagged slicers

The firmware never writes a threshold or delay register, so a flagged slicer is left where the
logic put it (at an end code) and the mission loop leaves it alone as well. A retrain is a
training of the whole slice, in which a slicer that is still beyond reach times out again. The
`flagged` mask is not cleared by a retrain, only by `andeye_bring_up`, so you always see every
slicer that has been flagged since bring-up.

## Bench

Run it from the project's root:

    python3 benches/firmware.py

It writes its table to `$SIGNOFF_DIR/firmware_cases.txt` (else `build/firmware/`) and prints
`failures` (failed checks over all cases) and `unreachable_flagged` (1 when the firmware saw the
time-out flag of the slicer beyond reach and reported it). It exits non-zero only when it cannot
run. `python3 -m pytest tests/test_firmware.py` builds the library and runs the stuck and silent
cases in about a second.

| case | set-up | checks |
|---|---|---|
| stuck | a register file whose status goes busy on start and never shows done | returns stuck; at most 8 + `poll_limit` status polls and that many `poll_cycles` waited |
| silent_zero, silent_ones | every read returns 0 or 0xFFFFFFFF | returns no_answer within the same bound |
| bring_up_tt, _ss, _ff | the virtual lane of the corner (seed 11, dividers 0/e, 2/o, 1/e) | returns ok, nothing flagged; thresholds within 3 codes of `model.centre`; the banks' mean sampling instant within 0.1 UI of the model's centre phase, modulo one UI; no wrong slicer bit outside bursts in 4096 cycles of mission mode |
| beyond_reach_tt | a 400 mV offset on o0 | returns flagged with o0 alone, timed_out seen for o0; o0 at an end code; the other five and the delay within the limits above; a service call after 2048 cycles returns ok and leaves o0 flagged at its code |
| drift_tt | after bring-up, a supply step that moves the clock path 157 ps (the corner's ps_per_mv: -183 mV at tt on the present block runs; -70 mV on the long delay line) | the step moves the instant more than 0.1 UI from the new centre; four service calls 2048 cycles apart each return ok or retrained; then codes within the limits of the model's centre at the new supply and no wrong slicer bit outside bursts in 4096 cycles |

With the logic sources whose build key is `1dfafc3364942e39`, every check passed. Bring-up took
21257 cycles and 79 polls at tt, 23561 cycles and 88 polls at ss, and 20745 cycles and 77 polls
at ff. In the drift case the first service call found the lock lost and retrained, and the delay
moved from step 15 to step 5, the model's step at the new supply. In the beyond-reach case o0
timed out at code 0, and the service call counted 2062 payload errors in its window, the same as
the healthy window, so it did not retrain.
