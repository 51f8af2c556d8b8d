* Excerpt of build/extracted/bitcell_2x2.spice, written by signoff extract signoff/column.toml bitcell_2x2
* on the tile drawn at commit 11eaba1. It keeps the header, two devices, every capacitor on a read bitline and four others.
* bitcell_2x2, extracted by Magic
.subckt bitcell_2x2 WBL0 WBLB0 RBL0 RBLB0 WBL1 WBLB1 RBL1 RBLB1 WWL0 RWL0 WWL1 RWL1 VDD VSS
X0 VSS x11_q x11_qb VSS sg13_lv_nmos ad=67.49999f pd=0.75u as=63.75f ps=0.73u w=0.3u l=0.13u pre_layout=0
X1 x00_q WWL0 WBL0 VSS sg13_lv_nmos ad=63.75f pd=0.73u as=0.1155p ps=1.38u w=0.35u l=0.13u pre_layout=0
Cw0 RBL0 RBL1 1.0975e-16
Cw1 RBL0 RBLB0 3.431e-17
Cw2 RBL0 RWL0 2.1463e-16
Cw3 RBL0 RWL1 2.1463e-16
Cw4 RBL0 VDD 1.0533e-15
Cw5 RBL0 VSS 2.4975e-16
Cw6 RBL0 WBLB0 7.5896e-16
Cw7 RBL0 WBLB1 1.43e-18
Cw8 RBL0 WWL0 1.425e-17
Cw9 RBL0 WWL1 1.425e-17
Cw10 RBL0 x00_q 6.82e-18
Cw11 RBL0 x00_qb 8.57e-18
Cw12 RBL0 x00_sq 3.63e-18
Cw13 RBL0 x10_q 6.82e-18
Cw14 RBL0 x10_qb 8.57e-18
Cw15 RBL0 x10_sq 3.63e-18
Cw16 RBL1 RBLB1 3.431e-17
Cw17 RBL1 RWL0 2.1463e-16
Cw18 RBL1 RWL1 2.1463e-16
Cw19 RBL1 VDD 1.0533e-15
Cw20 RBL1 VSS 2.4975e-16
Cw21 RBL1 WBLB0 1.43e-18
Cw22 RBL1 WBLB1 7.5896e-16
Cw23 RBL1 WWL0 1.425e-17
Cw24 RBL1 WWL1 1.425e-17
Cw25 RBL1 x01_q 6.82e-18
Cw26 RBL1 x01_qb 8.57e-18
Cw27 RBL1 x01_sq 3.63e-18
Cw28 RBL1 x11_q 6.82e-18
Cw29 RBL1 x11_qb 8.57e-18
Cw30 RBL1 x11_sq 3.63e-18
Cw31 RBLB0 RWL0 2.1644e-16
Cw32 RBLB0 RWL1 2.1644e-16
Cw33 RBLB0 VDD 3.13e-18
Cw34 RBLB0 VSS 5.542e-16
Cw35 RBLB0 WBL0 1.37113e-15
Cw36 RBLB0 WWL0 1.153e-17
Cw37 RBLB0 WWL1 1.153e-17
Cw38 RBLB0 x00_q 1.09e-18
Cw39 RBLB0 x00_qb 2.75e-18
Cw40 RBLB0 x00_sqb 1.95e-18
Cw41 RBLB0 x10_q 1.09e-18
Cw42 RBLB0 x10_qb 2.75e-18
Cw43 RBLB0 x10_sqb 1.95e-18
Cw44 RBLB1 RWL0 2.1644e-16
Cw45 RBLB1 RWL1 2.1644e-16
Cw46 RBLB1 VDD 3.13e-18
Cw47 RBLB1 VSS 5.542e-16
Cw48 RBLB1 WBL1 1.37113e-15
Cw49 RBLB1 WWL0 1.153e-17
Cw50 RBLB1 WWL1 1.153e-17
Cw51 RBLB1 x01_q 1.09e-18
Cw52 RBLB1 x01_qb 2.75e-18
Cw53 RBLB1 x01_sqb 1.95e-18
Cw54 RBLB1 x11_q 1.09e-18
Cw55 RBLB1 x11_qb 2.75e-18
Cw56 RBLB1 x11_sqb 1.95e-18
Cw99 VSS WBL0 9.2868e-16
Cw100 VSS WBL1 9.2868e-16
Cw101 VSS WBLB0 1.7234e-16
Cw102 VSS WBLB1 1.7234e-16
.ends bitcell_2x2
