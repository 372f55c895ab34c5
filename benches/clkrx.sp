andeye clkrx bench
.include channel/route1.sp

.param vcm={0.75*vdd}

* supplies
vdd vdd 0 {vdd}
vrx vdd vdd_rx 0
ibias vdd_rx ibias 50u

* forwarded clock, 1 GHz, high 480 ps between mid points
vck ckoc 0 pulse({vcm-0.2} {vcm+0.2} 0.5n 50p 50p 430p 1n)
rtx ckoc cktx 40
* the transmitting die
ctx cktx 0 200f
xroute cktx ckpad 0 route1
xpad ckpad ckcore vdd 0 pad_esd

* receiver under test, its input current sensed
vsense ckcore rxin 0
xrx rxin ckrx ibias vdd_rx 0 clkrx
* wire: clkrx to the delay line input
cwrx ckrx 0 5f

* delay line at code 0 as the load
xdl ckrx ckdl 0 0 0 0 0 0 vdd 0 dline
* the clock generator's input inverter
xlgp lg ckdl vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u
xlgn lg ckdl 0 0 sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* wire: delay line to the clock generator
cwdl ckdl 0 5f

.csparam vdc={vdd}
* Give every node 1 Tohm to ground: the line's switched-off load plates float at DC.
.options rshunt=1e12
.tran 10p 8n

.control
run
let vin = 0.75*vdc
let vhalf = 0.5*vdc

* measure four cycles after the start-up
let nfail = 0
let drise = vector(4)
let dfall = vector(4)
let k = 0
while k < 4
  let j = k + 3
  let tir = 0
  let tif = 0
  let tor = 0
  let tof = 0
  meas tran tir when v(rxin)=$&vin rise=$&j > /dev/null
  meas tran tif when v(rxin)=$&vin fall=$&j > /dev/null
  let twr = tir - 400p
  let twf = tif - 400p
  meas tran tor when v(ckrx)=$&vhalf rise=1 td=$&twr > /dev/null
  meas tran tof when v(ckrx)=$&vhalf fall=1 td=$&twf > /dev/null
  if tir = 0 | tif = 0 | tor = 0 | tof = 0
    let nfail = nfail + 1
  end
  let drise[k] = (tor - tir)*1e12
  let dfall[k] = (tof - tif)*1e12
  let k = k + 1
end

* take the output's 20 to 80 % edges in the last cycle
let v20 = 0.2*vdc
let v80 = 0.8*vdc
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1
meas tran tr20 when v(ckrx)=$&v20 rise=1 td=$&twr > /dev/null
meas tran tr80 when v(ckrx)=$&v80 rise=1 td=$&tr20 > /dev/null
meas tran tf80 when v(ckrx)=$&v80 fall=1 td=$&twf > /dev/null
meas tran tf20 when v(ckrx)=$&v20 fall=1 td=$&tf80 > /dev/null
if tr20 < 0 | tr80 < 0 | tf80 < 0 | tf20 < 0
  let nfail = nfail + 1
end

* take the input charge over one rising edge
let t1 = tir - 250p
let t2 = tir + 250p
meas tran qin integ i(vsense) from=$&t1 to=$&t2 > /dev/null
meas tran v1 find v(rxin) at=$&t1 > /dev/null
meas tran v2 find v(rxin) at=$&t2 > /dev/null

* average the supply over the four cycles
let ta = 3n
let tb = 7n
meas tran irx avg i(vrx) from=$&ta to=$&tb > /dev/null

if nfail > 0
  echo "clkrx bench: $&nfail measurement(s) failed; figures withheld"
else
  let delay_ps = 0.5*(mean(drise) + mean(dfall))
  let duty_change_ps = vecmax(abs(dfall - drise))
  let power_mw = irx*vdc*1e3
  let cin_ff = qin/(v2 - v1)*1e15
  let edge_ps = 0.5*((tr80 - tr20) + (tf20 - tf80))*1e12
  echo "clkrx bench: rising edge delays (ps) $&drise"
  echo "clkrx bench: falling edge delays (ps) $&dfall"
  echo "delay_ps = $&delay_ps"
  echo "duty_change_ps = $&duty_change_ps"
  echo "power_mw = $&power_mw"
  echo "cin_ff = $&cin_ff"
  echo "edge_ps = $&edge_ps"
end
.endc
.end
