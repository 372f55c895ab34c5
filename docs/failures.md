# andeye design failures

Each failure met while designing, with its cause and its fix. Figures name the bench and corner
(`signoff sim signoff/andeye.toml BENCH --corner C`, schematic) that showed them.

## Receive pad and CTLE (ip/pad_esd.sp, ip/ctle.sp)

- **CTLE input capacitance 23.4 fF against 20 fF** (ctle, tt), with 20 um input devices. Cause:
  gate and Miller capacitance of the wide pair. Fix: 12 um devices, 16.3 fF.
- **Peaking 2.2 dB at ff, below 2.5 dB** (ctle, ff). Cause: the zero sat on its slope at 1 GHz and
  the fast corner's lower R and C moved it up. Fix: a lower zero (555 ohm with 660 fF, about
  430 MHz) puts 1 GHz on the shelf; 2.9 to 3.3 dB over corners.
- **Output common mode -10 mV off at ff** (ctle, ff). Cause: too little gain in the common-mode
  amplifier (L 0.3 um); its output sat 0.14 V off balance at the extreme corners. Fix: L 1 um;
  -5.5 mV at ff, +7.4 mV at ss.
- **Common-mode loop rang, 22 % undershoot, after that change** (scratch common-mode step deck,
  tt). Cause: the slower amplifier's pole moved towards the loop's crossover. Fix: compensation
  capacitor from 150 fF to 600 fF; no undershoot at tt and ss, 1.3 mV at ff, settled to 1 mV in
  8 to 11 ns.
- **Tail current 0.30 mA instead of the mirror's 0.35 mA** (ctle, tt). Cause: the tails run at a
  lower drain voltage than the diode (channel-length modulation). Kept and stated in the header;
  gain and peaking were set with the real current.
- **At ss the tails sit near triode** (source node 0.20 V at the middle level, lower at L0). It
  is the low eye's 6.1 % compression, inside the 10 % budget; a consequence of the 0.655 V low
  level that design-review R1 sets.
- **Bench mechanics** (ctle). ngspice drops vectors when the next analysis starts, so the bench
  keeps each figure in a `set` variable; `.meas` prints its own `name = value` lines, which the
  sign-off would read as figures, so the delay's crossings are found with vector arithmetic.

## Slicer and threshold DAC (ip/slicer.sp, ip/thdac.sp)

- **The NAND SR latch on the StrongARM outputs gave hysteresis** (scratch timing deck, tt). Cause:
  the latch's gate loads on on/op depend on its state and froze close decisions. Fix: equal
  inverter buffers between the StrongARM and the latch.
- **0.6 um precharge left 15 mV on on/op, a memory of the last decision** (scratch, tt). Fix: 1.2 um
  precharge; the xn/xp precharge stays (without it the latch sources kept the last decision's
  charge, -2.5 to -3.5 mV of memory at ss).
- **R-2R carry error of 0.31 LSB at code 63/64** (DAC alone, DC, tt). Cause: driver on-resistance in
  series with each 2R leg. Fix: wide drivers and legs trimmed; then each 2R leg made of two
  resistors so that legs and series resistors carry the same contacts (their own temperature
  coefficient had made the MSB step 1.4 % short at ss and 1.6 % long at ff), and drivers of
  matched on-resistance (12u/64u, 49 ohm).
- **Threshold beyond thp - thn by 25 to 35 mV at code 127** (thdac, tt, first cut). Cause: a 500 ohm
  data source against a stiff threshold: the strongly driven gate sees more kickback. Fix: 500 ohm
  output resistors in the DAC; the threshold at the slicer input is then 0.987 of thp - thn at
  every corner, and the DAC's gain was raised 1.3 % to centre the step.
- **thdac bench found no trip point at codes 0, 96 and 127 at ss** (thdac, ss, first bench). Cause:
  about 1.5 mV of slicer memory at ss made the bench's windows alternate, and a failed trip kept
  as 0 corrupted the windows of later codes. Fix: the bench bisects each trip after a forced 0
  and a forced 1 and reports the mean (the difference is the memory), takes its referral slope
  from the largest threshold measured, and stops with exit 1 when a trip is not bracketed; the
  faster output stage below cut the memory to 1.03 mV at ss.
- **Slicer q fell 606 ps after the clock at ss** (slicer timing, ss). Cause: the SR latch needed two
  gate delays in turn. Fix: each output pulled up by one inverter chain and down by the other,
  with a weak keeper: 445 to 463 ps. Still above the 300 ps budget (see the slicer's open items).
- **Slicer clock-to-q 463 ps and resolve 392 ps at ss against 300 and 250 ps** (slicer, ss; open).
  Cause: at 1.14 V and 105 C the latch's metastable point (about 0.55 V) sits at the devices'
  threshold (about 0.5 V); regeneration's time constant is about 55 ps. Fifteen sizing variants
  moved it by 30 ps at most; a first double-tail comparator stalled at mid-rail at ss and was
  dropped. The demux4 retimes on the next bank edge (1 ns), so the lane still works; the budget
  miss stays open.
- **Bench printed measure results as figures** (thdac). Fix: no `.meas` in the bench.
