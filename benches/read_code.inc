* READ ONE CODE
* Sets strobe and code from the levels at tread. A failed measure keeps its
* last value, so every level starts at a sentinel and code is -1 when any
* bit could not be read.
let strobe = -100
meas tran strobe find v(valid) at=$&tread
let code = 0
let bit = 0
while bit < 10
  let level = -100
  meas tran level find v(code$&bit) at=$&tread
  if level < -10
    let code = -1
  end
  if code >= 0
    if level > half
      let code = code + 2^bit
    end
  end
  let bit = bit + 1
end
