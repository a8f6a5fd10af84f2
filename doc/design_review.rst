Design review
=============

The plan of the column was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner: headroom, range, stability and start-up with real loads, the sequencer's order of events, and the budgets.
Each fault below was shown with its failing case, and the plan was changed before the first circuit. The last
column names the bench, specification row or test that must keep it covered. The figures in this first table
are the review's hand calculations on the kit's model cards, with the key device figures taken from kit DC runs;
none of them comes from this project's circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold a PMOS pair at VCOM = 1.0 V needs COMS at or above VDD = 1.62 V, so the tail leaves
       saturation and the branch currents and phase margin collapse. At VCOM = 0.7 V an MP1 with its well on
       VDD would need a gate below 0 V.
     - blocks
     - Pair in deep weak inversion (W/L near 40) in one well VNW held about 0.3 V below COMS; MP1 in its own
       well on DET; mirror input at least 0.1 V under DET.
     - rows bias_stability and loop_stability at VCOM 0.7 and 1.0 V at every corner
   * - 2
     - Two NMOS followers with their bodies on VSS give a chain gain near 0.62, so full scale at OUT falls to
       0.27 V at ss_cold with the MIM capacitance high.
     - blocks
     - Both NMOS followers in deep n-well with the body on the source; chain gain of at least 0.72 budgeted.
     - rows function and four_pf
   * - 3
     - The sampler was never discharged, so a falling full-scale step slewed at 2 uA into 2.2 pF and missed
       SAMPLE fall by 3 to 5 mV. The settling bench compared the held charge with itself and could not fail.
     - blocks
     - DISCH and SAMPLE rise together, so every approach is rising; the settle bench compares the sample at
       SAMPLE fall with the same row sampled 2 us longer, in both directions.
     - settle bench, row settling; frame readings in alternating low and high order
   * - 4
     - Phase margin at 50 nA falls with the square of the loop gain, which grows 1.5 times from hot to cold.
       A plain break at the MP1 gate drops its gate capacitance and reads several degrees high.
     - endangers
     - Loop gain window of 40 at ff_hot to 75 at ss_cold; branches at 1.5 to 2 uA; amplifier output node under
       about 20 fF; two-injection probe at the MP1 gate.
     - loop bench, row loop_stability
   * - 5
     - pfet_01v8_lvt matching is 10.9 mV um per device, so small pair devices give a 3-sigma offset of about
       50 mV; small mirror units give a gain sigma up to 5.6%.
     - blocks
     - Pair devices of at least 8 um2; mirror units of at least 30 um2 as separate instances.
     - spread and mirror benches, 50 samples each
   * - 6
     - An active-high reset through non-inverting buffers to the PMOS reset switch keeps INT in reset through
       integration, while the sequencer's own testbench passes.
     - blocks
     - Ports are named by the level at the gate, and RESET_B is driven through a kit inverter.
     - row function_typical; the frame's start check
   * - 7
     - With no current, Miso keeps charging COL from INT in weak inversion after the row opens, which moves
       the reading by up to 1.5% of full scale.
     - endangers
     - ISO switches the Miso gate to VSS from the end of integration to the next row, so INT is frozen
       through SAMPLE.
     - rows inl and settling
   * - 8
     - An unselected mirror output collapses to 0 V and kicks the band-limited mirror gate when its row
       returns, adding 3 to 8% to the next reading.
     - breaks model agreement
     - ROW and ROW_B steer the mirror current onto COL or onto DUMP, held at COL's level, so it never stops.
     - mirror bench with rows switching at the row timing; rows inl and model_agreement
   * - 9
     - From a start with uic, DET needs up to 226 us to reach VCOM, and most rows of a frame read with MP1
       still off, silently.
     - blocks
     - No uic; the sequencer's reset state gives INT, COL, CL and the sampler DC paths; every transient bench
       checks each DET before the first integration and prints no figure when it fails (the window of the
       check as revised under 13).
     - start check in the bias, mirror, frame, settle, core and model benches

Later findings
--------------

The cases below came from a second reading of the plan and from the first circuits. Each was shown by the
shortest run that could show it, all on the schematic:

- 10: `signoff sim` of the loop bench at tt, once as committed and once in a copy without the fifteen
  unselected pixels.
- 11 and 12: loop and bias bench runs of the earlier pixel and column half sizes, made while designing.
- 13: `signoff sim` of the spread bench at tt with VCOM at 0.7, 0.85 and 1.0 V, and the sign-off run of
  commit b14d515 for the voided runs and the 50 mirror samples.
- 14 to 20: a second review of the plan after the first circuit, checked with `signoff sim` of the frame,
  settle and noise benches at the three corners (the frame and settle benches on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A bench with one pixel gives the column half's tail to two branches, several times the branch current
       that ships, so stability, offset and noise are judged on the wrong amplifier. The loop bench with one
       pixel read 81.7 and 70.0 degrees at 50 nA (VCOM 0.7 and 1.0 V) against 59.1 and 52.0 degrees with
       sixteen.
     - endangers
     - Every bench with fewer than sixteen pixels carries fifteen more, each with its detector, on the dump line.
       They are separate instances, so that each draws its own mismatch.
     - bias, spread, mirror, loop and noise benches
   * - 11
     - With all sixteen pixels moving together, nearly all of the correction passes through MPiL, the diode
       MNlL and COMG, whose pole a one-pixel probe does not load. With loads of 16 um2 the common-mode margin was
       22 to 33 degrees.
     - blocks
     - MPiL and MNlL are three units each, which puts the COMG pole near 16 MHz under 0.3 pF of wire. The loop
       bench breaks all sixteen loops and drives them together.
     - project row loop_common_mode, at VCOM 0.7 and 1.0 V at every corner
   * - 12
     - MP1 with its well on DET had to take its gate above DET at ff_hot and 5 nA, which left MPi in triode, the
       loop gain at 1 to 6 and DET 20 to 30 mV low.
     - blocks
     - MP1 sits in the pair's well VNW, which is one diode under VDD, and has W/L 14. This changes the plan, where
       MP1's well was on DET.
     - rows bias_stability and loop_stability
   * - 13
     - The start check held every DET within 3 mV of VCOM, but a five-transistor amplifier whose gain is held
       to 40 to 75 for stability leaves a systematic offset of (MP1 gate minus COMG) over that gain. At tt and
       50 nA it runs from +5.6 mV at VCOM 0.7 V through +2.3 mV at 0.85 V to -0.9 mV at 1.0 V, and mismatch
       adds a sigma of 2.7 mV a pixel, all well inside the specification's bias spread. The check voided runs
       that had no start fault: the bias bench at VCOM 0.7 V, the frame at ss_cold and ff_hot, and every
       mismatch sample of the mirror bench.
     - blocks measurement
     - Each DET must lie within 70 mV of VCOM and have moved less than 0.5 mV over the 0.5 us before the first
       integration, the start error and drift are printed in every run, and a lead-in row runs before the first
       row read. A bias bench started with uic still prints no figure (Runs outside CI, Start from a wrong state).
     - every transient bench; rows bias_stability and mirror_spread now measured
   * - 14
     - With VCLAMP fixed at 0.62 V, OUT's dark level is near 0.75 V at ss_cold and 0.51 V at ff_hot. At ff_hot,
       cap low, a 50 nA reading came within 25 mV of VSS and the frame's INL was 3.98%. Raising VCLAMP for ff_hot
       takes the dark level beyond what the sampler's NMOS switch settles at ss_cold.
     - blocks
     - The clamp switch takes its level from a diode replica of each follower, so that VCLAMP sets the dark
       level itself (0.72 V). In the CI run of commit 0ea3a12 (extracted core) the frame's fitted dark level
       is 0.717 to 0.721 V at the three corners, and OUT at 50 nA is 0.215 V at ff_hot.
     - rows inl and settling at every corner; the crossings
   * - 15
     - Ideal current sources stand in for the pixels in the settle bench (column and dump currents) and in
       the noise bench's chain runs, so neither sees a real pixel's switching or noise.
     - breaks settling and noise measurements
     - The settle bench reads the drawn core's pixels at 5 and 50 nA in alternate rows in three full columns.
       The noise bench's chain runs carry a column half, the pixel just read and fifteen unselected pixels.
     - rows settling and noise
   * - 16
     - column_core.spice carries its wire loads as ideal capacitors, which fail LVS once the core is drawn.
     - blocks core LVS
     - The capacitors went with the drawing; the extraction has the wires.
     - core configuration, lvs
   * - 17
     - A core bench with four pixels feeds five branches from a tail sized for seventeen, which lifts COMS, and
       leaves the DUMP holder three pixels.
     - breaks core_inl
     - The core bench carries the other twelve pixels as schematic instances with their detectors.
     - row core_inl
   * - 18
     - A circuit fault planted in a drawn block's schematic moves no extracted figure, because the frame, settle
       and core benches simulate the layout's devices.
     - breaks the fault check
     - The circuit fault ties the compensation capacitor of the pixel, as the one-pixel loop bench uses it, to
       VSS instead of DET (caught by loop_stability); the layout fault sits in the layout script (the follower's
       well tap on VSS, caught by LVS). The first circuit fault, MP1 widened fourfold, no longer fails
       loop_stability since the pixel has its compensation capacitor (Design failures, Planted loop fault
       absorbed by the compensation).
     - the readout and core configurations' faults
   * - 19
     - Rows of 5 and 50 nA move the sampler by only 0.38 V at ss_cold, and the settle comparison passes a level
       that is steady but clipped.
     - breaks settling
     - The settle bench prints the sampler's step from its discharged level for each row and prints no figure
       when the larger step is under 0.5 V. The output follower's drain is cut from VDD during discharge, so the
       5 nA row steps 0.63 to 0.64 V (CI run of commit 0ea3a12).
     - settle bench
   * - 20
     - With a fault rerunning the frame at three corners and the configurations run in turn, CI takes about 34
       minutes against the 30-minute aim.
     - endangers CI
     - No fault reruns the frame, and the two configurations run side by side. The CI run of commit 0ea3a12
       took 15 minutes on 8 cores, of which each extracted frame took about 12.
     - the CI run's time

Review of the signed-off column
-------------------------------

The column that signed off at commit c04ad18 was read as netlists, benches, layout script, model and tests, and
the claims that could be run were run in scratch copies. The findings below are the ones on the circuit and
its layout. The lag figures come from benches/lag.sp on the extracted core, and the loop figures from the
loop bench on the schematic pixel with the drawn pixel's wiring on GATE.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Between rows COL floated at the last row's level, and every row start shorted VISO to VSS for an
       inverter delay, because Mgaten turned on with ISO while Mgateoff still held the Miso gate through a
       minimum inverter behind 12.7 fF of wire. A 5 nA row after a 50 nA row read 2.2 mV low at tt and 3.2 mV
       at ff_hot (0.7% of full scale), inside the inl row, and no row measured it.
     - hides a 0.7% artefact inside inl
     - COL is held between rows at its 5 nA level from a replica of Miso; the Miso gate is driven in
       non-overlapping phases, and the holder switches only while the gate is off; CLAMP closes at cycle 1,
       after the reset has brought SFOUT back; the VISO replica runs at 3 uA. The lag bench read 2.96% at tt
       before (commit dc0beda) and 0.018 to 0.055% over the three corners in the CI run of commit 1ee833a
       (Design failures, Image lag).
     - project row lag_pct at every corner on the extracted core; model_agreement
   * - 22
     - The loop's margin was 45.8 degrees at ss_cold and VCOM 1.0 V with the drawn GATE wiring, and over 20
       mismatch samples there it ran from 43.0 to 48.2 degrees, six samples under 45.
     - endangers loop_stability
     - A 53 fF MIM capacitor from GATE to DET splits the DET and GATE poles. The least margin at the three
       corners and both VCOM ends is 56.6 degrees, and over the 20 samples the margin ran from 53.0 to 58.8
       degrees and the common-mode margin from 54.3 to 59.5 (CI run of commit 1ee833a).
     - rows loop_stability and loop_common_mode; project rows loop_mismatch and loop_common_mode_mismatch
       (20 samples at ss_cold and VCOM 1.0 V, every sample)
   * - 23
     - MPiL was one twelve-finger device with minimum well margins, unlike the pixels' four-finger MPi;
       RESET_B ran 1 um from pixel 0's mirror gate (0.62 fF), so a pixel read first after the reset release
       read 1.1 to 2.4% high; the met3 buses covered two of the thirteen mirror units.
     - hides systematic offset and gain error
     - The column half repeats the pixel's amplifier well five times, three holding MPiL's copies and two
       dummies; VSS lines separate RESET_B from pixel 0 and from VBN, and the extraction finds no coupling from
       RESET_B to the mirror gate; the core is 92 um wide and its buses run right of the mirror row.
     - core DRC and LVS; core_inl; the lag bench's first row after a reset
   * - 29
     - The reset state kept ISO high, so a COL holder that acts only while ISO is low would leave COL on Miso
       alone through the reset. The first row after a 10 us reset read 13.3 mV high at tt on the extracted
       core (lag bench, commit dc0beda), hidden in every other bench by a lead-in row.
     - hides a first-row error
     - The sequencer holds ISO low in its reset state, so the holder keeps COL at its level and the first row
       starts as any other row. The same reading is -0.024 mV at tt after the change (CI run of commit 1ee833a).
     - project row lag_pct; the sequencer's testbench, whose reference model holds ISO low in reset
   * - 31
     - VISO within 10 mV at the row start cannot be reached, because the Miso gate's own charge dips VISO 25 to
       30 mV whatever the drive timing.
     - unreachable target
     - VISO must be back within 1 mV of its level when CLAMP falls. It dips 29 to 36 mV at each row start and
       is 0.29 to 0.43 mV low at CLAMP fall over the three corners (CI run of commit 1ee833a).
     - project row viso_settling, from the lag bench at every corner
   * - 33
     - The loop's dominant pole was the bench detector's 2 pF. With 0.5 pF the margin was 32.3 degrees at
       ss_cold and VCOM 1.0 V, so a smaller detector makes the column ring.
     - endangers bias_stability and the readings with a smaller detector
     - The Miller capacitor of finding 22. From 0.5 to 10 pF the loop holds at least 54.6 degrees at every
       corner and both VCOM ends, and the datasheet states that range.
     - `make detector-range`, recorded in Runs outside CI, Detector capacitance


Measurement, tests and documents
--------------------------------

The same review found four faults in the measurement code, the tests, the model fault and the documents. The
noise figure below is from `signoff sim signoff/readout.toml noise --corner tt -j 1` at commit 45cdf85 on the
schematic, before the estimate was rebuilt; the figures after it name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The noise estimate was not taken after CDS for the sources ahead of the clamp. The first follower, its
       sink and VBN were counted in full from 1 Hz, where CDS weights them by 4 sin^2(pi f T), and the clamp
       instant was sampled at CL with the clamp on rather than across the clamp capacitor. The figure was
       pessimistic (1016.55 e- at tt), and its label of an estimate after CDS was not true.
     - misstates noise and dynamic_range
     - Currents into INT are weighted over the 2 us window, every source ahead of the clamp by
       4 sin^2(pi f T), the clamp stage once at the clamp instant across the clamp capacitor, and the sources
       after the clamp once at the sampler. The bench prints seven sources, and the datasheet gives them in a
       table by source, which tools/datasheet.py refuses to write when a source is missing, printed twice or
       does not add up to the total.
     - row noise with the bench's table by source; the noise_post tests with known answers for each
       weighting; the datasheet tests on a noise log of known sources. The rebuilt bench gave 1006.3 e- at tt
       on the schematic (noise bench at commit 9b14187), the mirror (747 e-), the amplifier (448 e-) and the
       bias block (406 e-) the largest sources.
   * - 25
     - pytest.approx keeps an absolute tolerance of 1e-12 beside rel, which swamps values in coulombs, farads
       and C^2. A column charge expected as 1e-13 C passed at 1e-12 C, and a flipped sign of the row charge
       passed every test. The mirror deck echoed its loop variable instead of the simulated current, so the
       check that the fit never saw the reference currents compared a list with itself.
     - breaks the measurement tests
     - Tests on such values use abs=0 or work in fC, pF and electrons, and the mirror deck prints the
       simulated current and the pixel index that the model bench reads. The tests of the linearity fit, the
       frame's post-processing and the datasheet compare volts, percent, millivolts, degrees and electrons,
       which that tolerance does not swamp.
     - pytest, with three mutations planted in copies: a sign flip of the row charge, a doubled window
       variance and a swapped pair of pixel kinds, each of which must fail a test. Each was planted in a copy
       of commit 9b14187 whose unmutated tests passed: the row charge's sign flipped in the model's int_step failed four tests,
       among them test_each_term_moves_the_reading_its_own_way; the window variance doubled failed eight
       noise tests, among them test_known_spectra_give_known_electrons_by_source; the pixel index-to-kind map
       reversed failed four, among them test_the_pixel_kind_follows_the_pixel_index.
   * - 26
     - The model fault was caught through the drawn pixels, not through the model. Its patch dropped the
       cascode multiplier in the schematic pixel only, while the drawn pixels kept ten cascodes, so
       model_agreement moved because drawn pixels were predicted with a faulty schematic gain.
     - weak fault check
     - A slip where the fit and its reference share one view and the model's form cannot absorb it, or the
       present fault kept with a patch that says plainly how it is caught.
     - the model_agreement fault, now the output buffer's discharge device with its gate on VBN, a schematic
       block in the block runs and the reference alike, which the fit cannot absorb because none of its
       readings follows a large falling step at OUT. A scratch copy of commit dad1829 with the patch read
       4.56% at tt (Design failures, Model).
   * - 27
     - The dynamic range was labelled as from the extracted core, while its noise floor came from schematic
       cells. The runs outside CI named no commit. The model's linearity record read rows in steady order and
       understated the frame's INL two to three times without saying so. The datasheet's worst-figure picker
       depended on order when a figure was not finite.
     - misleads readers
     - The dynamic range reads 'model; noise floor from schematic cells' wherever tools/datasheet.py writes
       it. Every run in Runs outside CI names its commit or says that it was not recorded. The worst-figure
       picker raises on a figure that is not finite. The linearity record says whether it includes the
       previous-row term.
     - the datasheet tests (a figure that is not finite fails in either order, the dynamic range's label);
       Runs outside CI; the linearity record of `make linearity`

Modes
-----

The plan's section on the margins, the chain drawn and the modes was read against the circuits as built. Its
findings on the circuit are above (29, 31 and 33). The three below concern the modes, which are not built yet,
so each is covered as planned. Their figures are the review's, from the plan and the circuits, not from a run
recorded here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Rows run back to back, so a mode setting decoded live cuts a window short or reopens a row with no
       reset. Switching a 1 pF half held at 1.4 V onto INT at 0.9 V while a row is sampled steps INT by 0.25 V.
     - corrupts a row at every mode change
     - Mode inputs are taken at the end of row 15 and applied in row 0's reset, CAP4P overrides CAP1P, and the
       testbench changes every input at random cycles.
     - as planned: sequencer_bench, once the gain mode is built
   * - 30
     - A short integration time serves no bright scene. Above 50 nA the loop margin falls to about 37 degrees at
       100 nA, the bias change passes 3 mV, and the mirror units leave saturation at ff_hot between 100 and
       200 nA. At 0.25 us, charges that do not shrink with the window (lag, leakage at 85 C) grow eightfold
       against full scale.
     - a mode that cannot meet its purpose
     - No integration-time mode. Every mode keeps 5 to 50 nA, and a test row serves instead.
     - as planned: the plan itself, which has no such mode
   * - 32
     - Block runs for the modes, added to the model bench, would lengthen CI's critical path, because the model
       fault reruns that bench after the frame.
     - endangers CI time
     - The mode block runs go in a bench of their own.
     - as planned: CI time, once the mode block runs are built


The column at an array pitch
----------------------------

The signed-off column with its margins (clean-clone CI of commit 45cdf85) was run at corners that no
configuration names and read as netlists and waveforms; the plan's section on the column at an array pitch was
then read against the circuits as built. The figures in the failing cases are those runs at 45cdf85; the last
column names what covers each finding now, with the run that gave its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Skewed process corners were never run. At sf, 1.62 V and -40 C the bias change from 5 to 50 nA was
       2.815 mV at VCOM 0.7 V (94% of the row), and at fs, 1.62 V and -40 C the lag was 0.095% of full scale.
     - thin margin on bias_stability
     - sf and fs at 1.62 V and -40 C (resistors and capacitors high) and at 1.98 V and 85 C (low) join the
       crossings, with aims of 2.5 mV for the bias change and 0.05% for the lag at every corner and crossing.
     - benches/crossings.toml and benches/core_crossings.toml; the crossing runs in Runs outside CI, Column at
       an array pitch, with their commits. The worst bias change is 2.302 mV (ff_low_supply, VCOM 1.0 V) and
       the worst lag 0.091% at fs_cold (commit 90bbf32), inside the 0.2% row and over the 0.05% aim, which stays
       open at fs_cold, ff_low_supply, fs_hot and ff_hot (0.0522% in the CI run of commit 784ecef).
   * - 35
     - The drawn pixel was 92.25 um wide, so no array under 92 um could use the column. Most of the width was
       thirteen mirror units of 30 um2 in one row, sized for matching that the specification does not ask for.
     - the IP fits no array of a usual pitch
     - Pixel redrawn in a 30 by 30 um cell with its bump pad, sixteen pixels drawn at that pitch, column
       circuits at most 60 um wide.
     - the pixel's and the column's dimensions from build/gds/column_core.gds in the README; DRC and LVS of
       column_core and column_array in the core configuration
   * - 36
     - A smaller MPi loses gm/I in moderate inversion, the loop gain falls from 36.7 to about 23 at 5 nA, and
       the bias change rises past 3 mV at ss_cold and past 4 mV at sf, 1.62 V and -40 C.
     - breaks bias_stability
     - MPi keeps w=30 l=1.5 in a well beside the mirror, and the column half's five wells sit in two rows. The
       resized pixel met its own limit at sf, 1.62 V and -40 C only after MP1 went to W/L 28 (Design failures,
       Bias change at sf, 1.62 V and -40 C).
     - row bias_stability at every corner; the bias bench at the seven crossings on the resized schematic pixel
       (commit b654211), worst 2.302 mV
   * - 37
     - The eleven unit gates on MIRIN set the mirror pole near 500 kHz at 50 nA, which band-limits the amplifier
       noise that the detector capacitance turns into current. Units of 8 to 10 um2 alone move the pole up
       threefold and bring the sum near the row.
     - endangers the noise row
     - A 15 um MIM (0.45 pF) on MIRIN over the mirror, and units of 10 um2.
     - row noise with the bench's table by source: 1209 e- at tt on the schematic at commit b654211 (mirror
       922, amplifier 598, bias 404 e-), against 1006 e- with the 30 um2 units
   * - 38
     - With every bench on the drawn column, nothing behind model_agreement would include pixel.spice, so a
       circuit fault planted there would no longer move the fit.
     - breaks the fault check
     - The one-pixel benches and the model's mirror block run keep the schematic pixel, which LVS ties to the
       drawing. The mirror run meters a seventeenth, schematic pixel on the drawn column's lines.
     - LVS of column_core and column_array; the model fault (discharge gate on VBN) and model_agreement in CI
   * - 39
     - Every drawn block lengthens the frame, the longest run in CI, on the Sparse solver.
     - endangers the 30-minute aim
     - The transient decks run on KLU and the .noise decks on Sparse. Every transient deck also integrates with
       Gear (Design failures, Step size at the reset edge).
     - the frame and the model bench timed at tt with sixteen drawn pixels (Runs outside CI); CI time in the
       README
   * - 40
     - Single-column DRC and LVS passed while the row lines stopped at the steering gate and the integrator's
       deep n-well sat 1.0 um from the cell's edge, so abutted columns would leave every row open and break the
       4.5 um well spacing.
     - array-level opens and spacing errors pass every check
     - ROW and ROW_B cross each pixel from edge to edge, every well keeps half its spacing from each edge (the
       deep n-well 3.865 um), and the check cell column_array holds three columns at the pitch, the middle
       one's circuits at the far end.
     - DRC and LVS of column_array in the core configuration, against circuits/column_array.spice
