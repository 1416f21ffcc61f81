    * JUDGEMENT
    * The output must end past its final level and never leave the level it
    * keeps by more than KEEP_LIMIT: the new level from its first arrival
    * there (setup), the captured level from the data edge on (hold). Setup
    * also holds data to output within the degrade factor of the reference.
    * The output is read before whichever edge comes first, because a data
    * edge far after the clock lies past the end of the run.
    let offset = x
    let keep_from = data_start
    if clock_start < data_start
      let keep_from = clock_start
    end
    let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let right = @FINAL_SIGN@ * (final - @FINAL_LEVEL@)
    let pass = 0
    let delay = -1
    let settle = -1
    let departure = -1
    meas tran before find v(@OUTPUT@) at=keep_from
    if right > 0
@KEEP@
      let departure = @FINAL_SIGN@ * (@RAIL@ - kept)
      if departure <= @KEEP_LIMIT@
        let pass = 1
      end
@PUSH_OUT@
    end
    echo RESULT point $&k trial $&trial
    print offset final delay settle before pass departure
