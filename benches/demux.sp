andeye demux bench
.param tdd=1.4n ts0=9.42n tp=1.02n
.csparam tdd_c={tdd}

* supplies
vcg vdd_cg 0 {vdd}
vdm vdd_dm 0 {vdd}
vaux vdd_x 0 {vdd}

* source clock through the delay line's output driver
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
xpsi in src vdd_x vdd_x sg13_lv_pmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u
xnsi in src 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xcg in ck_e ck_o ck2_e ck2_o ck4 ck250 vdd_cg 0 clkgen

* data patterns
* The sources carry the complement because the inverters below restore it. The pattern is the
* de Bruijn sequence B(2,4) plus one 0, so every 4-bit word lands at every demux phase.
vde srce 0 pwl(0 {vdd} 50p {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd}
+ 10n {vdd} 10.05n 0 11n 0 11.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 17n {vdd}) r=0 td={tdd}
vdo srco 0 pwl(0 0 50p 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0 17n 0) r=0 td={tdd+0.5n}
xpde d_e srce vdd_x vdd_x sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnde d_e srce 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdo d_o srco vdd_x vdd_x sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndo d_o srco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* setup and hold sweep
* Toggle k sits at ts0 + k tp, so each one lands 20 ps closer to the next ck_o rising edge.
vds srcs 0 pwl(0 0 {ts0} 0 {ts0+50p} {vdd} {ts0+tp} {vdd} {ts0+tp+50p} 0
+ {ts0+2*tp} 0 {ts0+2*tp+50p} {vdd} {ts0+3*tp} {vdd} {ts0+3*tp+50p} 0
+ {ts0+4*tp} 0 {ts0+4*tp+50p} {vdd} {ts0+5*tp} {vdd} {ts0+5*tp+50p} 0
+ {ts0+6*tp} 0 {ts0+6*tp+50p} {vdd} {ts0+7*tp} {vdd} {ts0+7*tp+50p} 0
+ {ts0+8*tp} 0 {ts0+8*tp+50p} {vdd} {ts0+9*tp} {vdd} {ts0+9*tp+50p} 0
+ {ts0+10*tp} 0 {ts0+10*tp+50p} {vdd} {ts0+11*tp} {vdd} {ts0+11*tp+50p} 0
+ {ts0+12*tp} 0 {ts0+12*tp+50p} {vdd} {ts0+13*tp} {vdd} {ts0+13*tp+50p} 0
+ {ts0+14*tp} 0 {ts0+14*tp+50p} {vdd} {ts0+15*tp} {vdd} {ts0+15*tp+50p} 0
+ {ts0+16*tp} 0 {ts0+16*tp+50p} {vdd} {ts0+17*tp} {vdd} {ts0+17*tp+50p} 0
+ {ts0+18*tp} 0 {ts0+18*tp+50p} {vdd} {ts0+19*tp} {vdd} {ts0+19*tp+50p} 0)
xpds d_s srcs vdd_x vdd_x sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnds d_s srcs 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* demux4s as transistors
xde d_e ck_e ck2_e ck4 qe0 qe1 qe2 qe3 vdd_dm 0 demux4
xdo d_o ck_o ck2_o ck4 qo0 qo1 qo2 qo3 vdd_dm 0 demux4
xds d_s ck_o ck2_o ck4 qs0 qs1 qs2 qs3 vdd_x 0 demux4
xdl d_e ck_e ck2_e ck4 ql0 ql1 ql2 ql3 vdd_x 0 demux4

* remaining demux4 clock pins
* A demux4's clk pin takes about 26 fC on a rising edge at ss, as much as 8 um nmos and 8 um pmos
* of gate; clk4 pins are lumped the same way.
xle_n 0 ck_e 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xle_p vdd_x ck_e vdd_x vdd_x sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xlo_n 0 ck_o 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xlo_p vdd_x ck_o vdd_x vdd_x sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xl4_n 0 ck4 0 0 sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xl4_p vdd_x ck4 vdd_x vdd_x sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* slicer clock pins, three a bank
xse_n 0 ck_e 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xse_p vdd_x ck_e vdd_x vdd_x sg13_lv_pmos w=16.2u l=0.13u ng=2 ad=3.078p as=5.508p pd=16.96u ps=33.76u
xso_n 0 ck_o 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xso_p vdd_x ck_o vdd_x vdd_x sg13_lv_pmos w=16.2u l=0.13u ng=2 ad=3.078p as=5.508p pd=16.96u ps=33.76u

* logic clock input
xplk lk ck250 vdd_x vdd_x sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnlk lk ck250 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire: clock nets across the slice and the checked outputs
cwe ck_e 0 20f
cwo ck_o 0 20f
cw2e ck2_e 0 20f
cw2o ck2_o 0 20f
cw4 ck4 0 20f
cwl ck250 0 20f
cqe0 qe0 0 20f
cqe1 qe1 0 20f
cqe2 qe2 0 20f
cqe3 qe3 0 20f
cqo0 qo0 0 20f
cqo1 qo1 0 20f
cqo2 qo2 0 20f
cqo3 qo3 0 20f

* divider start state, as in the lane
.ic v(xcg.c2)=0 v(xcg.c4)=0

.tran 20p 32n

.control
run
let vh = v(vdd_cg)[0]/2
let nfail = 0

* clock skew, duty and insertion delay over cycles 5 to 12
let skew = 0
let duty = 0
let k = 5
repeat 8
  let ter = -1
  let tof = -1
  let tef = -1
  let tor = -1
  let tir = -1
  let tif = -1
  meas tran ter when v(ck_e)=$&vh rise=$&k > /dev/null
  meas tran tof when v(ck_o)=$&vh fall=$&k > /dev/null
  meas tran tef when v(ck_e)=$&vh fall=1 td=$&ter > /dev/null
  meas tran tor when v(ck_o)=$&vh rise=1 td=$&ter > /dev/null
  let tw = ter - 0.3n
  meas tran tir when v(in)=$&vh rise=1 td=$&tw > /dev/null
  meas tran tif when v(in)=$&vh fall=1 td=$&tir > /dev/null
  if ter < 0 | tof < 0 | tef < 0 | tor < 0 | tir < 0 | tif < 0
    let nfail = nfail + 1
  end
  let a = abs(ter - tof)
  if a > skew
    let skew = a
  end
  let a = abs(tef - tor)
  if a > skew
    let skew = a
  end
  let a = abs((tef - ter) - (tif - tir))
  if a > duty
    let duty = a
  end
  let k = k + 1
end
let dly = ter - tir
let tde = -1
meas tran tde when v(d_e)=$&vh cross=1 td=$&ter > /dev/null
if tde < 0
  let nfail = nfail + 1
end
let dafter = tde - ter

* pattern check at the ck250 rising edges after 8 ns
* Output q_i must equal d at the (6-i)th bank-clock rising edge before the ck250 edge, at that edge
* and 1 ns before and after it.
let errs = 0
let werrs = 0
let nbits = 0
let ldslack = 1
let ldhold = 1
let ck250after = 1
let j = 1
let t8 = 8n
repeat 6
  let tc = -1
  let tk4 = -1
  let tpo = -1
  let tne = -1
  let tle = -1
  let tlo = -1
  meas tran tc when v(ck250)=$&vh rise=$&j td=$&t8 > /dev/null
  let tw = tc - 3n
  meas tran tk4 when v(ck4)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tk4 - 1n
  meas tran tpo when v(ck_o)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tk4 - 0.5n
  meas tran tne when v(ck_e)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tc - 1n
  meas tran tle when v(ck_e)=$&vh rise=1 td=$&tw > /dev/null
  meas tran tlo when v(ck_o)=$&vh rise=1 td=$&tw > /dev/null
  if tc < 0 | tk4 < 0 | tpo < 0 | tne < 0 | tle < 0 | tlo < 0
    let nfail = nfail + 1
  end
  let a = tc - tk4
  if a < ck250after
    let ck250after = a
  end
  let a = tk4 - tpo
  if a < ldslack
    let ldslack = a
  end
  let a = tne - tk4
  if a < ldhold
    let ldhold = a
  end
  let i = 0
  repeat 4
    let tse = tle - (5 - i) * 1n
    let tso = tlo - (5 - i) * 1n
    meas tran dve find v(d_e) at=$&tse > /dev/null
    meas tran dvo find v(d_o) at=$&tso > /dev/null
    let p = -1
    repeat 3
      let tq = tc + p * 1n
      if i = 0
        meas tran qve find v(qe0) at=$&tq > /dev/null
        meas tran qvo find v(qo0) at=$&tq > /dev/null
      end
      if i = 1
        meas tran qve find v(qe1) at=$&tq > /dev/null
        meas tran qvo find v(qo1) at=$&tq > /dev/null
      end
      if i = 2
        meas tran qve find v(qe2) at=$&tq > /dev/null
        meas tran qvo find v(qo2) at=$&tq > /dev/null
      end
      if i = 3
        meas tran qve find v(qe3) at=$&tq > /dev/null
        meas tran qvo find v(qo3) at=$&tq > /dev/null
      end
      if p = 0
        if (dve > vh) ne (qve > vh)
          let errs = errs + 1
        end
        if (dvo > vh) ne (qvo > vh)
          let errs = errs + 1
        end
      else
        if (dve > vh) ne (qve > vh)
          let werrs = werrs + 1
        end
        if (dvo > vh) ne (qvo > vh)
          let werrs = werrs + 1
        end
      end
      let p = p + 1
    end
    if j = 1
      if i = 0
        let firste = floor((tse - tdd_c - 0.045n) / 1n)
        let firsto = floor((tso - tdd_c - 0.545n) / 1n)
      end
    end
    let nbits = nbits + 2
    let i = i + 1
  end
  let j = j + 1
end

* setup and hold sweep on xds, toggles 1 to 20
* A level counts only when it is clean, below 0.3 vdd or above 0.7 vdd.
let tsu = 1
let tqnom = 0
let holdfail = -1
let tci0 = -1
let n = 1
repeat 20
  let tdn = -1
  let ten = -1
  meas tran tdn when v(d_s)=$&vh cross=$&n > /dev/null
  meas tran ten when v(ck_o)=$&vh rise=1 td=$&tdn > /dev/null
  if tdn < 0 | ten < 0
    let nfail = nfail + 1
  end
  let m = ten - tdn
  let h = tdn - (ten - 1n)
  let ta = tdn + 0.2n
  meas tran dnew find v(d_s) at=$&ta > /dev/null
  let tb = ten + 0.45n
  meas tran snew find v(xds.s0) at=$&tb > /dev/null
  let tb = ten - 0.55n
  meas tran sprev find v(xds.s0) at=$&tb > /dev/null
  let tb = ten - 20p
  meas tran sbef find v(xds.s0) at=$&tb > /dev/null

* took: this edge took the new value (s0 = NOT d) cleanly, from a clean old level
  let took = 0
  if dnew > vh
    if snew < 0.6 * vh
      if sbef > 1.4 * vh
        let took = 1
      end
    end
  else
    if snew > 1.4 * vh
      if sbef < 0.6 * vh
        let took = 1
      end
    end
  end
  if took = 1
    let tsc = -1
    meas tran tsc when v(xds.s0)=$&vh cross=1 td=$&tb > /dev/null
    if tsc < 0
      let nfail = nfail + 1
    end
    let tqn = tsc - ten
    if n = 1
      let tqnom = tqn
      meas tran tci0 when v(xds.i0)=$&vh cross=1 td=$&tb > /dev/null
      let tci0 = tci0 - ten
    end
    if tqn <= 1.1 * tqnom
      if m < tsu
        let tsu = m
      end
    end
  end

* hold: the edge before the toggle must have kept the old value
  if h < 0.2n
    let kept = 0
    if dnew > vh
      if sprev > 1.4 * vh
        let kept = 1
      end
    else
      if sprev < 0.6 * vh
        let kept = 1
      end
    end
    if kept = 0
      if h > holdfail
        let holdfail = h
      end
    end
  end
  let n = n + 1
end
let holdok = 0
if holdfail > 0
  let holdok = holdfail
end

* the first toggle must be taken, or the sweep has no reference clock-to-q
if tqnom <= 0 | tci0 <= 0 | tsu >= 1
  let nfail = nfail + 1
end

* supply power over four ck4 periods
meas tran icg avg i(vcg) from=12n to=28n > /dev/null
meas tran idm avg i(vdm) from=12n to=28n > /dev/null
let pcg = -icg * 2 * vh * 1e3
let pdm = -idm * 2 * vh * 1e3
let ptot = pcg + pdm

if nfail > 0
  echo "demux bench: $&nfail measurement(s) failed; figures withheld"
else
  let skew_ps = skew * 1e12
  let duty_ps = duty * 1e12
  let dly_ps = dly * 1e12
  let dafter_ps = dafter * 1e12
  let tsu_ps = tsu * 1e12
  let slack_ps = 700 - tsu_ps
  let holdok_ps = holdok * 1e12
  let ldslack_ps = (ldslack - tci0 - tsu) * 1e12
  let ldhold_ps = (ldhold + tqnom) * 1e12
  let ck250after_ps = ck250after * 1e12
  let tqnom_ps = tqnom * 1e12
  echo demux_errors = $&errs
  echo window_errors = $&werrs
  echo bits_checked = $&nbits
  echo first_q0_bit_e = $&firste
  echo first_q0_bit_o = $&firsto
  echo skew_ps = $&skew_ps
  echo duty_err_ps = $&duty_ps
  echo clk_delay_ps = $&dly_ps
  echo d_after_clk_ps = $&dafter_ps
  echo clk_to_s0_ps = $&tqnom_ps
  echo setup_ps = $&tsu_ps
  echo setup_slack_ps = $&slack_ps
  echo hold_ok_ps = $&holdok_ps
  echo load_setup_slack_ps = $&ldslack_ps
  echo load_hold_ps = $&ldhold_ps
  echo ck250_after_ck4_ps = $&ck250after_ps
  echo power_cg_mw = $&pcg
  echo power_dm_mw = $&pdm
  echo power_mw = $&ptot
end
.endc
.end
