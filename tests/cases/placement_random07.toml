# Record random07 of the placement run, drawn by `python3 records.py` with random.Random(20261223)
# and written into records/column.toml of a scratch copy by run.sh.
# tarlo build raises LayoutError on it ("the QB strap has no room beside the n-well tie").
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
