SCI column readout
==================

The column readout turns the photocurrents of one column of an infrared focal-plane array into sampled
voltages, one row at a time. Every pixel holds its detector at the set point VCOM with a share-buffered
direct-injection (SBDI) loop that runs all the time, and a cascode mirror copies the detector current ten
times. The copy always flows. A complementary steering pair sends it onto the column line COL while the row is
selected and onto a dump line held at COL's level otherwise, so the mirror never sees a transient. The
selected row discharges a shared 2 pF integrator (4 pF with CAP4P) for exactly 2 us. A clamp-capacitor CDS
stage then removes the reset level, and a dynamically discharged follower drives the result into a 2 pF
sampler within 400 ns. OUT falls as the detector current rises.

The circuit is built on SKY130 for 1.62 to 1.98 V and -40 to 85 C. The structure follows the
switch-current integration readout of "A New Cryogenic CMOS Readout Structure for Infrared Focal Plane Array"
(section II), scaled to a 1.8 V process, with true CDS order and current steering.

Block diagram
-------------

::

    detector (bench)     pixel x16                               column, once
    I_det||20M||2p  +------------------------------+  COL  +---------------------------------------------+
     DET ---------->| MP1 -> mirror x10 -+- ROW ----|------>| Miso (ISO) -> INT (2p | 4p) -> DNW NMOS SF |
                    |  ^ MPi/MNl         +- ROW_B --|-> DUMP (held at COL level)  ^ VRST reset          |
                    +--|-----|---------------------+       | SFOUT -> Cclamp -> CL -> PMOS SF            |
      COMS, COMG, VNW <+-----+-> column half                |  -> PFOUT -> DNW NMOS buffer + DISCH -> OUT --> 2 pF sampler
                                                            +---------------------------------------------+
    sequencer (40 MHz) -> kit buffers and inverters -> ROW/ROW_B[15:0], RESET_B, CLAMP, ISO, DISCH, SAMPLE

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Function
   * - pixel
     - circuits/pixel.spice
     - SBDI input device MP1 with its half of the shared amplifier (MPi, MNl) and a 53 fF Miller capacitor
       across it, cascode mirror with one input and ten output units, steering pair to COL or DUMP
   * - column_half
     - circuits/column_half.spice
     - the amplifier's shared half: tail into COMS, MPiL at VCOM, diode MNlL on COMG, well bias VNW
   * - integrator
     - circuits/integrator.spice
     - isolation device Miso with its break-before-make gate drive, COL holder, 2 pF and switched 2 pF MIM
       capacitors, PMOS reset to VRST, DUMP holder, NMOS follower in deep n-well
   * - cds
     - circuits/cds.spice
     - 1 pF clamp capacitor, clamp switch, PMOS follower, and the clamp level made from follower replicas so
       that OUT's dark level sits at VCLAMP at every corner
   * - outbuf
     - circuits/outbuf.spice
     - NMOS follower in deep n-well into OUT, discharge device, holding sink
   * - bias
     - circuits/bias.spice
     - VBN, VBP, the mirror cascode VCASC and the isolation gate VISO, all from IBIAS
   * - sequencer
     - rtl/sequencer.sv
     - row timing at 40 MHz, 100 cycles a row, 16 rows a frame

Drawn column
------------

The column core (the column half, all sixteen pixels and the integrator) is drawn by tools/draw_core.py. The
pixel sits under its detector, so the array's pitch is the pixel's width. Each pixel is a 30 by 30 um cell with
the detector's bump pad (10 by 10 um on met5, DET) over its amplifier, its mirror in three rows of six units with
a dummy at both ends of each row, the MIRIN capacitor over the mirror and the Miller capacitor beside the
amplifier's well, and the seven column buses
(COL, DUMP, COMS, COMG, VNW, VCASC, VSS) on met3 from its bottom edge to its top edge. ROW and ROW_B cross the
pixel on met2 from edge to edge, so the row lines of neighbouring columns join by abutment. The column half and
the integrator sit at one end of the pixel stack in a slot of two pitches (60 um), and every well keeps half its
spacing rule from each edge of its cell (the integrator's deep n-well 3.865 um), so any neighbour that keeps the
same margins is legal.

The supported arrangement is a row of columns at the 30 um pitch whose circuits alternate between the two ends
of the array: column k's pixels take x from 30k to 30k + 30 um, and its circuits x from 30k to 30k + 60 um at its
own end. The check cell column_array holds three columns arranged so, the middle one with its circuits at the far
end, with the row lines and VSS shared; it passes DRC and LVS against circuits/column_array.spice in the core
configuration. Every layer of a cell stays inside its slot except the p+ implant of its VSS ring, which reaches
0.125 um past the edges and overlaps the neighbour's, so the dimensions below leave implants out. The CDS stage, the output buffer and the bias block are not drawn yet and are simulated as
schematics.

.. pitch start

.. Generated by tools/datasheet.py from the CI run of commit 784ecef; do not edit by hand.

Drawn dimensions from build/gds of the CI run of commit 784ecef, implants left out:

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
   * - pixel, the array's pitch
     - 30 um
     - 30 um
   * - column circuits: column half and integrator
     - 60 um
     - 131.82 um
   * - column_core: sixteen pixels and the column circuits
     - 60 um
     - 611.82 um
   * - column_array: three columns, the middle one with its circuits at the far end
     - 120 um
     - 743.64 um

.. pitch end

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level or load
     - Function
   * - DET0 to DET15
     - in
     - held at VCOM by the pixel
     - detector anodes; the detector current flows into the pin
   * - ROW0 to ROW15, ROW_B0 to ROW_B15
     - in
     - VSS or VDD, one pair a row
     - row select (high) and its complement, from one kit buffer and one kit inverter each
   * - RESET_B
     - in
     - VSS or VDD, active low
     - resets INT to VRST
   * - CLAMP
     - in
     - VSS or VDD, active high
     - clamps the CDS node to the clamp level
   * - ISO
     - in
     - VSS or VDD, active high
     - joins COL to INT through Miso while the row integrates
   * - DISCH
     - in
     - VSS or VDD, active high
     - empties OUT and the sampler before the follower charges them
   * - CAP4P
     - in
     - VSS or VDD, static
     - high selects 4 pF of integration capacitance
   * - VCOM
     - in
     - 0.7 to 1.0 V
     - detector set point
   * - VRST
     - in
     - 1.4 V
     - integrator reset level
   * - VCLAMP
     - in
     - 0.72 V
     - OUT's dark level
   * - IBIAS
     - in
     - 1 uA into the pin
     - reference current for every bias of the column
   * - OUT
     - out
     - 2 pF sampler (kit NMOS switch)
     - the column's output, falling with detector current
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - analog blocks and kit drivers

The benches feed VCOM, VRST and VCLAMP through 1 kOhm and every gate through a kit driver.

Row timing
----------

The sequencer runs from a 40 MHz clock, 100 cycles a row and 16 rows a frame, which gives a 400 kHz row rate.
CDS is taken in true order: the clamp releases after the reset, so reset kTC, reset charge injection and the
follower offset cancel. While rst_n is low the sequencer holds RESET, CLAMP and SAMPLE asserted, ISO low and
every row on the dump. INT, CL and the sampler then have DC paths through their switches, and COL through its
holder, so the first row after a reset starts exactly as every other row does.

Whenever ISO is low, COL is held at its level for a 5 nA row (the source of a twenty-unit replica of Miso on
VISO), so a row starts from the same COL whatever the row before it read. The Miso gate is switched in
non-overlapping phases: at a row start the holder and the gate's pull-down open before the pass gate from VISO
closes, and at the row end the pass gate opens first. VISO is therefore never shorted, and it recovers from
the Miso gate's own charge before the clamp releases.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Time
     - Event
   * - 0
     - 0 ns
     - ROW[k] rises and ROW_B[k] falls, ISO rises, RESET_B falls
   * - 1
     - 25 ns
     - CLAMP rises, once SFOUT is back near its reset level
   * - 2
     - 50 ns
     - RESET_B rises
   * - 3
     - 75 ns
     - CLAMP falls, and integration starts with the reference on the clamp capacitor
   * - 83
     - 2075 ns
     - ROW[k] falls, ROW_B[k] rises and ISO falls, so integration ends after exactly 2.000 us; DISCH and
       SAMPLE rise
   * - 84
     - 2100 ns
     - DISCH falls, and the follower charges OUT and the sampler from near 0 V
   * - 99
     - 2475 ns
     - SAMPLE falls, 400 ns after integration ends

The first frames after power-up are not valid. The loop can only pull DET down, so a DET that starts below VCOM
rises on its own detector current, which takes longer for a larger detector and a smaller current. Hold the
sequencer in reset, or discard frames, until every DET has settled at VCOM.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Detector set point VCOM
     - 0.7 to 1.0 V
   * - Detector current
     - 5 to 50 nA
   * - Detector capacitance
     - 0.5 to 10 pF (the benches use 2 pF with a 20 MOhm shunt)
   * - Integration
     - 2 us in a 2.5 us row
   * - Output load
     - 2 pF sampler

Above 50 nA, INT and COL run down towards VSS and the next reset restores INT. The row read after an over-range
row can be off by more than the image-lag row allows: at ff_hot a 5 nA row after a 500 nA row read 0.67% of full
scale off (extracted core at commit efdbe9e, Runs outside CI, Over-range recovery).

Results
-------

.. results start

.. Generated by tools/datasheet.py from the CI run of commit 784ecef; do not edit by hand.

Every figure below is from the CI run of commit 784ecef, unless a cell names another run. The worst figure is the one
nearest its limit over the corners and conditions that the row names, and the margin is its distance
from that limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, schematic
     - tt, extracted core
     - Worst over corners
     - Mismatch
     - Margin
     - Status
   * - bias_stability: Detector bias change from 5 to 50 nA
     - at most 3 mV
     - 1.69 mV
     - no drawn block
     - 1.9 mV (ss_cold vcom=0.7, schematic)
     -
     - 1.1 mV
     - met
   * - bias_spread: Pixel bias offset from the set point, mean and 3 sigma, untrimmed
     - at least -40 and at most 40 mV
     - samples only
     - no drawn block
     - 10.9 mV (tt, 3sigma of 50 samples, schematic)
     - -6.11 mV to 10.9 mV (3sigma, 50 samples)
     - 29.1 mV
     - met
   * - loop_stability: SBDI loop phase margin, worse of 5 and 50 nA
     - at least 45 deg
     - 55.5 deg
     - no drawn block
     - 54.5 deg (ss_cold vcom=1.0, schematic)
     -
     - 9.45 deg
     - met
   * - mirror_spread: Mirror gain sigma over mean, untrimmed
     - at most 0.05
     - samples only
     - no drawn block
     - 0.0241 (tt, sigma/mean of 50 samples, schematic)
     - 0.0241 to 0.0241 (sigma/mean, 50 samples)
     - 0.0259
     - met
   * - function_typical: 16-pixel frame at typical: output change for 50 nA
     - at least 0.3 V
     - 0.475 V (schematic run at tt, make datasheet at commit a30adb3)
     - 0.45 V
     - 0.45 V (tt, extracted core)
     -
     - 0.15 V
     - met
   * - function: 16-pixel frame: output change for 50 nA
     - at least 0.3 V
     - 0.475 V (schematic run at tt, make datasheet at commit a30adb3)
     - 0.45 V
     - 0.404 V (ss_cold, extracted core)
     -
     - 0.104 V
     - met
   * - inl: Integral nonlinearity from 5 to 50 nA, share of full scale
     - at most 1 %
     - 0.0842 % (schematic run at tt, make datasheet at commit a30adb3)
     - 0.146 %
     - 0.176 % (ff_hot, extracted core)
     -
     - 0.824 %
     - met
   * - power: Column power at a 400 kHz row rate
     - at most 120 uW
     - 100 uW (schematic run at tt, make datasheet at commit a30adb3)
     - 100 uW
     - 100 uW (tt, extracted core)
     -
     - 19.8 uW
     - met
   * - four_pf (stretch): 4 pF setting: output change for 50 nA
     - at least 0.15 V
     - 0.238 V (schematic run at tt, make datasheet at commit a30adb3)
     - 0.226 V
     - 0.226 V (tt cap4p=1, extracted core)
     -
     - 0.0763 V
     - met
   * - settling: Output error 400 ns after a 0.5 V step into 2 pF
     - at most 2 mV
     - 0.0078 mV (schematic run at tt, make datasheet at commit a30adb3)
     - 0.0043 mV
     - 0.0434 mV (ss_cold, extracted core)
     -
     - 1.96 mV
     - met
   * - noise: Input-referred noise at 50 nA and 2 us
     - at most 1500 e-
     - 1209 e-
     - no drawn block
     - 1209 e- (tt, schematic)
     -
     - 291 e-
     - met
   * - model_agreement: Model against transistors, share of full scale
     - at most 1 %
     -
     - 0.303 % (model against the extracted core)
     - 0.303 % (tt, model)
     -
     - 0.697 %
     - met
   * - dynamic_range (stretch): Full scale over the noise floor at 5 nA, from the model
     - at least 60 dB
     -
     - 60.8 dB (model; noise floor from schematic cells)
     - 60.8 dB (tt, model; noise floor from schematic cells)
     -
     - 0.829 dB
     - met
   * - sequencer_bench: Self-checking testbench mismatches against the reference model
     - at most 0
     - 0 (logic)
     - logic, no netlist
     - 0 (one logic run, Icarus)
     -
     - 0
     - met
   * - sequencer_coverage: Rows compared cycle by cycle
     - at least 32
     - 63 (logic)
     - logic, no netlist
     - 63 (one logic run, Icarus)
     -
     - 31
     - met
   * - sequencer_reset: Outputs unknown after reset in Icarus
     - at most 0
     - 0 (logic)
     - logic, no netlist
     - 0 (one logic run, Icarus)
     -
     - 0
     - met
   * - sequencer_slack: Worst setup or hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.244 ns (logic)
     - logic, no netlist
     - 0.244 ns (slow and fast Liberty corners, OpenROAD and OpenSTA)
     -
     - 0.244 ns
     - met
   * - sequencer_routing: Routing and antenna violations after detailed routing
     - at most 0
     - 0 (logic)
     - logic, no netlist
     - 0 (slow and fast Liberty corners, OpenROAD and OpenSTA)
     -
     - 0
     - met
   * - loop_common_mode: SBDI loop phase margin with all sixteen pixels at 50 nA moving together
     - at least 45 deg
     - 56 deg
     - no drawn block
     - 56 deg (tt vcom=1.0, schematic)
     -
     - 11 deg
     - met
   * - lag_pct: Image lag: a 5 nA row after a 50 nA row, and the first row after a 10 us reset, share of full scale
     - at most 0.2 %
     - 0.0141 % (schematic run at tt, make datasheet at commit a30adb3)
     - 0.016 %
     - 0.0522 % (ff_hot, extracted core)
     -
     - 0.148 %
     - met
   * - viso_settling: Isolation gate level VISO at CLAMP fall against its level before the row, worst row of the lag bench
     - at most 1 mV
     - 0.425 mV (schematic run at tt, make datasheet at commit a30adb3)
     - 0.193 mV
     - 0.215 mV (ff_hot, extracted core)
     -
     - 0.785 mV
     - met
   * - loop_mismatch: SBDI loop phase margin over 20 mismatch samples at ss_cold and VCOM 1.0 V, every sample
     - at least 45 deg
     - samples only
     - no drawn block
     - 50.7 deg (ss_cold vcom=1.0 sample 2, schematic)
     - 50.7 deg to 56.5 deg (every sample, 20 samples)
     - 5.66 deg
     - met
   * - loop_common_mode_mismatch: SBDI loop phase margin with all sixteen pixels at 50 nA moving together, over 20 mismatch samples at ss_cold and VCOM 1.0 V, every sample
     - at least 45 deg
     - samples only
     - no drawn block
     - 51.3 deg (ss_cold vcom=1.0 sample 10, schematic)
     - 51.3 deg to 59.9 deg (every sample, 20 samples)
     - 6.29 deg
     - met
   * - core_inl: Integral nonlinearity of the drawn core's four pixels from 5 to 50 nA, share of full scale, extracted
     - at most 1 %
     - 0.0547 % (schematic run at tt, make datasheet at commit a30adb3)
     - 0.0972 %
     - 0.12 % (ff_hot, extracted core)
     -
     - 0.88 %
     - met

.. results end

Image lag and loop margins
--------------------------

A reading must not depend on the row before it. The lag bench reads drawn pixel 1 at 5 nA after pixel 0 at
5 nA and after pixel 0 at 50 nA, and drawn pixel 0 at 5 nA as the first row after a 10 us reset against the same
pixel in the next frame, after a 5 nA row. lag_pct is the larger of the two differences as a share of full
scale, on the extracted core. The same runs give viso_settling, VISO at the clamp release against its level
before the row. The SBDI loop's margins come from the loop bench on the schematic pixel, with the drawn pixel's
wiring on the amplifier output. The table gives the worst figure at each corner and the condition where it
occurs:

.. margins start

.. Generated by tools/datasheet.py from the CI run of commit 784ecef; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - loop_stability
     - at least 45 deg
     - 55.5 deg (vcom=1.0)
     - 54.5 deg (vcom=1.0)
     - 56.9 deg (vcom=1.0)
   * - loop_common_mode
     - at least 45 deg
     - 56 deg (vcom=1.0)
     - 56 deg (vcom=1.0)
     - 56.5 deg (vcom=1.0)
   * - lag_pct
     - at most 0.2 %
     - 0.016 %
     - 0.0221 %
     - 0.0522 %
   * - viso_settling
     - at most 1 mV
     - 0.193 mV
     - 0.181 mV
     - 0.215 mV
   * - loop_mismatch
     - at least 45 deg
     - not a corner of the row
     - 50.7 deg (vcom=1.0 sample 2)
     - not a corner of the row
   * - loop_common_mode_mismatch
     - at least 45 deg
     - not a corner of the row
     - 51.3 deg (vcom=1.0 sample 10)
     - not a corner of the row

.. margins end

What remains of the lag is mostly the first follower's sink, which couples SFOUT's reset step into VBN, and
pixel 0's own current on DUMP during the next row (Design failures, Image lag). The frame's INL is read in
alternating low and high order, so it includes whatever lag is left. The model carries it as its previous-row
term (Model).

The column supports detectors from 0.5 to 10 pF. The loop holds its margin over that range because the pixel's
Miller capacitor from the amplifier output to DET splits the detector node's pole from the amplifier's. `make
detector-range` ran the loop bench at commit a30adb3 (schematic pixel and column half with the drawn pixel's
wiring on GATE; the earlier run at commit bbce382 is recorded in Runs outside CI, Detector capacitance). Each
cell gives the lesser phase_margin_deg and common_mode_deg in degrees over the two VCOM ends:

.. list-table::
   :header-rows: 1

   * - Detector capacitance
     - tt
     - ss_cold
     - ff_hot
   * - 0.5 pF
     - 67.7 and 71.4
     - 67.0 and 72.1
     - 67.9 and 70.6
   * - 1 pF
     - 60.8 and 62.7
     - 60.0 and 63.3
     - 61.4 and 62.4
   * - 2 pF
     - 55.5 and 56.0
     - 54.5 and 56.0
     - 56.9 and 56.5
   * - 5 pF
     - 54.5 and 53.9
     - 52.8 and 52.9
     - 57.4 and 56.2
   * - 10 pF
     - 59.1 and 58.3
     - 56.8 and 56.4
     - 62.9 and 61.7

A detector outside that range has not been run.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the noise figure is an
estimate from .noise on the schematic. It is taken after CDS and given in electrons rms at the detector,
electronics only. The noise bench runs the pixel path with the row selected at 50 nA and INT held mid-swing, and
the readout chain with the row closed and the sampler on. Each source is weighted by the way CDS samples it and
taken as a charge on INT (a voltage at the sampler is divided by the chain's gain from INT and multiplied by the
integration capacitance), which the mirror gain of ten refers to the detector:

- A current into INT is integrated over the 2 us window. Its density S(f) gives a charge variance equal to the
  integral of S(f) sin^2(pi f T)/(pi f)^2 over frequency, with T = 2 us, so white noise counts over a
  bandwidth of 1/(2T).
- A voltage ahead of the clamp reaches the sampler twice, once through the level held on the clamp capacitor at
  the clamp release and once at the end of the row, and CDS subtracts the two. Its density is weighted by
  4 sin^2(pi f T), with T the time between the two samples, so its drift below 1/T cancels and its white noise
  counts twice.
- The clamp stage counts once. Its noise is held across the clamp capacitor at the instant the clamp opens.
- A source after the clamp counts once, as its noise at the sampler when SAMPLE falls.

.. list-table::
   :header-rows: 1

   * - Source
     - What it is
     - Weighted as
   * - amplifier
     - the SBDI loop on the detector node: MP1, the pixel's pair and load, and the column half (tail, MPiL,
       MNlL, well bias), whose voltage noise the detector capacitance turns into current and the mirror's
       input pole band-limits
     - a current into INT
   * - mirror
     - the cascode mirror's input unit, its ten output units and their cascodes, the steering pair and the
       ROW and ROW_B drivers, white and flicker
     - a current into INT
   * - column
     - Miso and its gate logic, the COL and DUMP holders, the reset switch, the fifteen unselected pixels and
       the ISO, RESET_B and CAP4P drivers
     - a current into INT
   * - bias
     - the bias block (VBN, VBP, VCASC, VISO) and the source resistors of the VCOM, VRST and VCLAMP pins
     - as the sources that each line feeds
   * - integrator
     - the integrator's NMOS follower and its sink, at SFOUT
     - a voltage ahead of the clamp
   * - clamp
     - the cds block: the clamp switch, the clamp level VCL with its replicas, the PMOS follower, and the
       CLAMP driver
     - once, at the clamp instant, or at the sampler for the follower
   * - output
     - the output buffer with its discharge and holding devices, the sampler switch, and the DISCH and SAMPLE
       drivers
     - once, at the sampler

ngspice gives each device's own contribution to a .noise output, so the bench writes one spectrum a device and
noise_post groups them by instance path; a device that falls in no source, or in two, stops the figure. A
voltage ahead of the clamp is held across the clamp capacitor at the release and sampled again when SAMPLE
falls, 2.4 us later, since the first follower keeps moving the sampler after INT is frozen. Each of the two
samples takes its own spectrum, because the sampler band-limits the follower more than the clamp does, and the
pair reduces to the 4 sin^2(pi f T) weighting where the two are equal. The bench also prints the integrator line
and the total differenced over the 2 us to the end of integration (integrator_electrons_2us, electrons_2us).

The bench gives the CDS stage and the output buffer a bias block of their own, so that the noise that VBN
carries past the clamp can be told apart from the noise it carries through the first follower. The estimate
takes a device seen in more than one run as uncorrelated between them, because .noise gives no phase. The bench
also prints the total with each device's figures from its runs added in amplitude instead, which bounds any
such correlation (electrons_worst_correlation, 1340 e- at tt in the CI run of commit 784ecef, schematic).

At the 30 um pitch the mirror's units are 10 um2 and a 0.45 pF MIM on MIRIN keeps the mirror's pole, which
band-limits the amplifier noise, near its place with the larger units. Against the noise budget of the
architecture's section The column at an array pitch (650 e- for the amplifier, 900 e- for the mirror), the CI
run of commit 784ecef gives 598 and 922 e- on the schematic, and 404 e- for the bias block, which that budget does
not list.

The total is the root-sum-square of the seven sources, and the noise row reads it. tools/datasheet.py writes
the figures from the noise run of the sign-off run that the results name, and stops when a source is missing,
printed twice or does not add up to the total:

.. noise start

.. Generated by tools/datasheet.py from the CI run of commit 784ecef; do not edit by hand.

Noise at tt from the CI run of commit 784ecef, schematic, in electrons rms at the detector:

.. list-table::
   :header-rows: 1

   * - Source
     - Electrons
     - Share of the variance
   * - amplifier
     - 598
     - 24.5 %
   * - mirror
     - 922
     - 58.2 %
   * - column
     - 29
     - 0.1 %
   * - bias
     - 404
     - 11.2 %
   * - integrator
     - 175
     - 2.1 %
   * - clamp
     - 211
     - 3.1 %
   * - output
     - 116
     - 0.9 %
   * - total
     - 1209
     - 100 %

The bench gives the pixel path 1101 e- and the readout chain 499 e- of this total.

.. noise end

Model
-----

readout/model.py predicts a reading from block runs at one corner. A reading is the dark level minus the chain's
transfer of the fall of INT, and that fall is the mirrored charge plus the row switches' charge on the integration
capacitance, with a lag term for the follower at the clamp release. A previous-row term moves a reading by a share
p of the difference between the previous row's fall of INT and its own, so it is zero when a row follows a row of
its own current. p is fitted from one block run of a drawn pixel read at 5 nA after a 5 nA row and again after a
50 nA row, and the reference's readings are each predicted after the row that precedes them. The model bench fits
it at tt and compares it with its own transistor reference, eight real pixels read at currents that the fit never
saw, which gives model_agreement. `make linearity` uses it for the transfer and INL over 46 currents at each
corner. The dynamic range divides the model's full scale by a noise floor at 5 nA from the model's own noise deck,
which simulates the schematic pixel, column half and integrator, so its label reads 'model; noise floor from
schematic cells'.

Curves
------

The frame at typical, on the extracted core, with the sampler's held levels (tools/datasheet.py, from the
frame run named above):

.. image:: frame.png

Transfer and INL against detector current at the three corners, from the model over 46 currents
(`make linearity`, recorded in Runs outside CI):

.. image:: linearity.png

Noise spectra at typical from the noise bench's .noise runs on the schematic (tools/datasheet.py, from the
noise run named above). The pixel's current noise is referred to the detector through the mirror gain of ten:

.. image:: noise.png

The drawn column on its side, with one pixel enlarged four times and the column circuits twice below it
(tools/plot_layout.py from tools/draw_core.py's GDS):

.. image:: core_layout.png
