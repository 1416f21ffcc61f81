    * JUDGEMENT
    * Delay and settling are measured only when the output ends past its
    * final level, so it has crossed both and neither measurement can fail.
    let offset = x
    let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    let right = @FINAL_SIGN@ * (final - @FINAL_LEVEL@)
    let pass = 0
    meas tran before find v(@OUTPUT@) at=clock_start
    if right > 0
      meas tran delay trig v(@CLOCK_NODE@) val=@V_CLOCK@ @CLOCK_DIR@=1 td=clock_start targ v(@OUTPUT@) val=@V_OUT@ cross=last td=clock_start
      meas tran settle trig v(@CLOCK_NODE@) val=@V_CLOCK@ @CLOCK_DIR@=1 td=clock_start targ v(@OUTPUT@) val=@FINAL_LEVEL@ cross=last td=clock_start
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
    print offset final delay settle before pass
