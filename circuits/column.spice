* Column: the core, twelve more pixels, clamp CDS, output buffer and bias, with the column's wire loads

.subckt column DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD VSS
Xcore DET0 DET1 DET2 DET3 ROW0 ROW1 ROW2 ROW3 ROW_B0 ROW_B1 ROW_B2 ROW_B3 COL DUMP COMS COMG VNW
+ VCASC VCOM SFOUT VISO ISO VRST RESET_B CAP4P VBP VBN VDD VSS column_core

Xpixel4 DET4 ROW4 ROW_B4 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel5 DET5 ROW5 ROW_B5 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel6 DET6 ROW6 ROW_B6 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel7 DET7 ROW7 ROW_B7 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel8 DET8 ROW8 ROW_B8 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel9 DET9 ROW9 ROW_B9 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel10 DET10 ROW10 ROW_B10 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel11 DET11 ROW11 ROW_B11 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel12 DET12 ROW12 ROW_B12 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel13 DET13 ROW13 ROW_B13 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel14 DET14 ROW14 ROW_B14 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel15 DET15 ROW15 ROW_B15 COL DUMP COMS COMG VNW VCASC VDD VSS pixel

* VCLAMP sets OUT's dark level through the follower replicas of the clamp stage
Xcds SFOUT PFOUT VCLAMP CLAMP VBP VBN VDD VSS cds
Xoutbuf PFOUT OUT DISCH VBN VDD VSS outbuf
Xbias IBIAS VBN VBP VCASC VISO VDD VSS bias

* Wires over the other twelve pixels (360 um) and to the output
Cw_col COL VSS 75f
Cw_dump DUMP VSS 75f
Cw_coms COMS VSS 75f
Cw_comg COMG VSS 75f
Cw_vnw VNW VSS 75f
Cw_vcasc VCASC VSS 75f
Cw_sfout SFOUT VSS 10f
Cw_pfout PFOUT VSS 10f
Cw_out OUT VSS 40f

* Row lines across one 30 um column
Cw_row0 ROW0 VSS 6f
Cw_row_b0 ROW_B0 VSS 6f
Cw_row1 ROW1 VSS 6f
Cw_row_b1 ROW_B1 VSS 6f
Cw_row2 ROW2 VSS 6f
Cw_row_b2 ROW_B2 VSS 6f
Cw_row3 ROW3 VSS 6f
Cw_row_b3 ROW_B3 VSS 6f
Cw_row4 ROW4 VSS 6f
Cw_row_b4 ROW_B4 VSS 6f
Cw_row5 ROW5 VSS 6f
Cw_row_b5 ROW_B5 VSS 6f
Cw_row6 ROW6 VSS 6f
Cw_row_b6 ROW_B6 VSS 6f
Cw_row7 ROW7 VSS 6f
Cw_row_b7 ROW_B7 VSS 6f
Cw_row8 ROW8 VSS 6f
Cw_row_b8 ROW_B8 VSS 6f
Cw_row9 ROW9 VSS 6f
Cw_row_b9 ROW_B9 VSS 6f
Cw_row10 ROW10 VSS 6f
Cw_row_b10 ROW_B10 VSS 6f
Cw_row11 ROW11 VSS 6f
Cw_row_b11 ROW_B11 VSS 6f
Cw_row12 ROW12 VSS 6f
Cw_row_b12 ROW_B12 VSS 6f
Cw_row13 ROW13 VSS 6f
Cw_row_b13 ROW_B13 VSS 6f
Cw_row14 ROW14 VSS 6f
Cw_row_b14 ROW_B14 VSS 6f
Cw_row15 ROW15 VSS 6f
Cw_row_b15 ROW_B15 VSS 6f
.ends
