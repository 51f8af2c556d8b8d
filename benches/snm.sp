hold static noise margin of the four cells of the mirrored tile

* Both columns share each bitline net and both rows each word line net.
XDUT WBL WBLB RBL RBLB WBL WBLB RBL RBLB WWL RWL WWL RWL VDD 0 bitcell_2x2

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
* both curves of a cell come from one instance and one mismatch sample.
.param r_drive_q=1m r_drive_qb=1e15
VDRIVE_Q DRIVE_Q 0 0
RDRIVE_Q00 DRIVE_Q xdut.x00.q {r_drive_q}
RDRIVE_Q01 DRIVE_Q xdut.x01.q {r_drive_q}
RDRIVE_Q10 DRIVE_Q xdut.x10.q {r_drive_q}
RDRIVE_Q11 DRIVE_Q xdut.x11.q {r_drive_q}
VDRIVE_QB DRIVE_QB 0 0
RDRIVE_QB00 DRIVE_QB xdut.x00.qb {r_drive_qb}
RDRIVE_QB01 DRIVE_QB xdut.x01.qb {r_drive_qb}
RDRIVE_QB10 DRIVE_QB xdut.x10.qb {r_drive_qb}
RDRIVE_QB11 DRIVE_QB xdut.x11.qb {r_drive_qb}

* START STATE
* Move the nodeset with each sweep so that it agrees with the driven node; one that
* contradicts it left 2.5 mV on the first point.
.param q_start=0 qb_start={vdd}
.nodeset v(xdut.x00.q)={q_start} v(xdut.x00.qb)={qb_start}
.nodeset v(xdut.x01.q)={q_start} v(xdut.x01.qb)={qb_start}
.nodeset v(xdut.x10.q)={q_start} v(xdut.x10.qb)={qb_start}
.nodeset v(xdut.x11.q)={q_start} v(xdut.x11.qb)={qb_start}

* The .control block cannot read .param values, so .csparam hands it vdd.
.csparam vdd_sweep={vdd}

.control
set wr_singlescale
set wr_vecnames

* Q DRIVEN, QB READ
dc VDRIVE_Q 0 $&vdd_sweep 5m
wrdata hold_drive_q.dat v(xdut.x00.q) v(xdut.x00.qb) v(xdut.x01.q) v(xdut.x01.qb) v(xdut.x10.q) v(xdut.x10.qb) v(xdut.x11.q) v(xdut.x11.qb)

* QB DRIVEN, Q READ
alterparam r_drive_q=1e15
alterparam r_drive_qb=1m
alterparam q_start=$&vdd_sweep
alterparam qb_start=0
reset
dc VDRIVE_QB 0 $&vdd_sweep 5m
wrdata hold_drive_qb.dat v(xdut.x00.q) v(xdut.x00.qb) v(xdut.x01.q) v(xdut.x01.qb) v(xdut.x10.q) v(xdut.x10.qb) v(xdut.x11.q) v(xdut.x11.qb)
.endc

.end
