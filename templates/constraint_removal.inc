    * JUDGEMENT
    * The clock edge must stay blocked. The output must end at the level that
    * the asserted pin forces and never leave it by more than KEEP_LIMIT from
    * the clock edge on. Its level is read before whichever edge comes first.
    let offset = x
    let level_at = data_start
    if clock_start < data_start
      let level_at = clock_start
    end
    let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let right = @FINAL_SIGN@ * (final - @FINAL_LEVEL@)
    let pass = 0
    let delay = -1
    let settle = -1
    let departure = -1
    meas tran before find v(@OUTPUT@) at=level_at
    if right > 0
      meas tran kept @EXTREME@ v(@OUTPUT@) from=clock_start to=stop
      let departure = @FINAL_SIGN@ * (@RAIL@ - kept)
      if departure <= @KEEP_LIMIT@
        let pass = 1
      end
    end
    echo RESULT point $&k trial $&trial
    print offset final delay settle before pass departure
