* Column integrator and first follower

.subckt integrator COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS

* Control inverses
XMisoinvn ISO_B ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two small gates
XMisoinvp ISO_B ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
XMcapinvn CAP4P_B CAP4P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
XMcapinvp CAP4P_B CAP4P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS

* Isolation gate: VISO while ISO is high, VSS otherwise
* VISO sits near mid-rail, where a plain pair at 1.62 V and -40 C barely conducts, so both halves are low-threshold.
XMgaten VISO ISO GATE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges the Miso gate
XMgatep VISO ISO_B GATE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit minimum length
XMgateoff GATE ISO_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the gate at VSS

* Isolation device
XMiso INT GATE COL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared size, matches the VISO replica

* Integration capacitors
XCint INT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.00 pF with the kit's edge bias
XCext EXT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ second 2 pF for the 4 pF setting
XMextn INT CAP4P EXT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low half of the swing
XMextp INT CAP4P_B EXT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high half, small next to the pin's 1 kOhm
XMexthold EXT CAP4P VRST VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ only a DC path

* Reset
XMrst INT RESET_B VRST VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small next to the pin's 1 kOhm

* Dump holder, always on
XMdump VDD VISO DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one Miso per unselected pixel

* Follower in deep n-well, body on source
XMsf VDD INT SFOUT SFOUT sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for low DIBL, 0.62 V drop at 4 uA
XMsfsink SFOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four VBN units, 4 uA
.ends
