* Dynamically discharged output buffer

.subckt outbuf PFOUT OUT DISCH VBN VDD VSS

* Follower in deep n-well, body on source
XMbuf VDD PFOUT OUT OUT sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, 47 uS at 2 uA, gain 0.98

* Holding sink and discharge
XMhold OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two VBN units, 2 uA
XMdisch OUT DISCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 80 uA at mid-swing, falls in triode
.ends
