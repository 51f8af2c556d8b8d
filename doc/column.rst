======
Column
======

The column stores one bit a row in 16 rows of a 10T cell, the 8T two-port
cell with a second read stack on the complement node. A read selects any set
of rows, whose read stacks pull the read bitlines RBL and RBLB, and a
StrongARM latch flags whether the selected ones outnumber the selected
zeros. Only the bitcell, its tile and stack and the sense amplifier are built today. The other blocks below
describe the plan, and each stands as a row in the pending list.

Blocks
======

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Block
     - Contents
     - State
   * - bitcell
     - 10T cell. Cross-coupled core, write port on WBL and WBLB opened by
       WWL, read stacks RD_Q and RA_Q on RBL and RD_QB and RA_QB on RBLB.
       A fragment: the mirrored row completes its substrate tie.
     - built, checked only inside the tile
   * - bitcell_2x2
     - Mirrored tile of four bitcells, the signed-off unit of the cell rows
       and of the area row.
     - built, DRC, LVS and extraction clean
   * - bitcell_16x1
     - 16 bitcells in mirrored row pairs, one column wide, with VSS and
       VDD on metal 3 up the column beside the bitlines.
     - built, DRC, LVS and extraction clean
   * - sense_amp
     - StrongARM latch with an nmos and a pmos input pair in parallel and a
       NAND set-reset latch behind buffers, one bitcell wide (Sense
       amplifier).
     - built, DRC, LVS and extraction clean; offset rows met
   * - column_core
     - 16 bitcells on shared read and write bitlines.
     - pending row tarlo:cells:column
   * - row_drivers
     - One driver a row, a NAND2 of RSEL[i] and the read pulse.
     - pending row tarlo:cells:column
   * - column
     - column_core, row_drivers and sense_amp, with precharge, the replica
       that times the read pulse, and the write inverters.
     - pending row tarlo:cells:column
   * - array16x8
     - Eight columns on shared row lines, for the pattern test.
     - pending row tarlo:cells:array16x8

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Meaning
   * - RSEL[15:0]
     - input
     - RSEL[i] high selects row i for the read that RWL starts. The row
       driver gates the pulse with RSEL[i], so RSEL acts as a level for the
       whole pulse, not as a value sampled at an edge.
   * - RWL
     - input
     - Read strobe. Low precharges RBL and RBLB, and the rising edge starts
       the read pulse.
   * - SE
     - input
     - Sense enable. The rising edge fires the latch.
   * - WWL[15:0]
     - input
     - WWL[i] high writes D into row i.
   * - D
     - input
     - Write data.
   * - OUT
     - output
     - 1 when the selected ones outnumber the selected zeros.
   * - VDD
     - supply
     - 1.08 V to 1.32 V.
   * - VSS
     - supply
     - Ground.

Read
====

A read takes four phases.

#. While RWL is low, precharge holds RBL and RBLB at VDD and RSEL settles.
#. RWL rises and precharge turns off. Then a replica-timed pulse raises the
   read word lines of the selected rows. Each selected row sinks one unit of
   current from RBL if it stores a one, or from RBLB if it stores a zero.
#. The replica ends the pulse. Nothing drives the bitlines after that, and
   the leakage of the unselected rows' read stacks keeps discharging both
   lines by amounts that follow the stored data. A small split, such as that
   of a single-row read, can therefore reverse when SE comes late. The
   split depends on when SE arrives, and SE has a latest time (timing
   rule 6).
#. SE rises and the latch resolves the sign of V(RBLB) minus V(RBL). OUT is 1
   when RBL is lower. RWL falls after SE, and precharge restores both lines.

Write
=====

D drives WBL and WBLB through inverters, and WWL[i] opens row i alone. Since
a word line opens its row in every column of the array, a write always
stores a whole word.

Timing rules for the controller
===============================

None of these rules is characterised yet. Rules 1 to 6 name the pending
rows that hold them.

#. RSEL must be stable from its setup time before RWL rises until after RWL
   falls. Liberty and the Verilog view carry a setup and a hold of RSEL
   around RWL (tarlo:views:liberty:rsel_hold, tarlo:views:verilog:rsel_hold).
#. RWL must stay low for at least the minimum RWL low time that Liberty
   publishes, so that precharge restores the lines after a read that left a
   large difference. The read bench runs at that time and precedes each
   measured word with a read that selects only rows storing the opposite
   value (tarlo:views:liberty:min_rwl_low, column:spec:rbl_split).
#. The RWL to SE setup is t_sense. It is longer than the slowest delay from
   RWL at the pin to the end of the pulse at the far row's word line,
   mismatch included (tarlo:views:liberty:rwl_se_setup).
#. Liberty carries a setup and a hold of D around the falling edge of WWL and
   a minimum WWL high time, at every corner. The pattern bench writes at
   those limits (tarlo:views:liberty:write_timing,
   column:spec:pattern_errors).
#. After cycle 15 the pattern bench reads all 16 rows again without writing,
   and their wrong bits count in pattern.errors (column:spec:pattern_errors).
#. SE must rise within a maximum time from RWL, set by the leakage of phase 3
   at fs_hot. Liberty and the datasheet give this time
   (tarlo:views:liberty:max_rwl_to_se, tarlo:views:datasheet:max_rwl_to_se),
   and the Verilog view checks it (tarlo:views:verilog).
#. D and every WWL[i] must stay unchanged while RWL is high. In the 16-row
   stack RBL runs beside WBLB and RBLB beside WBL, with 11.38 fF between
   each pair, and the two write bitlines move in opposite directions. An
   edge of D or a write during a read therefore pushes RBL and RBLB apart,
   and a one-count read then gives the wrong flag. No bench or view checks
   this rule yet.
