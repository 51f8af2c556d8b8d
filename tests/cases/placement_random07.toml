# Record random07 of the placement run, as scripts/placement_records.py writes it (random.Random(20261223))
# from records/column.toml.
# Its QB strap's lower leg once stood under a riser left of the P band contact, and the record did not draw.
kit = "ihp-sg13g2"

[bitcell]
PU_Q = { w = 0.395, l = 0.165 }
PU_QB = { w = 0.610, l = 0.440 }
PD_Q = { w = 0.355, l = 0.275 }
PD_QB = { w = 0.995, l = 0.205 }
AX_Q = { w = 0.745, l = 0.365 }
AX_QB = { w = 0.360, l = 0.460 }
RD_Q = { w = 0.330, l = 0.480 }
RA_Q = { w = 0.180, l = 0.390 }
RD_QB = { w = 0.820, l = 0.140 }
RA_QB = { w = 0.440, l = 0.410 }
