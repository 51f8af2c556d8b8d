# Tarlo

Tarlo sizes, draws and signs off a 16-row SRAM compute-in-memory column on the open IHP SG13G2 kit. The column stores one bit a row in a 10T cell, the two-port 8T cell of the Kobe thesis with a second read stack on the complement node, and a latch flags in one read whether the stored ones outnumber the zeros among the selected rows. Every circuit is drawn by the project from the 1.2 V core devices sg13_lv_nmos and sg13_lv_pmos.

A sizing record (records/column.toml) drives everything. `tarlo build` writes the SPICE subcircuits and the GDS of each cell from it, and `signoff` judges what was built. Device fits in data/fits/, written by `make fits` from ngspice sweeps of the kit devices, predict every cell margin and the one-count split with its spread (`tarlo predict`), and `tarlo check` compares each kind of prediction with a second ngspice run. `make size` searches the grid-legal sizes of the cell for the least tile area that holds each row at its predicted mean less 3 sigma plus a guard band, and writes the record. Every row that signoff has met (one that signoff/pending does not list) is held as a constraint, never traded.

## On a fresh machine

    make          # installs the Python package, builds SPICE and GDS of every cell from the record
    make check    # the above, then pytest, mypy --strict, tarlo check and the whole signoff run

`make size`, outside CI, runs the least-area search from data/fits and the hand sizing in records/hand.toml and writes records/column.toml (Least-area search of the bitcell). `make trade` runs the search at split floors from 80 to 50 mV and writes build/trade/table.txt. `make fits`, outside CI, sweeps both kinds of device at the four corners, one ngspice run a corner, and fits data/fits/ (about 2.5 minutes on two cores). `make placement`, outside CI, builds 31 other records (scripts/placement_records.py), each in its own copy of the tree, and runs DRC and LVS of the tile and the stack on each. It needs rsync and git.

.ci/run does the same from a clean clone and prints signoff/pending and its run time.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches at every corner and mismatch sample, and the planted faults |
| ngspice 45, Magic, Netgen, KLayout | run by signoff |
| Python 3.11 with numpy, scipy, klayout, pytest, mypy | `tarlo build`, the fits and predictions, the search, the bench post-processing and the tests |
| patch | applies the planted faults of tests/faults to copies in the tests |
| IHP SG13G2 under $PDK_ROOT (default /opt/pdk) | models, rule table and decks |

Only a signoff run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, the one list of unmet figures, cells, views and faults.

## Search

The search uses differential evolution from scipy (scipy.optimize.differential_evolution). It takes integer variables directly, so every candidate is a size on the kit's 5 nm grid, it evaluates a whole population in one call, which lets the predictions run in parallel and lets candidates that cannot beat the best area be skipped, and it needs no gradient of a tile area that moves in steps. scipy is the one package added for it. Optuna would also serve, but it brings a trial store and a sampler of its own for what one function of scipy does.

## Layout

| path | contents |
|---|---|
| records/column.toml | the sizing record, written by `make size` |
| records/hand.toml | the hand sizing that starts the search |
| src/tarlo | record, rules, SPICE writer, layout (layout/), bench post-processing, read bitline balance of the tile and the stack (balance.py), ngspice runner, device sweeps (devices.py), fits (fit.py), predictions of the cell margins (predict.py) and of the read path (split.py), least-area search (search.py), CLI |
| data/fits | fitted device equations and mismatch coefficients per corner, written by `tarlo fit` |
| benches/ | ngspice decks that signoff runs (snm, write) |
| scripts/ | the records of the placement run |
| signoff/ | column.toml, the locked specification column.limits.toml, pending |
| tests/ | pytest, tests/cases (own inputs), tests/faults (planted bugs) |
| doc/ | hand sizing note, device models and predictions, least-area search and the split-area trade, read band floorplans, design review table, column description |
| build/ | GDS, SPICE and signoff runs, not committed |

## Status

The mirrored 2x2 tile of the 10T cell is the signed-off unit of the cell rows; the bitcell on its own is a fragment whose substrate tie the mirrored row completes across the top edge. The record is the one the least-area search writes (Least-area search of the bitcell). No sizing holds the one-count split at its 60 mV row plus the 5 mV guard band, so the record is the sizing of least shortfall: a long driver and a wide access device in each read stack (RD 0.48/1.00 um, RA 1.00/0.13 um), a predicted split floor of 61.4 mV at tt and 63.1 mV at sf_cold (64.3 and 67.3 mV from the smaller word of each sample, the floor it was searched with), and a 120 fF read bitline. The tile is DRC and LVS clean and extracted and meets the hold and write rows in all four cells at every corner and mismatch sample, but it measures 62.446 um2 (15.61 um2 a cell) against the 32.0 um2 row, which stays open with three floorplans worked rule by rule (Read band floorplans for long read devices). The read bitlines differ by +0.34% in the 16-row stack, within its row, and by +1.27% in the tile, whose own row stays open. The 16-stack ngspice deck puts the split mean at sf_cold 8.4 mV under the prediction and its floor at 59.6 mV, so the split row, measured once the column exists, is not expected to hold. The hand sizing, 31.642 um2 a tile, remains in records/hand.toml as the start of the search.

The write bench turns off ngspice's gmin and source stepping, which had carried every cell of the tile over at the first cell's flip.

The sense amplifier, the column, the array and the views are not built yet; signoff/pending lists each.
