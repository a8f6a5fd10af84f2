* Bench fixtures: detector, sampler and gate drivers

* Detector: current into DET, shunt and capacitance to DETCOM
* The shunt is noiseless because the noise figure counts the electronics alone.
.subckt detector DET DETCOM idet=50n
Idet DETCOM DET {idet}
Rshunt DET DETCOM 20meg noisy=0
Cdet DET DETCOM 2p
.ends

* Sampler: kit switch and a 2 pF MIM hold capacitor
.subckt sampler OUT SAMPLE HOLD VSS
XMsw OUT SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XChold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends

* Gate drivers: kit buffer and inverter from the logic supply
.subckt drive IN OUT VDDD VSS
Xbuf IN VSS VSS VDDD VDDD OUT sky130_fd_sc_hd__buf_2
.ends

.subckt drive_b IN OUT VDDD VSS
Xinv IN VSS VSS VDDD VDDD OUT sky130_fd_sc_hd__inv_2
.ends
