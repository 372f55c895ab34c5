* pad_esd receive pad
.subckt pad_esd pad core vdd vss

* pad metal
* The kit's bondpad model is empty, so the bump, its landing metal and the route to the
* clamps are one explicit capacitor.
cpad pad vss 125f  $ tops up clamps 52, CTLE 17 and wire 5 to 200 fF at tt

* ESD clamps
xdp vdd pad vss diodevdd_2kv  $ the kit's smallest 2 kV clamp, about 26 fF
xdn vdd pad vss diodevss_2kv  $ the kit's smallest 2 kV clamp, about 26 fF

* series resistor
xrs pad core vss rppd w=5u l=0.4u b=0  $ 35 ohm keeps R x 200 fF under 10 ps and limits discharge current

* wire: core route to the CTLE or clock receiver input, about 25 um
cwc core vss 5f
.ends pad_esd
