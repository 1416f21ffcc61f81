* isotau constraint: @CELL@ @ARC@ at @CORNER@
@MODELS@
.param vdd=@VDD@
.include "@NETLIST@"

* SUPPLIES
@SUPPLIES@

* CELL AND STIMULUS
xdut @PORTS@ @CELL@
@SOURCES@
@LOADS@
@HISTORY_START@

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@

* SIDE INPUTS
@SIDES@

* POINTS AND TRIALS
* A check runs NFIXED fixed offsets a point, the first being the reference.
* A table searches each point by its plan (far_ends to halves). Every vector
* that must live across runs is made here, before the first tran, so that it
* sits in the const plot and survives destroy all.
let npoint = @NPOINT@
let nfixed = @NFIXED@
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
let lead = 0
let cross = 0
let clock_start = 0
let stop = 0
while k < npoint
  let clock_ramp = clock_slews[k] / @SLEW_SPAN@
  let data_ramp = data_slews[k] / @SLEW_SPAN@

@SEARCH_PLAN@
  if nfixed > 0
    let stage = -1
  end
  let trial = 0
  while stage < 5
@SEARCH_OFFSET@
    if stage = -1
      let x = fixed[k * nfixed + trial]
      if trial = 0
        let is_reference = 1
      end
    end

    * EDGE TIMES
    * The data edge starts a window after the inputs reach their levels, so
    * a latch that has just opened has settled. The clock edge comes after
    * the data edge that leads it by LEAD, and after the point's quiet gap,
    * whichever is later. The run ends a clock ramp and the point's own
    * window after it.
    let lead = @LEAD_SIGN@x
    let cross = @WINDOW@ + lead + data_ramp
    if cross < gaps[k] + clock_ramp
      let cross = gaps[k] + clock_ramp
    end
    let cross = @T_BASE@ + cross
    let clock_start = cross - @CLOCK_FRACTION@ * clock_ramp
    * A close-and-reopen trial pulses the clock from T_INIT to T_RETURN. A
    * DC-start trial holds it idle there, so the loop that the trial edge
    * closes stays open from the operating point on.
    let clock = vector(14)
    let clock[0] = 0
    let clock[1] = @CLOCK_IDLE@
    let clock[2] = @T_INIT@
    let clock[3] = @CLOCK_IDLE@
    let clock[4] = @T_INIT@ + @INIT_RAMP@
    let clock[5] = @HISTORY_LEVEL@
    let clock[6] = @T_RETURN@
    let clock[7] = @HISTORY_LEVEL@
    let clock[8] = @T_RETURN@ + @INIT_RAMP@
    let clock[9] = @CLOCK_IDLE@
    let clock[10] = clock_start
    let clock[11] = @CLOCK_IDLE@
    let clock[12] = clock_start + clock_ramp
    let clock[13] = @CLOCK_ACTIVE@
    alter @@CLOCK_SOURCE@[pwl] = clock

    * DATA EDGE
    let data_cross = cross @DATA_SIGN@ x
    let data_start = data_cross - @DATA_FRACTION@ * data_ramp
    let data = vector(10)
    let data[0] = 0
    let data[1] = @DATA_INIT@
    let data[2] = @T_PHASE@
    let data[3] = @DATA_INIT@
    let data[4] = @T_PHASE@ + @INIT_RAMP@
    let data[5] = @DATA_FIRST@
    let data[6] = data_start
    let data[7] = @DATA_FIRST@
    let data[8] = data_start + data_ramp
    let data[9] = @DATA_SECOND@
    alter @@DATA_SOURCE@[pwl] = data
@STOP@
    tran @STEP@ $&stop 0 @STEP@

@JUDGEMENT@

@SEARCH_NEXT@
    if stage = -1
      if pass > 0
        if ends_on_pass[trial] > 0
          let following = 5
        end
      else
        if ends_on_fail[trial] > 0
          let following = 5
        end
      end
      if trial + 1 >= nfixed
        let following = 5
      end
    end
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
