* Written for the bitcell_16x1 cases of tests/test_balance.py, not extracted from a layout.
* A few capacitors of each kind that the extracted stack puts on its bitlines, with two devices.
.subckt bitcell_16x1 WBL WBLB RBL RBLB WWL0 RWL0 WWL1 RWL1 WWL2 RWL2 WWL3 RWL3 WWL4 RWL4 WWL5 RWL5 WWL6 RWL6 WWL7 RWL7 WWL8 RWL8 WWL9 RWL9 WWL10 RWL10 WWL11 RWL11 WWL12 RWL12 WWL13 RWL13 WWL14 RWL14 WWL15 RWL15 VDD VSS
X0 VDD x8_qb x8_q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.2u pre_layout=0
X1 x12_q WWL12 WBL VSS sg13_lv_nmos ad=63.75f pd=0.73u as=0.1155p ps=1.38u w=0.35u l=0.13u pre_layout=0
Cw0 RBL RBLB 5.198e-17
Cw1 RBL RWL0 1.2953e-16
Cw2 RBL RWL7 1.2958e-16
Cw3 RBL RWL15 1.2953e-16
Cw4 RBL VDD 1.1421e-14
Cw5 RBL VSS 4.1505e-15
Cw6 RBL WBLB 1.1379e-14
Cw7 RBL WWL3 1.507e-17
Cw8 RBL x3_q 7.34e-18
Cw9 RBL WBL 2.1e-18
Cw10 RBLB RWL0 1.2953e-16
Cw11 RBLB RWL7 1.2958e-16
Cw12 RBLB RWL15 1.2953e-16
Cw13 RBLB VDD 3.2739e-16
Cw14 RBLB VSS 1.5173e-14
Cw15 RBLB WWL3 1.505e-17
Cw16 WBL RBLB 1.1379e-14
Cw17 RBLB x3_qb 7.93e-18
Cw18 RBLB WBLB
+ 1.3e-18
Cw19 WBL VSS 5.5834e-15
Cw20 WBL WWL3 1.8814e-16
Cw21 WBLB VSS 5.523e-15
Cw22 WBLB WWL3 1.8814e-16
Cw23 x8_q x8_qb 1.2e-16
.ends bitcell_16x1
