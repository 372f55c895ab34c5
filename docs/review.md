# andeye review table

Each finding of the plan's design reviews, the test or run in this project that would show the
fault if it came back, and that run's last result. Runs are `signoff sim signoff/andeye.toml
BENCH --corner C` on the schematic blocks (with junction areas and estimated wire loads) unless
the row says otherwise; `signoff run signoff/andeye.toml` runs them all at every corner.

## First review (architecture, R1 to R13)

| id | finding | test or run | last result |
|---|---|---|---|
| R1 | CTLE input common mode: an NMOS pair's L0 side cuts off at ss | `ctle` bench prints gain and each eye's compression (`comp_low_pct`, `comp_mid_pct`, `comp_high_pct`) at every corner; lane `eye_height_mv` at every corner | compression low / mid / high: tt 5.6 / 0.3 / 3.3 %, ss 6.1 / 0.3 / 3.4 %, ff 5.7 / 0.3 / 4.3 % (budget 10 %); lane worst inner eye height 81.9 / 79.6 / 85.6 mV at tt / ss / ff (lane) |
| R2 | the receiving die's 200 fF counted twice | `tests/test_lane_deck.py`: the lane deck's far bumps reach only the route and the slice, the slice's pads are pad_esd alone, the ladder's far ports carry no capacitor; `channel` bench prints `loss_pad_esd_db` beside `loss_db` | tests pass (`make pytest`); loss 3.000 dB with ideal dies, 2.990 dB with pad_esd at the receiver (channel, tt) |
| R3 | delay code trained on the model means nothing on transistors | the model reads the clock path from block runs and prints the table it used | pending: the model is not built (signoff/pending: model) |
| R4 | correlated-jitter formula ignored the half-UI launch offset | the model prints dtau, both edge sigmas and both openings; the lane prints the measured `dtau_ps` | lane dtau 1441 / 1936 / 973 ps at tt / ss / ff; the model's part is pending (signoff/pending: model) |
| R5 | crosstalk charged at the pad, not after CTLE peaking | `ctle` bench prints `peaking_db`; lane `eye_height_mv` with both aggressors; `make lane-quiet` runs the same lane with them still | peaking 3.27 dB tt, 3.32 ss, 2.91 ff (2.5 to 3.5); lane eye height with both neighbours 88.1 mV, quiet 95.9 mV (tt, same delay line and code, read at the clock's crossing; the line changed since, docs/datasheet.md) |
| R6 | the slow clock path pushes the sampling point past 1 UI | `dline` bench prints the clock path's excess at code 0 (`excess_ps`) per corner | open: pad to ck_e at code 0 is 1273 / 1770 / 962 ps at tt / ss / ff (dline), less about 15 ps of CTLE, against 450 ps at ss; the lane samples at dtau = 3 UI (tt) and 4 UI (ss) instead of 1 UI (signoff/pending: budget_r6_clock_excess) |
| R7 | DAC reach short of the plan's own need | `thdac` bench prints `step_mv` and both reaches per corner | step 4.627 / 4.378 / 4.859 mV and reach +289.9 / -294.5, +275.4 / -279.8, +304.0 / -308.8 mV at tt / ss / ff (rows: step <= 5 mV, reach >= 150 mV; design 4.3 to 4.9 mV after the second review's case 1) |
| R8 | training order and window choice | logic bench cases at gain 0.8 and 1.2 and a line of 1.2 and 2.5 UI | pending: the logic is not built (signoff/pending: logic) |
| R9 | duty-cycle budget | `dline` bench prints the worst duty error over codes (`duty_err_ps`) per corner; `demux` bench prints clkgen's `skew_ps` and `duty_err_ps` | open at ss: worst duty error over codes 8.0 / 109 / 6.6 ps at tt / ss / ff (dline) against 5 ps (signoff/pending: budget_r9_dline_duty); clkgen skew 3.5 / 5.5 / 2.0 ps and duty 1.3 / 3.5 / 1.5 ps at tt / ss / ff (demux) |
| R10 | the logic's clock rides the delay line | 63 equal loads in thermometer order; `dline_step` bench steps the code by one up and down the whole range while the clock runs and counts the output's edges | 0 extra, 0 missing, 0 runt edges at tt, ss and ff over 63 steps up and 63 down with the bits skewed by up to 100 ps; least high time 462 / 330 / 483 ps (dline_step) |
| R11 | an unreachable level is never flagged | logic and firmware cases with a level beyond reach (rows logic_unreachable, firmware_unreachable) | pending: the logic and firmware are not built |
| R12 | DAC codes trained on the model land elsewhere on transistors | the model prints the DAC table it used; lane_prbs at every corner | pending: the model is not built; the lane runs at every corner with codes from a design calculation (row lane_prbs pending) |
| R13 | ISI jitter budget covered only the middle eye | the model prints the jitter terms per eye; lane `eye_width_ui` at every corner | lane worst eye width 0.594 / 0.546 / 0.618 UI at tt / ss / ff; the model's part is pending |

## Second review (cases from reading the plan and the specification)

| case | finding | test or run | last result |
|---|---|---|---|
| 1 | DAC reach covers the outer threshold but not the eye edge that training must find | the DAC's step was set to 4.3 to 4.9 mV at the slicer input at every corner (63 steps reach at least 270 mV); `thdac` bench prints step and reach per corner; the project's own goals in signoff/andeye.toml hold both reaches at 270 mV or more at every corner | fixed: step 4.36 to 4.86 mV over all codes and corners, reach at least 275 mV each way (thdac, tt / ss / ff) |
| 2 | a binary delay code glitches through the thermometer decoder and cuts the running clock | the delay code is Gray-coded and each thermometer output is a read-once chain of the code bits, so a one-bit change travels one path of gates that each switch at most once; `dline_step` steps every adjacent code up and down with the bits skewed by up to 100 ps while the clock runs | fixed: 0 extra, 0 missing, 0 runt edges at every corner (dline_step, as for R10); the decoder decodes all 64 codes right at switch level (`make generated`, tools/check_dline_decoder.py) |
| 3 | the mission-mode loop has no error signal inside an open eye | rule for the logic: each burst probes above and below the working code by about the trained half-opening, steps away from the side with more errors and restores the code before payload; a bench case checks centring after drift | not built yet: the logic does not exist (signoff/pending: logic_mission_centring) |
