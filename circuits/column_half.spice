* Column half of the SBDI amplifiers: tail, reference input, diode load and well bias

.subckt column_half VCOM COMS COMG VNW VBP VBN VDD VSS
XMtail COMS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=30 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 30 VBP units, 1.58 uA in each of 19 branches

* Reference input
* Three times the pixel's half, so that the diode's gm puts the COMG pole near 14 MHz under 0.3 pF of wire.
* The three MPi copies are separate instances, so that each draws its own mismatch and the three average.
XMPiL0 COMG VCOM COMS VNW sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74 $ one MPi
XMPiL1 COMG VCOM COMS VNW sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74 $ one MPi
XMPiL2 COMG VCOM COMS VNW sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74 $ one MPi
XMNlL COMG COMG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three MNl

* Well bias
* VNW sits one diode under VDD. At ss_cold and VCOM 1.0 V that forward-biases the pair by about 0.45 V,
* which keeps COMS 0.1 V under VDD for the tail. At ff_hot it reverse-biases the pair and MP1, which
* lifts COMS and keeps MPi saturated at 5 nA.
XMwell VNW VNW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.35 V at 1 uA and tt
XMsink VNW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one VBN unit, 1 uA
.ends
