* Clamp CDS stage with a PMOS follower, and the clamp level that puts OUT's dark level at VCLAMP

.subckt cds SFOUT PFOUT VCLAMP CLAMP VBP VBN VDD VSS

* Clamp
XCclamp CL SFOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 0.1% loss to CL, 64 uV kTC
XMclamp CL CLAMP VCL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, settles 1 pF before release at ss_cold

* Follower in its own well, body on source
XMpf VSS CL PFOUT PFOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for gain 0.98, 0.52 V drop at 4 uA
XMpfsource PFOUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four VBP units, 4 uA

* Clamp level
* OUT's dark level is VCL plus MPf's source-gate drop minus the output follower's gate-source drop, and the
* two drops move 0.37 V and 0.15 V from ss_cold to ff_hot. VCL is therefore made from VCLAMP by a diode
* replica of each follower at its own current density and body connection (VCL = VCLAMP + VGS(Mbuf) -
* VSG(MPf)), so the dark level sits at VCLAMP at every corner. A change to MPf or to outbuf's Mbuf must be
* copied to its replica here.
XMrfeed X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two VBP units, 2 uA
XMrn X X VCLAMP VCLAMP sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of Mbuf at half its 2 uA, body on source
XMrp VCL VCL X X sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of MPf at a quarter of its 4 uA, well on source
XMrsink VCL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one VBN unit, 1 uA through MPf's replica
XMrreturn VCLAMP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one VBN unit, takes Mbuf's replica current so the pin carries none

* VCL's source impedance is about 110 kOhm, and each clamp exchanges the last row's charge on the clamp
* capacitor through it. With 1 pF here, 0.45 mV of that row remained at the next release, with 4 pF 0.05 mV.
XCvcl VCL VSS sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4 $ 4 pF
.ends
