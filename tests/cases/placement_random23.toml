# Record random23 of the placement run, as scripts/placement_records.py writes it (random.Random(20261223))
# from records/column.toml.
# Its QB strap's lower leg once stood under a riser left of the P band contact, and the record did not draw.
kit = "ihp-sg13g2"

[bitcell]
PU_Q = { w = 0.615, l = 0.495 }
PU_QB = { w = 0.850, l = 0.465 }
PD_Q = { w = 0.465, l = 0.270 }
PD_QB = { w = 0.715, l = 0.215 }
AX_Q = { w = 0.645, l = 0.455 }
AX_QB = { w = 0.210, l = 0.430 }
RD_Q = { w = 0.675, l = 0.380 }
RA_Q = { w = 0.320, l = 0.270 }
RD_QB = { w = 0.165, l = 0.370 }
RA_QB = { w = 0.960, l = 0.210 }
