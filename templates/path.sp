* isotau path: @PATH@ at @CORNER@
@MODELS@
.param vdd=@VDD@
@INCLUDES@

* SUPPLIES
@SUPPLIES@

* CELLS, WIRES AND LOADS
@INSTANCES@
@CAPACITORS@

* CLOCKS AND DATA
@SOURCES@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@
@CLOCKS@

* ONE DATA EDGE A PASS
* Pass 0 launches a rising edge at the capturing pin, pass 1 a falling one.
* The first clock edge stores the old data, the data input then moves to the
* new level, and the second clock edge launches it.
let npass = 2
let k = 0
while k < npass
  let data = vector(6)
  let data[0] = 0
  let data[1] = olds[k]
  let data[2] = data_start
  let data[3] = olds[k]
  let data[4] = data_start + data_ramp
  let data[5] = news[k]
  alter @@DATA_SOURCE@[pwl] = data
  tran @STEP@ $&stop 0 @STEP@
  if k = 0
    meas tran arrival trig v(@LAUNCH@) val=@V_HALF@ rise=1 td=window targ v(@CAPTURE@) val=@V_HALF@ rise=1 td=window
  else
    meas tran arrival trig v(@LAUNCH@) val=@V_HALF@ rise=1 td=window targ v(@CAPTURE@) val=@V_HALF@ fall=1 td=window
  end
  meas tran before find v(@CAPTURE@) at=window
  let settled = v(@CAPTURE@)[length(v(@CAPTURE@)) - 1]
  echo RESULT pass $&k
  print arrival before settled
  destroy all
  let k = k + 1
end
quit
.endc
.end
