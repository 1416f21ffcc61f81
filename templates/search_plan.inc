  * PLAN OF THE POINT
  * Stages: 0 reference, 1 near end, 2 high end, 3 low end, 4 halving,
  * 5 done. The bracket starts as the full one or around the value predicted
  * from the neighbours named by lefts, ups and corners.
  let far = far_ends[k]
  let near = near_ends[k]
  let low = near
  let high = far
  let bracket_width = 0
  let doublings = 0
  let near_tested = 0
  let low_known = 0
  let after_near = 4
  if fulls[k] = 0
    let after_near = 2
    let predicted = found[lefts[k]]
    if corners[k] >= 0
      let predicted = found[lefts[k]] + found[ups[k]] - found[corners[k]]
    end
    let high = predicted + halves[k]
    if high > far
      let high = far
    end
    let low = predicted - halves[k]
    if low < near
      let low = near
    end
    let bracket_width = high - low
  end
  let stage = after_near
  if near_firsts[k] > 0
    let stage = 1
  end
  if refs[k] > 0
    let stage = 0
  end
