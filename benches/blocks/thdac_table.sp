andeye block run: DAC code table and slicer trips

.csparam vddv = {vdd}
vdd vdd 0 {vdd}

* code bits from the logic, CMOS levels through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
rb0 b0 d0 1k
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
rb4 b4 d4 1k
rb5 b5 d5 1k
rb6 b6 d6 1k

* DAC and its slicer
xdac d0 d1 d2 d3 d4 d5 d6 thp thn vdd 0 thdac
* wire: thp and thn to the slicer
cwp thp 0 5f
cwn thn 0 5f
xs inp inn thp thn clk q qb vdd 0 slicer

* one demux4 input and 5 fF of wire on q and on qb
cq q 0 8f
cqb qb 0 8f

* 1 GHz clock with 50 ps edges through 100 ohm, deciding at 0.5 ns + k ns
vck ckx 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ckx clk 100

* data inp - inn = 2 h about 0.625 vdd, h set by the control section in the clock's low phase,
* through the CTLE's 500 ohm into 20 fF of wire each side
vcm cm 0 {0.625*vdd}
vhp ipx cm pwl(0 0 1 0)
vhn cm inx pwl(0 0 1 0)
rip ipx inp 500
rin inx inn 500
cwi inp 0 20f
cwn2 inn 0 20f

.control
set noaskquit
let hv = vddv / 2

* tabulate thp - thn at every code, the slicer in precharge
let dth = vector(128)
let c = 0
while c < 128
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  op
  let dth[c] = v(thp) - v(thn)
  destroy all
  let c = c + 1
end
let c = 0
while c < 128
  let e1 = dth[c]
  echo "dac $&c $&e1"
  let c = c + 1
end

* Find the slicer's trip at three codes. Each run holds four decisions (a full-scale 0, the
* up-search's probe, a full-scale 1 and the down-search's probe), and the two bisections run side
* by side from a bracket about the DAC's value. A search that ends at a bracket edge, or a forced
* decision that comes out wrong, moves the bracket by 1.5 brackets towards the trip and starts
* again.
let fs = 0.2
let frc = 10e-3
let brk = 12.8e-3
let nbis = 10
let tstp = 25e-12
let qs = vector(4)
compose tcodes values 64 0 127
let j = 0
while j < 3
  let c = tcodes[j]
  let bb = c
  let k = 0
  while k < 7
    let bit = (bb % 2) * vddv
    alter vb$&k dc = $&bit
    let bb = floor(bb / 2)
    let k = k + 1
  end
  let cen = dth[c]
  let done = 0
  let att = 0
  while done < 1
    let lou = cen - brk
    let hiu = cen + brk
    let lod = cen - brk
    let hid = cen + brk
    let flo = cen - brk - frc
    if flo > -fs
      let flo = -fs
    end
    let fhi = cen + brk + frc
    if fhi < fs
      let fhi = fs
    end
    let flo = flo / 2
    let fhi = fhi / 2
    let wrong = 0
    let it = 0
    while it < nbis
      let hu = (lou + hiu) / 4
      let hd = (lod + hid) / 4
      alter @vhp[pwl] = [ 0 $&flo 1.05e-9 $&flo 1.07e-9 $&hu 2.05e-9 $&hu 2.07e-9 $&fhi 3.05e-9 $&fhi 3.07e-9 $&hd ]
      alter @vhn[pwl] = [ 0 $&flo 1.05e-9 $&flo 1.07e-9 $&hu 2.05e-9 $&hu 2.07e-9 $&fhi 3.05e-9 $&fhi 3.07e-9 $&hd ]
      tran $&tstp 4.5e-9
      linearize v(q)
      let qs[0] = v(q)[floor(1.45e-9 / tstp + 0.5)]
      let qs[1] = v(q)[floor(2.45e-9 / tstp + 0.5)]
      let qs[2] = v(q)[floor(3.45e-9 / tstp + 0.5)]
      let qs[3] = v(q)[floor(4.45e-9 / tstp + 0.5)]
      destroy all
      if qs[0] > hv
        let wrong = -1
        let it = nbis
      end
      if qs[2] < hv
        let wrong = 1
        let it = nbis
      end
      if qs[1] > hv
        let hiu = 2 * hu
      else
        let lou = 2 * hu
      end
      if qs[3] > hv
        let hid = 2 * hd
      else
        let lod = 2 * hd
      end
      let it = it + 1
    end
    let att = att + 1
    let eps = 3 * brk / 2^nbis
    if hiu < cen - brk + eps | hid < cen - brk + eps
      let wrong = -1
    end
    if lou > cen + brk - eps | lod > cen + brk - eps
      let wrong = 1
    end
    if wrong = 0
      let tu = (lou + hiu) / 2
      let td = (lod + hid) / 2
      let e1 = (tu + td) / 2
      let e2 = tu - td
      echo "trip $&c $&e1 $&e2 $&att"
      let done = 1
    else
      let cen = cen + 1.5 * brk * wrong
      if att >= 4
        echo "failed code $&c: no trip point in 4 brackets"
        quit 1
      end
    end
  end
  let j = j + 1
end
.endc
.end
