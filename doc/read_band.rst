==========================================
Read band floorplans for long read devices
==========================================

The first drawing laid both read stacks in the R band with their lengths
across the cell, in the order RBLB, RA_QB, SQB, RD_QB, VSS, RD_Q, SQ, RA_Q,
RBL. The least-area search puts the one-count split on read devices with a
long driver and a wide, short access device. Every extra micron of read
length then widens the cell by two microns, and the R band grows to the
widest read device. We worked three other floorplans of the read devices for
the four read sizings below and compared them with that drawing. Attempt 1,
the turned read stacks, is now drawn beside it, and the build draws
whichever of the two is smaller for the record (Attempt 1 as drawn, at the
end). The sections up to the comparison are the rule-level work that came
before.

=====  ==============  ==============
size   RD W/L (um)     RA W/L (um)
=====  ==============  ==============
(a)    0.50/1.00       1.00/0.13
(b)    0.45/1.00       1.00/0.13
(c)    0.325/0.235     0.325/0.27
(d)    0.70/1.00       0.70/0.20
=====  ==============  ==============

The other devices keep the committed sizing (PU 0.30/0.20, PD 0.30/0.13, AX
0.35/0.13). The P band, the gap above it and the N band stay as drawn in every
floorplan here, so the N band's top is 1.59 um above the bottom edge and the
cell is at least 2.56 um wide (Hand sizing of the bitcell, section Floorplan).

Band across
-----------

The figures below come from ``predict.tile_area`` and ``layout.Floorplan`` on
records built with ``record.from_table`` from the committed record, with only
the four read devices changed (``PYTHONPATH=src python3``). Nothing was drawn
or signed off for them.

=====  ===========  ==========  ======================  ======================
size   cell (um)    tile (um2)  width set by            height set by
=====  ===========  ==========  ======================  ======================
(a)    4.13 x 3.78  62.446      RD and RA lengths       RA width, pad 1
(b)    4.13 x 3.78  62.446      RD and RA lengths       RA width, pad 1
(c)    2.64 x 3.04  32.102      RD and RA lengths       RWL over the RBL via
(d)    4.03 x 3.48  56.098      RD and RA lengths       RA width, pad 1
=====  ===========  ==========  ======================  ======================

In (c) the RWL line on metal 2 stands Mn.b above the read bitline's via square,
and its landing needs M1.d and half of M1.b to the mirrored row's.

In (a), (b) and (d) the floorplan code spans pad 1 across the whole of RD_QB's
gate, which then reaches over AX_Q. Pad 1 must clear AX_Q's end cap (Gat.c 0.18
plus Gat.b 0.18), and the R band starts at 2.32 um instead of 2.13 um. A pad 1
at PD_Q alone would save those 0.19 um (about 59.3 um2 for (a)). The code is
not changed here.

How the attempts were worked
----------------------------

Each attempt keeps what the drawn cell must keep:

* every cell passes DRC and LVS inside the tile,
* ties are whole in the cell or straddle the top edge only (Tarlo
  architecture, section Bitcell),
* metal 3 carries the six tracks WBL, RBLB, VSS, VDD, RBL and WBLB,
* RBL and RBLB are mirror images about the centre line,
* every device has one finger.

The attempts were worked rule by rule with the values of the kit's rule table. They
were not drawn, and no DRC, LVS or extraction was run on them. Widths are on
the 5 nm grid and heights are rounded up to 10 nm as in the drawn cell. Metal 1
and metal 2 were placed only as far as the checks named in each section.

Rules that recur below, in um:

=========  =====  ================================================
rule       value  use here
=========  =====  ================================================
Act.a      0.15   narrowest diffusion (SQ legs)
Act.b      0.21   diffusion space, 0.105 to a side edge
Act.c      0.23   diffusion beyond a gate before a width step
Gat.b      0.18   poly space, 0.09 to an edge that meets a mirror
Gat.c      0.18   gate end cap
Gat.d      0.07   poly to diffusion
Cnt.a      0.16   contact
Cnt.c      0.07   diffusion around a contact
Cnt.d      0.07   poly around a contact
Cnt.e      0.14   poly contact to diffusion
Cnt.f      0.11   diffusion contact to gate
M1.b       0.18   metal 1 space
Mn.b       0.21   metal 2 space
pSD.j      0.30   P+ implant to an nmos gate
pSD.e      0.30   P+ part of a butted tie, along one side
pSD.g      0.09   P+ area of a butted tie (um2)
=========  =====  ================================================

Attempt 1: turned read devices
------------------------------

Each stack is a strip of diffusion up the cell, with the gates lying across it,
so the lengths add to the height. From the bottom, a strip holds the VSS
contact, RD, the stack node, RA and the read bitline contact. That contact
straddles the top edge and is shared with the mirrored row, which is on the
same bitline. The two strips are mirror images, RBLB's on the left and RBL's on
the right.

* Lines 1 and 2 rise straight from PD_Q and PD_QB between the strips and widen
  into the RD gates. Pad 1 stays at PD_Q in the gap above the N band, as drawn
  today for the committed record.
* One RWL poly crosses both RA gates and takes its contact in the middle of
  the cell, between the strips.
* The substrate tie is a neck of the N band's VSS diffusion between lines 1
  and 2, 0.24 um wide (Gat.d to each line). It is P+ from pSD.j above the PD
  gates for 0.375 um (pSD.e along it, pSD.g), whole in the cell.

Height for (a), above the N band:

=============================  ====  =========================================
step                           um    rule
=============================  ====  =========================================
N band to strip                0.25  Gat.c + Gat.d, AX end caps below the strip
VSS contact                    0.34  Cnt.c + Cnt.a + Cnt.f
RD                             1.00  RD length
RD to RA                       0.30  Act.c + Gat.d, strip widens 0.50 to 1.00
RA                             0.13  RA length
RA to top edge                 0.19  Cnt.f + half of Cnt.a
=============================  ====  =========================================

The cell is 1.59 + 2.21 = 3.80 um tall. Across, each side needs Gat.b/2, Gat.c
and RA's 1.00 um (1.27 um), and the RWL contact between the RA gates needs
Cnt.e + Cnt.a + Cnt.e (0.44 um), so the cell is 2.98 um wide. The tile is
45.30 um2. Size (b) gives the same figures, since RD's width only sets the
narrow part of the strip.

Checks on the way, for (a):

* The RD part of each strip stands 0.72 um from the centre line. Pad 1 needs
  0.56 um (line 1's inner edge at 0.19 um, Cnt.d, Cnt.a, Cnt.e).
* The right strip's VSS contact sits at its outer side, and its landing clears
  the QB strap's riser by M1.b. That puts a strip's outer edge at least 0.97 um
  from the centre line, which binds only for small read devices.
* The RWL pad is 0.215 um above the RD polys (Gat.b) and 0.21 um from the
  mirrored row's pad.
* The VSS rail on metal 2 runs at the strips' VSS contacts (1.99 um). RWL on
  metal 2 fits anywhere from 2.40 um (Mn.b above the rail) to 3.30 um (Mn.b
  below the read bitline via squares on the top edge).

For (d) the strips stand over pad 1 instead (0.39 um from the centre line,
Gat.d to line 1), which lifts their foot to 2.03 um (Cnt.e above pad 1's
contact) but narrows the cell from 3.06 to 2.72 um.

Costs elsewhere:

* Each storage node carries RD's poly, 1.00 um tall and about 1.2 um across for
  (a), of which 0.5 um2 is gate. The hold and write benches were not run.
* RWL needs one contact and one via 1 a cell instead of two, on a poly line
  that both RA gates share.
* Each strip has its own VSS contact, so the R band's shared VSS contact and
  its metal 2 post give way to two via 1 on the VSS rail.
* The read bitline contacts stand on the top edge under their tracks, and
  nothing of RBL or RBLB runs near a side edge. The coupling across the side
  edge that holds the tile at +0.73 % should drop, but no extraction was run.
  The P band and the QB strap, the cell's asymmetric parts, stay below the
  strips' feet, 1.76 um under the read contacts for (a).

Attempt 2: four bands
---------------------

RD and RA each get a band of their own above the N band, with their lengths
across. The RD band holds SQB, RD_QB, VSS, RD_Q, SQ with the VSS contact in the
middle. The RA band above holds SQB, RA_QB, RBLB, then the substrate tie, then
RBL, RA_Q, SQ. A leg of diffusion 0.15 um wide (Act.a) at each outer end joins
the stack node of the two bands. It fits inside the Act.c extension beyond both
gates and keeps Gat.d from their end caps.

Height for (a), above the N band:

=============================  ====  =========================================
step                           um    rule
=============================  ====  =========================================
N band to RD band              0.54  Gat.c + Gat.b + Gat.c, RD_QB over AX_Q
RD band                        0.50  RD width
RD band to RA band             0.54  Gat.c + Gat.b + Gat.c, RD and RA end caps
RA band                        1.00  RA width
top margin                     0.46  Gat.d, RWL pad (Cnt.a + 2 Cnt.d), Gat.b/2
=============================  ====  =========================================

The cell is 4.63 um tall. Across, the RD band needs half of Cnt.a, Cnt.f, RD's
1.00 um, Act.c and Act.b/2 a side (1.525 um), and the RA band less (1.165 um
with the read bitline contacts beside the tie). The cell is 3.05 um wide, and
the tile is 56.49 um2. For (b) the RD band is 0.45 um and the tile 55.88 um2.

Costs elsewhere:

* Lines 1 and 2 reach the RD gates from below as today, with pad 1 at PD_Q.
  The RA gates reach their RWL pads above the RA band as today.
* The VSS contact stays shared in the RD band. The tie rises from it between
  the RD end caps and becomes P+ pSD.j above the RD gates, in the middle of the
  RA band, whole in the cell.
* The read bitline contacts sit on the inner side of the RA band under their
  tracks, and only the stack nodes' legs reach the side edges.
* RA's width becomes height, so this floorplan suits only narrow access
  devices.

Attempt 3: RD band across, RA turned under the top edge
-------------------------------------------------------

RD keeps its length across in a band of its own above the N band, as in
attempt 2. RA is turned. Its gate lies across a strip of the stack node that
the outer leg feeds from the RD band, and the read bitline contact above it
straddles the top edge, as in attempt 1. The tie has no cheap place. It either
rises to the top edge between one RWL pad a side, or it stops under one RWL
poly that crosses both RA gates. For (a) and (b) the second is smaller, for
(c) and (d) the first.

Height for (a), above the N band, with one RWL poly:

=============================  ====  =========================================
step                           um    rule
=============================  ====  =========================================
N band to RD band              0.54  Gat.c + Gat.b + Gat.c
RD band                        0.50  RD width
RD band to tie                 0.30  pSD.j
tie                            0.30  pSD.e, with pSD.g
tie to RWL poly                0.07  Gat.d
RA                             0.13  RA length
RA to top edge                 0.19  Cnt.f + half of Cnt.a
=============================  ====  =========================================

The cell is 3.62 um tall. Across, each RA strip starts 0.48 um from the centre
line (half of the tie implant, which is pSD.e plus pSD.c1 of 0.03 a side, then
pSD.j) and needs RA's 1.00 um, Gat.c and Gat.b/2, so the cell is 3.50 um wide
and the tile 50.68 um2. With one RWL pad a side the strips start at 0.59 um (Cnt.e on both sides of each pad)
and the cell is 3.72 by 3.43 um, 51.04 um2. For (b) the tile is 49.98 um2.

Costs elsewhere:

* Lines 1 and 2 and pad 1 as in attempt 2.
* The stack node reaches RA through the outer leg and a bridge of diffusion
  under RA's strip, which keeps Act.c below the gate and Gat.d from the poly's
  end cap.
* The read bitlines as in attempt 1.

A candidate that was not worked
-------------------------------

RD beside the P band would sit in the P band's row outside the n-well. The well
must enclose the pull-ups by NW.c (0.31) and the n-tie by NW.e (0.24), and keep
NW.d (0.31) from RD's diffusion. With RD_QB and RD_Q at the two side edges as
mirror images, the cell is at least 3.68 um plus twice RD's width wide, 4.68 um
for (a), wider than the band across before any height is counted. We did
not work it further.

Comparison
----------

=========  =====  ===========  ==========  ===================================
floorplan  size   cell (um)    tile (um2)  what sets it
=========  =====  ===========  ==========  ===================================
across     (a)    4.13 x 3.78  62.446      lengths across, RA width
across     (b)    4.13 x 3.78  62.446      lengths across, RA width
across     (c)    2.64 x 3.04  32.102      lengths across, RWL landing
across     (d)    4.03 x 3.48  56.098      lengths across, RA width
1          (a)    2.98 x 3.80  45.296      two RA widths and Cnt.e, RD length
1          (b)    2.98 x 3.80  45.296      two RA widths and Cnt.e, RD length
1          (c)    2.56 x 3.06  31.334      N band, strip (Cnt.f, Gat.b)
1          (d)    2.72 x 3.94  42.867      0.70 strips over pad 1 (Cnt.e)
2          (a)    3.05 x 4.63  56.486      RD length, RA width, end caps
2          (b)    3.05 x 4.58  55.876      RD length, RA width, end caps
2          (c)    2.61 x 3.51  36.644      contacts beside tie, RWL landing
2          (d)    3.05 x 4.53  55.266      RD length, RA width, end caps
3          (a)    3.50 x 3.62  50.680      tie under RWL poly (pSD.j)
3          (b)    3.50 x 3.57  49.980      tie under RWL poly (pSD.j)
3          (c)    2.56 x 3.31  33.894      N band, RD band and Act.c
3          (d)    3.12 x 3.70  46.176      RWL pads beside tie (Cnt.e)
=========  =====  ===========  ==========  ===================================

Attempt 1 is the smallest for every size. For (a) it takes the tile from
62.45 to 45.30 um2 (11.32 um2 a cell), and for (d) from 56.10 to 42.87 um2.
For (c) it comes to 31.33 um2, under the 32.0 um2 row where the band across
gives 32.10. For the committed read devices (0.50/0.20) it gives
2.66 by 2.95 um, 31.39 um2, against 31.64 um2 across.

No attempt brings the tile of (a) under 32.0 um2, and no floorplan that keeps
the P and N bands as drawn can. Those bands need 2.56 um of width, so the row
allows at most 3.125 um of height. A turned RD alone reaches 3.18 um (the N
band's top at 1.59 um, then 0.25 to clear the AX end caps, 0.34 for its VSS
contact and 1.00 of length). Laid across, RD needs 3.05 um of width, which
allows 2.62 um of height. The RD band then ends no lower than 2.34 um, and RA,
whose 1.00 um width must lie one way or the other, needs at least 0.80 um more
turned (end caps, Act.c, its length and half a contact) or 1.00 um across. The
same holds for (b) and (d). Of the four sizes only (c) can meet the area row,
and attempt 1 is the floorplan to draw if the search settles there or on long
read devices.

Attempt 1 as drawn
------------------

The layout code draws attempt 1 for every record that the record checks
accept (src/tarlo/layout/turned.py), and keeps the band across beside it.
``tarlo build`` draws the floorplan of smaller area, the turned one where the
two tie, and prints which it drew with the cell's size. The search takes the
tile area from the same choice, so it is the exact area of the drawing.
``tarlo build --floorplan turned`` or ``--floorplan across`` draws one of the
two regardless. The committed record is drawn turned, at 2.56 by 3.07 um and
a tile of 31.4368 um2 against 31.9808 um2 across.

The drawing keeps the arrangement of attempt 1 and departs from its sums in
four places:

* The deck measures pSD.e as the width of the tie's P+ part in every
  direction, not along one side, so the 0.24 um neck between lines 1 and 2
  cannot be P+. The neck widens to 0.30 um a little below the implant's
  edge, and where PD's gates stand closer to the centre line than that
  allows, the lines step outward by a gate width's jog at pad 1's foot (30 nm
  a side for the committed record). Pad 1 then starts at 0.22 um from the
  centre line, and RBLB's strip keeps Gat.d from it at 0.59 um instead of
  0.56 um.
* The tie's implant must have 0.25 um2 (pSD.k) whole in the cell. It spreads
  over the lines, but not over any gate, as far as pSD.j from the RD gates
  and pSD.d from the strips' feet allow, so that it ends low and stays clear
  of RA.
* The write bitlines' metal 1 strips stand 0.43 um up from their vias for
  the area rule, and the strips' VSS landings keep M1.b above them, which
  lifts the feet by 15 nm.
* Each read bitline contact takes the side of its strip nearer the track,
  wherever RWL's landing leaves room, and metal 1 encloses it along the
  column, where the mirrored row's half completes it. Less of each read
  bitline then reaches toward the side edge, which brought the tile's
  rbl_balance from +0.55 % to +0.48 %.

Every cut on the top edge (contact, via 1 and via 2 of both read bitlines)
is drawn as its lower half, which the mirrored row completes. Magic's
extraction of the flattened tile gives RA_Q of the committed record 0.06175
um2 and 0.705 um of drain, half of the merged island, and layout/junctions.py
gives the same figures because it leaves the cut edge out of the perimeter.

``make placement`` at commit ed1c578 built all 46 records of
scripts/placement_records.py twice, once in the floorplan that the build
chose (28 turned, 18 across) and once turned, and ran ``signoff run
signoff/column.toml --only drc,lvs`` on the tile and the 16-row stack of each.
All 92 runs passed: the tile and the stack of every record are clean in DRC
and LVS in the chosen floorplan and turned (12 minutes on this machine). One
record failed on the way, before the commit: random00, whose RD_Q is 10 nm
wider than its RA_Q, drew RA's diffusion from its own gate, which left a gap
at the stack node. It is kept in tests/cases, and tests/test_junctions.py
fails on that drawing because RA_Q has no source.

Area
~~~~

The table below is printed by ``scripts/read_band_table.py
records/column.toml`` (``PYTHONPATH=src:scripts``) from the drawing code of
commit ed1c578, for the records that keep the committed storage loop.
Attempt 1 is the sum of the section above with the committed P and N bands,
the drawn cell is the turned floorplan, and the last column is the band
across for the same record. Sizes are in um and tiles in um2.

============  ===========  ===========  ===========  =============  ======  =========================================  =====================  ======
record        RD W/L       RA W/L       attempt 1    drawn          tile    width set by                               height set by          across
============  ===========  ===========  ===========  =============  ======  =========================================  =====================  ======
record        0.325/0.190  0.325/0.310  2.56 x 3.05  2.560 x 3.070  31.437  P band and n-tie                           RD_QB, node and RA_QB  31.981
read030       0.300/0.670  0.300/0.670  2.56 x 3.89  2.560 x 3.910  40.038  P band and n-tie                           RD_QB, node and RA_QB  56.030
read040       0.400/0.500  0.400/0.500  2.56 x 3.55  2.560 x 3.570  36.557  P band and n-tie                           RD_QB, node and RA_QB  46.609
read050       0.500/0.400  0.500/0.400  2.66 x 3.35  2.720 x 3.370  36.666  strips: pad 1 and RD_QB (Gat.d)            RD_QB, node and RA_QB  41.990
stack070x029  0.700/0.290  0.700/0.290  3.06 x 3.13  3.120 x 3.150  39.312  strips: pad 1 and RD_QB (Gat.d)            RD_QB, node and RA_QB  36.716
stack060x025  0.600/0.250  0.600/0.250  2.86 x 3.05  2.920 x 3.070  35.858  strips: pad 1 and RD_QB (Gat.d)            RD_QB, node and RA_QB  33.559
stack040x040  0.400/0.400  0.400/0.400  2.56 x 3.35  2.560 x 3.370  34.509  P band and n-tie                           RD_QB, node and RA_QB  41.086
stack030x030  0.300/0.300  0.300/0.300  2.56 x 3.15  2.560 x 3.170  32.461  P band and n-tie                           RD_QB, node and RA_QB  34.413
stack050x020  0.500/0.200  0.500/0.200  2.66 x 2.95  2.720 x 2.970  32.314  strips: pad 1 and RD_QB (Gat.d)            RD_QB, node and RA_QB  31.642
trade80       0.155/0.135  0.560/0.130  2.56 x 2.94  2.560 x 2.980  30.515  P band and n-tie                           RD_QB, node and RA_QB  32.256
trade70       0.340/0.615  1.000/0.130  2.98 x 3.41  2.980 x 3.430  40.886  strips: RA_QB and the RWL contact (Cnt.e)  RD_QB, node and RA_QB  50.803
trade65       0.480/1.000  1.000/0.130  2.98 x 3.80  2.980 x 3.820  45.534  strips: RA_QB and the RWL contact (Cnt.e)  RD_QB, node and RA_QB  62.446
trade62       0.405/0.715  0.700/0.145  2.56 x 3.53  2.560 x 3.550  36.352  P band and n-tie                           RD_QB, node and RA_QB  49.973
trade60       0.385/0.605  0.505/0.200  2.56 x 3.48  2.560 x 3.490  35.738  P band and n-tie                           RD_QB, node and RA_QB  45.797
trade60hand   0.335/0.510  0.590/0.160  2.56 x 3.34  2.560 x 3.360  34.406  P band and n-tie                           RD_QB, node and RA_QB  43.399
trade58       0.345/0.565  0.465/0.160  2.56 x 3.40  2.560 x 3.410  34.918  P band and n-tie                           RD_QB, node and RA_QB  43.160
trade55       0.285/0.305  0.465/0.160  2.56 x 3.14  2.560 x 3.180  32.563  P band and n-tie                           RD_QB, node and RA_QB  36.036
trade55hand   0.320/0.195  0.320/0.310  2.56 x 3.06  2.560 x 3.070  31.437  P band and n-tie                           RD_QB, node and RA_QB  32.102
trade50       0.325/0.175  0.300/0.215  2.56 x 3.06  2.560 x 3.080  31.539  P band and n-tie                           RD_QB, node and RA_QB  32.224
============  ===========  ===========  ===========  =============  ======  =========================================  =====================  ======

The height is set by the stack in every row: the N band's top at 1.59 um, the
strip's foot, RD, the node (0.18 um with equal widths, 0.30 um where the
strip steps), RA and half the read bitline contact. It exceeds attempt 1's sum
by 15 nm at the feet and by the rounding to 10 nm, and by 30 nm more where a
device narrower than a contact needs 0.14 um from its gate to the contact
(trade55, trade80). The width is the P and N bands' 2.56 um until one of two
things binds:

* RD wider than 0.420 um. RBLB's strip must keep Gat.d from pad 1, so RD's
  width adds to the 0.59 um from the centre line, and both strips move out
  together. The study's stacks of 0.50 to 0.70 um come to 2.72 to 3.12 um
  wide, and for 0.60/0.25 and 0.70/0.29 the band across is the smaller of the
  two (33.56 and 36.72 um2).
* RA wider than 0.790 um. The RWL contact between the strips needs Cnt.e on
  both sides, as attempt 1 estimated (trade70 and trade65 at 2.98 um).

Within the 32.0 um2 row the turned floorplan holds equal stacks of up to
0.420/0.275 um (0.116 um2 of gate each, a tile of 31.949 um2), and with RA at
0.70/0.29 um only an RD of 0.420/0.145 um. The short, wide stacks near 0.2 um2
each that the split study favours do not fit 8.0 um2 a cell in either
floorplan: 0.40/0.40 comes to 34.51 um2 turned, 0.60/0.25 to 33.56 um2 and
0.70/0.29 to 36.72 um2 across. The figure of about 2.56 by 3.13 um for
0.70/0.29 in Tarlo architecture, section Bitcell, leaves out RD's width
beside pad 1, which attempt 1's own sum puts at 3.06 um (size (d) above).

Balance
~~~~~~~

The read bitline contacts now stand on the top edge beside their tracks, and
nothing of RBL or RBLB runs near a side edge, as attempt 1 expected. On the
committed record, ``signoff run signoff/column.toml`` at commit ed1c578 gives:

==========================  ==========  =======================================
row                         figure      note
==========================  ==========  =======================================
rbl_balance                 +0.483 %    each column of the tile, met
rbl_write_coupling          0.00 %      each column of the tile
rbl_balance_stack           +0.016 %    RBL 25.476 fF, RBLB 25.471 fF of wiring
rbl_write_coupling_stack    0.00 %      the stack
hold_snm                    405.0 mV    fs_hot, every cell
hold_snm_mc                 369.4 mV    fs_hot sample 12
write_trip                  277.2 mV    sf_cold sample 28
write_trip_corners          315.2 mV    sf_cold
bitcell_area                31.4368 um2 the tile, 7.86 um2 a cell
pullup_tripled (fault)      145.2 mV    caught by spec:write_trip
==========================  ==========  =======================================

The tile's remaining imbalance is the other column of the tile: RBL0 couples
31.3 aF to RBL1 across the shared side edge, while RBLB0 has nothing beyond
its outer edge, and RBLB0 couples about 15 aF more to its supply track than
RBL0 does to its own. rbl_balance was pending at +1.16 % across and is now
met, so it is out of signoff/pending and every later record must hold it.
The same run on the turned tile of twelve placement records (``signoff run
signoff/column.toml --only pex,spec`` in their copies) gives rbl_balance from
+0.25 % (0.70/0.29) to +0.49 % (0.30/0.30) and rbl_balance_stack within
0.02 %. The ten of them that keep the committed storage loop give hold_snm_mc
of 371.8 mV or more and write_trip of 259.2 mV or more. The other two are the
minimum record and the fault's, whose write_trip of 185.2 and 145.2 mV comes
from their storage loops.

What changes elsewhere
~~~~~~~~~~~~~~~~~~~~~~

* Each row's read bitline diffusion is half of an island shared with the
  mirrored row, so each stack puts less junction on its line. ``tarlo
  predict`` on the committed record now gives a nominal split of 85.4 mV at tt
  and 89.2 mV at sf_cold and a floor of 58.0 and 55.0 mV (no imbalance),
  where the record's header, written by ``make size`` on the band across,
  gives 82.3 and 85.8 mV and 55.5 and 52.5 mV with 0.5 % imbalance.
  ``tarlo check`` passes its 29 comparisons with the deck on the turned
  drawing.
* ``make size`` and ``make trade`` were not run on the turned floorplan. The
  record is unchanged, and so is its header's tile area of 31.9808 um2,
  which is the band across that was drawn when it was written.

Not run, and not kept
~~~~~~~~~~~~~~~~~~~~~

* The search on the turned floorplan, with the line of up to 300 fF and its
  load, which the next step of the plan brings.
* Extraction and the spec rows on the placement records other than the
  twelve named above.
* A floorplan that moves pad 1 or the substrate tie off RBLB's strip, which
  would let RD grow past 0.420 um. Moving pad 1 in to the tie's neck was
  tried in the floorplan code: it lets RD reach 0.49 um at 2.56 um wide, but
  the tie's P+ part must then stand above pad 1, and its implant comes within
  pSD.j of the RD gates, so the cell grew taller by more than it narrowed
  (32.31 to 35.57 um2 for 0.50/0.20), and it was not kept.
