  let clock = vector(14)
  let clock[0] = 0
  let clock[1] = @CLOCK_IDLE@
  let clock[2] = @T_INIT@
  let clock[3] = @CLOCK_IDLE@
  let clock[4] = @T_INIT@ + @INIT_RAMP@
  let clock[5] = @CLOCK_ACTIVE@
  let clock[6] = returns[k]
  let clock[7] = @CLOCK_ACTIVE@
  let clock[8] = returns[k] + @INIT_RAMP@
  let clock[9] = @CLOCK_IDLE@
  let clock[10] = edges[k]
  let clock[11] = @CLOCK_IDLE@
  let clock[12] = edges[k] + ramp
  let clock[13] = @CLOCK_ACTIVE@
  alter @@RELATED_SOURCE@[pwl] = clock
