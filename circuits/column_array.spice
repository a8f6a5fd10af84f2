* Check cell: three columns at the array's pitch, the middle one with its circuits at the far end
* The row lines and VSS are shared; every other net is its column's own.

.subckt column_array DET0_0 DET1_0 DET2_0 DET3_0 DET4_0 DET5_0 DET6_0 DET7_0 DET8_0 DET9_0 DET10_0 DET11_0
+ DET12_0 DET13_0 DET14_0 DET15_0 DET0_1 DET1_1 DET2_1 DET3_1 DET4_1 DET5_1 DET6_1 DET7_1 DET8_1 DET9_1
+ DET10_1 DET11_1 DET12_1 DET13_1 DET14_1 DET15_1 DET0_2 DET1_2 DET2_2 DET3_2 DET4_2 DET5_2 DET6_2 DET7_2
+ DET8_2 DET9_2 DET10_2 DET11_2 DET12_2 DET13_2 DET14_2 DET15_2 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8
+ ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8
+ ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15 COL_0 DUMP_0 COMS_0 COMG_0 VNW_0 VCASC_0 VCOM_0
+ SFOUT_0 VISO_0 ISO_0 VRST_0 RESET_B_0 CAP4P_0 VBP_0 VBN_0 VDD_0 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1
+ VCOM_1 SFOUT_1 VISO_1 ISO_1 VRST_1 RESET_B_1 CAP4P_1 VBP_1 VBN_1 VDD_1 COL_2 DUMP_2 COMS_2 COMG_2 VNW_2
+ VCASC_2 VCOM_2 SFOUT_2 VISO_2 ISO_2 VRST_2 RESET_B_2 CAP4P_2 VBP_2 VBN_2 VDD_2 VSS
Xcolumn0 DET0_0 DET1_0 DET2_0 DET3_0 DET4_0 DET5_0 DET6_0 DET7_0 DET8_0 DET9_0 DET10_0 DET11_0 DET12_0 DET13_0
+ DET14_0 DET15_0 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW_B0
+ ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14
+ ROW_B15 COL_0 DUMP_0 COMS_0 COMG_0 VNW_0 VCASC_0 VCOM_0 SFOUT_0 VISO_0 ISO_0 VRST_0 RESET_B_0 CAP4P_0 VBP_0
+ VBN_0 VDD_0 VSS column_core
Xcolumn2 DET0_2 DET1_2 DET2_2 DET3_2 DET4_2 DET5_2 DET6_2 DET7_2 DET8_2 DET9_2 DET10_2 DET11_2 DET12_2 DET13_2
+ DET14_2 DET15_2 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROW_B0
+ ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14
+ ROW_B15 COL_2 DUMP_2 COMS_2 COMG_2 VNW_2 VCASC_2 VCOM_2 SFOUT_2 VISO_2 ISO_2 VRST_2 RESET_B_2 CAP4P_2 VBP_2
+ VBN_2 VDD_2 VSS column_core

* Column 1, drawn in the cell itself since its circuits lie mirrored at the far end
Xhalf_1 VCOM_1 COMS_1 COMG_1 VNW_1 VBP_1 VBN_1 VDD_1 VSS column_half
Xpixel0_1 DET0_1 ROW0 ROW_B0 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel1_1 DET1_1 ROW1 ROW_B1 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel2_1 DET2_1 ROW2 ROW_B2 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel3_1 DET3_1 ROW3 ROW_B3 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel4_1 DET4_1 ROW4 ROW_B4 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel5_1 DET5_1 ROW5 ROW_B5 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel6_1 DET6_1 ROW6 ROW_B6 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel7_1 DET7_1 ROW7 ROW_B7 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel8_1 DET8_1 ROW8 ROW_B8 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel9_1 DET9_1 ROW9 ROW_B9 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel10_1 DET10_1 ROW10 ROW_B10 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel11_1 DET11_1 ROW11 ROW_B11 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel12_1 DET12_1 ROW12 ROW_B12 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel13_1 DET13_1 ROW13 ROW_B13 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel14_1 DET14_1 ROW14 ROW_B14 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xpixel15_1 DET15_1 ROW15 ROW_B15 COL_1 DUMP_1 COMS_1 COMG_1 VNW_1 VCASC_1 VDD_1 VSS pixel
Xintegrator_1 COL_1 DUMP_1 SFOUT_1 VISO_1 ISO_1 VRST_1 RESET_B_1 CAP4P_1 VBN_1 VDD_1 VSS integrator
.ends
