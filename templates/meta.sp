* isotau metastability: @CELL@ @ARC@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELL AND STIMULUS
xdut @PORTS@ @CELL@
@SOURCES@
@LOADS@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@

* SIDE INPUTS
@SIDES@

* CLOCK
* One waveform for every run: the writing edge stores the old state, then the
* measured edge crosses at CROSS.
alter @@CLOCK_SOURCE@[pwl] = clock

* RUN STATE
* Every vector that lives across runs is made before the first tran, so that
* it sits in the const plot and survives destroy all.
let ramp = @DATA_RAMP@
let cross = @CROSS@
let clock_start = @CLOCK_START@
let stop = @STOP@
let low = @NEAR@
let high = @FAR@
let width = high - low
let balance = 0
let x = 0
let n = 0
let i = 0
let k = 0
let dt = 0
let offset = 0
let data_cross = 0
let data_start = 0
let data = vector(10)
let data[0] = 0
let data[1] = @DATA_INIT@
let data[2] = @T_PHASE@
let data[3] = @DATA_INIT@
let data[4] = @T_PHASE@ + @INIT_RAMP@
let data[5] = @DATA_FIRST@
let data[6] = 0
let data[7] = @DATA_FIRST@
let data[8] = 0
let data[9] = @DATA_SECOND@

* BRACKET ENDS
* The far end captures the new state and gives the nominal clock to Q; the
* near end keeps the old state.
let x = high
let data_cross = cross - x
let data_start = data_cross - @DATA_FRACTION@ * ramp
let data[6] = data_start
let data[8] = data_start + ramp
alter @@DATA_SOURCE@[pwl] = data
tran @STEP@ $&stop 0 @STEP@
let offset = x
let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
@FAR_MEASURES@
echo RESULT end far
print offset final before tcq
destroy all

let x = low
let data_cross = cross - x
let data_start = data_cross - @DATA_FRACTION@ * ramp
let data[6] = data_start
let data[8] = data_start + ramp
alter @@DATA_SOURCE@[pwl] = data
tran @STEP@ $&stop 0 @STEP@
let offset = x
let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
meas tran before find v(@OUTPUT@) at=clock_start
echo RESULT end near
print offset final before
destroy all

* BALANCE POINT
* The decision is the output's side of the supply midpoint at the end of the
* run. high keeps the offsets that capture, low those that keep.
while n < @HALVINGS@
  let x = (low + high) / 2
  let data_cross = cross - x
  let data_start = data_cross - @DATA_FRACTION@ * ramp
  let data[6] = data_start
  let data[8] = data_start + ramp
  alter @@DATA_SOURCE@[pwl] = data
  tran @STEP@ $&stop 0 @STEP@
  let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  if @FINAL_SIGN@ * (final - @V_MID@) > 0
    let high = x
  else
    let low = x
  end
  destroy all
  let n = n + 1
  let width = high - low
  if width < @FLOOR@
    break
  end
end
let balance = (low + high) / 2
echo RESULT balance
print low high n balance

* SWEEP AND UNSEEN POINTS
* Offsets balance + SIDE * 10^-k, the sweep first and then the unseen points.
let i = 0
while i < @NPOINT@
  let k = decades[i]
  let dt = deltas[i]
  let x = balance + @SIDE@ * dt
  let data_cross = cross - x
  let data_start = data_cross - @DATA_FRACTION@ * ramp
  let data[6] = data_start
  let data[8] = data_start + ramp
  alter @@DATA_SOURCE@[pwl] = data
  tran @STEP@ $&stop 0 @STEP@
  let offset = x
  let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  meas tran before find v(@OUTPUT@) at=clock_start
  if @FINAL_SIGN@ * (final - @V_MID@) > 0
    meas tran tcq trig v(@CLOCK_NODE@) val=@V_CLOCK@ @CLOCK_DIR@=1 td=clock_start targ v(@OUTPUT@) val=@V_RESOLVED@ cross=last td=clock_start
  else
    let tcq = -1
  end
  echo RESULT point $&i
  print k dt offset final before tcq
  destroy all
  let i = i + 1
end
quit
.endc
.end
