* Column: the drawn core, clamp CDS, output buffer and bias, with the wire loads outside the core

.subckt column DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ VCOM VRST VCLAMP IBIAS RESET_B CLAMP ISO DISCH CAP4P OUT VDD VSS
Xcore DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ COL DUMP COMS COMG VNW VCASC VCOM SFOUT VISO ISO VRST RESET_B CAP4P VBP VBN VDD VSS column_core

* VCLAMP sets OUT's dark level through the follower replicas of the clamp stage
Xcds SFOUT PFOUT VCLAMP CLAMP VBP VBN VDD VSS cds
Xoutbuf PFOUT OUT DISCH VBN VDD VSS outbuf
Xbias IBIAS VBN VBP VCASC VISO VDD VSS bias

* Wires to the output
Cw_sfout SFOUT VSS 10f
Cw_pfout PFOUT VSS 10f
Cw_out OUT VSS 40f
.ends
