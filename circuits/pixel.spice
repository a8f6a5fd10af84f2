* Pixel: SBDI input, gain-of-ten cascode mirror and current steering

* The pixel is built from two halves split at the MP1 gate, so that the loop bench can break the loop
* exactly there. Instantiate one pixel an instance, without m, so that each pixel draws its own mismatch.

* Amplifier half
.subckt sbdi_amplifier DET GATE COMS COMG VNW VSS
XMPi GATE DET COMS VNW sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74 $ long for a gain near 50, 45 um2 for offset
XMNl GATE COMG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 of gate keeps the COMG pole high
* Miller capacitor across the amplifier: it splits the DET and GATE poles, so the margin no longer rests on the
* detector's capacitance. The worst margin from 0.5 to 10 pF stops rising near this size, where a larger one
* only loads GATE behind a large detector.
XCc GATE DET sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF at tt
.ends

* Injection transistor, mirror and steering pair
.subckt injection_mirror DET GATE ROW ROW_B COL DUMP VCASC VNW VSS
* MP1 sits in the pair's well. VNW is highest at ff_hot, where its reverse bias lifts MP1's threshold, so
* the gate stays near DET at 5 nA and MPi keeps its drain room.
* MP1's width sets GATE's level. At W/L 14, 50 nA pulled GATE to 45 mV above MNl's saturation edge at sf,
* 1.62 V, -40 C and VCOM 0.7 V, where MNl's output resistance fell fourfold and the bias change passed 2.8 mV.
* W/L 28 lifts GATE by 23 mV and still leaves MPi its drain room at ff, 1.62 V, 85 C and VCOM 1.0 V.
XMP1 MIRIN GATE DET VNW sky130_fd_pr__pfet_01v8_lvt w=12 l=0.42 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 28 for GATE's headroom, 9 fF of gate on the amplifier output at tt

* Mirror input
XMin INMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 10 um2 unit for the 30 um pitch, W/L near 1.2 kept for the headroom
* The cascodes are copies of the bias block's cascode replica, since VCASC puts the units at the edge of
* saturation only through a device of the same length. At l=0.5 and the same W/L they sat 30 mV lower, and
* at 50 nA and ss_cold the units fell into triode, where the cascodes' mismatch took the gain sigma to 5.2%.
XMcin MIRIN VCASC INMID VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low-threshold cascode, the replica's size
* The units' gate area no longer holds the mirror pole near 500 kHz at 50 nA, which band-limits the amplifier
* noise that the detector capacitance turns into current. A MIM over the mirror restores it, at the largest
* side that fits over the mirror, since units in saturation widen the mirror's band.
XCm MIRIN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

* Ten output units
* Separate instances, so that each unit draws its own mismatch and the ten average.
XMout0 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout1 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout2 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout3 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout4 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout5 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout6 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout7 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout8 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMout9 OUTMID MIRIN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=2.85 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ unit
XMcout SUM VCASC OUTMID VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ten input cascodes, same density

* Steering pair
XMsel COL ROW SUM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, little charge to inject
XMdump DUMP ROW_B SUM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the select switch
.ends

.subckt pixel DET ROW ROW_B COL DUMP COMS COMG VNW VCASC VDD VSS
Xamplifier DET GATE COMS COMG VNW VSS sbdi_amplifier
Xmirror DET GATE ROW ROW_B COL DUMP VCASC VNW VSS injection_mirror
.ends
