* ctle pseudo-differential CTLE
.subckt ctle in ref outp outn ibias vdd vss

* bias mirror
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ 12.5 uA/um keeps Vdsat near 0.1 V

* input pair
xm1 outn in s1 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u  $ gm about 2 mS sets the peaking plateau, input near 17 fF
xm2 outp ref s2 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u  $ equal to xm1

* tails
* At ss the tails sit near triode (s1 at 0.20 V at vcm, lower at L0). This is the low eye's
* 6 % compression, inside its 10 % budget.
xm3 s1 ibias vss vss sg13_lv_nmos w=28u l=0.3u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u  $ 7 x the mirror (0.30 mA at tt), wide for the least Vdsat
xm4 s2 ibias vss vss sg13_lv_nmos w=28u l=0.3u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u  $ equal to xm3

* wire: source nets to the degeneration capacitor, about 20 um each
cws1 s1 vss 4f
cws2 s2 vss 4f

* degeneration
xrs s1 s2 vss rppd w=2u l=4u b=0  $ 555 ohm sets the DC gain near 1 with the loads
xcs s1 s2 cap_cmim w=21u l=21u  $ 660 fF puts the zero near 430 MHz, 1 GHz on the shelf

* loads
xrl1 vdd outn vss rppd w=2u l=5.5u b=0  $ 750 ohm, output pole near 3.5 GHz with about 60 fF
xrl2 vdd outp vss rppd w=2u l=5.5u b=0  $ equal to xrl1

* common-mode bleeders
xm7 outn cmc vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u  $ adds 0.1 to 0.35 mA so the loads drop 0.375 vdd, saturated at 0.6 V
xm8 outp cmc vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u  $ equal to xm7

* common-mode sense
xrsa outp cms vss rppd w=0.5u l=28.6u b=0  $ 15 kohm, 20 x the load, costs about 2.5 % of gain
xrsb outn cms vss rppd w=0.5u l=28.6u b=0  $ equal to xrsa
xrsc1 cms cmh vss rppd w=0.5u l=28.6u b=0  $ with xrsc2, 4 x xrsa || xrsb: cms at 0.8 of the common mode
xrsc2 cmh vss vss rppd w=0.5u l=28.6u b=0  $ equal to xrsa, so heads match too

* reference divider
* Take ref (0.75 vdd) and d4 (vdd/2) from one string of eight equal units, so both are ratios
* of rppd.
xd1 vdd d1 vss rppd w=0.5u l=9.35u b=0  $ 5 kohm unit, 30 uA through the string at tt
xd2 d1 ref vss rppd w=0.5u l=9.35u b=0
xd3 ref r625 vss rppd w=0.5u l=9.35u b=0
xd4 r625 d4 vss rppd w=0.5u l=9.35u b=0
xd5 d4 d5 vss rppd w=0.5u l=9.35u b=0
xd6 d5 d6 vss rppd w=0.5u l=9.35u b=0
xd7 d6 d7 vss rppd w=0.5u l=9.35u b=0
xd8 d7 vss vss rppd w=0.5u l=9.35u b=0

* Bypass both references
xcr ref vss cap_cmim w=26u l=26u  $ 1 pF, 21 MHz with 7.5 kohm, holds ref against xm2's gate kick
xcr2 d4 vss cap_cmim w=18u l=18u  $ 0.5 pF

* common-mode amplifier
* Compare the sensed common mode at four fifths against vdd/2, so that the pair's tail sits
* 0.15 V lower and xmb stays saturated at fast and hot. Two stages, because one stage's gain of
* about 25 left the common mode 17 mV low at ff, 1.26 V, 105 C, where the bleeders want cmc
* 0.13 V below the mirror's diode.
xma na d4 ta vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u  $ NMOS pair, its inputs sit at 0.57 V and above
xmb o1 cms ta vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u  $ equal to xma
xmt ta ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA tail, half the mirror
xmpa na na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ mirror load, L 1 um for gain
xmpb o1 na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ equal to xmpa
xm2p cmc o1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 2.5 x xmpa for 2 x its current: xmt at its low drain voltage carries less than xm2n, so 2.5 puts o1 at na
xm2n cmc ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 25 uA, as xmt

* Compensate the common-mode loop
* Split the poles with xcc across the second stage; xrz moves its zero into the left half.
xcc o1 cz cap_cmim w=20u l=20u  $ 600 fF Miller, the former pole capacitor's area
xrz cz cmc vss rppd w=0.5u l=11.2u b=0  $ 6 kohm: a 40 uA common-mode step overshoots at most 2.7 % (ff); 3 kohm gave 25 %
.ends ctle
