* dlxtn_1 D to Q near the capture limit, D @DIR@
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
vd d 0 pwl(0 @DOLD@ 1n @DOLD@)
xdut d gate_n vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1
cl q 0 0.5f
.control
set numdgt=16
let dold = @DOLD@
let dnew = 1.8 - dold
let rg = 0.01e-9/0.6
let rd = 0.01e-9/0.6
let tg = 3e-9
let tstop = 6e-9
let pg = vector(6)
let pg[0] = 0
let pg[1] = 0
let pg[2] = tg - rg/2
let pg[3] = 0
let pg[4] = tg + rg/2
let pg[5] = 1.8
alter @vgn[pwl] = pg

* LIMIT FROM THE CAPTURE BISECTION
let limit = @LIMIT@
let steps = vector(20)
let steps[0] = 1.5e-10
let steps[1] = 1e-10
let steps[2] = 6e-11
let steps[3] = 4e-11
let steps[4] = 3e-11
let steps[5] = 2e-11
let steps[6] = 1.5e-11
let steps[7] = 1e-11
let steps[8] = 7e-12
let steps[9] = 5e-12
let steps[10] = 3e-12
let steps[11] = 2e-12
let steps[12] = 1e-12
let steps[13] = 5e-13
let steps[14] = 1e-13
let steps[15] = 1e-14
let steps[16] = 1e-15
let steps[17] = 1e-17
let steps[18] = 1e-20
let steps[19] = -1e-20
let offs = limit + steps
let delays = vector(20)
let qends = vector(20)
let j = 0
while j < 20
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
    meas tran dq trig v(d) val=0.9 @DIR@=1 targ v(q) val=0.9 @DIR@=last
    let delays[j] = dq
  end
  destroy all
  let j = j + 1
end
echo RESULT fine
print steps offs delays qends
.endc
.end
