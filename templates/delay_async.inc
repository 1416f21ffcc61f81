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
  let clock[10] = moves[k]
  let clock[11] = @CLOCK_IDLE@
  let clock[12] = moves[k] + @INIT_RAMP@
  let clock[13] = @CLOCK_SIDE@
  alter @@CLOCK_SOURCE@[pwl] = clock
  let asynchronous = vector(6)
  let asynchronous[0] = 0
  let asynchronous[1] = @RELATED_FROM@
  let asynchronous[2] = edges[k]
  let asynchronous[3] = @RELATED_FROM@
  let asynchronous[4] = edges[k] + ramp
  let asynchronous[5] = @RELATED_TO@
  alter @@RELATED_SOURCE@[pwl] = asynchronous
