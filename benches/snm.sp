hold static noise margin of the bitcell

XDUT WBL WBLB RBL RBLB WWL RWL VDD 0 bitcell

* SUPPLY AND HOLD BIAS
VVDD VDD 0 {vdd}
VWBL WBL 0 {vdd}
VWBLB WBLB 0 {vdd}
VRBL RBL 0 {vdd}
VRBLB RBLB 0 {vdd}
VWWL WWL 0 0
VRWL RWL 0 0

* STORAGE NODE DRIVERS
* Each sweep ties its driver on through 1 mOhm and leaves the other behind 1e15 Ohm, so that
* both curves come from one instance and one mismatch sample.
.param r_drive_q=1m r_drive_qb=1e15
VDRIVE_Q DRIVE_Q 0 0
RDRIVE_Q DRIVE_Q xdut.q {r_drive_q}
VDRIVE_QB DRIVE_QB 0 0
RDRIVE_QB DRIVE_QB xdut.qb {r_drive_qb}

* START STATE
* Move the nodeset with each sweep so that it agrees with the driven node; one that
* contradicts it left 2.5 mV on the first point.
.param q_start=0 qb_start={vdd}
.nodeset v(xdut.q)={q_start} v(xdut.qb)={qb_start}

* The .control block cannot read .param values, so .csparam hands it vdd.
.csparam vdd_sweep={vdd}

.control
set wr_singlescale
set wr_vecnames

* Q DRIVEN, QB READ
dc VDRIVE_Q 0 $&vdd_sweep 5m
wrdata hold_drive_q.dat v(xdut.q) v(xdut.qb)

* QB DRIVEN, Q READ
alterparam r_drive_q=1e15
alterparam r_drive_qb=1m
alterparam q_start=$&vdd_sweep
alterparam qb_start=0
reset
dc VDRIVE_QB 0 $&vdd_sweep 5m
wrdata hold_drive_qb.dat v(xdut.q) v(xdut.qb)
.endc

.end
