=============
Design review
=============

The plan of the column went through a design review before design work
started. The table keeps each finding with the fix the plan adopted and the
test or run in this repository that covers it. A part that does not exist
yet is marked as not built, with the pending row that holds it. A second
review of the plan found six more cases by reading alone, with nothing
simulated, and these follow as rows S1 to S6. Every one of them concerns a
part that is not built yet. After the first cells were drawn, the plan made
the tile the signed-off unit of the cell rows, and a second review round on
schematic-level decks of the kit devices gave rows 13 to 16. A third round,
on the figures of the first least-area search, gave rows 17 to 20. Row 18
was taken up when the turned read stacks were drawn. A fourth round, on the
line of up to 300 fF with its MOS load, gave rows 21 to 25, of which rows 21,
22, 23 and 25 are taken here and row 24 belongs to the pattern bench.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - \#
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Nothing applied the read pulse to the word lines. A read would leave
       every read word line low, and no row would pull either bitline.
     - high
     - RSEL selects the rows, and one RWL strobe fires a replica-timed
       pulse. Each row driver is a NAND2 of RSEL[i] and the pulse.
     - Not built yet (pending rows tarlo:cells:column and
       column:spec:rbl_split).
   * - 2
     - An nmos-input latch has no headroom at the common mode of a majority
       read. With many rows pulling, both bitlines sit too low for the
       nmos pair to sense.
     - high
     - StrongARM latch with an nmos and a pmos input pair. Offset rows at
       three common modes, and the rbl_common_mode row.
     - sense_amp (Sense amplifier, Circuit) and the sa bench, which bisects
       the offset at VDD - 50 mV, VDD / 2 and 200 mV on the extracted cell
       at every corner with 40 samples (rows sa_offset, sa_offset_mid and
       sa_offset_low). rbl_common_mode waits for the read bench (pending
       row column:spec:rbl_common_mode).
   * - 3
     - The sizing flow had no mismatch model. A size chosen on mean devices
       can pass at nominal and fail in the tail.
     - high
     - Mismatch sweeps, Pelgrom fits and predictions with sigma. The search
       holds the mean minus 3 sigma.
     - The record's cell sizes meet hold_snm_mc and write_trip, the Monte
       Carlo rows that signoff runs on the kit's mismatch models. Pelgrom
       coefficients are fitted to 200 mismatch copies at eight sizes a
       corner, and ``tarlo check`` in CI compares the predicted mean and
       sigma of the hold margin at fs_hot, the write trip point at sf_cold,
       the read-stack current at tt and the split at sf_cold with 40-sample
       ngspice runs (Device models and margin predictions, Comparison with
       ngspice). ``make size`` holds each sampled row's mean minus 3 sigma
       above its limit plus a guard band (Least-area search of the bitcell,
       Rows and guard bands); tests/test_search.py refuses a candidate just
       past each limit.
   * - 4
     - The one-count split fails under mismatch with minimum read stacks.
       At 8/7 and 7/8 the spread of minimum stacks is comparable to one
       unit of current.
     - high
     - Read devices of about 0.1 um2 of gate each.
     - The searched record sizes RD at 0.48/1.00 um and RA at
       1.00/0.13 um, 0.48 and 0.13 um2 of gate. Its predicted split floor
       is 64.3 mV at tt and 67.3 mV at sf_cold, short of the 65 mV target
       with the guard band, and the 16-stack deck gives 59.6 mV at sf_cold
       (Least-area search of the bitcell). The read bench is not built yet
       (pending rows column:spec:rbl_split and column:spec:rbl_split_mc).
   * - 5
     - The bitcell area does not close with a naive floorplan.
     - high
     - n-well strip in the middle, nothing outside the pitch, and a
       floorplan worked at rule level before drawing.
     - tests/test_layout.py checks that the tile's bounding box is exactly
       two cell pitches in each direction. The hand sizing's tile measures
       31.642 um2 (7.91 um2 a cell). The searched record's long read
       devices took it to 62.446 um2; three read band floorplans worked
       rule by rule reach 45.30 um2 at best, and the first of them, the
       turned read stacks, is drawn and takes the same record to
       45.534 um2 and the committed record to 31.437 um2 (Read band
       floorplans for long read devices).
   * - 6
     - A 10 fF bitline makes the read pulse shorter than a gate delay. A
       pulse that short cannot be made reliably, and a longer one drains
       the lines too far.
     - medium
     - A bitline load sized so that the read pulse lasts at least 0.3 ns,
       the replica-timed pulse, and row drivers sized for eight columns.
     - Not built yet (pending row tarlo:cells:column, and the read and
       pattern bench rows column:spec:rbl_split and
       column:spec:pattern_errors).
   * - 7
     - The write trip point tested one side of the cell. A cell that is
       weak on the other side would pass.
     - medium
     - write.trip_mv is the smaller of the two sides. The fault triples one
       pull-up only.
     - benches/write.sp sweeps both sides. tests/test_post.py takes the
       smaller side with unequal sides in both orders. The fault
       pullup_tripled must fail spec:write_trip.
   * - 8
     - Benches could turn planted faults into false passes or crashes. A
       wrong start state, a sweep that stops short of the flip, or a build
       that breaks would print a figure or crash instead of failing.
     - medium
     - Nodesets with the written node at VDD. A run is void when the start
       state is below 0.9 VDD. Sweeps go to -0.4 V. The offset staircase
       spans plus and minus 0.5 V and prints the range edge. Every fault
       builds with "make all".
     - benches/write.sp and src/tarlo/trip.py, with tests in
       tests/test_trip.py for a sweep with no crossing and for a start
       state just under the limit. The fault pullup_tripled builds with
       "make all". The offset is found by bisection over plus and minus
       0.5 V in benches/sa.sp, and tests/test_offset.py covers a flip
       just past each range edge, a latch that never flips, a latch stuck
       at its reset level and a step that hangs. The fault
       sense_input_half_width builds with "make all".
   * - 9
     - An output that keeps its last value hides a latch that did not
       decide. On a tie the latch can stay undecided while OUT still shows
       a valid level.
     - medium
     - The majority bench judges every flag over fixed 7/9 and 9/7 words,
       and an 8/8 word must settle both latch outputs to the rails.
     - The sa bench reads every offset step from both latch nodes, not
       from OUT, and tests/test_offset.py fails a latch held at its reset
       level. The majority bench is not built yet (pending rows
       column:spec:majority_misses and column:spec:majority_tie_settled).
   * - 10
     - The views and the yield estimate had no source data. Liberty, the
       Verilog model, the datasheet and the failure-rate supply would carry
       numbers that no run produced.
     - medium
     - Liberty arcs and the Verilog model are checked against ngspice, the
       datasheet comes from the measured table, and the tail model fits
       equation 3.1 of Research on low-power and high-reliability design of
       scaled CMOS static RAM.
     - Not built yet (pending rows tarlo:views:\* and tarlo:tail:model).
   * - 11
     - No constraint ordered precharge and the word lines. A word line that
       rises while precharge is still on draws current through the read
       stack and shrinks the split.
     - medium
     - The one strobe RWL orders both. Precharge turns off as RWL rises,
       before the pulse starts, and restores the lines only after RWL
       falls.
     - Not built yet (pending rows tarlo:cells:column and
       tarlo:views:liberty).
   * - 12
     - The CI budget had no slack and under-priced the fault runs. Each
       fault repeats a build and its rows, so the run could outgrow the CI
       limit as parts land.
     - low
     - The signoff run stays within 40 of CI's 60 minutes on 2 cores.
     - .ci/run prints its own run time, which the closing note of each
       landing reports.
   * - S1
     - RSEL may change during the read pulse. A row that joins or leaves
       mid-pulse adds part of a unit, which can flip a one-count split.
     - high
     - RSEL is stable from its setup time before RWL rises until after RWL
       falls. Liberty and the Verilog view carry its setup and hold.
     - Not built yet (pending rows tarlo:views:liberty:rsel_hold and
       tarlo:views:verilog:rsel_hold).
   * - S2
     - There is no minimum precharge time, and no bench reads after a large
       bitline difference. A short RWL low time after such a read leaves
       one line low and offsets the next read.
     - high
     - Liberty publishes a minimum RWL low time. The read bench runs at it
       and precedes each measured word with a read of only rows storing the
       opposite value.
     - Not built yet (pending rows tarlo:views:liberty:min_rwl_low and
       column:spec:rbl_split).
   * - S3
     - The RWL to SE setup omits the delay before the pulse reaches the
       cells. SE can fire before the pulse at the far row has ended, with a
       smaller split than the bench measured.
     - medium
     - The setup is t_sense, longer than the slowest delay from the RWL pin
       to the end of the pulse at the far row's word line, mismatch
       included.
     - Not built yet (pending row tarlo:views:liberty:rwl_se_setup).
   * - S4
     - The write port has no timing constraints. A controller may move D
       near the falling edge of WWL or give a short WWL pulse, and write a
       wrong bit with no view to warn it.
     - medium
     - Liberty carries a setup and hold of D around WWL falling and a
       minimum WWL high time at every corner. The pattern bench writes at
       those limits.
     - Not built yet (pending rows tarlo:views:liberty:write_timing and
       column:spec:pattern_errors).
   * - S5
     - The pattern test never rereads a row after later writes. A write
       that disturbs a row written earlier would go unseen.
     - low
     - After cycle 15 the bench reads all 16 rows again without writing,
       and their wrong bits count in pattern.errors.
     - Not built yet (pending row column:spec:pattern_errors).
   * - S6
     - SE has no latest time. At a slow clock the leakage of the unselected
       read stacks reverses the split of a single-row read before SE.
     - high
     - The claim that the split does not depend on when SE arrives is
       dropped. The datasheet and the Verilog view's timing check give a
       maximum time from RWL to SE, set by leakage at fs_hot.
     - Not built yet (pending rows tarlo:views:liberty:max_rwl_to_se and
       tarlo:views:datasheet:max_rwl_to_se).
   * - 13
     - Ties shared on the edges while the bitcell was signed off on its
       own. A tie that straddles an edge fails DRC and LVS in the lone
       cell, so the first cell kept a whole n-well tie and a whole
       substrate tie and came to 9.41 um2 against 8.0.
     - high
     - The tile is the signed-off unit and the bitcell a fragment. A tie or
       contact straddles only the top edge, which meets a mirrored copy in
       the tile, the column and the array alike. The substrate tie is
       butted on the R band's VSS and straddles the top edge; the n-well
       tie sits beside the P band.
     - signoff/column.toml lists bitcell_2x2 and the 16-row stack
       bitcell_16x1, and both pass DRC, LVS and extraction in every
       sign-off run; the bitcell_area row measures 31.437 um2 for the record, drawn turned (31.981 um2 laid
       across, and 31.642 um2 across for the hand sizing).
       ``make placement`` runs DRC and LVS of both for 31 other records
       (Hand sizing of the bitcell, Other records).
   * - 14
     - The one-count split misses its Monte Carlo row with 0.50/0.20 read
       devices: mean 83.1 mV and sigma 9.4 mV at sf_cold, and a 2%
       difference between the RBL and RBLB capacitances costs another
       12 mV.
     - high
     - Read devices sized from the split under mismatch, near 0.2 um2 of
       gate each, and RBL and RBLB drawn as mirror images whose extracted
       capacitances agree within 0.5%.
     - The balance rows rbl_balance and rbl_write_coupling on the extracted
       tile: the coupling row is met, and the balance row measured +0.73%
       for the hand sizing laid across (Hand sizing of the bitcell, Read
       bitline balance). With the read stacks turned the record's tile
       measures +0.48%, met, and rbl_balance is out of signoff/pending (Read
       band floorplans for long read devices, Balance).
       On the 16-row stack rbl_balance_stack measures +0.15%, met.
       The tile areas for three records with 0.2 um2 read devices are in
       the same note, Other records. The split under mismatch is predicted
       from the fits and compared in CI with a 40-sample deck of the 16
       read stacks at sf_cold (78.9 against 74.0 mV mean, 6.80 against
       6.15 mV sigma). The search sizes the read devices from it and finds
       no sizing that holds the split with a 5 mV guard band. Its record
       first drew RBL and RBLB -4.27% apart in the stack, through the QB
       contact at the outer end of pad 1; with that contact at the pad's
       inner end the stack measures +0.34%, met, and the tile +1.27%, still
       pending (Least-area search of the bitcell, Read bitline balance of
       the searched record). The read bench is not
       built yet (pending rows column:spec:rbl_split and
       column:spec:rbl_split_mc).
   * - 15
     - RSEL may change during the pulse, and D during a read. With 5 fF of
       read-to-write bitline coupling a D edge 30 ps after the pulse turned
       an 82 mV split into -15 mV.
     - medium
     - A latch per row captures RSEL on RWL rising. D and every WWL[i]
       must stay unchanged while RWL is high (Column, Timing rules for the
       controller, rule 7). The layout keeps the coupling of RBL and RBLB
       to the write bitlines equal.
     - rbl_write_coupling measures 0.00% on the tile, with 1.42 fF from
       each read bitline to its neighbouring write bitline over the two
       rows, and rbl_write_coupling_stack 0.00% on the 16-row stack, with
       11.38 fF. That is more than the 5 fF of the failing case, and the
       two write bitlines move in opposite directions, so the fix rests on
       rule 7. The latch is not built yet (pending rows
       tarlo:cells:column and tarlo:views:liberty:rsel_hold).
   * - 16
     - The pulse floor and the bitline budget cannot both hold: with
       0.50/0.20 read devices the 0.3 ns floor needs about 183 fF a line.
     - low
     - Read devices with a small W/L at the larger gate area lower the
       stack current, so the same capacitance gives a longer pulse.
     - The split prediction gives the replica pulse at every corner: with
       0.50/0.20 read devices it is 111 to 154 ps at 60 fF and 213 to
       303 ps at 120 fF, so only ss_hot at 120 fF meets the floor (Device
       models and margin predictions, Predictions). The search holds the
       pulse at 330 ps at every corner: the searched record's long driver
       gives 331 to 597 ps on 120 fF. The pulse bench is not built yet
       (pending row tarlo:cells:column).
   * - 17
     - A met row went back on the pending list. The hand sizing met
       bitcell_area at 31.64 um2 and its goal at 7.91 um2, and the search
       adopted a sizing of 62.45 um2 to hold a predicted split, so CI stayed
       green on a missed row.
     - high
     - Every row that signoff has met is a constraint of the search: a tile
       past a met area row is never predicted or adopted, a candidate that
       misses a met storage row ranks behind every one that holds them all,
       and ``tarlo size`` writes no record that misses a met row. The record
       is the sizing of least split shortfall among those that hold every
       met row (Least-area search of the bitcell, The record of the 120 fF line).
     - bitcell_area and bitcell_area_um2 are out of signoff/pending and
       judged in every CI run. tests/test_search.py refuses a tile just past
       32.0 um2 and keeps one at exactly 32.0, ranks a met-row miss behind a
       large split shortfall in both orders, and fails on a missing or
       garbled pending file.
   * - 18
     - The line budget forced long devices, whose area broke the row. With
       the line at 120 fF or less and the pulse at 0.3 ns or more, the
       search took RD 0.48/1.00, which laid across made the cell 4.13 um
       wide (62.45 um2), and RA and RD both 0.40/0.40 on 120 fF hold the
       split in the study but fit no floorplan in 8.0 um2.
     - high
     - The read stacks are drawn turned up the cell, where their lengths
       add to the height, and the line with its load spans 60 to 300 fF.
     - The turned floorplan is drawn for every record, and the build takes
       it wherever it is smaller than the band across. The committed
       record's tile and 16-row stack pass DRC, LVS and extraction in CI,
       and ``make placement`` passes DRC and LVS on all 46 records in both
       the chosen and the turned floorplan. tests/test_layout.py keeps the
       turned tile at two pitches each way and the stack at sixteen, checks
       the widest RA that keeps the width of the P and N bands and one just
       past it, and the choice between the two floorplans in both orders.
       The area table shows the limit: within 32.0 um2 equal stacks of
       0.420/0.275 um fit, and 0.40/0.40, 0.60/0.25 and 0.70/0.29 do not
       (34.51, 33.56 and 36.72 um2 at best) because RD's width must clear
       pad 1 (Read band floorplans for long read devices, Attempt 1 as
       drawn). The line of up to 300 fF and its load are not built yet
       (pending rows tarlo:cells:column and column:spec:rbl_split).
   * - 19
     - The split model left out charge that the lines lose: the predicted
       mean at sf_cold was 82.3 mV against 73.9 mV from the 16-stack deck
       for the searched record, and 4.9 mV high for the hand sizing.
     - medium
     - The model carries the drawn drain and middle-node junctions, the
       overlaps and the channel charge of both devices of every stack, each
       from an ac run of the kit devices, with the middle node a state of
       the transient. The deck gives every device its drawn AD, AS, PD and
       PS (Device models and margin predictions, Read stack charge).
     - ``tarlo check`` in CI compares each word of the nominal deck within
       2 mV at tt and sf_cold, and each word's mean and sigma over 40
       samples at sf_cold. ``make spread`` with 200 seeds puts each word's
       mean within 1.0 mV of the deck at tt and sf_cold for the hand sizing,
       the searched record and the record, and each sigma within 15%
       (Device models and margin predictions, Split against 200 seeds).
   * - 20
     - The split floor folded two words into one. Each sample's 8/7 and 7/8
       words share 14 rows and move against each other (correlation -0.93),
       so the smaller of the two has about 0.6 of either word's sigma, and
       its mean less 3 sigma read 62.0 mV where each word's floor was
       59.1 mV.
     - medium
     - The floor is the lower of the two words' mean less 3 sigma, in the
       predictions, the search and ``tarlo check``. Signoff's rbl_split_mc
       row, which judges every sample's smaller word, is unchanged.
     - tests/test_split.py: two words with unequal floors in both orders,
       two anticorrelated words whose smaller has a small sigma, and a log
       that lacks one word. ``tarlo check`` compares each word's mean and
       sigma with the deck and prints the smaller word's worst beside them.
   * - 21
     - A MOS load is not its mean capacitance. At 0.25 V a gate-on-line nmos
       has 0.46 to 0.81 of its mean capacitance and a pmos with its well at
       VDD 1.45 to 1.55, so a pmos load of 300 fF left the 8/7 split near
       56 mV at every corner and an nmos load drove the 9-unit line to 17 mV
       at sf_cold.
     - high
     - Each line's load is an nmos and a pmos of equal gate area, and the
       split model, the pulse and the replica line take the pair's C(V) at
       each corner.
     - The charge run of every corner sweeps the pair at finger widths of
       1 to 4 um, 1 um long, and data/fits/CORNER.charge.toml keeps its
       C(V) per um2 of gate for each width. Each load device is drawn as
       equal fingers no wider than 4 um and the model takes the C(V) at the
       fingers' own width, because near threshold the nmos's capacitance
       per um2 rises with its width (Device models and margin predictions,
       Load fingers). The pair drawn as the deck draws it is within 0.2% of
       its own ngspice run at 2 um2 and 0.525 V at tt and 1.4% at 10 um2
       and 0.275 V at sf_cold (tests/test_charge.py). The split model
       integrates the line's charge and the replica's C over I on it
       (tests/test_split.py: a flat load equals a linear line, and the
       replica against a fine explicit integration of a sloped C(V)). Over
       200 seeds of the record (RA 0.79/0.18 um on 10 um2 a device) the
       model's words lie within 1.3 mV of the deck's and its floors from
       1.6 mV under to 0.3 mV over (Least-area search of the bitcell, Split
       of the record against 200 seeds), where a single 10 um device
       against the 4 um sweep had put its words 1.4 to 3.7 mV high.
       ``tarlo check`` in CI runs on the record on main, whose line now
       has the load, and holds each nominal word within 2 mV.
   * - 22
     - The MIM capacitor cannot sit over the column, and the load's area
       was not counted: two plates beside each other over a 2.56 um column
       need about 4.1 um, and the MOS pair for 300 fF is about 63 um2 of
       gate for both lines, half the cells' area.
     - medium
     - No MIM. The search minimises the column: 16 cells from the drawing,
       the load pair of both lines and of the replica line with the rule
       overheads of its drawing, with the bitcell row as a constraint.
     - search.column_area and the objective of the search
       (tests/test_search.py: the column counts both lines and the
       replica, and a smaller column whose tile misses the area row is
       refused). The load's drawing is an estimate until column_core draws
       it (pending row tarlo:cells:column), and the trade table prints cell,
       load and column area (Least-area search of the bitcell).
   * - 23
     - A 10 mV common-mode margin is smaller than the replica's spread:
       one sigma of the replica's pulse costs about 12 mV of common mode,
       and the longest of 40 samples put the 9/7 common mode near 183 mV.
     - medium
     - The replica multiple aims the 9/7 common mode at 240 mV at the corner
       where it is lowest, and the prediction under mismatch, the replica's
       spread included, holds its mean less 3 sigma over the 200 mV row.
     - search.COMMON_MODE_AIM and the common-mode check of the search
       (tests/test_search.py: the multiple puts the lowest corner within
       0.5 mV of 240 mV, and a floor just under the row fails at either
       sampled corner). The 200-seed deck prints the 9/7 common mode beside
       the split words: for the record the model reads it 1.8 and 0.7 mV
       over the deck at tt and sf_cold, and the predicted floor at fs_hot
       is 202.5 mV, a corner the search does not sample. The precharge restore and the minimum RWL low time
       are not built yet (pending rows tarlo:cells:column and
       tarlo:views:liberty:min_rwl_low).
   * - 25
     - The energy budget was low: a 9/7 read on 300 fF returns about
       1.9 fJ per fF, not 1.6.
     - low
     - The budget takes 1.9 fJ per fF plus the replica line; the stretch row
       of 200 fJ holds only below about 100 fF and gates nothing.
     - split.evaluation_energy gives the supply energy of restoring both
       lines and the replica after a 9/7 word for every candidate, against
       a hand calculation for a linear line and for a sloped C(V)
       (tests/test_split.py), and the record's header prints it. The read
       bench's energy is not measured yet (the stretch row energy has no
       read bench).
