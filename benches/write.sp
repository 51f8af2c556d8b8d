write trip point of the bitcell

XDUT WBL WBLB RBL RBLB WWL RWL VDD 0 bitcell

* SUPPLY AND WRITE BIAS
VVDD VDD 0 {vdd}
VWBL WBL 0 {vdd}
VWBLB WBLB 0 {vdd}
VRBL RBL 0 {vdd}
VRBLB RBLB 0 {vdd}
VWWL WWL 0 {vdd}
VRWL RWL 0 0

* START STATE
.param q_start={vdd} qb_start=0
.nodeset v(xdut.q)={q_start} v(xdut.qb)={qb_start}

* The .control block cannot read .param values, so .csparam hands it vdd.
.csparam vdd_sweep={vdd}

.control
set wr_singlescale
set wr_vecnames

* SIDE Q, WBL PULLS Q LOW
dc VWBL $&vdd_sweep -0.4 -2m
wrdata write_q.dat v(wbl) v(xdut.q) v(xdut.qb)

* SIDE QB, WBLB PULLS QB LOW
* The reset keeps the run's mismatch sample, so both sides see the same devices.
alterparam q_start=0
alterparam qb_start=$&vdd_sweep
reset
dc VWBLB $&vdd_sweep -0.4 -2m
wrdata write_qb.dat v(wblb) v(xdut.q) v(xdut.qb)
.endc

.end
