    * NEXT TRIAL
    * A failed reference, or a near end that passes, ends the point, and the
    * replay judges it.
    let following = stage
    if stage = 0
      let following = after_near
      if near_firsts[k] > 0
        let following = 1
      end
      if pass = 0
        let following = 5
      end
    end
    if stage = 1
      let near_tested = 1
      if pass > 0
        let high = near
        let following = 5
      else
        if low <= near
          let low_known = 1
        end
        if after_near = 4
          let low = near
          let high = far
        end
        let following = after_near
      end
    end
    if stage = 2
      if pass > 0
        let following = 3
        if doublings > 0
          let following = 4
        end
        if low_known > 0
          let following = 4
        end
      else
        let low = high
        let bracket_width = 2 * bracket_width
        let high = low + bracket_width
        if high > far
          let high = far
        end
        let doublings = doublings + 1
      end
    end
    if stage = 3
      if pass > 0
        let high = low
        let bracket_width = 2 * bracket_width
        let low = high - bracket_width
        if low < near
          let low = near
        end
        let doublings = doublings + 1
      else
        let following = 4
      end
    end
    if stage = 4
      if pass > 0
        let high = x
      else
        let low = x
      end
    end
    if following > 1
      if following < 4
        if doublings > @MAX_DOUBLINGS@
          let low = near
          let high = far
          let after_near = 4
          let following = 1
          if near_tested > 0
            let following = 4
          end
        end
      end
    end
    if following = 4
      if high - low <= @STOP_WIDTH@
        let following = 5
      end
    end
