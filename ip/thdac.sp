* thdac: 7-bit threshold DAC for one andeye slicer (schematic, IHP SG13G2).
*
* Job: sets the slicer's threshold thp - thn = (code - 64) x step, code = d6..d0 (d0 the LSB),
*   code 64 = zero threshold, thp and thn both centred on 0.625 vdd (the data's common mode)
*   at every code, monotonic by construction.
* Ports: d0 d1 d2 d3 d4 d5 d6 thp thn vdd vss
*   d0..d6  CMOS-level code bits from the logic (static during a decision; training is slow)
*   thp thn to one slicer's threshold pair (gates only) + 5 fF wire each
* How: two voltage-mode R-2R ladders (unit R = 50 kohm rppd) driven rail to rail by the code
*   bits' own inverters, so the references are vdd and vss themselves (stiff, ratiometric):
*     ladder A takes the code, terminating leg to vss:        VA = vdd x code / 128
*     ladder B takes the complement, terminating leg to vdd:  VB = vdd x (128 - code) / 128
*   so VA - VB = vdd (code - 64) / 64 and (VA + VB)/2 = vdd/2 at every code.
*   Each ladder output (Thevenin R = 50 kohm, code-independent) meets a divider Rb to vdd,
*   Rc to vss at thp (thn). Conductances G_ladder : G_b : G_c = 0.2485 : 0.5008 : 0.2508, so
*     thp - thn = 0.2485 (VA - VB) = 0.2485 vdd (code - 64) / 64 = (code - 64) x 4.66 mV at 1.2 V
*     (thp + thn)/2 = 0.2485 x vdd/2 + 0.5008 vdd = 0.625 vdd
*   Everything is a ratio of rppd of equal width and of vdd: the step scales with vdd
*   (4.42 mV at 1.14 V, 4.89 mV at 1.26 V) and not with the sheet resistance.
*   The slicer's threshold and data pairs are equal and sit at the same common mode; the
*   threshold at the slicer input is 0.987 of thp - thn at every corner (benches/thdac.sp:
*   the kickback of the clock edge reaches the two pairs through different gate networks).
*   The ratio 0.2485 (1.3 % above 0.2453, which would give exactly 4.60 mV at 1.2 V) places
*   the step at the slicer input in the middle of 4.3 .. 4.9 mV between ss (1.14 V) and ff
*   (1.26 V): the supply alone spans 10.5 % of the 14 % window.
* Budget (architecture, as changed by the second review): step 4.3 to 4.9 mV at the slicer
*   input at every corner; reach >= 270 mV; <= 0.15 mW.
* Measured (signoff sim signoff/andeye.toml thdac --corner C; slicer ip/slicer.sp):
*   tt: step_mv 4.627 (min 4.589), reach +289.9 / -294.5 mV, zero +0.003 mV, 80 uW
*   ss: step_mv 4.378 (min 4.358), reach +275.4 / -279.8 mV, zero -0.008 mV, 65 uW
*   ff: step_mv 4.859 (min 4.813), reach +304.0 / -308.8 mV, zero +0.008 mV, 99 uW
*   (the first cut, one-resistor 2R legs and 4u/11.4u drivers: ss step 4.26 to 4.32 mV, below
*   the 4.3 mV target at the MSB carry; ff up to 4.85 mV)
*   DC thp - thn alone (scratch deck, all 128 codes): step 4.659..4.665 mV tt, 4.410..4.426 ss,
*   4.892..4.909 ff; common mode 0.62497 vdd tt, 0.62502 ss, 0.62493 ff.
* Output impedance of thp/thn: 50k x 0.2485 = 12.4 kohm; with 1.1 pF each the code settles
*   in tau = 14 ns (training is slow); the caps hold the kickback of one decision.
.subckt thdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd vss
* ---- bit drivers: dn<k> = not d<k> drives ladder B's leg; dp<k> = d<k> drives ladder A's
xmi0n dn0 d0 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi0p dn0 d0 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb0n dp0 dn0 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb0p dp0 dn0 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi1n dn1 d1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi1p dn1 d1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb1n dp1 dn1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb1p dp1 dn1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi2n dn2 d2 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi2p dn2 d2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb2n dp2 dn2 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb2p dp2 dn2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi3n dn3 d3 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi3p dn3 d3 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb3n dp3 dn3 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb3p dp3 dn3 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi4n dn4 d4 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi4p dn4 d4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb4n dp4 dn4 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb4p dp4 dn4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi5n dn5 d5 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi5p dn5 d5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb5n dp5 dn5 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb5p dp5 dn5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmi6n dn6 d6 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmi6p dn6 d6 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
xmb6n dp6 dn6 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ leg driver: Ron 49 ohm tt (64 ss, 43 ff), 0.05 % of 2R
xmb6p dp6 dn6 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ leg driver: 64u gives the nmos's Ron (49 ohm tt; 68 ss, 35 ff), so a leg is 2R + Ron whatever the bit
* ---- terminating legs: on-devices of the drivers' size so every leg is 2R + Ron
xmta ta vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ ladder A termination to vss, matches a driver's nmos
xmtb tb vss vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ ladder B termination to vdd (the moved leg), matches a driver's pmos
* ---- ladder A: unit R 50 kohm (l 194.35u); each 2R is two resistors in series, one a unit and
*      one a unit less 0.22 um (57 ohm: the driver's 49 ohm and 8 ohm that centres the MSB
*      carry's error between ss and ff, -0.4 % and +0.3 %), so legs and series resistors have
*      the same heads and contacts in the ratio 2:1 at every corner (one resistor of twice the
*      length has half the contacts, whose resistance has its own temperature coefficient:
*      the MSB step was 1.4 % short at ss and 1.6 % long at ff)
xrata a0 mat vss rppd w=1u l=194.35u b=0  $ terminating 2R
xratb mat ta vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xral0a a0 mal0 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 0
xral0b mal0 dp0 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras0 a0 a1 vss rppd w=1u l=194.35u b=0  $ series R
xral1a a1 mal1 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 1
xral1b mal1 dp1 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras1 a1 a2 vss rppd w=1u l=194.35u b=0  $ series R
xral2a a2 mal2 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 2
xral2b mal2 dp2 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras2 a2 a3 vss rppd w=1u l=194.35u b=0  $ series R
xral3a a3 mal3 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 3
xral3b mal3 dp3 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras3 a3 a4 vss rppd w=1u l=194.35u b=0  $ series R
xral4a a4 mal4 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 4
xral4b mal4 dp4 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras4 a4 a5 vss rppd w=1u l=194.35u b=0  $ series R
xral5a a5 mal5 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 5
xral5b mal5 dp5 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xras5 a5 thpc vss rppd w=1u l=194.35u b=0  $ series R
xral6a thpc mal6 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 6
xral6b mal6 dp6 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
* ---- ladder B: as ladder A
xrbta b0 mbt vss rppd w=1u l=194.35u b=0  $ terminating 2R
xrbtb mbt tb vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbl0a b0 mbl0 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 0
xrbl0b mbl0 dn0 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs0 b0 b1 vss rppd w=1u l=194.35u b=0  $ series R
xrbl1a b1 mbl1 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 1
xrbl1b mbl1 dn1 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs1 b1 b2 vss rppd w=1u l=194.35u b=0  $ series R
xrbl2a b2 mbl2 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 2
xrbl2b mbl2 dn2 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs2 b2 b3 vss rppd w=1u l=194.35u b=0  $ series R
xrbl3a b3 mbl3 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 3
xrbl3b mbl3 dn3 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs3 b3 b4 vss rppd w=1u l=194.35u b=0  $ series R
xrbl4a b4 mbl4 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 4
xrbl4b mbl4 dn4 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs4 b4 b5 vss rppd w=1u l=194.35u b=0  $ series R
xrbl5a b5 mbl5 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 5
xrbl5b mbl5 dn5 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
xrbs5 b5 thnc vss rppd w=1u l=194.35u b=0  $ series R
xrbl6a thnc mbl6 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 6
xrbl6b mbl6 dn6 vss rppd w=1u l=194.13u b=0  $ 2R, second half: a unit less the driver's Ron
* ---- output dividers: G_b = 2.015 / 50k (24.81 kohm), G_c = 1.009 / 50k (49.55 kohm)
xrbp vdd thpc vss rppd w=1u l=96.31u b=0  $ Rb: sets the common mode 0.625 vdd with Rc
xrcp thpc vss vss rppd w=1u l=192.58u b=0  $ Rc
xrbn vdd thnc vss rppd w=1u l=96.31u b=0  $ Rb, thn side
xrcn thnc vss vss rppd w=1u l=192.58u b=0  $ Rc, thn side
* ---- decoupling against the slicer's kickback
xcp thpc vss cap_cmim w=27u l=27u  $ 1.1 pF: one decision's kickback (~1 fC) moves thp well under 1 mV
xcn thnc vss cap_cmim w=27u l=27u  $ 1.1 pF, thn side
* ---- output resistors: the slicer's threshold gates see about the impedance its data gates
*      see (the CTLE's 500 ohm), so that the clock edge's kickback, which is larger on the
*      more strongly inverted gate, moves data and threshold alike and the threshold refers 1:1.
*      Without them a 500 ohm data source against a stiff threshold put the trip point at
*      code 127 about 30 mV beyond thp - thn (benches/thdac.sp, tt).
xrop thpc thp vss rppd w=1u l=1.67u b=0  $ 500 ohm, matches the CTLE's output impedance
xron thnc thn vss rppd w=1u l=1.67u b=0  $ 500 ohm, thn side
.ends thdac
