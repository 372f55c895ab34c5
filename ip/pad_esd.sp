* pad_esd: receive micro-bump pad with its ESD clamps and a series resistor to the core.
*
* Job:    the receiving die's 200 fF at the end of the interposer route (architecture, the
*         channel: the ladder ends at the bump and this block is the die's capacitance).
* Ports:  pad   micro-bump, driven by the route's far end (vcm = 0.75 vdd, +-200 mV)
*         core  to the CTLE input (ctle.in) or the clock receiver (clkrx.in)
*         vdd   supply (ESD clamp rail)
*         vss   ground
* Levels: pad and core at 0.655 to 1.145 V over corners; no DC current flows pad to core.
* Budget: 200 fF +-10 % at 1 GHz at every corner, seen from the pad with the next stage on core
*         (row pad_cap, 180..220 fF); series R x C under 10 ps.
* Parts:  pad metal (explicit capacitor: the kit's bondpad model is empty), one diodevdd_2kv
*         (pad to vdd) and one diodevss_2kv (vss to pad), about 52 fF together at 0.75 vdd,
*         and a 35 ohm rppd from pad to core, and a 5 fF wire on core.
* Series R x C: 35 ohm x 200 fF (the whole pad, the strictest reading) = 7 ps tt, 7.4 ps ss.
* Measured (schematic, `signoff sim signoff/andeye.toml pad --corner X`, CTLE on core):
*         cap_ff 199.7 tt, 202.1 ss, 198.0 ff; series_r_ohm 34.8 tt, 36.1 ss, 33.2 ff;
*         rc_ps (R x whole pad C) 6.9 tt, 7.3 ss, 6.6 ff.
.subckt pad_esd pad core vdd vss
* pad metal: micro-bump, its landing metal and the route to the clamps; sized so that the total
* (clamps ~52 fF + rppd ~0.3 fF + core wire 5 fF + CTLE input ~17 fF + this) is 200 fF at tt
cpad pad vss 125f
* HBM 2 kV clamps from the kit, the smallest it offers (each about 26 fF at 0.9 V)
xdp vdd pad vss diodevdd_2kv
xdn vdd pad vss diodevss_2kv
* series resistor to the core: 5u x 0.4u = 35 ohm tt (37 ohm wcs), keeps R x 200 fF under 10 ps
* and limits current into the gate during a discharge
xrs pad core vss rppd w=5u l=0.4u b=0
* wire: core route from the resistor to the CTLE (or clock receiver) input, about 25 um
cwc core vss 5f
.ends pad_esd
