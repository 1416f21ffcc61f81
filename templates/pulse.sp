* isotau pulse: @CELL@ @ARC@ at @CORNER@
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

* POINTS AND TRIALS
* Each point searches by its plan (far_ends to halves): its reference with
* the widest pulse, then the narrowest pulse that still reaches the rail,
* which is the answer when it passes. Vectors that must live across runs are
* made before the first tran, in the const plot, so that destroy all leaves
* them.
let npoint = @NPOINT@
let found = vector(npoint)
let k = 0
let trial = 0
let stage = 0
let following = 0
let after_near = 0
let low = 0
let high = 0
let bracket_width = 0
let doublings = 0
let near_tested = 0
let low_known = 0
let predicted = 0
let far = 0
let near = 0
let is_reference = 0
let reference = 0
let x = 0
let target = 0
let level = 0
while k < npoint
  let ramp = slews[k] / @SLEW_SPAN@
  let target = targets[k]
  let level = final_levels[k]

  * DATA AND SIDE INPUTS
@INPUTS@

@SEARCH_PLAN@
  let trial = 0
  while stage < 5
@SEARCH_OFFSET@

    * @PULSE_TITLE@
    let lead_start = leads[k] - @LEAD_FRACTION@ * ramp
    let trail_start = leads[k] + x - @TRAIL_FRACTION@ * ramp
@PULSE@
    let stop = leads[k] + x + ramp + @WINDOW@
    tran @STEP@ $&stop 0 @STEP@

    * JUDGEMENT
    * Delay and settling are measured only when the output ends past its
    * final level, so it has crossed both and neither measurement can fail.
    let width = x
    let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let right = final_signs[k] * (final - level)
    let pass = 0
    meas tran before find v(@OUTPUT@) at=lead_start
    if right > 0
      meas tran delay trig v(@TRIGGER_NODE@) val=@V_TRIGGER@ @TRIGGER_DIR@=1 td=lead_start targ v(@OUTPUT@) val=target cross=last td=lead_start
      meas tran settle trig v(@TRIGGER_NODE@) val=@V_TRIGGER@ @TRIGGER_DIR@=1 td=lead_start targ v(@OUTPUT@) val=level cross=last td=lead_start
      if is_reference > 0
        let reference = delay
      end
      if delay <= @DEGRADE@ * reference
        let pass = 1
      end
    else
      let delay = -1
      let settle = -1
    end
    echo RESULT point $&k trial $&trial
    print width final delay settle before pass

@SEARCH_NEXT@
    let stage = following
    destroy all
    let trial = trial + 1
  end
  let found[k] = high
  let k = k + 1
end
quit
.endc
.end
