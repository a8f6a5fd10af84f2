* Column core: column half, four pixels and the integration stage, as drawn

.subckt column_core DET0 DET1 DET2 DET3 ROW0 ROW1 ROW2 ROW3 ROW_B0 ROW_B1 ROW_B2 ROW_B3 COL DUMP COMS COMG VNW
+ VCASC VCOM SFOUT VISO ISO VRST RESET_B CAP4P VBP VBN VDD VSS
Xhalf VCOM COMS COMG VNW VBP VBN VDD VSS column_half

Xpixel0 DET0 ROW0 ROW_B0 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel1 DET1 ROW1 ROW_B1 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel2 DET2 ROW2 ROW_B2 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel3 DET3 ROW3 ROW_B3 COL DUMP COMS COMG VNW VCASC VDD VSS pixel

Xintegrator COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS integrator
.ends
