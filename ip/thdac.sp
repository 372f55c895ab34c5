* thdac threshold DAC
.subckt thdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd vss

* bit drivers
* Drive ladder A from d<k> (dp<k>) and ladder B from its complement (dn<k>), rail to rail,
* so the ladders' references are vdd and vss themselves.
xmi0n dn0 d0 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi0p dn0 d0 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb0n dp0 dn0 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi0n
xmb0p dp0 dn0 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi0p
xmi1n dn1 d1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi1p dn1 d1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb1n dp1 dn1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi1n
xmb1p dp1 dn1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi1p
xmi2n dn2 d2 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi2p dn2 d2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb2n dp2 dn2 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi2n
xmb2p dp2 dn2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi2p
xmi3n dn3 d3 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi3p dn3 d3 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb3n dp3 dn3 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi3n
xmb3p dp3 dn3 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi3p
xmi4n dn4 d4 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi4p dn4 d4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb4n dp4 dn4 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi4n
xmb4p dp4 dn4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi4p
xmi5n dn5 d5 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi5p dn5 d5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb5n dp5 dn5 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi5n
xmb5p dp5 dn5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi5p
xmi6n dn6 d6 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ Ron 49 ohm tt, 0.05 % of 2R
xmi6p dn6 d6 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ 64u matches the nmos's Ron, so a leg is 2R + Ron either way
xmb6n dp6 dn6 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ as xmi6n
xmb6p dp6 dn6 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ as xmi6p

* terminating legs
xmta ta vdd vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ ladder A's termination to vss, the drivers' nmos
xmtb tb vss vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ ladder B's termination to vdd, the drivers' pmos

* ladder A
* Build each 2R from a unit and a unit less 57 ohm, so that legs and series resistors carry
* heads and contacts in the ratio 2:1. One resistor of twice the length has half the contacts,
* whose own temperature coefficient made the MSB step 1.4 % short at ss and 1.6 % long at ff.
xrata a0 mat vss rppd w=1u l=194.35u b=0  $ terminating 2R, unit of 50 kohm
xratb mat ta vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm: the driver's 49 and 8 for the MSB carry
xral0a a0 mal0 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 0
xral0b mal0 dp0 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras0 a0 a1 vss rppd w=1u l=194.35u b=0  $ series R
xral1a a1 mal1 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 1
xral1b mal1 dp1 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras1 a1 a2 vss rppd w=1u l=194.35u b=0  $ series R
xral2a a2 mal2 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 2
xral2b mal2 dp2 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras2 a2 a3 vss rppd w=1u l=194.35u b=0  $ series R
xral3a a3 mal3 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 3
xral3b mal3 dp3 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras3 a3 a4 vss rppd w=1u l=194.35u b=0  $ series R
xral4a a4 mal4 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 4
xral4b mal4 dp4 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras4 a4 a5 vss rppd w=1u l=194.35u b=0  $ series R
xral5a a5 mal5 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 5
xral5b mal5 dp5 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xras5 a5 thpc vss rppd w=1u l=194.35u b=0  $ series R
xral6a thpc mal6 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 6
xral6b mal6 dp6 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm

* ladder B, as ladder A
xrbta b0 mbt vss rppd w=1u l=194.35u b=0  $ terminating 2R, unit of 50 kohm
xrbtb mbt tb vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm: the driver's 49 and 8 for the MSB carry
xrbl0a b0 mbl0 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 0
xrbl0b mbl0 dn0 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs0 b0 b1 vss rppd w=1u l=194.35u b=0  $ series R
xrbl1a b1 mbl1 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 1
xrbl1b mbl1 dn1 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs1 b1 b2 vss rppd w=1u l=194.35u b=0  $ series R
xrbl2a b2 mbl2 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 2
xrbl2b mbl2 dn2 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs2 b2 b3 vss rppd w=1u l=194.35u b=0  $ series R
xrbl3a b3 mbl3 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 3
xrbl3b mbl3 dn3 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs3 b3 b4 vss rppd w=1u l=194.35u b=0  $ series R
xrbl4a b4 mbl4 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 4
xrbl4b mbl4 dn4 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs4 b4 b5 vss rppd w=1u l=194.35u b=0  $ series R
xrbl5a b5 mbl5 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 5
xrbl5b mbl5 dn5 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm
xrbs5 b5 thnc vss rppd w=1u l=194.35u b=0  $ series R
xrbl6a thnc mbl6 vss rppd w=1u l=194.35u b=0  $ leg 2R of bit 6
xrbl6b mbl6 dn6 vss rppd w=1u l=194.13u b=0  $ unit less 57 ohm

* output dividers
* Load the ladders so that a code steps 0.93 of the ladder's own share. The bank's other five
* slicers kick the data against the level by about 7 %, which took the step at the slicer input to
* 5.01 / 4.74 / 5.24 mV at tt / ss / ff with 24.8 and 49.6 kohm; 0.93 holds it under 5 mV at ff
* and the reach over 270 mV at ss.
xrbp vdd thpc vss rppd w=1u l=88.03u b=0  $ Rb 22.68 kohm, with Rc sets the common mode at 0.625 vdd
xrcp thpc vss vss rppd w=1u l=173.03u b=0  $ Rc 44.53 kohm, with Rb and the ladder's 50 kohm sets the step
xrbn vdd thnc vss rppd w=1u l=88.03u b=0  $ as xrbp
xrcn thnc vss vss rppd w=1u l=173.03u b=0  $ as xrcp

* Decouple against the slicer's kickback
xcp thpc vss cap_cmim w=27u l=27u  $ 1.1 pF, one decision's 1 fC moves thp well under 1 mV
xcn thnc vss cap_cmim w=27u l=27u  $ as xcp

* output resistors
* Give the threshold gates the source impedance that the data gates see, because the clock
* edge's kickback is larger on the more strongly inverted gate. With a stiff threshold the
* trip at code 127 sat about 30 mV beyond thp - thn.
xrop thpc thp vss rppd w=1u l=1.67u b=0  $ 500 ohm, the CTLE's output impedance
xron thnc thn vss rppd w=1u l=1.67u b=0  $ as xrop
.ends thdac
