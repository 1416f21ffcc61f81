    * A removal trial also runs the point's own window past the end of the
    * release. A release after the clock edge can still let the edge through,
    * and the output then rises after the usual stop time (dfrtp_4 at tt,
    * clock slew 0.01 ns, release slew 0.5 ns).
    let stop = cross + clock_ramp
    if stop < data_start + data_ramp
      let stop = data_start + data_ramp
    end
    let stop = stop + windows[k]
