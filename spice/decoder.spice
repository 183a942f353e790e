* potbuf row decoder

.subckt decoder A_L0 A_L1 A_L2 A_L3 DEC_EN RWL_EN WWL_EN CUT_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 VDD VSS

* predecoders
Xpre_low A_L1 A_L0 DEC_EN PLO0 PLO1 PLO2 PLO3 VDD VSS predecoder
Xpre_high A_L3 A_L2 DEC_EN PHI0 PHI1 PHI2 PHI3 VDD VSS predecoder

* predecoded lines along 16 rows, wire estimate
Cplo0 PLO0 VSS 5f
Cplo1 PLO1 VSS 5f
Cplo2 PLO2 VSS 5f
Cplo3 PLO3 VSS 5f
Cphi0 PHI0 VSS 5f
Cphi1 PHI1 VSS 5f
Cphi2 PHI2 VSS 5f
Cphi3 PHI3 VSS 5f

* row drivers
Xrow0 PLO0 PHI0 RWL_EN WWL_EN CUT_EN RWL0 WWL0 WWLB0 VDD VSS row_driver
Xrow1 PLO1 PHI0 RWL_EN WWL_EN CUT_EN RWL1 WWL1 WWLB1 VDD VSS row_driver
Xrow2 PLO2 PHI0 RWL_EN WWL_EN CUT_EN RWL2 WWL2 WWLB2 VDD VSS row_driver
Xrow3 PLO3 PHI0 RWL_EN WWL_EN CUT_EN RWL3 WWL3 WWLB3 VDD VSS row_driver
Xrow4 PLO0 PHI1 RWL_EN WWL_EN CUT_EN RWL4 WWL4 WWLB4 VDD VSS row_driver
Xrow5 PLO1 PHI1 RWL_EN WWL_EN CUT_EN RWL5 WWL5 WWLB5 VDD VSS row_driver
Xrow6 PLO2 PHI1 RWL_EN WWL_EN CUT_EN RWL6 WWL6 WWLB6 VDD VSS row_driver
Xrow7 PLO3 PHI1 RWL_EN WWL_EN CUT_EN RWL7 WWL7 WWLB7 VDD VSS row_driver
Xrow8 PLO0 PHI2 RWL_EN WWL_EN CUT_EN RWL8 WWL8 WWLB8 VDD VSS row_driver
Xrow9 PLO1 PHI2 RWL_EN WWL_EN CUT_EN RWL9 WWL9 WWLB9 VDD VSS row_driver
Xrow10 PLO2 PHI2 RWL_EN WWL_EN CUT_EN RWL10 WWL10 WWLB10 VDD VSS row_driver
Xrow11 PLO3 PHI2 RWL_EN WWL_EN CUT_EN RWL11 WWL11 WWLB11 VDD VSS row_driver
Xrow12 PLO0 PHI3 RWL_EN WWL_EN CUT_EN RWL12 WWL12 WWLB12 VDD VSS row_driver
Xrow13 PLO1 PHI3 RWL_EN WWL_EN CUT_EN RWL13 WWL13 WWLB13 VDD VSS row_driver
Xrow14 PLO2 PHI3 RWL_EN WWL_EN CUT_EN RWL14 WWL14 WWLB14 VDD VSS row_driver
Xrow15 PLO3 PHI3 RWL_EN WWL_EN CUT_EN RWL15 WWL15 WWLB15 VDD VSS row_driver

.ends decoder
