# Record random00 of the placement run, as scripts/placement_records.py writes it (random.Random(20261223))
# from records/column.toml.
# Turned, its RD_Q (0.58 um) is wider than its RA_Q (0.57 um), and the strip once broke at the stack node.
kit = "ihp-sg13g2"

[bitcell]
PU_Q = { w = 0.720, l = 0.320 }
PU_QB = { w = 0.210, l = 0.400 }
PD_Q = { w = 0.240, l = 0.175 }
PD_QB = { w = 0.980, l = 0.370 }
AX_Q = { w = 0.585, l = 0.390 }
AX_QB = { w = 0.440, l = 0.370 }
RD_Q = { w = 0.580, l = 0.160 }
RA_Q = { w = 0.570, l = 0.475 }
RD_QB = { w = 0.885, l = 0.325 }
RA_QB = { w = 0.690, l = 0.255 }

[read]
bitline_ff = 120  # capacitor of each read bitline, besides its read stacks
replica_multiple = 0.22514  # replica line over bitline
sense_ps = 618  # SE after RWL
