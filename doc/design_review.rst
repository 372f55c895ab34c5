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
     - a step of 4.3 to 4.9 mV at the slicer input (second review, case 1)
     - ``thdac`` bench prints ``step_mv`` and both reaches per corner
     - step 4.627 / 4.378 / 4.859 mV, reach at least 275.4 mV each way (thdac, tt / ss / ff)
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
     - step 4.36 to 4.86 mV over all codes and corners, reach at least 275 mV each way
       (thdac, tt / ss / ff)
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
     - open: block runs 721 / 799 / 630 s and transistor lanes 1524 / 1476 / 1582 s (lane,
       tt / ss / ff, inside CI); the whole CI run (``.ci/run`` on a clean clone of 303683f,
       eight cores, the logic's flow included) took 52 minutes, its spec check 38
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
