# one lossless coupler at 700 ps, tap matched in the test
lossless = true
taps_ps = [700.0]
