* Clamp CDS stage with a PMOS follower

.subckt cds SFOUT PFOUT VCLAMP CLAMP VBP VDD VSS

* Clamp
XCclamp CL SFOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 0.1% loss to CL, 64 uV kTC
XMclamp CL CLAMP VCLAMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, settles 1 pF before release at ss_cold

* Follower in its own well, body on source
XMpf VSS CL PFOUT PFOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for gain 0.98, 0.52 V drop at 4 uA
XMpfsource PFOUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four VBP units, 4 uA
.ends
