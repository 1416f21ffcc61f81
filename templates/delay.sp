* isotau delay: @CELL@ @ARC@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELL AND STIMULUS
xdut @PORTS@ @CELL@
@SOURCES@
cload @OUTPUT@ 0 1f

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@

* ONE POINT A PASS
* An initialising edge stores the old state, the clock goes idle, then the
* measured edge. Edge times stay vectors so that no time passes through text.
let npoint = @NPOINT@
let k = 0
while k < npoint
  let ramp = slews[k] / @SLEW_SPAN@
@WAVES@
@STIMULUS@
  let load = loads[k]
  alter cload = load
  let stop = stops[k]
  let from = edges[k]
  tran @STEP@ $&stop 0 @STEP@
  meas tran delay trig v(@RELATED_NODE@) val=@V_IN@ @RELATED_DIR@=1 td=from targ v(@OUTPUT@) val=@V_OUT@ @OUTPUT_DIR@=1 td=from
  meas tran transition trig v(@OUTPUT@) val=@V_SLEW_FROM@ @OUTPUT_DIR@=1 td=from targ v(@OUTPUT@) val=@V_SLEW_TO@ @OUTPUT_DIR@=1 td=from
  let settled = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  echo RESULT point $&k
  print delay transition settled
  destroy all
  let k = k + 1
end
quit
.endc
.end
