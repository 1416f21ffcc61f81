* dfxtp_1 balance point at 500 MHz, clock high 1 ns, trajectories
.include /tmp/probe/models.inc
.option seed=1
.temp 25
.include /work/main/build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.option klu method=gear reltol=1e-4
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
cl q 0 0.5f
.control
set numdgt=16
let rc = 0.01e-9/0.6
let rd = 0.01e-9/0.6
let tc = 2.5e-9
let tf = 3.5e-9
let tstop = 4.5e-9
let pc = vector(18)
let pc[0] = 0
let pc[1] = 0
let pc[2] = 0.5e-9 - rc/2
let pc[3] = 0
let pc[4] = 0.5e-9 + rc/2
let pc[5] = 1.8
let pc[6] = 1.5e-9 - rc/2
let pc[7] = 1.8
let pc[8] = 1.5e-9 + rc/2
let pc[9] = 0
let pc[10] = tc - rc/2
let pc[11] = 0
let pc[12] = tc + rc/2
let pc[13] = 1.8
let pc[14] = tf - rc/2
let pc[15] = 1.8
let pc[16] = tf + rc/2
let pc[17] = 0
alter @vclk[pwl] = pc
let decs = vector(90)
let lo = -200e-12
let hi = 200e-12
let k = 0
while k < 90
  let mid = (lo + hi)/2
  let t0 = tc + mid
  let pd = vector(6)
  let pd[0] = 0
  let pd[1] = 0
  let pd[2] = t0 - rd/2
  let pd[3] = 0
  let pd[4] = t0 + rd/2
  let pd[5] = 1.8
  alter @vd[pwl] = pd
  tran 1p $&tstop 0 2p
  let dec = v(q)[length(v(q))-1]
  let decs[k] = dec
  if dec > 0.9
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let w = hi - lo
  echo STEP $&k
  print mid w decs[k]
  if w < 1e-23
    break
  end
  let k = k + 1
end
echo RESULT bracket
print lo hi
let b = (lo + hi)/2
let eps = vector(5)
let eps[0] = (hi - lo)/2
let eps[1] = 1e-21
let eps[2] = 1e-18
let eps[3] = 1e-15
let eps[4] = 1e-12
set wr_singlescale
set wr_vecnames
let tlong = 6e-9
let j = 0
while j < 10
  let e = eps[floor(j/2)]
  let sgn = 1 - 2*(j - 2*floor(j/2))
  let mid = b + sgn*e
  let t0 = tc + mid
  let pd = vector(6)
  let pd[0] = 0
  let pd[1] = 0
  let pd[2] = t0 - rd/2
  let pd[3] = 0
  let pd[4] = t0 + rd/2
  let pd[5] = 1.8
  alter @vd[pwl] = pd
  tran 1p $&tlong 0 2p
  let m1 = v(xdut.a_634_159)
  let m2 = v(xdut.a_466_413)
  let s1 = v(xdut.a_891_413)
  let s2 = v(xdut.a_1059_315)
  wrdata traj_$&j v(clk) v(d) v(q) m1 m2 s1 s2
  echo RESULT run $&j
  print mid
  destroy all
  let j = j + 1
end
.endc
.end
