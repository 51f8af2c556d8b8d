write trip point of the four cells of the mirrored tile

* Both columns share each bitline net and both rows each word line net, so one
* sweep writes all four cells.
XDUT WBL WBLB RBL RBLB WBL WBLB RBL RBLB WWL RWL WWL RWL VDD 0 bitcell_2x2

* SUPPLY AND WRITE BIAS
VVDD VDD 0 {vdd}
VWBL WBL 0 {vdd}
VWBLB WBLB 0 {vdd}
VRBL RBL 0 {vdd}
VRBLB RBLB 0 {vdd}
VWWL WWL 0 {vdd}
VRWL RWL 0 0

* SOLVER
* When Newton fails at one cell's fold, ngspice falls back on gmin or source stepping,
* which solves the whole tile afresh and flips the other cells that are still high, so
* they all print the first cell's trip point. Both aids are off and Newton gets more
* iterations instead, so each cell trips on its own.
.option itl1=10000 itl2=1000 gminsteps=0 srcsteps=0

* START STATE
.param q_start={vdd} qb_start=0
.nodeset v(xdut.x00.q)={q_start} v(xdut.x00.qb)={qb_start}
.nodeset v(xdut.x01.q)={q_start} v(xdut.x01.qb)={qb_start}
.nodeset v(xdut.x10.q)={q_start} v(xdut.x10.qb)={qb_start}
.nodeset v(xdut.x11.q)={q_start} v(xdut.x11.qb)={qb_start}

* The .control block cannot read .param values, so .csparam hands it vdd.
.csparam vdd_sweep={vdd}

.control
set wr_singlescale
set wr_vecnames

* SIDE Q, WBL PULLS Q LOW
dc VWBL $&vdd_sweep -0.4 -2m
wrdata write_q.dat v(wbl) v(xdut.x00.q) v(xdut.x00.qb) v(xdut.x01.q) v(xdut.x01.qb) v(xdut.x10.q) v(xdut.x10.qb) v(xdut.x11.q) v(xdut.x11.qb)

* SIDE QB, WBLB PULLS QB LOW
* The reset keeps the run's mismatch sample, so both sides see the same devices.
alterparam q_start=0
alterparam qb_start=$&vdd_sweep
reset
dc VWBLB $&vdd_sweep -0.4 -2m
wrdata write_qb.dat v(wblb) v(xdut.x00.q) v(xdut.x00.qb) v(xdut.x01.q) v(xdut.x01.qb) v(xdut.x10.q) v(xdut.x10.qb) v(xdut.x11.q) v(xdut.x11.qb)
.endc

.end
