* isotau metastability window: @CELL@ @ARC@ at @CORNER@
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
let probe = @PROBE@
let stop = @STOP@
let balance = @BALANCE@
let x = 0
let i = 0
let dt = 0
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

* GRID
* Offsets balance + SIDE * grid[i]; the output is read at the resolution time
* (probe) and at the end of the run.
let i = 0
while i < @NPOINT@
  let dt = grid[i]
  let x = balance + @SIDE@ * dt
  let data_cross = cross - x
  let data_start = data_cross - @DATA_FRACTION@ * ramp
  let data[6] = data_start
  let data[8] = data_start + ramp
  alter @@DATA_SOURCE@[pwl] = data
  tran @STEP@ $&stop 0 @STEP@
  let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  meas tran before find v(@OUTPUT@) at=clock_start
  meas tran at_probe find v(@OUTPUT@) at=probe
  echo RESULT grid $&i
  print dt final before at_probe
  destroy all
  let i = i + 1
end
quit
.endc
.end
