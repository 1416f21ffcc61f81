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

.option klu method=gear reltol=@RELTOL@
.control
set numdgt=16
@VECTORS@

* SIDE INPUTS
@SIDES@

* POINTS AND TRIALS
* The first trials of a point take fixed offsets, the first of them being the
* reference with the data far from the clock. Later trials halve the bracket
* between fixed[0] (passes) and fixed[1] (fails). Every vector that must live
* across runs is made here, before the first tran, so that it sits in the
* const plot and survives destroy all.
let npoint = @NPOINT@
let nfixed = @NFIXED@
let ntrial = nfixed + @HALVINGS@
let k = 0
let trial = 0
let low = 0
let high = 0
let reference = 0
let x = 0
while k < npoint
  let clock_ramp = clock_slews[k] / @SLEW_SPAN@
  let data_ramp = data_slews[k] / @SLEW_SPAN@
  let clock_start = crosses[k] - @CLOCK_FRACTION@ * clock_ramp
  let clock = vector(14)
  let clock[0] = 0
  let clock[1] = @CLOCK_IDLE@
  let clock[2] = @T_INIT@
  let clock[3] = @CLOCK_IDLE@
  let clock[4] = @T_INIT@ + @INIT_RAMP@
  let clock[5] = @CLOCK_ACTIVE@
  let clock[6] = @T_RETURN@
  let clock[7] = @CLOCK_ACTIVE@
  let clock[8] = @T_RETURN@ + @INIT_RAMP@
  let clock[9] = @CLOCK_IDLE@
  let clock[10] = clock_start
  let clock[11] = @CLOCK_IDLE@
  let clock[12] = clock_start + clock_ramp
  let clock[13] = @CLOCK_ACTIVE@
  alter @@CLOCK_SOURCE@[pwl] = clock
  let high = fixed[k * nfixed]
  let low = fixed[k * nfixed + 1]
  let trial = 0
  while trial < ntrial
    if trial < nfixed
      let x = fixed[k * nfixed + trial]
    else
      let x = (low + high) / 2
    end

    * DATA EDGE
    let data_cross = crosses[k] @DATA_SIGN@ x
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
    let stop = stops[k]
    tran @STEP@ $&stop 0 @STEP@

@JUDGEMENT@

    * BRACKET
    if trial < nfixed
      if pass > 0
        if ends_on_pass[trial] > 0
          let trial = ntrial
        end
      else
        if ends_on_fail[trial] > 0
          let trial = ntrial
        end
      end
    else
      if pass > 0
        let high = x
      else
        let low = x
      end
    end
    destroy all
    let trial = trial + 1
  end
  let k = k + 1
end
quit
.endc
.end
