andeye design review
====================

This table keeps every fault that the design reviews found in the plan and in the built lane.
Each row gives the failing case that shows the fault, how severe it is, the fix (or the reason
for none), the test or run in this project that would show the fault if it came back, and that
run's last result. Runs are ``signoff sim signoff/andeye.toml BENCH --corner C`` on the
schematic blocks (transistors with junction areas and estimated wire loads) unless the row says
otherwise, and ``signoff run signoff/andeye.toml`` runs them all at every corner.

Severity is *high* where the fault breaks a locked row or the lane, *medium* where it costs
margin that a row depends on, and *low* where it costs time or clarity only.

Review of the architecture (R1 to R13)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 6 20 18 18

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - last result
   * - R1
     - CTLE input common mode
     - levels at vdd/2 +-200 mV put L0 at 0.37 V at ss, an NMOS pair's L0 side cuts off and an
       outer eye compresses far past 10 mV
     - high
     - vcm = 0.75 vdd and ref from the same fraction, so the CTLE takes L0 to L3 at every corner
     - ``ctle`` bench prints gain and each eye's compression at every corner; lane
       ``eye_height_mv`` at every corner
     - compression low / mid / high 5.6 / 0.3 / 3.3 % tt, 6.1 / 0.3 / 3.4 % ss, 5.7 / 0.3 /
       4.3 % ff (budget 10 %); lane worst eye height 81.0 / 79.5 / 85.5 mV (lane, tt / ss / ff)
   * - R2
     - the receiving die's 200 fF counted twice
     - pad_esd behind a ladder that already ends in 200 fF gives about 4.2 dB instead of 3 dB,
       while channel_loss still passes
     - high
     - the ladder ends at the bumps, pad_esd is the die in the lane, and the model uses the
       pad bench's capacitance
     - ``tests/test_lane_deck.py``; ``channel`` bench prints ``loss_pad_esd_db`` beside
       ``loss_db``
     - tests pass; loss 3.000 dB with ideal dies and 2.990 dB with pad_esd (channel, tt)
   * - R3
     - a delay code trained on the model means nothing on transistors
     - 100 ps of unknown clock-path delay puts the transistors' sample 0.2 UI off centre
     - high
     - the model reads clkrx, dline (every code, both edges) and clkgen delays and the CTLE's
       delay from block runs at the corner
     - ``model`` bench prints the clock-path table it used; lane agreement rows
     - met: the lane's dtau is 977 / 1489 / 992 ps against the model's 976 / 1482 / 991 ps;
       height error 14.5 / 11.6 / 17.2 %, width error 6.1 / 2.5 / 7.1 % (lane, tt / ss / ff)
   * - R4
     - the correlated-jitter formula ignored the half-UI launch offset
     - with a centre-aligned launch the eye edges are UI/2 from the clock edge even at
       dtau = 0
     - medium
     - per-edge spacing abs(dtau - UI/2) and dtau + UI/2, centred point at dtau = 1 UI
     - ``model`` bench prints dtau, both edge sigmas and both openings; lane prints
       ``dtau_ps``
     - dtau 976 / 1482 / 991 ps, edge sigmas 11.1 / 12.6 / 11.2 ps early and 12.6 / 13.5 /
       12.6 ps late, opening 0.240 / 0.167 / 0.275 UI, at dtau = 1 UI 0.276 / 0.227 / 0.311 UI
       (model, tt / ss / ff)
   * - R5
     - crosstalk charged at the pad, not after CTLE peaking
     - two neighbours close 36 to 39 mV at the slicer with 3 dB of peaking against 12 mV in
       the plan
     - high
     - crosstalk budget about 40 mV x G, and peaking held to 2.5 to 3.5 dB
     - ``ctle`` bench prints ``peaking_db``; lane eye height with both aggressors, and
       ``make lane-quiet`` with them still
     - peaking 3.27 / 3.32 / 2.91 dB (ctle, tt / ss / ff); eye height 88.1 mV with both
       neighbours and 95.9 mV quiet (lane, tt, an earlier delay line)
   * - R6
     - the slow clock path pushes the sampling point past 1 UI
     - at ss clkrx, dline at code 0 and clkgen exceed the data path by more than 500 ps
     - high
     - the clock path's fixed excess over the data path is at most 450 ps at ss
     - ``dline`` bench prints ``excess_ps`` per corner
     - open: 776 / 1099 / 567 ps (dline, tt / ss / ff), so the lane samples at 2 UI (tt, ff)
       and 3 UI (ss); three attempts in doc/failures.md
   * - R7
     - DAC reach short of the plan's own need
     - 3 mV x 63 = 189 mV against about 205 mV needed, so outer searches time out
     - high
     - a step of 4.3 to 4.95 mV at the slicer input (second review, case 1)
     - ``thdac`` bench prints ``step_mv`` and both reaches per corner
     - step 4.650 / 4.406 / 4.897 mV, reach at least 276.3 mV each way (thdac, tt / ss / ff,
       361c55b)
   * - R8
     - training order and window choice
     - the delay scan counts whole-symbol errors before the thresholds are trained, and a line
       longer than 1 UI gives two runs whose centre is a crossing
     - high
     - scan the middle slicers first, sweep each threshold outward, rescan with all slicers
     - ``logic`` bench cases at gain 0.8 and 1.2 and lines of 1.2 and 2.5 UI
     - met: each trains within 3 codes and 0.1 UI of the model's centre (logic, 24 cases,
       0 failed)
   * - R9
     - duty-cycle budget
     - the 2 % error read as 48/52 is 20 ps at the bench alone, and the line adds more
     - medium
     - bench clock at 48/52; clkrx, dline (every code and corner) and clkgen 5 ps each
     - ``dline`` bench prints ``duty_err_ps``; ``demux`` bench prints clkgen's ``skew_ps``
     - open: line 6.6 / 10.3 / 6.7 ps, path 7.6 / 13.7 / 2.4 ps (dline, tt / ss / ff);
       clkgen skew 2.0 / 1.8 / 1.7 ps (demux)
   * - R10
     - the logic's clock rides the delay line
     - a binary step such as 31 to 32 switches half the loads at once and can put a runt on
       ck250
     - high
     - 63 equal loads in thermometer order, and the logic steps the code by one
     - ``dline_step`` bench steps the code up and down the whole range while the clock runs;
       the ``logic`` bench counts delay steps of more than one code
     - 0 extra, 0 missing, 0 runt edges at tt, ss and ff (dline_step); no jump in any logic
       case, a functional reset included (logic)
   * - R11
     - an unreachable level is never flagged
     - a search that errs at every code ends at code 127 before any time-out, and 127 + 1
       wraps to 0 in mission mode
     - high
     - per-slicer unreachable flag; codes saturate; firmware leaves a flagged slicer alone
     - ``logic`` and ``firmware`` cases with a level beyond reach (400 mV on o0)
     - met: timed_out and unreachable on o0 alone, its code held at 0, no wrap in mission mode;
       the firmware reports it and leaves it alone (logic_unreachable 1, firmware_unreachable 1)
   * - R12
     - DAC codes trained on the model land elsewhere on transistors
     - the model assumes 3.5 mV a code and the corner's DAC gives 3.0, so the outer code
       lands 23 mV low
     - high
     - the model reads each DAC's code-to-threshold table at the slicer input at the corner
     - ``model`` bench prints the DAC table it used; lane_prbs at every corner
     - met: the lane on the model's codes makes 0 errors in 128 symbols at tt, ss and ff
       (lane)
   * - R13
     - the ISI jitter budget covered only the middle eye
     - with crosstalk and the outer eyes the ISI jitter is 160 ps at 3 dB of peaking
     - medium
     - 130 ps on the worst outer eye with peaking held to 2.5 to 3.5 dB
     - ``model`` bench prints the jitter terms per eye; lane ``eye_width_ui`` at every corner
     - lane worst eye width 0.554 / 0.552 / 0.562 UI (lane, tt / ss / ff); ISI and crosstalk
       take 209 / 223 / 199 ps of the worst outer eye's UI (model)

Second review: the plan against the specification (cases 1 to 3)
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 6 20 18 18

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - last result
   * - case 1
     - the DAC reaches the outer threshold but not the eye edge that training must find
     - the outer eye's far edge is about 259 mV from zero with offsets and reference error
     - high
     - a step of 4.3 to 4.9 mV at the slicer input at every corner, so 63 steps reach at
       least 270 mV; the project's own goals hold both reaches at 270 mV
     - ``thdac`` bench, and the goals in ``signoff/andeye.toml``
     - step 4.33 to 4.90 mV over all codes at tt, ss and ff, reach at least 276.3 mV each way
       (thdac bench of 361c55b); at ss_cold the reach up is 268.6 mV
       (signoff/pending crossed_ss_cold_dac)
   * - case 2
     - a binary delay code glitches through the thermometer decoder
     - a code step that changes several bits cuts the running clock
     - high
     - Gray code, and each thermometer output is a read-once chain of the code bits
     - ``dline_step`` bench; ``make generated`` checks the decoder at switch level
     - 0 extra, 0 missing, 0 runt edges at every corner (dline_step); all 64 codes decode
       right (tools/check_dline_decoder.py)
   * - case 3
     - the mission-mode loop has no error signal inside an open eye
     - a sign-sign loop that counts errors at the working code sees none and never moves
     - high
     - each burst probes above and below the working code by about the trained half-opening
       and steps away from the side with more errors
     - ``logic`` bench cases: supply -30 and -60 mV, a drift of 40 ps and 0.97 in the DAC,
       probes at the eye's edges
     - met: re-centred within 16 burst periods, the delay 10 to 17 ps from the model's new
       centre, the thresholds within 3 codes (logic)

Review of the first lane as built, and of the plan's logic and model (R14 to R22)
---------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 6 20 18 18

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - last result
   * - R14
     - a healthy outer slicer flagged unreachable
     - raw offset 22 mV sigma: with 3 sigma on an outer slicer at G = 1.2 the far edge is near
       290 mV, beyond the 275 mV that the DAC reaches at ss, while the centre is inside
     - high
     - a far edge beyond reach sets the threshold midway between the found edge and the end
       code and a clipped bit; unreachable stays for a level with no error-free code
     - ``logic`` bench case: 3-sigma offset on an outer slicer at gain 1.2 trains with clipped set
     - met: e2 at 115 against the model's 115, clipped set, unreachable clear (logic)
   * - R15
     - alignment needs a lock that only a trained delay gives
     - at tt the reset delay samples 205 ps off centre against a 156 ps half-eye, so a PRBS
       lock before training never comes
     - high
     - no alignment step; a checker per bank seeds at every scan point, and the bank order
       follows from the first lock
     - ``logic`` bench at the tt, ss and ff models with the dividers in each start state
     - met: all eight start states train and read the bank order right (logic)
   * - R16
     - a middle slicer's offset closes the first scan
     - a middle-slicer offset above half the middle eye leaves no error-free delay code at
       code 64, and one bank's failure stops both
     - high
     - coarse search over middle codes 64 +- k up to 3 sigma at each delay code, per-bank
       checkers, and per-slicer offsets in the virtual lane
     - ``logic`` bench case: 3-sigma offset on a middle slicer trains
     - met: e1 at 50 against the model's 50 with 66 mV of offset (logic)
   * - R17
     - no complete error-free run at ff
     - the line's 577 ps at ff with 948 ps of excess puts the centred points at codes 3 and 57,
       both runs touch an end, and the longest-run rule centres 55 ps early
     - high
     - place the sample half a UI from the middle of a closed gap, with the UI in codes from a
       register set from the model's clock-path table
     - ``logic`` bench case with the ff clock-path table; lane_prbs at ff on trained codes
     - met on the model: step 45 against the model's 46 (logic); the lane at ff on trained
       codes is in the CI run
   * - R18
     - the beyond-reach search never times out
     - a search that ends at code 127 with no error-free code stops after 36 points, long
       before a time-out sized for a 64-point scan, and the status has no time-out bit
     - high
     - hold at the end code until the time-out expires, then set timed_out and unreachable;
       firmware bounds every poll by a count
     - logic_unreachable and firmware_unreachable cases read timed_out
     - met: timed_out set no sooner than the time-out after the search began (logic); the
       firmware's polls end at their count on a stuck logic (firmware)
   * - R19
     - CI's critical path exceeds 30 minutes
     - block runs (the clock path code by code takes 9 to 11 minutes), model, training and a
       22-minute lane in series at each corner
     - medium
     - the clock-path table from one transient that steps the code; block runs in minutes;
       faults aim at short benches
     - the CI log's time; the ``lane`` bench prints the time of each step
     - open: the block runs are shared by the model and lane benches of a corner and by the
       planted faults' copies through a store keyed by deck, header and cells (3.0 minutes a
       corner alone at tt); the whole CI run (``.ci/run`` on a clean clone of e79b3ac, eight
       cores, the logic's flow included) took 33 minutes 29 s and 182 CPU minutes, its spec
       check 27 minutes, the transistor lanes 1061 to 1073 s a corner after 522 to 535 s of
       block runs
   * - R20
     - the long clock path costs the opening row at ss
     - dtau = 4 UI at ss gives 195 ps of random jitter at 1e-12 against 141 ps at 1 UI, and the
       ss opening is about 0.19 UI, under the 0.2 UI row
     - high
     - shorten the clock path toward R6
     - ``dline`` bench prints the code-0 excess per corner; ``model`` bench row opening at ss
     - open: the rebuilt path samples at 3 UI at ss and the opening there is 0.163 UI with
       the drawn slicer (model, CI run of 303683f); 0.252 tt, 0.271 ff
   * - R21
     - the clock path drifts with supply and mission mode left the delay alone
     - at tt and code 14 the path moves 155 ps from 1.20 to 1.14 V (2.6 ps/mV) while the data
       path moves under 2 ps
     - high
     - a shorter path, and the delay follows the mission bursts on the middle slicers
     - ``dline`` bench prints ps/mV at vdd +- 30 mV; logic bench case: a supply step after
       training is re-centred
     - open: 2.23 / 3.69 / 1.32 ps/mV (dline, tt / ss / ff); the logic's part is met: a
       -60 mV step is re-centred to 11 ps (logic)
   * - R22
     - mission-mode probing corrupts what follows
     - the thdac settles with 12.4 kohm into 1.1 pF (14 to 16 ns), so a count right after a
       write sees 21 % less than the probe
     - medium
     - at least five DAC time constants (about 20 ck250 cycles) after every threshold or delay
       write before counting; bursts end settled; the virtual lane models the settling
     - ``logic`` bench case checks the probe counts and the first payload after a burst
     - met: every probe count equals the lane's own count, and no slicer error in the cycles
       after each burst (logic)

Review of the lane as built after the logic, model and layout, and of the clock path by phase rotation (R23 to R38)
--------------------------------------------------------------------------------------------------------------------

The clock path's rows and the logic's, firmware's and flow's rows R26 to R32 are answered by
the CI run of 26e516b; rows R33 and R35 (the slicer at ss cold, the DAC under its bank's
slicers) by the two-stage slicer and the bank benches, in the runs each row names.

.. list-table::
   :header-rows: 1
   :widths: 5 18 20 6 20 18 18

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - last result
   * - R23
     - slicing at the mean leaves the clock's duty in
     - the pad clock's 4 % second harmonic (48/52 duty) passes the polyphase 90 degrees apart,
       so the rotator turns it by theta, not 2 theta, and the duty moves about +-16 ps over the
       64 codes
     - high
     - a limiter with a slow duty trim that holds ck_e at 50 %; the model takes the duty at
       every code from block runs with the bench's 48/52 clock at the pad, in place of 20 ps
       plus the path's own
     - ``model`` bench prints duty_ps (project row bank_duty, <= 5 ps at tt, ss, ff); ``dline``
       bench prints it with the phase table; ``limiter`` bench at every corner
     - met in the model: duty error with the code held 1.2 / 1.0 / 0.7 ps at tt / ss / ff (model bench, 0a1b99a and 99c4909; row bank_duty); limiter bench 3.3 / 6.2 / 2.8 ps worst bank behind a stand-in rotator (0a1b99a), over 5 ps at ss; trim settles 14.5 / 18.7 / 25.4 ns after a code write, within the 80 ns
   * - R24
     - phase against code is not linear
     - the polyphase passes the third harmonic 0.45 x in I and 1.34 x in Q: integral error
       +-29 / +-45 / +-33 ps, largest step 41.6 ps at ff; a pure sine at the passives' corners
       still gives +-19.5 ps
     - high
     - third harmonic <= 3 % and I/Q balance +-5 % at the rotator's input at every corner
       (shaping preamplifier, two-stage polyphase); even phase steps from the rotator's
       weights; the logic places the sample between two gaps
     - ``clkrx`` bench prints harmonics and balance at every corner; ``dline`` bench prints
       step_ps (rows delay_step, delay_range) and the integral error; project row phase_inl
     - met: third harmonic at most 2.6 % and balance within 0.1 % at tt, ss, ff and ss_cold (clkrx bench, 115bbbd); phase step at most 21.8 / 24.2 / 20.4 ps and range 984 / 983 / 984 ps (dline bench, CI of e79b3ac); integral error 8.0 / 8.6 / 6.6 ps (model, row phase_inl, CI of e79b3ac)
   * - R25
     - the jitter-transfer delay depends on the code
     - a I + b Q of a single-pole polyphase has a group delay of (RC/2)(1 - sin 2 theta), 0 to
       159 ps; at ss about 650 to 700 ps at the worst code against 550 ps first budgeted
     - medium
     - budget the worst code (<= 700 ps at ss, <= 500 ps at tt, less the CTLE's delay);
       tabulate it over codes 0 to 28 in steps of 4; the model uses the trained code's figure
     - ``model`` bench: ten cycles of a 10 ps, 100 MHz modulation at each of the eight codes
       (project rows jitter_delay_tt and jitter_delay_ss); the lane prints the figure at its
       code
     - tabulated; over budget: worst-code delay less the CTLE's 925 / 1136 / 790 ps at tt / ss / ff against 500 / 700 ps (model bench; rows jitter_delay_tt and jitter_delay_ss stand in signoff/pending with three attempts); the opening is met with it
   * - R26
     - vernier training keeps mid-range
     - the vernier's whole range lies inside the eye about the sample, so every code counts
       clean
     - medium
     - park the rotator half an eye each side and keep the vernier code that balances the two
       edges' counts
     - ``logic`` bench cases tt_skew_0 and tt_skew_+10ps (same seed); the lane runs on the
       trained vernier code
     - met: the trained phase follows a 10 ps skew by +10.2 ps, within one vernier step
       (tt_skew_+10ps against tt_skew_0, logic, CI of 26e516b); the lanes train vernier codes
       2 / 4 / 3 at tt / ss / ff and sample 128 symbols with 0 errors (lane, CI of 26e516b)
   * - R27
     - the walk crosses the wrap the long way
     - mission mode stepping from 63 to 0 walks 63 steps down and the word slips two symbols
     - high
     - no wrap; of two centred points 32 codes apart the one in codes 16 to 47 is kept
     - ``logic`` bench case ss_supply_to_end with a framing check on the payload words
     - met (CI of 26e516b): trained at step 47, worked 47 to 51 after a +60 mV step, no wrap
       or jump, re-centred from burst period 9 on, payload framed at one alignment
   * - R28
     - the delay pins can glitch
     - the Gray code is formed from the binary step without a register, so the pins can show 0
       or 63 for a moment while ck250 rides the clock path
     - high
     - hold the Gray code in flops that drive the pins; the rotator's decoder itself moves one
       unit a step and is checked at switch level
     - ``make logic-gates``: the yosys netlist in Icarus with the kit's cell models, the phase
       0 to 63 to 0 and the vernier 0 to 7 to 0, pins counted at every step, and each pin's
       driver a flop; ``tools/check_rotator_decoder.py`` and ``dline_step``
     - met: 144 of 144 steps toggle one pin and 9 of 9 pins come from a flop (make logic-gates,
       CI of 26e516b); the rotator's decode: 64 codes and 126 steps both ways, 0 failures; dline_step: 0
       extra, missing or runt edges of ck_e and ck250 at tt, ss and ff with the bits skewed up
       to 100 ps (0a1b99a)
   * - R29
     - a functional reset retrains with the wrong UI and reports success
     - rst_n resets ui_codes to 32 and firmware trains again without writing it
     - high
     - configuration resets only on por_n; firmware writes it before every training
     - ``logic`` cases rst_after_training_ss and rst_after_training_ff; ``firmware`` cases
       rst_pulse_ss and rst_pulse_ff, with a configuration away from the reset values
     - met (CI of 26e516b): the configuration survives rst_n and a START without writes trains and
       locks; the firmware rewrites it before every training and retrains
   * - R30
     - leaving manual mode stops the lane while status reads healthy
     - manual then mission: no burst in 8192 cycles; after a -70 mV step 650 wrong bits
     - high
     - leaving manual returns to the trained state or clears trained and locked
     - ``logic`` case ``manual_mission_-70mv``; ``firmware`` case ``manual_mission_-70mv_tt``
     - met (CI of 26e516b): leaving manual mode returns a trained sequencer to DONE and mission mode
       re-centres after the step; the firmware returns ok only with mission mode running
   * - R31
     - firmware accepts a dwell that breaks mission mode
     - dwell 1024 with period 2048 leaves 2054 of 20000 cycles for payload; dwell 4092 outruns
       the poll budget
     - medium
     - refuse a dwell whose burst exceeds half the period; poll limits scale with dwell
     - ``firmware`` cases dwell_1024 and dwell_4092
     - met (CI of 26e516b): the burst rule refuses dwell 1024 at period 2048 with no bus
       access; the poll bound scales with dwell and timeout and covers a dwell-4092 training
       (513,426 cycles, firmware case dwell_4092_training on the logic of 26e516b)
   * - R32
     - the flow's constraints flatter the slack
     - two cycles on every path to bus_rdata; slicer bits given 0.5 / 0.1 ns; no uncertainty
       for a phase step
     - medium
     - register bus_rdata; input delays from the demultiplexers' window; one step of
       uncertainty
     - ``flow`` bench on the corrected constraints (rows slack_slow, slack_fast,
       route_violations, flow_derate)
     - met: setup / hold slack +0.215 / +0.305 ns at slow and +0.965 / +0.119 ns at fast, 0
       routing violations, derate 5 % (flow bench, CI of 26e516b, the logic on the rotator at
       13,030 cells after synthesis); the slicer bits are retimed by one flop before the checkers
   * - R33
     - the slicer's latch is slow at ss cold
     - regeneration time constant 43 / 64 / 91 ps at tt / ss / ss cold; 1 mV is left at 0.16 V
       after the evaluation
     - high
     - another latch topology with time constant <= 50 ps at ss and ss cold
     - ``slicer`` bench, which prints the latch's time constant and fails unless a 1 mV input
       decides right within 450 ps of high phase, at tt, ss, ff and the six crossed corners;
       ``signoff/slicer.toml`` on the drawn slicer
     - met: a two-stage slicer (integrator and an nmos latch reset low); time constant 22.6 /
       33.9 / 17.2 ps at tt / ss / ff and 26.7 ps at ss_cold, 1 mV resolved within 361 ps at
       every corner, 0 wrong decisions (slicer bench on the extracted slicer of 75fab7f);
       signoff/slicer.toml SIGNOFF PASS with the layout fault caught (75fab7f); the raw offset
       grew (budget_slicer_offset)
   * - R34
     - the clock receiver's tails sit in triode
     - second-stage tail 109 / 82 / 56 mV at tt / ss / ss cold; duty change 28.5 ps at
       ss_fast_rc
     - high
     - every tail keeps >= 150 mV at ss cold; differential stages whose two output edges pass
       matching devices
     - ``clkrx`` and ``limiter`` benches print every tail's headroom at every corner and
       crossed corner
     - clkrx: least tail 233 mV at ss and 185 mV at ss_cold (clkrx bench, 115bbbd); limiter: 259 mV at ss (limiter bench, 0a1b99a); at the crossed corners the least tails are 185 mV (clkrx), 273 mV (rotator) and 174 mV (limiter, ss_cold, a copy of its deck; the bench now solves there but stops on its start-up window, signoff/pending crossed_limiter_ss_cold) (crossed runs on dbfffcf and 5b14ead)
   * - R35
     - the DAC rows are measured with one slicer on the data nets
     - with the bank's other two slicers the trip at code 127 moves from 284.5 to 334.5 mV and
       the mean step from 4.61 to 5.31 mV
     - high
     - measure the DAC rows and the model's DAC table with the bank's three slicers on the
       CTLE; rescale the ladder or cancel the kickback
     - ``thdac`` and ``offset`` benches and the model's DAC table drive the slicer under test
       with its bank's two others and bank O's three at their lane codes, clocked through
       clkgen; the thdac bench and the DAC table through pad_esd and the CTLE itself, the offset
       bench through the CTLE's output impedance (rows dac_step, dac_reach, trim_error)
     - met after a fix: with the bank on the data the step reached 5.01 / 4.74 / 5.25 mV at tt /
       ss / ff; the ladders loaded to 0.93 of their step, and the CTLE's common mode held to
       the DAC's (R38), give 4.650 / 4.406 / 4.897 mV, reach at least 276.3 mV (thdac bench of
       361c55b), trim error at most 2.39 mV (offset bench, 4338529); at ss_cold 4.311 mV,
       reach 268.6 / 273.5 mV (crossed run of 361c55b)
   * - R36
     - the slicer benches clock with an ideal 50 ps edge
     - ck_e's 20-80 % edge is 75 / 104 / 56 ps, and a 170 ps edge moves the aperture 46.5 to
       58.8 ps at ss
     - medium
     - the slicer bench, which the model's block runs use for the aperture, clocks the slicer
       through clkgen's bank driver with its 145 fF
     - ``slicer`` bench (block run of ``model`` and ``lane``) at tt, ss and ff
     - done: the slicer bench clocks the slicer through clkgen's bank driver with its 145 fF; the model's aperture comes from it at every corner (model bench); the thdac and offset benches clock all six slicers through clkgen too (c572c66)
   * - R37
     - limiter settling stated "after power-on"
     - its benches start with the supply up
     - low
     - say "after the clock starts, supply already up"
     - none (documents)
     - corrected; after a supply ramp from zero the trim is not settled within 30 ns
   * - R38
     - data and DAC common modes differ
     - step 5.36 mV at ff_hot_high, CTLE driving
     - medium
     - two-stage common-mode amplifier
     - ``thdac`` at ff_hot_high
     - 4.944 mV there; 4.65 / 4.41 / 4.90 mV at tt / ss / ff
