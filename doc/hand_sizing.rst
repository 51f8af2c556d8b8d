Hand sizing of the bitcell
==========================

Until the least-area search exists, the ten devices of the cell are sized by the calculation below and a
handful of bench runs. The record is records/column.toml.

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
rather than a wider device keeps the top band of the cell no taller than the width of 0.50 um. Nothing in
the sign-off measures the stack current yet; the read bench and the prediction check are pending.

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

The cell has to pass the kit's DRC on its own, so no contact may straddle the cell edge, and it carries its
own n-well and substrate taps so that it passes LVS on its own. These two conditions decide the area more
than the device sizes. Three floorplans were worked rule by rule, and the third was drawn.

1. Thin cell, all devices in vertical strips, pmos strips in an n-well in the middle. Edge contacts sit
   90 nm inside the pitch (half of Cnt.b), which makes the cell 1.36 um tall where shared half contacts
   would give 1.02 um. The pmos must then stay 310 nm inside the n-well's edge at the top and bottom of the
   cell (NW.c), and the word-line contacts of the access and read devices need their own gaps between the
   strips. With the taps the estimate is 6.96 um by 1.46 um, 10.2 um2.
2. Thin cell with the pmos pair horizontal in the middle, which keeps the pmos off the cell's top and
   bottom edges. The n-well tap needs 0.44 um of extra width beside the pmos and the substrate tap 0.27 um
   at the left edge, since pSD.j keeps it 0.30 um from every nmos gate. Estimate 6.84 um by 1.46 um,
   10.0 um2.
3. Three horizontal diffusion bands crossed by two vertical gate lines that carry the cross-coupled nets
   through all three bands (drawn, see below). Estimate 3.17 um by 2.93 um, 9.29 um2.

The third floorplan is the drawn cell:

* bottom band WBL, AX_Q, Q, PD_Q, VSS, PD_QB, QB, AX_QB, WBLB
* n-well band with the substrate tap at the left edge, Q, PU_Q, VDD, PU_QB, QB, and the n-well tap
* top band RBLB, RA_QB, RD_QB, VSS, RD_Q, RA_Q, RBL

No contact is shared on a cell edge, since a contact that straddles the edge fails the kit's DRC of the
cell on its own. What the neighbours share instead is metal: the write bit lines' metal 2 runs to the bottom
edge and the read bit lines' to the top edge, where the mirrored row continues them, and the word lines,
supplies and well implants run across the left and right edges into the mirrored column.

Line 1 is the gate of PD_Q, PU_Q and RD_QB (net QB), line 2 of PD_QB, PU_QB and RD_Q (net Q). The Q strap
reaches line 2 in the gap above the n-well band, and the QB strap reaches line 1 in the gap below it, so the
cross-coupling needs metal 1 only. The word lines run on metal 2 in the two gaps, the bit lines, VSS and VDD
on metal 3 along the column, and VSS crosses the cell on metal 4 so that neighbouring columns share it.
Columns abut at the left and right edges, rows at the top and bottom edges, both mirrored.

The drawn cell is 3.17 um by 2.97 um, 9.41 um2, and the tile 37.66 um2 against the 32.0 um2 row, which
stays open. The placement code shows where the area goes: the substrate tap pushes line 1 0.38 um further
right than the bottom band needs, and the n-well tap puts the right edge 0.17 um beyond the bands. Without
taps in the cell the same bands would be about 2.62 um wide, 7.8 um2 a cell, which points to tap cells
shared by several rows once the column exists. That figure is an estimate from the placement terms, not a
drawn cell.

The placement takes any record that passes the record checks. Besides the committed record, 28 others were
built and run through ``signoff run signoff/column.toml --only drc,lvs`` in scratch copies of the project:
the fault's record, all devices at minimum size, two with unequal widths and lengths picked to stress the
placement, and 24 drawn at random from 0.15 to 1.0 um wide and 0.13 to 0.5 um long. All 28 passed DRC and
LVS. These runs are not part of CI.

Results
-------

The hold and write benches measure the four cells of the extracted tile in one run, and each row is
judged in every cell. ``signoff run signoff/column.toml --only spec`` (every corner and 40 mismatch samples)
and ``--only faults`` give:

================================  ==========  ================================================
row                               figure      where
================================  ==========  ================================================
hold_snm (corners)                405.0 mV    fs_hot, all four cells
hold_snm_mc (40 at fs_hot)        374.1 mV    sample 12, X11, Q = 1 lobe
write_trip_corners                315.2 mV    sf_cold, all four cells
write_trip (40 at sf_cold)        273.2 mV    sample 2, X11, side QB
pullup_tripled (fault)            153.2 mV    sf_cold sample 9, X01
bitcell_area                      37.66 um2   tile, 9.41 um2 a cell
================================  ==========  ================================================

Under the fault, 84 of the 160 cell figures (40 samples of four cells) fall under 200 mV.
