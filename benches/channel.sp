andeye channel bench
.include channel/route3.sp

.param vcm = {0.75*vdd}

* copy L, victim driven for the loss
VLv Lsv 0 dc {vcm} ac 1
RLv Lsv Lv_n 40
VLa Lsa 0 dc {vcm} ac 0
RLa Lsa La_n 40
VLb Lsb 0 dc {vcm} ac 0
RLb Lsb Lb_n 40

* transmitting dies
CLan La_n 0 200f
CLvn Lv_n 0 200f
CLbn Lb_n 0 200f

* route
XL La_n Lv_n Lb_n La_f Lv_f Lb_f 0 route3

* receiving dies
* Use ideal 200 fF dies here, the only bench that does, because copy L pins the route to its
* definition.
CLaf La_f 0 200f
CLvf Lv_f 0 200f
CLbf Lb_f 0 200f

* copy X, aggressor a driven for the crosstalk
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

* copy P, victim driven into pad_esd at every receiving die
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
* CTLE input on the victim's core, an estimate
CPin Pv_core 0 15f

.control
* Take the DC reference at 1 Hz, where the die capacitors and the dielectric branch are open
ac lin 1 1 1
let h0 = abs(v(Lv_f))
let p0 = abs(v(Pv_f))

* Measure at 1 GHz
ac lin 1 1e9 1e9
let loss_db = -20*log10(abs(v(Lv_f))/ac1.h0)
let fext_db = 20*log10(abs(v(Xv_f))/ac1.h0)
let loss_pad_esd_db = -20*log10(abs(v(Pv_f))/ac1.p0)

* Print the figures
print loss_db
print fext_db
print loss_pad_esd_db
.endc
.end
