* dlxtn_1 D to Q against D offset before GATE_N rise, D rise
.include /tmp/probe/models.inc
.option seed=1
.temp 25
.include /tmp/review_probes/ext/sky130_fd_sc_hd__dlxtn_1.spice
.option klu method=gear reltol=1e-4
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vgn gate_n 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
xdut d gate_n vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1
cl q 0 0.5f
.control
set numdgt=16
let dold = 0
let dnew = 1.8 - dold
let rg = 0.01e-9/0.6
let rd = 0.01e-9/0.6
let tg = 3e-9
let tstop = 5e-9
let pg = vector(6)
let pg[0] = 0
let pg[1] = 0
let pg[2] = tg - rg/2
let pg[3] = 0
let pg[4] = tg + rg/2
let pg[5] = 1.8
alter @vgn[pwl] = pg

* OFFSET LIST (GATE_N 50% minus D 50%)
let offs = vector(22)
let offs[0] = 2e-9
let offs[1] = 1e-9
let offs[2] = 0.5e-9
let offs[3] = 0.3e-9
let offs[4] = 0.2e-9
let offs[5] = 0.15e-9
let offs[6] = 0.1e-9
let offs[7] = 0.08e-9
let offs[8] = 0.06e-9
let offs[9] = 0.05e-9
let offs[10] = 0.04e-9
let offs[11] = 0.03e-9
let offs[12] = 0.02e-9
let offs[13] = 0.01e-9
let offs[14] = 0
let offs[15] = -0.01e-9
let offs[16] = -0.02e-9
let offs[17] = -0.03e-9
let offs[18] = -0.04e-9
let offs[19] = -0.05e-9
let offs[20] = -0.07e-9
let offs[21] = -0.1e-9
let delays = vector(22)
let qends = vector(22)
let j = 0
while j < 22
  let t0 = tg - offs[j]
  let pd = vector(6)
  let pd[0] = 0
  let pd[1] = dold
  let pd[2] = t0 - rd/2
  let pd[3] = dold
  let pd[4] = t0 + rd/2
  let pd[5] = dnew
  alter @vd[pwl] = pd
  tran 1p $&tstop 0 2p
  let qend = v(q)[length(v(q))-1]
  let qends[j] = qend
  let delays[j] = -1
  if abs(qend - dnew) < 0.18
    meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=last
    let delays[j] = dq
  end
  destroy all
  let j = j + 1
end
echo RESULT sweep
print offs delays qends
let ref = delays[0]

* BISECTION FOR 10 PERCENT PUSH OUT
let lo = -0.1e-9
let hi = 1e-9
let k = 0
while k < 40
  let mid = (lo + hi)/2
  let t0 = tg - mid
  let pd = vector(6)
  let pd[0] = 0
  let pd[1] = dold
  let pd[2] = t0 - rd/2
  let pd[3] = dold
  let pd[4] = t0 + rd/2
  let pd[5] = dnew
  alter @vd[pwl] = pd
  tran 1p $&tstop 0 2p
  let qend = v(q)[length(v(q))-1]
  let good = 0
  if abs(qend - dnew) < 0.18
    meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=last
    if dq < 1.1*ref
      let good = 1
    end
  end
  if good > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
echo RESULT pushout
print ref lo hi

* BISECTION FOR CAPTURE LIMIT
let clo = -0.1e-9
let chi = 1e-9
let k = 0
while k < 60
  let mid = (clo + chi)/2
  let t0 = tg - mid
  let pd = vector(6)
  let pd[0] = 0
  let pd[1] = dold
  let pd[2] = t0 - rd/2
  let pd[3] = dold
  let pd[4] = t0 + rd/2
  let pd[5] = dnew
  alter @vd[pwl] = pd
  tran 1p $&tstop 0 2p
  let qend = v(q)[length(v(q))-1]
  if abs(qend - dnew) < 0.9
    let chi = mid
  else
    let clo = mid
  end
  destroy all
  let k = k + 1
end
echo RESULT capture
print clo chi
.endc
.end
