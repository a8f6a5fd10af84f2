* Column bias: VBN, VBP, the mirror cascode gate and the isolation gate, all from IBIAS

.subckt bias IBIAS VBN VBP VCASC VISO VDD VSS

* Every branch mirrors IBIAS and none biases itself, so the block needs no start-up circuit.

* Input, VBP and VBN references
* VBN is a diode of its own rather than the pin, so the pin's outside load never reaches the column's sinks.
XMin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode, carries IBIAS
XMnp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies IBIAS into the VBP diode
XMpp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the VBP unit at 1 uA
XMpn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one VBP unit, 1 uA into the VBN diode
XMref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the VBN unit

* Cascode gate from a pixel mirror input replica at 50 nA
XMpc VCASC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VBP unit lengthened to 50 nA (kit runs)
XMcc VCASC VCASC CS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pixel cascode replica, same density
* Eight mirror units in series with their gates on VCASC work in triode under the cascode replica. CS settles
* near UT ln(1 + 8 x 5), which keeps the pixel mirror units at the edge of saturation and tracks them in temperature.
XMs1 CS VCASC S1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs2 S1 VCASC S2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs3 S2 VCASC S3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs4 S3 VCASC S4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs5 S4 VCASC S5 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs6 S5 VCASC S6 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs7 S6 VCASC S7 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica
XMs8 S7 VCASC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit replica

* Isolation gate from a Miso replica
* The replica runs twelve Miso units at 3 uA, which is the density of Miso at 250 nA. Each row start charges
* the Miso gate from VISO, which must be back within 1 mV by the clamp release, also at ff with 1.62 V and 85 C.
XMpi VISO VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three VBP units, 3 uA
XMiso VISO VISO COLREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve Miso units, source at the COL level
* COLREF is the COL level: forty-eight Miso units as one diode put it near 0.45 V at ss_cold, and it falls with
* the threshold towards ff_hot, where the mirror output still needs only about 0.16 V.
XMlevel COLREF COLREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four per replica unit
.ends
