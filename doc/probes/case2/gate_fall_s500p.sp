* dlclkp_2 GATE falling before CLK rise, GCLK peak against offset
.include /tmp/probe/models.inc
.option seed=1
.temp 25
.include /tmp/review_probes/ext/sky130_fd_sc_hd__dlclkp_2.spice
.option klu method=gear reltol=1e-4
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vclk clk 0 pwl(0 0 1n 0)
vgate gate 0 pwl(0 1.8 1n 1.8)
xdut clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_2
cl gclk 0 0.5f
.control
set numdgt=16
set wr_singlescale
set wr_vecnames
let rc = 0.5e-9/0.6
let rg = 0.01e-9/0.6
let tc = 2e-9
let tstop = 3.95e-9
let pc = vector(8)
let pc[0] = 0
let pc[1] = 0
let pc[2] = tc - rc/2
let pc[3] = 0
let pc[4] = tc + rc/2
let pc[5] = 1.8
let pc[6] = tstop + 1e-9
let pc[7] = 1.8
alter @vclk[pwl] = pc

* BISECTION ON FINAL LATCH STATE
let lo = -400e-12
let hi = 200e-12
let k = 0
while k < 90
  let mid = (lo + hi)/2
  let t0 = tc + mid
  let pg = vector(6)
  let pg[0] = 0
  let pg[1] = 1.8
  let pg[2] = t0 - rg/2
  let pg[3] = 1.8
  let pg[4] = t0 + rg/2
  let pg[5] = 0
  alter @vgate[pwl] = pg
  tran 1p $&tstop 0 2p
  let dec = v(xdut.a_643_307)[length(v(gclk))-1]
  if dec > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let w = hi - lo
  if w < 1e-23
    break
  end
  let k = k + 1
end
echo RESULT bracket
print lo hi k

* SWEEP AROUND BALANCE
let b = (lo + hi)/2
let offs = vector(18)
let offs[0] = -1e-10
let offs[1] = -3e-11
let offs[2] = -1e-11
let offs[3] = -3e-12
let offs[4] = -1e-12
let offs[5] = -1e-13
let offs[6] = -1e-15
let offs[7] = -1e-18
let offs[8] = -1e-21
let offs[9] = 1e-21
let offs[10] = 1e-18
let offs[11] = 1e-15
let offs[12] = 1e-13
let offs[13] = 1e-12
let offs[14] = 3e-12
let offs[15] = 1e-11
let offs[16] = 3e-11
let offs[17] = 1e-10
let j = 0
while j < 18
  let mid = b + offs[j]
  let t0 = tc + mid
  let pg = vector(6)
  let pg[0] = 0
  let pg[1] = 1.8
  let pg[2] = t0 - rg/2
  let pg[3] = 1.8
  let pg[4] = t0 + rg/2
  let pg[5] = 0
  alter @vgate[pwl] = pg
  tran 1p $&tstop 0 2p
  meas tran gpeak max v(gclk) from=$&tc to=$&tstop
  meas tran tup when v(gclk)=0.9 rise=1
  meas tran tdn when v(gclk)=0.9 fall=1
  let m0end = v(xdut.a_643_307)[length(v(gclk))-1]
  let gend = v(gclk)[length(v(gclk))-1]
  let nandmin = minimum(v(xdut.a_957_369))
  let m0 = v(xdut.a_643_307)
  let nd = v(xdut.a_477_413)
  let nand = v(xdut.a_957_369)
  wrdata waves500p_$&j v(clk) v(gate) v(gclk) m0 nd nand
  echo RESULT point $&j
  print mid gpeak m0end gend nandmin
  destroy all
  let j = j + 1
end
.endc
.end
