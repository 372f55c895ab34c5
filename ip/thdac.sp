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
*   Rc to vss at thp (thn). Conductances G_ladder : G_b : G_c = 0.2453 : 0.5023 : 0.2524, so
*     thp - thn = 0.2453 (VA - VB) = 0.2453 vdd (code - 64) / 64 = (code - 64) x 4.60 mV at 1.2 V
*     (thp + thn)/2 = 0.2453 x vdd/2 + 0.5023 vdd = 0.625 vdd
*   Everything is a ratio of rppd of equal width and of vdd: the step scales with vdd
*   (4.37 mV at 1.14 V, 4.83 mV at 1.26 V) and not with the sheet resistance.
*   The slicer's threshold and data pairs are equal and sit at the same common mode, so the
*   threshold refers 1:1 to the slicer input.
* Budget (architecture, as changed by the second review): step 4.3 to 4.9 mV at the slicer
*   input at every corner; reach >= 270 mV; <= 0.15 mW.
* Measured (signoff sim signoff/andeye.toml thdac): tt step_mv 4.584 (min 4.507), reach
*   +286.1 / -291.5 mV, zero -0.09 mV, 81 uW; ff step 4.837, reach +301.4 / -306.4 mV, 100 uW;
*   ss: no figures (the slicer's trip at codes 0, 96, 127 was not found, see the bench).
*   DC thp - thn alone (scratch): step 4.599..4.618 mV tt, 4.309..4.371 ss, 4.828..4.904 ff;
*   common mode 0.7499 tt, 0.7125 ss, 0.7873 ff (before the 500 ohm output resistors).
* Output impedance of thp/thn: 50k x 0.2453 = 12.3 kohm; with 1.1 pF each the code settles
*   in tau = 13 ns (training is slow); the caps hold the kickback of one decision.
.subckt thdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd vss
* ---- bit drivers: dn<k> = not d<k> drives ladder B's leg; dp<k> = d<k> drives ladder A's
xmi0n dn0 d0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi0p dn0 d0 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb0n dp0 dn0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb0p dp0 dn0 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi1n dn1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi1p dn1 d1 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb1n dp1 dn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb1p dp1 dn1 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi2n dn2 d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi2p dn2 d2 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb2n dp2 dn2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb2p dp2 dn2 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi3n dn3 d3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi3p dn3 d3 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb3n dp3 dn3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb3p dp3 dn3 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi4n dn4 d4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi4p dn4 d4 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb4n dp4 dn4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb4p dp4 dn4 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi5n dn5 d5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi5p dn5 d5 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb5n dp5 dn5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb5p dp5 dn5 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmi6n dn6 d6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmi6p dn6 d6 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
xmb6n dp6 dn6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ leg driver: Ron 175 ohm tt (235 ss, 150 ff), 0.2 % of 2R
xmb6p dp6 dn6 vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ leg driver: Ron matches the nmos at tt and ss (175, 233 ohm), so a leg is 2R + Ron either way
* ---- terminating legs: on-devices of the drivers' size so every leg is 2R + Ron
xmta ta vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ ladder A termination to vss, matches a driver's nmos
xmtb tb vss vdd vdd sg13_lv_pmos w=11.4u l=0.13u ng=1 ad=3.876p as=3.876p pd=23.48u ps=23.48u  $ ladder B termination to vdd (the moved leg), matches a driver's pmos
* ---- ladder A: unit R 50 kohm (l 194.35u), 2R one resistor of l 388.29u: twice the unit with its extra contact pair, less 0.68 um (175 ohm) for the driver Ron in series
xrat a0 ta vss rppd w=1u l=388.29u b=0  $ terminating 2R
xral0 a0 dp0 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 0
xras0 a0 a1 vss rppd w=1u l=194.35u b=0  $ series R
xral1 a1 dp1 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 1
xras1 a1 a2 vss rppd w=1u l=194.35u b=0  $ series R
xral2 a2 dp2 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 2
xras2 a2 a3 vss rppd w=1u l=194.35u b=0  $ series R
xral3 a3 dp3 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 3
xras3 a3 a4 vss rppd w=1u l=194.35u b=0  $ series R
xral4 a4 dp4 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 4
xras4 a4 a5 vss rppd w=1u l=194.35u b=0  $ series R
xral5 a5 dp5 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 5
xras5 a5 thpc vss rppd w=1u l=194.35u b=0  $ series R
xral6 thpc dp6 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 6
* ---- ladder B: unit R 50 kohm (l 194.35u), 2R one resistor of l 388.29u: twice the unit with its extra contact pair, less 0.68 um (175 ohm) for the driver Ron in series
xrbt b0 tb vss rppd w=1u l=388.29u b=0  $ terminating 2R
xrbl0 b0 dn0 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 0
xrbs0 b0 b1 vss rppd w=1u l=194.35u b=0  $ series R
xrbl1 b1 dn1 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 1
xrbs1 b1 b2 vss rppd w=1u l=194.35u b=0  $ series R
xrbl2 b2 dn2 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 2
xrbs2 b2 b3 vss rppd w=1u l=194.35u b=0  $ series R
xrbl3 b3 dn3 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 3
xrbs3 b3 b4 vss rppd w=1u l=194.35u b=0  $ series R
xrbl4 b4 dn4 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 4
xrbs4 b4 b5 vss rppd w=1u l=194.35u b=0  $ series R
xrbl5 b5 dn5 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 5
xrbs5 b5 thnc vss rppd w=1u l=194.35u b=0  $ series R
xrbl6 thnc dn6 vss rppd w=1u l=388.29u b=0  $ leg 2R of bit 6
* ---- output dividers: G_b = 2.048 / 50k (24.42 kohm), G_c = 1.029 / 50k (48.59 kohm)
xrbp vdd thpc vss rppd w=1u l=94.78u b=0  $ Rb: sets the common mode 0.625 vdd with Rc
xrcp thpc vss vss rppd w=1u l=188.86u b=0  $ Rc
xrbn vdd thnc vss rppd w=1u l=94.78u b=0  $ Rb, thn side
xrcn thnc vss vss rppd w=1u l=188.86u b=0  $ Rc, thn side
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
