* isotau synchronizer: @CELL@ @ARC@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELLS AND STIMULUS
* The first flop's stored output drives the second flop's data pin. Side
* inputs and the clock are shared, and only the second flop carries the load.
* Both slaves start in the old state.
xfirst @FIRST_PORTS@ @CELL@
xsecond @SECOND_PORTS@ @CELL@
@START@
@SOURCES@
@LOADS@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@

* SIDE INPUTS
@SIDES@

* RUN STATE
* Every vector that lives across runs is made before the first tran, so that
* it sits in the const plot and survives destroy all.
let ramp = @DATA_RAMP@
let cross = @CROSS@
let clock_start = @CLOCK_START@
let span = @SPAN@
let low = @NEAR@
let high = @FAR@
let width = high - low
let balance = 0
let period = 0
let stop = 0
let second_start = 0
let x = 0
let n = 0
let p = 0
let offset = 0
let data_cross = 0
let data_start = 0
let clock = vector(@BALANCE_POINTS@)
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

* FIRST BRACKET ENDS
* Balance clock of the first period. The far end captures the new state in
* the first flop, the near end keeps the old one.
let clock = balance_clocks[0, @BALANCE_LAST@]
alter @@CLOCK_SOURCE@[pwl] = clock
let stop = stops[0]

let x = high
let data_cross = cross - x
let data_start = data_cross - @DATA_FRACTION@ * ramp
let data[6] = data_start
let data[8] = data_start + ramp
alter @@DATA_SOURCE@[pwl] = data
tran @STEP@ $&stop 0 @STEP@
let offset = x
let final = v(@FIRST_OUTPUT@)[length(v(@FIRST_OUTPUT@)) - 1]
meas tran before find v(@FIRST_OUTPUT@) at=clock_start
meas tran second_before find v(@OUTPUT@) at=clock_start
echo RESULT end far
print offset final before second_before
destroy all

let x = low
let data_cross = cross - x
let data_start = data_cross - @DATA_FRACTION@ * ramp
let data[6] = data_start
let data[8] = data_start + ramp
alter @@DATA_SOURCE@[pwl] = data
tran @STEP@ $&stop 0 @STEP@
let offset = x
let final = v(@FIRST_OUTPUT@)[length(v(@FIRST_OUTPUT@)) - 1]
meas tran before find v(@FIRST_OUTPUT@) at=clock_start
meas tran second_before find v(@OUTPUT@) at=clock_start
echo RESULT end near
print offset final before second_before
destroy all

* PERIODS
* The decision is the deciding output's side of the supply midpoint at the
* end of the run. high keeps the offsets that capture, low those that keep.
while p < @NPERIOD@
  let period = periods[p]
  let stop = stops[p]

  * BALANCE
  * No second active edge, so the first flop's own final state decides. A
  * later period starts around the balance of the period before and runs
  * both ends of that bracket first.
  let clock = balance_clocks[@BALANCE_POINTS@ * p, @BALANCE_POINTS@ * p + @BALANCE_LAST@]
  alter @@CLOCK_SOURCE@[pwl] = clock
  if p > 0
    let low = balance - span
    let high = balance + span

    let x = high
    let data_cross = cross - x
    let data_start = data_cross - @DATA_FRACTION@ * ramp
    let data[6] = data_start
    let data[8] = data_start + ramp
    alter @@DATA_SOURCE@[pwl] = data
    tran @STEP@ $&stop 0 @STEP@
    let offset = x
    let final = v(@FIRST_OUTPUT@)[length(v(@FIRST_OUTPUT@)) - 1]
    meas tran before find v(@FIRST_OUTPUT@) at=clock_start
    meas tran second_before find v(@OUTPUT@) at=clock_start
    echo RESULT balance $&p capture
    print offset final before second_before
    destroy all

    let x = low
    let data_cross = cross - x
    let data_start = data_cross - @DATA_FRACTION@ * ramp
    let data[6] = data_start
    let data[8] = data_start + ramp
    alter @@DATA_SOURCE@[pwl] = data
    tran @STEP@ $&stop 0 @STEP@
    let offset = x
    let final = v(@FIRST_OUTPUT@)[length(v(@FIRST_OUTPUT@)) - 1]
    meas tran before find v(@FIRST_OUTPUT@) at=clock_start
    meas tran second_before find v(@OUTPUT@) at=clock_start
    echo RESULT balance $&p keep
    print offset final before second_before
    destroy all
  end

  let n = 0
  let width = high - low
  while n < @HALVINGS@
    let x = (low + high) / 2
    let data_cross = cross - x
    let data_start = data_cross - @DATA_FRACTION@ * ramp
    let data[6] = data_start
    let data[8] = data_start + ramp
    alter @@DATA_SOURCE@[pwl] = data
    tran @STEP@ $&stop 0 @STEP@
    let final = v(@FIRST_OUTPUT@)[length(v(@FIRST_OUTPUT@)) - 1]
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
  echo RESULT balance $&p
  print period low high n

  * TURN
  * The second active edge crosses at CROSS + T and the second flop's final
  * state decides. Its output is read once more where that edge starts.
  let clock = turn_clocks[@TURN_POINTS@ * p, @TURN_POINTS@ * p + @TURN_LAST@]
  alter @@CLOCK_SOURCE@[pwl] = clock
  let second_start = clock[@SECOND_START@]
  let low = balance - span
  let high = balance + span

  let x = high
  let data_cross = cross - x
  let data_start = data_cross - @DATA_FRACTION@ * ramp
  let data[6] = data_start
  let data[8] = data_start + ramp
  alter @@DATA_SOURCE@[pwl] = data
  tran @STEP@ $&stop 0 @STEP@
  let offset = x
  let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  meas tran before find v(@FIRST_OUTPUT@) at=clock_start
  meas tran second_before find v(@OUTPUT@) at=clock_start
  meas tran held find v(@OUTPUT@) at=second_start
  echo RESULT turn $&p capture
  print offset final before second_before held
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
  meas tran before find v(@FIRST_OUTPUT@) at=clock_start
  meas tran second_before find v(@OUTPUT@) at=clock_start
  meas tran held find v(@OUTPUT@) at=second_start
  echo RESULT turn $&p keep
  print offset final before second_before held
  destroy all

  let n = 0
  let width = high - low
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
  echo RESULT turn $&p
  print period low high n
  let p = p + 1
end
quit
.endc
.end
