* Dynamically discharged output buffer

.subckt outbuf PFOUT OUT DISCH VBN VDD VSS

* Follower in deep n-well, body on source
* Its drain is cut from VDD while DISCH is high. Otherwise the follower sources more than the discharge device
* sinks, and OUT and the sampler stop 0.15 to 0.5 V under their level instead of near VSS.
XMbuf DRAIN PFOUT OUT OUT sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, 47 uS at 2 uA, gain 0.98
XMcut DRAIN DISCH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the charging slew of 2.2 pF with little drop

* Holding sink and discharge
XMhold OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two VBN units, 2 uA
XMdisch OUT DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 80 uA at mid-swing, falls in triode
.ends
