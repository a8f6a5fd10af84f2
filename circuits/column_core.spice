* Column core: column half, sixteen pixels and the integration stage, as drawn

.subckt column_core DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ COL DUMP COMS COMG VNW VCASC VCOM SFOUT VISO ISO VRST RESET_B CAP4P VBP VBN VDD VSS
Xhalf VCOM COMS COMG VNW VBP VBN VDD VSS column_half

Xpixel0 DET0 ROW0 ROW_B0 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel1 DET1 ROW1 ROW_B1 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel2 DET2 ROW2 ROW_B2 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel3 DET3 ROW3 ROW_B3 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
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

Xintegrator COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS integrator
.ends
