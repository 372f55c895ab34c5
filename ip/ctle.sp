* ctle: pseudo-differential, source-degenerated CTLE; the pad's signal against a 0.75 vdd reference.
*
* Job:    equalise the interposer route's single-pole tail (2.5 to 3.5 dB of peaking at 1 GHz)
*         and turn the single-ended PAM4 pad signal into a differential pair for six slicers.
* Ports:  in     pad_esd core (vcm = 0.75 vdd, levels vcm + (-200, -66.7, +66.7, +200) mV)
*         ref    0.75 vdd from the rppd divider inside, with cap_cmim (brought out for probing)
*         outp   outp - outn = G (in - ref), rises when in rises
*         outn
*         ibias  50 uA sunk from the bench (source from vdd) into a diode-connected sg13_lv_nmos
*         vdd    1.2 V +-5 %
*         vss
* Topology: NMOS pair xm1 (in) / xm2 (ref), each on its own mirrored tail (7 x 50 uA; 0.30 mA at tt
*         through the tail's lower Vds), source
*         degeneration rppd // cap_cmim between the two sources, rppd loads. The loads carry the
*         tails plus a common-mode bleeder current (xm7, xm8) set by a common-mode feedback: the
*         output common mode is sensed through two 15 kohm rppd, compared in a five-transistor
*         amplifier with 0.625 vdd from the same rppd divider as ref, and the amplifier drives
*         the bleeders' gates. The output common mode is thus a ratio of rppd (0.625 vdd) at every
*         corner, while the pair's own bias (and so its gm, peaking and input range) stays fixed.
* Budget (architecture, doc/interfaces.md): input range L0..L3 at every corner, G 0.8 to 1.2,
*         peaking 2.5 to 3.5 dB at 1 GHz, eye compression <= 10 %, <= 3 mW, input <= 20 fF,
*         output common mode 0.625 vdd +-25 mV at every corner.
* Measured (schematic, `signoff sim signoff/andeye.toml ctle --corner X`, slicer load as six
*         W 2 um / L 0.13 um NMOS gates a side + 20 fF, fed through 40 ohm and pad_esd):
*           corner  gain_db peaking_db cin_ff cm_v (target)    power_mw delay_ps comp low/mid/high %
*           tt      -0.35   3.27       16.3   0.7505 (0.7500)  1.57     15.0     5.6 / 0.3 / 3.3
*           ss      -0.35   3.32       16.0   0.7199 (0.7125)  1.27     17.2     6.1 / 0.3 / 3.4
*           ff      -0.46   2.91       16.7   0.7820 (0.7875)  1.93     13.9     5.7 / 0.3 / 4.3
*         Common-mode loop: 50 uA a side step, no ringing at tt and ss, 1.3 mV undershoot at ff
*         (scratch step deck, not a bench).
.subckt ctle in ref outp outn ibias vdd vss
* ---- bias: mirror reference; 2 fingers of 2u at L 0.3u, 12.5 uA/um keeps Vdsat near 0.1 V
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* ---- input pair: 12u at minimum L, moderate inversion at 0.3 mA; gm ~2 mS sets the peaking
*      plateau with the degeneration, and 12u keeps the input near 17 fF (budget 20 fF)
xm1 outn in s1 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
xm2 outp ref s2 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
* ---- tails: 7 x the reference (0.30 mA each at tt); wide and short for the least Vdsat
*      (0.16 to 0.21 V); at ss the tail sits near triode (s1 0.20 V at vcm, lower at L0), which
*      shows as the low eye's 6 % compression, inside the 10 % budget
xm3 s1 ibias vss vss sg13_lv_nmos w=28u l=0.3u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u
xm4 s2 ibias vss vss sg13_lv_nmos w=28u l=0.3u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u
* wire: source nets to the degeneration capacitor (about 20 um each)
cws1 s1 vss 4f
cws2 s2 vss 4f
* ---- degeneration: 555 ohm sets DC gain G near 1 with the loads; 660 fF puts the zero near
*      430 MHz so 1 GHz sits on the shelf, where the peaking moves least over R and C corners
xrs s1 s2 vss rppd w=2u l=4u b=0
xcs s1 s2 cap_cmim w=21u l=21u
* ---- loads: 750 ohm; with ~60 fF at each output the output pole is near 3.5 GHz
xrl1 vdd outn vss rppd w=2u l=5.5u b=0
xrl2 vdd outp vss rppd w=2u l=5.5u b=0
* ---- common-mode bleeders: add 0.1 to 0.35 mA over corners to the load current so that the
*      drop across the loads is 0.375 vdd; 8u at L 0.3u, drain stays in saturation at 0.6 V
xm7 outn cmc vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xm8 outp cmc vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
* ---- common-mode sense: two 15 kohm, 20 x the load, so they cost the gain about 2.5 %
xrsa outp cms vss rppd w=0.5u l=28.6u b=0
xrsb outn cms vss rppd w=0.5u l=28.6u b=0
* ---- reference divider, eight equal 5 kohm units for ratio accuracy (30 uA at tt):
*      vdd -2 units- ref (0.75 vdd) -1 unit- r625 (0.625 vdd) -5 units- vss
xd1 vdd d1 vss rppd w=0.5u l=9.35u b=0
xd2 d1 ref vss rppd w=0.5u l=9.35u b=0
xd3 ref r625 vss rppd w=0.5u l=9.35u b=0
xd4 r625 d4 vss rppd w=0.5u l=9.35u b=0
xd5 d4 d5 vss rppd w=0.5u l=9.35u b=0
xd6 d5 d6 vss rppd w=0.5u l=9.35u b=0
xd7 d6 d7 vss rppd w=0.5u l=9.35u b=0
xd8 d7 vss vss rppd w=0.5u l=9.35u b=0
* ref bypass: 1 pF against the 7.5 kohm source, 21 MHz; holds ref against xm2's gate kick
xcr ref vss cap_cmim w=26u l=26u
* common-mode reference bypass: 0.5 pF
xcr2 r625 vss cap_cmim w=18u l=18u
* ---- CMFB amplifier: NMOS pair (its inputs sit at 0.7 V and more), PMOS mirror load,
*      25 uA tail (half the reference); output cmc drives the bleeders. L = 1 um for gain:
*      the amplifier's output sits 0.1 V off its balance at the extreme corners, and its gain
*      (not the loop's) sets the residual common-mode error (L 0.3 um gave -10 mV at ff)
xma na cms ta vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xmb cmc r625 ta vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xmt ta ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa na na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpb cmc na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dominant pole of the common-mode loop: 600 fF at the amplifier's output (150 fF rang,
* 22 % undershoot; 600 fF: a 50 uA a side common-mode step settles with <= 5 % undershoot)
xcc cmc vss cap_cmim w=20u l=20u
.ends ctle
