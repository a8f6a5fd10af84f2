* Column integrator and first follower

.subckt integrator COL DUMP SFOUT VISO ISO VRST RESET_B CAP4P VBN VDD VSS

* Control inverse
XMcapinvn CAP4P_B CAP4P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
XMcapinvp CAP4P_B CAP4P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS

* Gate phases from ISO
* Two NOR gates, each held by the other's output two inverters later, so that the pass gate (ON, ON_B) and
* the pull-down (OFF) never conduct together. HOLD comes last after OFF rises and must fall before ON rises.
XMisoinvn ISO_B ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one NOR input
XMisoinvp ISO_B ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
XMonn1 ON ISO_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMonn2 ON HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMonp1 ON_MID HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMonp2 ON ISO_B ON_MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMonbn ON_B ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMonbp ON_B ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
XMondn ON_D ON_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMondp ON_D ON_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
XMoffn1 OFF ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMoffn2 OFF ON_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMoffp1 OFF_MID ON_D VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMoffp2 OFF ISO OFF_MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the NMOS
XMoffbn OFF_B OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMoffbp OFF_B OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
XMholdn HOLD OFF_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMholdp HOLD OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS

* Isolation gate: VISO while ISO is high, VSS otherwise
* VISO sits near mid-rail, where a plain pair at 1.62 V and -40 C barely conducts, so both halves are low-threshold.
XMgaten VISO ON GATE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges the Miso gate
XMgatep VISO ON_B GATE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit minimum length
XMgateoff GATE OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the gate at VSS

* Isolation device
XMiso INT GATE COL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared size, matches the VISO replica

* Integration capacitors
XCint INT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.00 pF with the kit's edge bias
XCext EXT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ second 2 pF for the 4 pF setting
XMextn INT CAP4P EXT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low half of the swing
XMextp INT CAP4P_B EXT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high half, small next to the pin's 1 kOhm
XMexthold EXT CAP4P VRST VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ EXT back on VRST before CLAMP closes

* Reset
XMrst INT RESET_B VRST VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small next to the pin's 1 kOhm

* COL holder, on while no row drives COL
* The replica runs at the density of Miso at 50 nA, so VCOLH is COL's level for a 5 nA row.
XMcolh VDD VISO VCOLH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twenty Miso units
XMcolhsink VCOLH VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one VBN unit, 1 uA
XMholder COL HOLD VCOLH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, passes about 0.3 V

* Dump holder, always on
XMdump VDD VISO DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one Miso per unselected pixel

* Follower in deep n-well, body on source
XMsf VDD INT SFOUT SFOUT sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for low DIBL, 0.62 V drop at 4 uA
XMsfsink SFOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four VBN units, 4 uA
.ends
