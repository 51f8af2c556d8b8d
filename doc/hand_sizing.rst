Hand sizing of the bitcell
==========================

The ten devices of the cell were first sized by the calculation below and a handful of bench runs. That
record is kept as records/hand.toml, where the least-area search starts (Least-area search of the
bitcell), and the figures below belong to it.

=========================  ==============  ==============  ==========
device                     W (um)          L (um)          gate (um2)
=========================  ==============  ==============  ==========
PU_Q, PU_QB                0.30            0.20            0.060
PD_Q, PD_QB                0.30            0.13            0.039
AX_Q, AX_QB                0.35            0.13            0.046
RD_Q, RA_Q, RD_QB, RA_QB   0.50            0.20            0.100
=========================  ==============  ==============  ==========

Read stacks
-----------

The majority decision rests on the difference of one stack current among 15, so each stack must hold its
current within about 3 % (one sigma). The kit's mismatch library gives, for sg13_lv_nmos, a threshold
coefficient of 3.9 mV um and a current-factor coefficient of 0.5 % um. For one read device of area A:

* sigma(Vt) = 3.9 mV um / sqrt(A)
* sigma(beta)/beta = 0.5 % um / sqrt(A)

The deck doc/read_stack.sp (ngspice, tt, 27 C, both gates and the bit line at 1.08 V) gives 71.1 uA for
the record's stack, and raising the gate of RD by 10 mV raises the current by 0.93 %, so the stack's
sensitivity to one device's threshold is 0.93 %/10 mV. We take the same sensitivity for RA, and half of each device's current factor,
since the two devices share the drain-source voltage.

================================  ===============  ===================
quantity                          0.50 x 0.20 um   0.15 x 0.13 um (min)
================================  ===============  ===================
gate area                         0.100 um2        0.0195 um2
sigma(Vt) a device                12.3 mV          27.9 mV
stack current, tt                 71.1 uA          35.5 uA
sensitivity to one Vt             0.93 %/10 mV     1.11 %/10 mV
sigma(I)/I from Vt, a device      1.14 %           3.10 %
sigma(I)/I from beta, a device    0.79 %           1.79 %
sigma(I)/I of the stack           2.0 %            5.1 %
================================  ===============  ===================

The stack sigma is sqrt(2 (a^2 + b^2)) with a and b the two per-device terms. Read devices of 0.1 um2 each
keep the stack near 2 %, inside the 3 % target, where minimum devices give about 5 %. The length of 0.20 um
rather than a wider device keeps the top band of the cell no taller than the width of 0.50 um.

The fitted device models later put the stack's current sigma at 2.72 % at tt, and 40 ngspice copies in
``tarlo check`` gave 2.14 % (Device models and margin predictions). The calculation above leaves out the
kit's absolute spread of 4 nm in width and 2 nm in length, 0.8 % and 1.0 % of each read device's current
factor at 0.50 by 0.20 um. The read
bench that measures the stack in the column is pending.

Write ratio
-----------

The write trip point must clear 200 mV at sf_cold in every one of 40 mismatch samples, with room to spare,
yet fall below 200 mV when PU_Q alone is three times wider (the fault pullup_tripled). The second condition
needs a trip point that moves with the pull-up's strength. With a minimum-width pull-up it hardly does,
because a 0.15 um pmos does not carry three times the current when drawn three times wider. We tried the
candidates below with the project's write bench on the schematic netlist,
``signoff sim signoff/column.toml write --schematic --corner sf_cold`` (nominal run and 40 samples),
each in a scratch copy of the project with the record changed. PD is 0.30/0.13 um throughout. Figures in mV.

=============  ============  =======  ==========  =====  =================  ==========
PU (W/L)       AX (W/L)      nominal  worst of    sigma  PU_Q tripled,      tripled,
                                      40                 nominal            worst of 40
=============  ============  =======  ==========  =====  =================  ==========
0.15/0.13      0.15/0.13     265      189         27.6   197                131
0.15/0.13      0.30/0.13     275      223         18.9   217                173
0.15/0.13      0.40/0.13     315      267         16.6   267                227
0.30/0.20      0.35/0.13     315      273         16.2   195                155
0.30/0.20      0.45/0.13     349      311         14.3   243                207
=============  ============  =======  ==========  =====  =================  ==========

The minimum cell fails the row outright. With a 0.15 um pull-up the fault moves the trip point by only 48
to 68 mV, so a cell that clears 200 mV with margin also survives the fault (third row). A 0.30/0.20 um
pull-up is weaker per micron and scales with its width. Against a 0.35 um access device it gives 315 mV
nominal and 273 mV in the worst sample, 73 mV clear of the limit, while the tripled pull-up brings the
nominal point down to 195 mV, below the limit before any mismatch. With a 0.45 um access device the tripled
pull-up still clears 200 mV in every sample (207 mV worst), so the fault would go unnoticed and the margin
was not pushed further.

The pull-downs only set the hold margin here, since the read port never touches the storage nodes. At
0.30/0.13 um they give the contacts full diffusion width without a flare.

Floorplan
---------

The tile, not the bitcell, is the signed-off unit of the cell rows, so a tie or a contact may straddle an
edge that always meets a mirrored copy. Rows are mirrored in pairs, so that edge is the top edge only: in
the tile, the 16-row column and the 16x8 array the top edge meets a top edge, while the bottom edge and
both side edges lie on the outside of some arrangement. The bottom edge and the side edges are therefore
drawn so that they are clean both with nothing beyond them and against their own mirror image, which meets
them in the column and the array.

The first cell kept a whole n-well tie and a whole substrate tie beside its n-well band, and those cost
0.55 um of its 3.17 um width. Where a tie can go more cheaply is set by a handful of rules:

==============================  ============  ==================================================
rule                            value (um)    what it costs a tie
==============================  ============  ==================================================
pSD.i, pSD.j                    0.30          pSD keeps this far around a PFET gate and from an NFET gate
NW.e, NW.f                      0.24          n-well around an n-tie, and n-well to a substrate tie
NW.c + NW.d                     0.31 + 0.31   P+ to N+ across an n-well edge
pSD.e, pSD.g                    0.30, 0.09    an abutted tie's P+ part: width, and area
Cnt.g1, Cnt.g2                  0.09          a contact keeps this far from the pSD edge
Act.d                           0.122 um2     least active area, so a lone tie is 0.30 by 0.41 um
==============================  ============  ==================================================

An abutted tie needs no contact of its own: the kit's Magic rules connect a tie that butts on a source of
its net, and the latch-up rules count it. We worked three floorplans rule by rule before drawing, each with
the committed record.

1. **P band on the top edge.** The n-well of the pull-ups is shared across the top edge, and an n-tie
   butted on their VDD source straddles it, 0.45 um above the band instead of the 0.27 um that the gate end
   caps need. The two nmos bands then meet across a gap that must clear the AX and RA end caps (0.54 um,
   0.73 um with the RWL contacts in it), and the substrate tie has no cheap place: butted under the bottom
   band it costs 0.44 um of height, between the two nmos bands 0.36 um. Estimate 2.72 um by 3.19 um,
   8.7 um2.
2. **Thin cell.** Vertical diffusion strips with horizontal gates, the bitline and VSS contacts shared
   across the top edge and an n-well stripe in the middle. The strips cost two well gaps of 0.62 um across
   the width, the RWL and WWL end caps face each other between the read and write strips (0.54 um), and
   the cross-coupling needs 0.75 to 0.96 um in the middle. Estimate 6.5 um by 1.3 um, 8.4 um2.
3. **P band on the bottom edge, R band on the top edge (drawn).** The n-well and VDD run along the bottom
   edge, which the next row pair shares in the column. The n-tie sits beside the P band, which moves left of
   the centre line to make room, and the substrate tie is butted on the R band's VSS diffusion and
   straddles the top edge, where the mirrored row completes it. Estimate 2.55 um by 3.08 um, 7.85 um2.

The cell below is the hand sizing's, with the read devices laid across in the R band. The build now
draws the read stacks turned up the cell wherever that is smaller, which it is for the hand sizing as well
(31.4368 against 31.642 um2), and keeps the band across for the records where it is not (Read band
floorplans for long read devices, Attempt 1 as drawn). The P band, the gap above it and the N band are
the same in both.

The cell laid across, from the bottom edge up:

* P band: Q, PU_Q, VDD, PU_QB, QB, then the n-tie. NW.c keeps the band 0.32 um above the edge, where the
  VDD rail on metal 1 runs.
* Gap of 0.62 um (NW.c + NW.d). Line 1 jogs here from PU_Q to PD_Q, line 2's pad takes the Q strap, and the
  WWL pads sit outward beside the AX stubs, with WWL on metal 2 above the VDD plate.
* N band: WBL, AX_Q, Q, PD_Q, VSS, PD_QB, QB, AX_QB, WBLB, 0.35 um.
* Gap of 0.54 um, set by the AX end caps facing the RA end caps. Line 1's pad takes the QB strap, line 2
  links PD_QB to RD_Q, and the VSS rail on metal 2 runs across.
* R band: RBLB, RA_QB, SQB, RD_QB, VSS, RD_Q, SQ, RA_Q, RBL, 0.50 um.
* Top margin of 0.46 um: the RWL pads and the RWL line, and the substrate tie's P+ from 0.30 um above the
  R band's gates to the edge.

Across, the N band sets the width at 2.55 um. The n-tie needs 0.75 um beside the P band (Act.b, 0.30 um of
tie, NW.e) and NW.c 0.31 um on the other side, so the P band moves 0.20 um left of the centre line. PU_QB
must then stay a poly space from line 1's N-band gate, which the jog passes under, and that adds 10 nm to
each side: 2.56 um. The cell is 2.56 um by 3.09 um, 7.91 um2, and the tile 31.642 um2 against 32.0.

Metal 3 carries six tracks along the column, a pitch (0.41 um) apart and centred: WBL, RBLB, VSS, VDD,
RBL, WBLB. Each read bitline thus has one write bitline and one supply beside it, and the six tracks need
2.46 um of the 2.56 um width, so they cost no area. The write bitlines jog
5 nm on metal 2 from their contacts to the outer tracks, and the read bitlines run in on metal 1 from the R
band's end contacts and climb to their tracks there. VDD also runs along the row on the metal 1 rail and a
metal 2 plate over the P band, both shared with the next row pair, and VSS along the row on a metal 2 rail
between the N and R bands, with a via 2 to its track. The two rows of the tile also share VSS through the
substrate tie across the top edge.

VDD's via 1 stands on the VDD contact's strap, widened to 0.21 um on its right, with its bottom 0.11 um
above the edge, so that it keeps V1.b (0.22 um) from its image in the next row pair. The first drawing had
it on the rail itself, 0.02 um from its image, and the column failed DRC there although the tile passed.
That drawing also had no VSS track, so the VSS rails of different row pairs met only in the substrate
and the column failed LVS. Both showed up only in the 16-row stack (bitcell_16x1), which is now in the
library of signoff/column.toml and goes through DRC, LVS and extraction with the tile.

The stretch row of 24.0 um2 (6.0 um2 a cell) stays far off. Of the 3.09 um of height, 1.16 um is diffusion
of the three bands and 1.16 um the two gaps, both at their well or end-cap minimum, and the rest is the
bottom edge's well enclosure and the top margin's pads and tie.

Read bitline balance
--------------------

The N and R bands, the read and write tracks, the word lines and the VSS rail are mirror images about the
centre line, so RBL and RBLB differ only where the cross-coupled core is not symmetric, and where VSS and
VDD take each other's place on metal 3. The P band breaks the symmetry (the n-tie, the shifted pull-ups),
and so do the straps. The VDD plate shields the P band from the tracks above it, the QB strap steps off
RBL's track above the N band, where no Q metal would match it under RBLB's, and the Q strap's riser mirrors
the QB strap's below.

The balance bench sums every extracted capacitor on each read bitline. The full run of
``signoff run signoff/column.toml`` on commit ec18df1 gives, for one column of the tile:

========================================  ============  ============
figure                                    RBL           RBLB
========================================  ============  ============
total                                     3.741 fF      3.714 fF
to its column's WBL and WBLB              1.422 fF      1.422 fF
rbl_balance                               +0.73 %
rbl_write_coupling                        0.00 %
========================================  ============  ============

rbl_write_coupling is met and rbl_balance is not. The tile's other column couples 0.032 fF to RBL and
nothing to RBLB, because RBL faces its mirror image across the shared side edge while RBLB faces the
tile's outside. Without that term the two lines are 0.005 fF apart. A pair of rows one column wide,
cut from the tile's GDS and extracted the same way in a scratch Magic run, gives RBL 3.720 fF and RBLB
3.714 fF, +0.15 %, and the 16-row stack of the sign-off run gives RBL 29.669 fF and RBLB 29.626 fF, also
+0.15 %. In a column with neighbours on both sides, each read bitline would face its own mirror image, and
the tile's term would appear on both.

In scratch runs that add one layer of the other column at a time to the one-column pair, its metal 1
alone raises RBL by 0.019 fF of the 0.022 fF that the whole column adds. That is the coupling between the
two read bitline contacts' straps, which end 0.38 um apart across the edge. A VSS shield on
metal 1 between them must be 0.16 um wide with 0.18 um of space on each side, 0.52 um in all, and would make
the cell 0.14 um wider, 8.34 um2. We tried five changes, each measured with the same extraction:

=====  ==============================================================  ==========
try    change                                                          tile
=====  ==============================================================  ==========
0      first drawing of floorplan 3, read bitlines jog on metal 2      +3.00 %
       near their contacts
1      read bitlines run in on metal 1 and climb at their tracks onto  +1.78 %
       metal 2 squares, VSS tabs on metal 2 at the side edges
2      VDD plate, mirrored strap risers, QB strap off RBL's track,     +0.94 %
       read tracks a pitch inside the write tracks
3      metal 1 end caps of the read bitline contacts along the row     +0.90 %
4      six tracks, with VSS beside RBLB and VDD beside RBL             +0.73 %
5      end caps of the read bitline contacts above and below them, so  +0.76 %
       that the straps stop at the contacts' outer sides
=====  ==============================================================  ==========

Tries 0, 3 and 4 are sign-off runs of their drawings. Tries 1, 2 and 5 come from Magic with signoff's
extraction script, run in a scratch folder on the tile's GDS. Try 5 moves the straps 0.05 um apart but
makes their ends 0.10 um taller, and the coupling across the edge rose from 0.032 to 0.037 fF, so it was
not kept.

Read tracks halfway between WBL and VDD couple less to the write bitlines (0.45 fF a cell instead of 0.71)
but leave +0.53 % in the single column, because the QB strap then passes under RBL's track. We kept the
balance. rbl_balance stays in signoff/pending with the figure of try 4.

Other records
-------------

The layout is drawn from the record, so it must stay clean for any legal sizing, not only for the
committed one. ``make placement`` writes 31 records with scripts/placement_records.py: the fault's record
(PU_Q at 0.90/0.20), every device at its minimum, two records that stress single devices, 24 records drawn
uniformly from 0.15 to 1.0 um wide and 0.13 to 0.50 um long with random.Random(20261223), and three
records with read devices near 0.2 um2 of gate. Each is built in its own copy of the tree and run through
``signoff run signoff/column.toml --only drc,lvs``, the tile and the 16-row stack. On commit ec18df1 the
tile and the stack of all 31 records are clean in DRC and LVS. The run now has 46 records and draws each
twice, in the floorplan the build chooses and turned (Read band floorplans for long read devices, Attempt
1 as drawn). Before that commit two random records
(random07 and random23) did not draw, because the QB strap's lower leg stood under a riser left of the P
band contact, and they are kept as test cases in tests/cases.

Review finding 14 asks for about 0.2 um2 of gate in each read device, so that the one-count split meets
its Monte Carlo row. With today's floorplan the read devices' length runs across the R band, and those
records miss the area row by far. The figures come from
``signoff run signoff/column.toml --only pex,spec`` in the placement copies of the same commit:

============  ============  =============  ============  ===================
read devices  cell (um)     tile (um2)     rbl_balance   rbl_write_coupling
============  ============  =============  ============  ===================
0.50/0.20     2.56 x 3.09   31.64          +0.73 %       0.00 %
0.30/0.67     4.31 x 3.25   56.03          -0.93 %       +0.02 %
0.40/0.50     3.63 x 3.21   46.61          -0.32 %       +0.01 %
0.50/0.40     3.23 x 3.25   41.99          +0.58 %       0.00 %
============  ============  =============  ============  ===================

The hold and write rows hold in all three (hold_snm_mc 374.9 mV or more, write_trip 263.2 mV or more). A
floorplan that stacks RA above RD in a band of its own takes their length out of the width, and for the
0.50/0.40 record it comes to about 9.2 to 9.4 um2 a cell at rule level (not drawn), still above the 8.0 um2
that the area row allows, and with today's record its extra band puts it above 8.0 as well. Vertical read
strips come to about 10.4 to 10.7 um2 for the same records. We keep the drawn floorplan, the only one
worked here that meets the area row with today's record. If the search settles on read devices near
0.2 um2, the floorplan with RA above RD costs least and is the next to draw. The trade between the split
and the area belongs to the least-area search.

Results
-------

The hold and write benches measure the four cells of the extracted tile in one run, and signoff judges
each row in every cell. The balance bench reads the extracted tile and the extracted 16-row stack. The
figures below come from ``signoff run signoff/column.toml`` on commit da72f7a (every corner, 40 mismatch
samples, and the fault run).

================================  ==========  ================================================
row                               figure      worst cell
================================  ==========  ================================================
hold_snm (corners)                405.0 mV    fs_hot, all four cells equal
hold_snm_mc (40 at fs_hot)        372.3 mV    sample 36, X00, Q = 1 lobe
write_trip_corners                315.2 mV    sf_cold, all four cells equal
write_trip (40 at sf_cold)        271.3 mV    sample 16, X10, side Q
pullup_tripled (fault)            163.2 mV    sf_cold sample 7, X10, side Q
bitcell_area                      31.642 um2  tile, 7.91 um2 a cell
bitcell_area_stretch              31.642 um2  missed, against 24.0
rbl_write_coupling                0.00 %      each column of the tile
rbl_balance                       +0.73 %     each column of the tile, missed against 0.5
rbl_write_coupling_stack          0.00 %      the stack, 11.38 fF from each read bitline
rbl_balance_stack                 +0.15 %     the stack, RBL 29.669 fF and RBLB 29.626 fF
================================  ==========  ================================================

Under the fault, 69 of the 160 cell figures (40 samples of four cells) fall under 200 mV. The tile and the
stack are clean in DRC and LVS (40 and 160 devices).

Signoff's values.csv holds one row for each distinct value that a sample prints, so a run reports fewer
values than the benches print figures (156 against 160 in one run). In a 200-sample hold run at fs_hot
one sample's four cells printed 400.0, 403.1, 400.0 and 397.3 mV, and values.csv kept three rows for it.

The write bench now writes each cell of the tile on its own, only its row's word line high and only its
column's bitline swept, with gmin and source stepping off. The figures above are from the earlier bench,
which wrote all four cells at once. On 576 extracted runs of four records the two agree within 0.5 mV in
all but one of 4600 figures, which differs by one sweep step. The single-cell bench gives a value in every
run and still needs ngspice's transient operating point, which signoff notes, in 13 of them.
tests/test_write_bench.py holds the bench to a tile deck of all four cells and shows that every cell starts
each sweep in its stated state (Device models and margin predictions, Write bench solver).

The coupling rows ask only that the two read bitlines couple equally to the write bitlines. In the stack
each read bitline has 11.38 fF to its neighbouring write bitline, 38 % of its capacitance and more than
the 5 fF of review finding 15's failing case, so the fix of that finding rests on the controller, which
must hold D and every WWL[i] while RWL is high (Column, Timing rules for the controller). A track order
with a supply between each read and write bitline would bring the read bitlines to the middle of the cell,
where the R band's VSS landing and the VSS post on metal 2 stand, and was not drawn.
