* Column core: column half, four pixels and the integration stage, with the core's wire loads

.subckt column_core DET0 DET1 DET2 DET3 ROW0 ROW1 ROW2 ROW3 ROW_B0 ROW_B1 ROW_B2 ROW_B3 COL DUMP COMS COMG VNW
+ VCASC VCOM SFOUT VISO ISO VRST RESET_B CAP4P VBP VBN VDD VSS
Xhalf VCOM COMS COMG VNW VBP VBN VDD VSS column_half

Xpixel0 DET0 ROW0 ROW_B0 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel1 DET1 ROW1 ROW_B1 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel2 DET2 ROW2 ROW_B2 COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xpixel3 DET3 ROW3 ROW_B3 COL DUMP COMS COMG VNW VCASC VDD VSS pixel

Xintegrator COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS integrator

* Wires over four 30 um pixels and the integrator, about 0.2 fF/um
Cw_col COL VSS 30f
Cw_dump DUMP VSS 30f
Cw_coms COMS VSS 25f
Cw_comg COMG VSS 25f
Cw_vnw VNW VSS 25f
Cw_vcasc VCASC VSS 25f
.ends
