# Model: a fixed ramp that missed the end codes

The model bench first ran its noiseless ramp over +/-0.41 V, and the linearity measurement refuses a ramp without both end codes. With the bias fault of that time (the core resistor at l=480u instead of 48u) the residue lost 10% of each step at tt, the converter's codes over +/-0.41 V no longer reached code 0, and the bench stopped at tt where it should have reported a converter far outside its limits (signoff sim of the model bench in a scratch copy with the fault, two samples at each corner).

The ramp now takes two steps. A coarse noiseless ramp of 4,097 conversions over +/-0.6 V finds the inputs of the first and last code transitions, and the fine ramp spans them with 3 LSB to spare at 17 hits per code. A converter whose codes do not reach 0 and 1023 within +/-0.6 V still stops the bench. With the fault, every run at every corner then gave figures: INL 16.6 to 104 LSB and 12 to 803 missing codes.
