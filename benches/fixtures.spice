* Bench fixtures: detector, sampler and gate drivers

* Detector: current into DET, shunt and capacitance to DETCOM
* The shunt is noiseless because the noise figure counts the electronics alone.
.subckt detector DET DETCOM idet=50n cdet=2p
Idet DETCOM DET {idet}
Rshunt DET DETCOM 20meg noisy=0
Cdet DET DETCOM {cdet}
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

* Fifteen unselected pixels with their detectors, rows on the dump line
* A bench with one pixel under test adds these, so that every amplifier branch carries its column current.
* They are separate instances so that each pixel draws its own mismatch. An m on one instance would
* also be dropped while no kit device line of the deck carries an m of its own.
.subckt unselected_pixels COL DUMP COMS COMG VNW VCASC DETCOM VDD VSS idet=50n cdet=2p
Xdet1 DET1 DETCOM detector idet={idet} cdet={cdet}
Xpixel1 DET1 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet2 DET2 DETCOM detector idet={idet} cdet={cdet}
Xpixel2 DET2 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet3 DET3 DETCOM detector idet={idet} cdet={cdet}
Xpixel3 DET3 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet4 DET4 DETCOM detector idet={idet} cdet={cdet}
Xpixel4 DET4 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet5 DET5 DETCOM detector idet={idet} cdet={cdet}
Xpixel5 DET5 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet6 DET6 DETCOM detector idet={idet} cdet={cdet}
Xpixel6 DET6 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet7 DET7 DETCOM detector idet={idet} cdet={cdet}
Xpixel7 DET7 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet8 DET8 DETCOM detector idet={idet} cdet={cdet}
Xpixel8 DET8 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet9 DET9 DETCOM detector idet={idet} cdet={cdet}
Xpixel9 DET9 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet10 DET10 DETCOM detector idet={idet} cdet={cdet}
Xpixel10 DET10 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet11 DET11 DETCOM detector idet={idet} cdet={cdet}
Xpixel11 DET11 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet12 DET12 DETCOM detector idet={idet} cdet={cdet}
Xpixel12 DET12 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet13 DET13 DETCOM detector idet={idet} cdet={cdet}
Xpixel13 DET13 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet14 DET14 DETCOM detector idet={idet} cdet={cdet}
Xpixel14 DET14 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
Xdet15 DET15 DETCOM detector idet={idet} cdet={cdet}
Xpixel15 DET15 VSS VDD COL DUMP COMS COMG VNW VCASC VDD VSS pixel
.ends
