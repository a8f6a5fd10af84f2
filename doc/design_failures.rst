Design failures
===============

Each entry is a failure met while the column was built, with its cause and the fix. Every figure comes from a
simulation made while designing: `signoff sim` of the block's own bench (settle, loop, bias, mirror, noise,
frame, core, lag) or a plain ngspice deck of the block at the kit's corner, at tt unless the entry names another
corner. The figures are from the schematic, except under Drawn core, Row memory, Image lag and Model, where
each entry says which figures come from the extracted layout. None is from the model, apart from the model
bench's error figures under Model.

Readout chain
-------------

Short-channel followers
   The first followers (PMOS at L = 0.35 um, NMOS at L = 0.15 um) gave a chain gain of 0.857 at tt, because
   drain-induced barrier lowering moved their thresholds over the swing. The PMOS follower is now at L = 1 um and
   the output follower at L = 0.5 um, which gives 0.952.

Slow clamp switch at ss_cold
   A plain nfet_01v8 of 0.5/0.15 um had a time constant near 38 ns on the 1 pF clamp capacitor at ss_cold. It left
   CL 10 mV off VCLAMP at release, and the error followed the previous row as a lag. A low-threshold 2/0.15 um
   switch brings it to about 1 mV.

Slow 4 pF reset
   With the 4 pF setting, INT was 5.4 mV short of VRST when RESET_B rose (time constant 14 ns). The reset switch
   is now 8/0.15 um and the 4 pF switch 4/0.15 um, which leaves 0.9 mV.

Dark level above the sampler switch's reach at ss_cold
   With VCLAMP at 0.7 V the dark level at OUT was 0.85 V at ss_cold, where the sampler's NMOS switch, its gate at
   1.62 V, no longer settles, and the settle bench read 36 mV. VCLAMP was then lowered to 0.62 V (0.47 mV at
   ss_cold), which left a full-scale OUT within 31 mV of VSS at ff_hot (next entry).

Dark level moving with the corners
   With the clamp switch on a fixed VCLAMP of 0.62 V, the dark level at OUT was 0.636 V at tt, 0.75 V at ss_cold
   and 0.53 V at ff_hot, because the PMOS follower's source-gate drop moves 0.37 V from ss_cold to ff_hot and the
   output follower's gate-source drop only 0.15 V. At ff_hot a 50 nA reading came within 25 mV of VSS and the
   frame's INL was 3.98%. No pair of kit devices tracks closely enough for the two drops to cancel, so the clamp
   switch now takes VCL from a diode replica of each follower at its own current density and body connection
   (VCL = VCLAMP + VGS of the output follower - VSG of the PMOS follower). VCLAMP then sets the dark level
   itself, held at 0.72 V. The frame's fitted dark level is 0.717 to 0.721 V at tt, ss_cold and ff_hot in the
   CI run of commit 0ea3a12, on the extracted core.

Clamp level with memory
   VCL's source impedance is about 110 kOhm, and every clamp exchanges the previous row's charge on the clamp
   capacitor through it. With 1 pF on VCL, 0.45 mV of the previous row was left at the next clamp release; with
   4 pF it is 0.05 mV.

Discharge fighting the output follower
   With DISCH high, the output follower sourced more current than the discharge device could sink, so OUT and
   the sampler stopped 0.15 to 0.5 V above VSS and the sampler's step from its discharged level was only 0.12 V
   (50 nA row) and 0.43 V (5 nA row). The settle bench voided its figure, as it must for a step under 0.5 V. A
   PMOS switch on DISCH now cuts the follower's drain from VDD while the output is discharged, and the 5 nA
   row's step is 0.62 to 0.64 V.

Replica sink noise
   The replica's 1 uA sink adds flicker noise on VCL, which the clamp samples: the chain's share of the noise
   rose from 462 to 520 electrons and the total from 992 to 1020. A longer sink at the same W/L was tried and
   dropped, because its current rose 1.7 to 2 times and moved the dark level to 0.62 V and below.

Sampler fixture called kit devices from M and C lines
   The kit's MOS and MIM devices are subcircuits, and ngspice stopped with "could not find a valid modelname".
   The fixture now calls them from X lines.

Bias and sequencer
------------------

Co-simulated outputs read 0 at the operating point
   d_cosim sets every output to 0 and runs Icarus only from the first time step, so the operating point had
   RESET_B high and CLAMP, ISO and SAMPLE low. In the sequencer fixture rst_n now also forces reset, clamp and
   sample high through digital OR gates, as the flops' asynchronous set does. ISO needs no such gate, since the
   reset state holds it low.

Outputs unknown until the first clock edge
   A reset asserted at time zero gives Icarus no event, so its outputs stay unknown until a clock edge. Every bench
   keeps rst_n low across at least one rising clock edge.

A clock edge counted twice
   A clock passing 0, unknown and then 1 gives Verilog two rising edges. The input bridge has one threshold at
   half the supply, so it never passes an unknown.

Replica fractions off
   Short-channel effects made a VBP unit lengthened to L = 20 um carry 30 nA instead of 50 nA, and one at
   L = 4 um 158 nA instead of 250 nA. The lengths were set from kit runs (L = 12 um gives 48 to 53 nA over the
   corners).

VISO slow after each row start
   Each row start charges the Miso gate from VISO. With a 250 nA replica VISO was still 14 mV low when
   integration began. A replica of four Miso units at 1 uA brought it within 0.1 mV on the schematic, but not
   in the drawn integrator (see Row memory and Image lag). The replica now runs twelve Miso units at 3 uA.

Output bit order of the co-simulation
   The Icarus bridge sends a vector most significant bit first, so the d_cosim output list begins with row 15.

Bias pin joined to VBN by a transistor
   A subcircuit cannot join two ports, and the first bias block joined the IBIAS pin to VBN through an always-on
   transistor. VBN is now a diode of its own fed from the VBP mirror, so the pin's outside load never reaches
   the column's sinks.

SBDI input
----------

Pair far from deep weak inversion
   With W/L 40 at L near 0.45 um the loop gain was only 12 to 14, because the kit's pfet_01v8_lvt has an intrinsic
   gain of about 14 there and its gm/I never exceeds 17 to 20. The pair is now 30/1.5 um (four fingers).

Weak common-mode margin
   With 16 um2 loads the margin of all sixteen loops moving together was 22 to 33 degrees. MPiL and MNlL are now
   three units each, so the tail carries 30 uA for 19 branches.

MP1 gate above DET at ff_hot and 5 nA
   With MP1 at W/L 50 in a well on DET, the gate had to rise above DET, MPi went into triode and DET sat 20 to
   30 mV low. MP1 is now W/L 14 in the pair's well, which sits one diode under VDD.

Well bias too flat over the corners
   A 300 kOhm resistor from COMS gave 0.31 to 0.40 V of forward bias at every corner, too much at ff_hot and too
   little at ss_cold. VNW is now a diode under VDD: forward 0.24 to 0.47 V at ss_cold, reverse at tt and ff_hot.

Multiplier dropped on a block
   A filler pixel with m=15 counted once. ngspice drops m, with no message, on an instance of a subcircuit
   whose kit transistors carry no m of their own, and passes it once any kit device line of the deck has one.
   Either way the copies would share one mismatch draw, so every bench now carries fifteen separate filler
   pixels.

Margin resting on the detector's capacitance
   The loop's first pole was DET itself (the detector's capacitance against MP1's transconductance) and its
   second the amplifier output GATE, so the margin followed the detector. With the drawn GATE wiring it was
   45.8 degrees at ss_cold and VCOM 1.0 V with the bench's 2 pF, 32.3 degrees with 0.5 pF and 72.9 with 10 pF
   (scratch run on branch loop at commit 73eee2f), and over 20 mismatch samples there the design review found
   six under 45 degrees (run at commit c04ad18). A 5 by 5 um MIM
   capacitor from GATE to DET (53 fF at tt) now splits the two poles. From 0.5 to 10 pF the loop bench gives
   at least 54.6 degrees at tt, ss_cold and ff_hot and both VCOM ends, 56.6 degrees at worst with 2 pF, and
   52.3 to 59.1 degrees over the 20 samples (schematic pixel with the drawn GATE wiring, commit 15c6d54, in
   Runs outside CI, Detector capacitance). Capacitors of 34, 43, 53 and 64 fF gave a worst margin over the
   range of 53.0, 54.6, 54.8 and 55.2 degrees (scratch runs on branch loop, before the capacitor was drawn),
   so a larger one buys little. The capacitor adds no noise: the noise bench reads 1017 e- against 1020 e-
   without it, because the current it leaves through MP1 is still the detector capacitance times the
   amplifier's noise voltage, rolled off above MP1's transconductance over the capacitor. An in-pixel 1.5 pF
   from DET to ground, the other way to make the detector node's pole independent of the detector, raised the
   noise to 1198 e- in a scratch copy of the noise bench.

Benches and measurement
-----------------------

Transient step of the mirror bench
   A 1 ns maximum step took 58 s a sample; a 10 ns step gives the same charges in 12 s.

Measures on an expression
   A control-mode measure does not take an expression such as v(det0)-v(vcom), and ngspice stopped with "no such
   vector". The frame bench now measures each node and subtracts.

Instance names in a loop
   In the frame bench, @i.xdet$pixel.idet read the variable "pixel.idet". The name is now written
   @i.xdet{$pixel}.idet.

Noise analysis without an input
   The noise runs named VCOM's source, which has no AC value; the first run stopped without convergence and the
   others found no input. A noiseless reference source now serves as the noise input.

Resonance of the holding inductors
   The inductors that hold INT and CL for the operating point were 1 MH, which resonates with about 1 pF near
   160 Hz and put a false peak in the chain's noise (1693 electrons). At 1e12 H the resonance lies near 0.1 Hz,
   below the sweep, and the chain reads 462 electrons.

Start window narrower than the amplifier's own offset
   The first start check required every DET within 3 mV of VCOM before the first integration. A gain held to 40
   to 75 for stability leaves a systematic offset of up to 5.6 mV at tt (10.6 mV at ss_cold, VCOM 0.7 V), and
   mismatch adds a sigma of 2.7 mV a pixel, so the check voided the bias bench at VCOM 0.7 V, the frame at
   ss_cold and ff_hot, and all 50 mirror samples, none of which had a start fault. Each DET must now lie within
   70 mV of VCOM and have moved less than 0.5 mV in the 0.5 us before the first integration. A run started with
   uic is still voided, by its drift.

Instance names in the settle bench's lanes
   In the settle bench, $lane.det$k read the variable "lane.det", so every start measure failed and the bench
   printed no figure. The name is now written {$lane}.

Frame figures lost when the start check voids a run
   When the start check fails, the frame deck prints no reading, and the first frame post-processing stopped
   with an error, which signoff counts as a broken bench rather than a missing figure. It now says that there is
   no reading and prints no figure, so the row reads as not measured; a partial or garbled set of readings still
   stops it with an error.

Corner list running every sample
   Once the mismatch rows of the loop were in the configuration, a loop sweep with --corner over the three
   corners and both VCOM ends also ran those rows' 20 samples at every corner and VCOM end, 126 runs where 6
   were meant. Sweeps outside CI now pass --samples 0.

Planted loop fault absorbed by the compensation
   The planted loop fault widened MP1 fourfold, which took the margin under 45 degrees through its gate's
   load on GATE. With the compensation capacitor it takes the margin only from 56.7 to 51.2 degrees at
   ss_cold and VCOM 1.0 V, and loop_stability still holds. The planted fault is now the capacitor tied to VSS
   instead of DET, a plain load on the amplifier output, which gives 28.5 degrees there (both from scratch
   copies of commit 15c6d54 with the patch applied, schematic pixel with the drawn GATE wiring).

Noise tests that could not fail
   The window and sampled variances are in C^2 and V^2 near 1e-33, and pytest.approx keeps an absolute
   tolerance of 1e-12 beside rel, so a copy of the code with the window variance doubled passed all eleven noise
   tests. The tests now compare electrons or use abs=0, and the same doubled copy fails eight of them.

Per-device noise as text
   ngspice's remzerovec removes only empty vectors, not vectors of zeros, so the per-device spectra of the three
   noise runs came to 66 MB of text a run. The noise decks now write their noise plots as binary raw files,
   which noise_post reads, and keep the totals as text for the datasheet's plot.

Comparison read as a redirection
   In the model's previous-row deck, `let selected = row_level > half` wrote the row level into a file named
   half, because ngspice reads `>` in a let as output redirection, and the check always passed. The comparison
   is written with gt.

Column charge ten times off in a test
   A test expected 0.1 pC for 50 nA over 2 us, and a docstring said 100 fC, while the model gave the true 1 pC.
   The absolute tolerance of pytest.approx hid the factor of ten. The model's tests now work in fC and pF.

Mutation runs that counted errors as kills
   The first copies made to plant the test mutations lacked folders that other tests import, so collection
   failed and every mutation looked caught. A mutation now counts only against a copy whose unmutated tests
   pass first.

Drawn core
----------

Implant and ring spacing in the first pixel
   KLayout's deck found nsdm.1 (the mirror units' n-implants 0.17 um apart against 0.38 um), and li.3 and m1.2
   where the ring's side strips stopped short of its top and bottom strips. One implant now covers the whole
   mirror row, and the side strips run into the top and bottom strips.

Rings of neighbouring blocks
   Where blocks meet, their rings' li and met1 were 0.08 and 0.12 um apart, and two blocks' VSS vias 0.04 um apart
   on met2. The rings now reach the block edge and merge with the next block's, and each block drops to VSS only
   on its top edge.

Row line beside the detector line
   The first drawing ran each pixel's DET and ROW lines side by side on met2 for 31 um, 1.4 um apart, which the
   extraction gave as 1.16 fF. Every rising row edge put about 2 fC on DET, which the loop drew through MP1 and
   the mirror copied tenfold onto the integrator. The four drawn pixels then read 7.6 mV low at 50 nA and 4.9 mV
   low at 5 nA against schematic pixels in the same column at ff_hot (extracted core), and the frame's INL was
   1.18 to 1.24% at tt, ss_cold and ff_hot. Runs with the extraction's capacitors removed by group showed that
   the detector and amplifier output nodes carried the 50 nA error. A VSS line on met2 now shields DET from the
   row lines, the coupling is 0.04 fF, and the 50 nA difference is 0.17 mV. The 5 nA pixel still reads 2.5 mV
   under the schematic one in that comparison, which stays on the open list, and the frame's INL is 0.23 to
   0.37% in the CI run of commit 0ea3a12.

Amplifier output wiring left out of the loop bench
   The loop bench breaks the schematic pixel at the MP1 gate, and a leaf carries no wire load, so the margin was
   judged with no wiring on the amplifier output. The drawn pixel puts 6.7 fF of wiring there (2.7 fF of it to
   DET, 1.3 fF each to VNW and COMS). As a plain 7 fF to ground it took the worst margin from 49.6 to 43.1 degrees
   at ss_cold and VCOM 1.0 V. The loop bench now adds the extraction's couplings to every broken loop, which
   gave 45.8 degrees there and a common-mode margin of 46.2 degrees before the compensation capacitor (SBDI
   input, Margin resting on the detector's capacitance). The drawn capacitor's top plate brings GATE's wiring
   to 10.7 fF (5.3 fF of it to DET, 1.4 fF to VNW, 1.3 fF to COMS), which the bench carries.

Reference input unlike the pixels' pair
   MPiL was one device of twelve fingers in a well with minimum margins, while each pixel's MPi has four
   fingers, wide margins and MP1 beside it. Well proximity and edge fingers are in neither the extraction nor
   the mismatch model, and an offset of MPiL moves every pixel alike. The column half now repeats the pixel's
   well five times in a row, each with its tap ring, a copy of MPi and a device in MP1's place. The middle
   three hold MPiL's three copies, which the schematic gives as separate instances, and the middle one sits
   on the pixels' axis. The outer two copies and every device in MP1's place are dummies with all terminals
   on VNW, which netgen leaves out of the comparison. The column half grew from 24 to 30 um.

Buses over two mirror units
   The met3 buses at x = 69 to 79 um ran over output unit 11 and dummy 12 of every pixel's mirror row and over
   no other unit. The core is now 92 um wide (92 by 206 um with the taller column half), and the buses run
   right of the mirror row from x = 81 um, so every unit and both dummies see the same surroundings.

Diode load left open in the redrawn column half
   In the first redraw, the met1 from the load's gate contact (x = 31.3 um) ended short of the drain bar, which
   starts at 32.3 um, so the three load gates floated and LVS found COMG one nfet_01v8 gate short. The contact
   now sits in the middle finger, under the drain bar. DRC and LVS are clean, and core_inl reads 0.22 to 0.26%
   at tt, ss_cold and ff_hot on the extracted core (commit 15c6d54).

Row memory
----------

Before the COL holder was built, a 5 nA row read after a 50 nA row read lower than one read after a 5 nA
row. Scratch decks of sixteen rows (5, 5, 5, 50, 5, 50, 5, 20, 5, 35, 5, 50, 50, 5, 5 and 5 nA) gave, at the
sampler, the figures below. The drawn column is the extracted core with twelve schematic pixels, the other the
schematic core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic core
     - Drawn core
   * - tt
     - -0.57 mV
     - -2.16 mV
   * - ss_cold
     - -0.09 to -0.21 mV
     - -1.41 mV
   * - ff_hot
     - -1.11 to -1.36 mV
     - -3.16 mV

The main part came from COL, which floated between rows at the last row's level. Miso runs in weak
inversion, so COL sat about 81 mV per decade of current lower after a bright row, and at 5 nA it was still
rising when the clamp released. That charge came out of INT after the reference was taken. A stiff clamp
level in a scratch copy (a measurement only) left -0.77 mV of it at tt on the schematic. In the drawn
integrator, ISO_B carried 12.7 fF of wire (3 fF of it to ISO), so its minimum inverter was slow, and Mgaten and
Mgateoff conducted together for about a nanosecond at every row start. VISO then dipped 96 to 99 mV instead of
25 to 30 mV and was still 8 mV low at the clamp release at ff_hot. Removing ISO_B's wire capacitors from the
extraction took the ff_hot figure from -3.16 to -2.29 mV, and the remaining 1 mV was COL's extra wire (about
55 fF). A smaller part (+0.3 to +0.6 mV, decaying over two to three rows) came through the clamp level VCL,
which takes each row's clamp charge through a 440 ns time constant.

The effect was not linear in the previous row's current. It fitted -A (1 - I_now / I_prev) for a brighter
previous row, with A near 2.2 to 2.5 mV at tt on the drawn core, and a row after 20 nA already showed about
75% of the effect after 50 nA. It lay inside the inl row (0.7% of full scale at ff_hot).

The first 5 nA reading after the lead-in row also carried start-up charge. Drawn pixel 0's mirror gate
coupled 0.62 fF to RESET_B, the integrator's top line, so the release of the reset state left about 1.1 fC on
that slow node, and the pixel's current was 1.07% high mid-integration at ff_hot (1.7% at tt, 2.4% at
ss_cold). Removing that capacitor took pixel 0's difference from a schematic pixel to 0.02 mV. The 2.5 mV by
which a drawn 5 nA pixel read under a schematic one (Drawn core above) was row order: the drawn one followed a
50 nA row. Image lag below gives the fixes.

Image lag
---------

The lag bench reads drawn pixel 1 at 5 nA after pixel 0 at 5 nA and after pixel 0 at 50 nA, and drawn pixel
0 at 5 nA as the first row after a 10 us reset against its reading in the next frame. Its figures on the
extracted core (`signoff sim signoff/readout.toml lag --corner tt,ss_cold,ff_hot -j 2`), before the changes
below (commit dc0beda) and after them (commit bb58b75):

.. list-table::
   :header-rows: 1

   * - Corner
     - lag_pct before
     - lag_pct after
     - 5 nA after 50 nA, after
     - First row after reset, after
     - VISO at CLAMP fall, after
   * - tt
     - 2.96%
     - 0.014%
     - -0.064 mV
     - -0.034 mV
     - 0.62 mV low
   * - ss_cold
     - 2.26%
     - 0.023%
     - +0.091 mV
     - -0.018 mV
     - 0.48 mV low
   * - ff_hot
     - 3.41%
     - 0.052%
     - -0.261 mV
     - +0.048 mV
     - 0.77 mV low

COL floating between rows
   COL is now held between rows by a switch to VCOLH, the source of a replica of twenty Miso units on one
   1 uA VBN unit, which is the density of Miso at 50 nA and so COL's level for a 5 nA row. The switch is a
   0.42/0.15 um low-threshold NMOS on HOLD, which rises only after the Miso gate is pulled down and falls
   before the gate rises. The level was chosen from scratch runs on branch holder at ff_hot on the extracted
   core, each a reset followed by pixel 0 at 5 or 50 nA and pixel 1 at 5 nA, with CLAMP still closing at cycle
   0. Held at the 2.5, 5 and 10 nA levels, a 5 nA row after a 50 nA row read +0.050, +0.083 and +0.144 mV
   against one after a 5 nA row, and core_inl was 0.220, 0.218 and 0.222%. The 2.5 nA level needs forty replica units on VISO, which then stayed 1.45 mV low at the clamp
   release, so the 5 nA level was kept.

Miso gate switch conducting both ways
   Mgaten and Mgateoff are now driven in non-overlapping phases by two cross-coupled NOR gates, each held by the
   other's output two inverters later, and the pull-down can only turn on once the pass gate is off. VISO
   then dips 29 to 36 mV at each row start on the extracted core, which is the Miso gate's own charge.

VISO replica too weak for the holder's load
   With the COL holder's replica on VISO and the VISO replica still at 1 uA, VISO was 4 to 5 mV low at the
   clamp release at ff_hot on the extracted core (scratch runs on branch holder). At 2 uA with eight Miso units
   and a thirty-two-unit level diode it was within 0.77 mV at the three sign-off corners, and the frame's column
   power at tt was 98.3 uW on the extracted core (`signoff sim signoff/readout.toml frame --corner tt`, commit
   fb1b001). At the crossing ff_low_supply (ff, 1.62 V, 85 C) it was still 1.02 mV low (`signoff sim
   benches/crossings.toml lag`, commit bbce382). The replica now runs twelve Miso units at 3 uA over a
   forty-eight-unit level diode, and VISO is within 0.29 to 0.53 mV at the three corners and that crossing
   (scratch copy of commit bbce382 with the change). The two replicas on VISO add 2 uA and 1 uA against the
   first circuit's, about 5.4 uW at 1.8 V.

First row after a reset
   The reset state held ISO high with every row on the dump, so COL crept on Miso alone for the whole reset,
   and the first row read 13.3 mV high at tt on the extracted core (lag bench at commit dc0beda). The
   sequencer now holds ISO low in its reset state, so the holder keeps COL at its level, and the first row
   starts as any other row does.

RESET_B beside the bias lines
   Moving RESET_B away from pixel 0 first put it next to VBN, 3.7 fF apart, and each RESET_B edge kicked the
   sinks of the first follower. The first row after a reset then read 2.2 mV low at ff_hot, and a 5 nA row after
   a 50 nA row 0.74 mV high (scratch runs on branch holder, extracted core). A VSS line now runs between
   RESET_B and VBN, and another between the gate drive's switched lines and the upper row of devices. The
   extraction finds no capacitance from RESET_B to VBN or to pixel 0's mirror gate, and under 0.005 fF from
   every line of the gate drive to that gate.

Clamp closed while SFOUT returns
   With CLAMP rising together with the reset at cycle 0, the clamp pulled CL back from the last row's level
   to VCL while SFOUT was still rising, and the exchange left VCL off by up to 0.3 mV at the clamp release. A
   5 nA row after a 50 nA row read +0.29 mV at tt, +0.46 mV at ss_cold and +0.08 mV at ff_hot (scratch runs
   on branch holder, extracted core). CLAMP now closes at cycle 1, once SFOUT is back near its reset level. The
   EXT hold switch was also widened from 0.84 to 4 um, because EXT's recharge through it left INT a few mV short
   at cycle 1 after a bright row. The same figure at tt was -0.128 mV with the narrow switch and -0.039 mV with
   the wide one.

Bias lines kicked at every reset (open)
   The first follower's sink couples SFOUT's reset step into VBN through about 5.6 fF (its overlap capacitance
   and 1.3 fF of wire). After a 50 nA row VBN rises 8 mV more than after a 5 nA row at ff_hot, and VBP, VNW and
   VCL follow and recover over about 150 ns, past the clamp release. An ideal copy of VBN on the follower's
   sink took the ff_hot figure of a scratch run from -0.30 to -0.10 mV, so this is most of the -0.26 mV left
   at ff_hot. Another -0.07 mV is pixel 0's own current on DUMP during pixel 1's row (DUMP 4.7 mV lower with
   pixel 0 at 50 nA), which is crosstalk rather than memory. A MIM capacitor from VBN to VSS in the bias block
   was tried at 0.1, 0.2, 0.4 and 2 pF. It moved the figure positive at every corner rather than removing it: with
   0.1 pF the worst lag_pct over the three corners was 0.056% (ss_cold), with 0.2 pF 0.089%, with 0.4 pF 0.137%,
   and 2 pF gave 0.173% at ff_hot, against 0.054% without it (lag bench on the extracted core, scratch copies of
   commit fb1b001). The capacitor was not kept.

Model
-----

Schematic integrator 5% off
   The drawn INT carries about 113 fF of wiring, so the extracted column's full scale is about 5% under the
   schematic's (0.449 against 0.474 V in one-pixel runs at tt). A model fitted on the schematic integrator would
   miss by that much. The mirror and chain block runs of the model therefore use the extracted core.

Follower lag at clamp release
   INT already falls when the clamp opens at 75 ns, and the first follower trails it, so the chain run's static
   transfer read 2 mV high at 50 nA. The model has a lag term, fitted at 11 ns at tt, which matches the
   follower's transconductance and load.

Drawn row charge
   Drawn pixels read 1.1 to 1.4 mV under schematic ones through extra row-switching charge. The model fits one
   row charge for each kind of pixel (4.65 and 6.34 fC at tt).

Gain form at ss_cold
   A quadratic in ln I missed the mirror gain by 0.3% at ss_cold, because the current that DET's offset from
   VCOM drives through the detector's 20 MOhm weighs as 1/I. The gain now has an explicit shunt-current term.

A slow discharge device is no model fault
   A discharge device of L = 5 um instead of 0.5 um in the output buffer moved the model's error only from 0.68
   to 0.72%, because OUT still reaches its level within the sample. The planted model fault first dropped the
   multiplier of the pixel's output cascode.

A model fault caught only through the drawn pixels
   That cascode fault patched the schematic pixel alone, while the drawn pixels kept ten cascodes, so
   model_agreement moved because drawn pixels were predicted with a faulty schematic gain, not because the
   model missed something in a view that the fit and the reference share. The planted model fault is now the
   output buffer's discharge device with its gate left on VBN, as if copied from the holding sink's line. The
   output buffer is schematic in the block runs and in the reference alike. A falling approach to the sampler
   then no longer settles, and the fit never sees one, since its readings follow a row of their own current, a
   brighter one, or a small step, while the reference reads 50 nA right after 5 nA. In a scratch copy of commit
   dad1829 with the patch, that reading came out 19.9 mV high and model_agreement read 4.56% at tt.

Column at an array pitch
------------------------

Thirteen units in one row
   Units of 9 to 10 um2 with a dummy at each end still need at least 39.5 um in one row, even with shared
   diffusions. The mirror is three rows of six in the 30 um pixel, each row with a dummy at both ends, and the
   spare place is a dummy beside the input.

Bias change at sf, 1.62 V and -40 C
   With the first cut at the pitch, 50 nA pulled GATE to 43 mV above MNl's saturation edge at sf_cold and VCOM
   0.7 V, where MNl's output resistance fell fourfold, the loop gain from 25.7 to 13.2 and the bias change rose
   to 2.893 mV (bias bench on the schematic pixel of commit f96f692). MP1 went from W/L 14 to 28, which lifts
   GATE by 23 mV. The worst bias change over the corners and crossings is now 2.302 mV, at ff_low_supply and VCOM
   1.0 V (schematic, commit b654211). Other attempts are in Runs outside CI.

Cascodes shorter than their replica
   Cascodes of w=3 l=0.5 kept the old W/L, but their threshold is not that of the bias block's w=6 l=1 replica.
   The unit drains sat 30 mV below the replica's, the units ran in triode at 50 nA at ss_cold, cascode mismatch
   reached the gain, and mirror_spread read 5.19% there (mirror bench, schematic, commit 7631e9c). The cascodes
   are back at the replica's size, and the spread is 2.93% at ss_cold (commit b654211).

Noise after the units came back into saturation
   With saturated units the mirror's band widened and the input unit's flicker grew, and the noise estimate rose
   to 1247 e- at tt (noise bench, schematic, sizes between commits 7631e9c and b654211 that were not committed).
   Units of 10 um2 and a 15 um MIRIN MIM bring it to 1209 e- (commit b654211, and the CI run of commit 784ecef).

Miller capacitor beside the MIRIN capacitor
   A 15 um MIRIN MIM leaves 0.92 um too little for the Miller MIM beside it over the mirror, left of the buses
   and 1.34 um from the COL bus (capm.11). The Miller MIM sits above the MIRIN MIM, left of the amplifier well.

Neighbouring columns
   The check cell of three columns found the pixel's ring 0.08 um (li) and 0.12 um (met1) short of the side
   edges, which left 26708 li and 10768 met1 spacing errors between columns in Magic's rules (DRC of the
   check cell as first drawn, on the working tree after commit 5f11b10), and the next
   column's VSS bus 1.15 um from the MIRIN MIM's capm (capm.11 wants 1.34 um). The ring's sides now reach the
   edges, and the VSS bus is 0.6 um wide at x 28.7 um.

Deep n-well margin in the 60 um slot
   Half of each spacing rule alone would put a neighbour's n-well 3.785 um from the integrator's deep n-well,
   under the 4.5 um of nwell.7. The deep n-well keeps 3.865 um from the slot's edges, that rule less the
   n-wells' own 0.635 um margin.

Ring implant past the cell edge
   Every cell's VSS ring carries its p+ implant 0.125 um past the cell's edges, so the pixel's bounding box is
   30.25 um while every other layer spans exactly 30 um. Pulling the tap in by 0.125 um keeps the implant inside,
   but abutted cells then leave their taps 0.25 um apart, under the 0.27 um of difftap.3, which KLayout and Magic
   found 87 and 6786 times in the check cell (a scratch copy of commit 11192bd). The rings abut as before, the implants of neighbours overlap, and
   the datasheet's dimensions leave implants out.

Step size at the reset edge
   The lag bench read the first row after a reset 0.389 mV above the same pixel in the next frame at
   ff_low_supply (extracted core of commit d2a0ab6), and about 0.25 mV of that came from the integration method. INT's step at the release of
   RESET_B differed by 0.84 mV between the two rows with the trapezoidal rule at the benches' 5 ns steps, and by
   0.004 mV with 1 ns steps, so the difference came from the step size after a row that started 54 mV below
   VRST, not from the circuit. Every transient deck now integrates with Gear, which gave 0.219 mV at 5 ns steps
   against 0.138 to 0.163 mV at 1 ns (Runs outside CI).

Clamp switch at fs, 1.62 V and -40 C
   At the skewed crossing fs_cold a 5 nA row after a 50 nA row reads 0.37 mV high (lag 0.091% of full scale,
   extracted column at commit 90bbf32). VCL sits at 0.83 V there, and the 2 um low-threshold clamp switch barely
   conducts, so CL trails SFOUT by about 13 ns and was 0.28 mV apart between the two lanes when the clamp opened.
   Switches of 6 and 4 um fixed that row but moved the first row after a reset by up to 0.55 and 0.63 mV at the
   hot crossings (scratch copies of commit a30adb3). The 2 um switch stays, and the 0.05% lag aim is open at
   three crossings and at ff_hot (Runs outside CI, Column at an array pitch).

Outside the rows' conditions
----------------------------

Bias change at skewed process beyond the crossings
   At sf, 1.98 V, -40 C and VCOM 0.7 V, 50 nA pulls GATE to 98.6 mV, 3.7 mV above MNl's saturation voltage, and
   the bias change reaches 4.961 mV. At fs, 1.62 V, 85 C and VCOM 1.0 V, MPi keeps only 158 mV at 5 nA and the
   change is 3.922 mV (bias bench, schematic pixel, commit efdbe9e). The bias row names no skewed process, so the
   circuit is unchanged, and the README states where the bias change was run and where it fails.

Reading after an over-range row
   After a 500 nA row COL and SFOUT fall to about 0 V, and the clamp level VCL is still 4.1 mV high when the
   next row's clamp opens, so that 5 nA reading is off by 0.67% of full scale at ff_hot (lag deck, extracted
   core, commit efdbe9e). No row covers currents above 50 nA, so the circuit is unchanged, and the datasheet
   states the effect.

Sequencer flow
--------------

Hold at the fast corner
   After the clock tree, the flow's repair with a 0.1 ns hold margin found 13 endpoints at the fast corner
   (worst -0.005 ns against the margin, a removal check on row[12]) and inserted one hold buffer. The sign-off
   timing then reads 0.256 ns of hold slack at the fast corner (sequencer_flow run while building the flow).

Unannotated drivers in OpenSTA
   The timing script first failed on every driver without parasitics. Five such drivers have no load (two half
   adder SUM pins and the tree builder's three dummy loads). Only a driver whose net has loads now fails.

