andeye channel bench: insertion loss and far-end crosstalk of the 5 mm route at 1 GHz
* Pins the route (channel/route.toml -> channel/route3.sp) to the specification's definition:
* driver open-circuit source (ac 1) behind 40 ohm into the near bump, an ideal 200 fF at each die
* (near and far; this is the one bench that uses ideal die capacitors, design-review R2), far end
* otherwise open. H is taken from the open-circuit source to the far-end pad and normalised to
* its DC value (taken at 1 Hz, where the 200 fF and the dielectric branch are open).
*   loss_db = -20 log10 |H(1 GHz) / H(DC)|                      (victim driven)
*   fext_db = 20 log10 |V_far,victim(1 GHz)| / |H(DC)|           (aggressor a driven, ac 1;
*             the victim's and aggressor b's sources at 0 behind their 40 ohm)
* Three copies of the route, one for each figure, so that one .ac gives all three. The sources
* sit at vcm = 0.75 vdd, as in the lane (it matters only to pad_esd's diodes).
* Printed: loss_db, fext_db, and loss_pad_esd_db (the lane's own route: the receiving dies'
* 200 fF replaced by pad_esd, design-review R2; copy P below).
* Last run (signoff sim signoff/andeye.toml channel --corner tt, pad_esd as of this run):
* loss_db 3.000, fext_db -30.00, loss_pad_esd_db 2.990 (ss 3.009, ff 2.975).
.include channel/route3.sp

.param vcm = {0.75*vdd}

* ---- copy L: victim driven (loss) ----
VLv Lsv 0 dc {vcm} ac 1
RLv Lsv Lv_n 40
VLa Lsa 0 dc {vcm} ac 0
RLa Lsa La_n 40
VLb Lsb 0 dc {vcm} ac 0
RLb Lsb Lb_n 40
* the transmitting dies (bench capacitors)
CLan La_n 0 200f
CLvn Lv_n 0 200f
CLbn Lb_n 0 200f
XL La_n Lv_n Lb_n La_f Lv_f Lb_f 0 route3
* the receiving dies
CLaf La_f 0 200f
CLvf Lv_f 0 200f
CLbf Lb_f 0 200f

* ---- copy X: aggressor a driven (far-end crosstalk on the victim) ----
VXa Xsa 0 dc {vcm} ac 1
RXa Xsa Xa_n 40
VXv Xsv 0 dc {vcm} ac 0
RXv Xsv Xv_n 40
VXb Xsb 0 dc {vcm} ac 0
RXb Xsb Xb_n 40
CXan Xa_n 0 200f
CXvn Xv_n 0 200f
CXbn Xb_n 0 200f
XX Xa_n Xv_n Xb_n Xa_f Xv_f Xb_f 0 route3
CXaf Xa_f 0 200f
CXvf Xv_f 0 200f
CXbf Xb_f 0 200f

* ---- copy P: victim driven, the receiving dies are pad_esd (the lane's own route, R2) ----
* The pads sit at vcm = 0.75 vdd (the sources' DC) with their clamps on vdd, as in the lane. The
* victim's core carries the CTLE's input, estimated at 15 fF (its budget is <= 20 fF; pad_esd's
* header counts 15 fF); the neighbours' cores are open, as in benches/lane.py. Needs ip/pad_esd.sp
* (signoff supplies the cell from [library]).
VPdd Pvdd 0 {vdd}
VPv Psv 0 dc {vcm} ac 1
RPv Psv Pv_n 40
VPa Psa 0 dc {vcm} ac 0
RPa Psa Pa_n 40
VPb Psb 0 dc {vcm} ac 0
RPb Psb Pb_n 40
CPan Pa_n 0 200f
CPvn Pv_n 0 200f
CPbn Pb_n 0 200f
XP Pa_n Pv_n Pb_n Pa_f Pv_f Pb_f 0 route3
XPpa Pa_f Pa_core Pvdd 0 pad_esd
XPpv Pv_f Pv_core Pvdd 0 pad_esd
XPpb Pb_f Pb_core Pvdd 0 pad_esd
* the CTLE's input on the victim's core (estimate, see above)
CPin Pv_core 0 15f

.control
* DC reference: at 1 Hz the 200 fF (0.8 Gohm) and the dielectric branch are open.
ac lin 1 1 1
let h0 = abs(v(Lv_f))
let p0 = abs(v(Pv_f))
ac lin 1 1e9 1e9
let loss_db = -20*log10(abs(v(Lv_f))/ac1.h0)
let fext_db = 20*log10(abs(v(Xv_f))/ac1.h0)
let loss_pad_esd_db = -20*log10(abs(v(Pv_f))/ac1.p0)
print loss_db
print fext_db
print loss_pad_esd_db
.endc
.end
