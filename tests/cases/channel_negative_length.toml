coupler_ps = -25.0
