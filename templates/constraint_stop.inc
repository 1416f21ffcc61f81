    let stop = cross + clock_ramp + windows[k]
