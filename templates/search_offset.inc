    let is_reference = 0
    if stage = 0
      let x = far
      let is_reference = 1
    end
    if stage = 1
      let x = near
    end
    if stage = 2
      let x = high
    end
    if stage = 3
      let x = low
    end
    if stage = 4
      let x = (low + high) / 2
    end
