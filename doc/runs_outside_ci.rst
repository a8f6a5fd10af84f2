Runs outside CI
===============

These runs are made once, by hand, outside CI. Each names its command; every figure here is from the
schematic unless the entry says otherwise.

Detector capacitance
--------------------

The SBDI loop's first pole is the detector node itself, so its margin depends on the detector's capacitance as
well as on the pixel. The pixel's Miller capacitor from GATE to DET (53 fF at tt) splits that pole from the
amplifier output's, which keeps the margin between 54 and 72 degrees over a twentyfold range of detectors. The
detector fixture takes its capacitance as a parameter (cdet, 2 pF in every bench unless a run sets it), and
`make detector-range` sweeps it at the three sign-off corners and both VCOM ends:

`signoff sim signoff/readout.toml loop --corner tt,ss_cold,ff_hot --at vcom=0.7,1.0 --at cdet=0.5p,1p,2p,5p,10p
--samples 0 -j 2`

It ran at commit 15c6d54 in 4 min 39 s, and again at commit bbce382, after the COL holder and the new
reset state were merged, with the same figures to 0.1 degree. The loop bench simulates the schematic pixel and column half, with
the drawn pixel's wiring on GATE taken from the core's extraction at that commit. Each cell gives
phase_margin_deg and common_mode_deg in degrees at the worse VCOM end, which was 1.0 V in every case. Both
rows ask at least 45 degrees.

.. list-table::
   :header-rows: 1

   * - Detector capacitance
     - tt
     - ss_cold
     - ff_hot
   * - 0.5 pF
     - 69.0 and 70.9
     - 68.8 and 71.9
     - 68.9 and 69.9
   * - 1 pF
     - 62.3 and 62.8
     - 62.1 and 63.8
     - 62.5 and 62.1
   * - 2 pF
     - 57.2 and 56.6
     - 56.7 and 57.0
     - 58.2 and 56.8
   * - 5 pF
     - 56.5 and 55.2
     - 55.3 and 54.6
     - 58.9 and 57.1
   * - 10 pF
     - 61.2 and 59.9
     - 59.4 and 58.6
     - 64.4 and 62.9

The margin is least between 2 and 5 pF. Below that the capacitor carries the compensation, and above it DET's
own pole takes over again while the capacitor only loads GATE. Before the capacitor, the same sweep at ss_cold
and VCOM 1.0 V ran from 32.3 degrees at 0.5 pF to 72.9 at 10 pF, and gave 33.5 at tt and 35.9 at ff_hot for
0.5 pF (scratch run on branch loop, commit 73eee2f with the detector parameter added). The crossing
ss_passives_low has the smallest capacitor with the slow devices, and there the sweep at VCOM 1.0 V gave at
least 54.1 and 54.2 degrees (`signoff sim benches/crossings.toml loop --corner ss_passives_low --at vcom=1.0
--at cdet=0.5p,1p,2p,5p,10p --samples 0`, commit 15c6d54).

With the bench's 2 pF detector, the same run gives the rows loop_stability and loop_common_mode at both VCOM
ends:

.. list-table::
   :header-rows: 1

   * - Corner
     - VCOM 0.7 V
     - VCOM 1.0 V
   * - tt
     - 60.6 and 59.6
     - 57.2 and 56.6
   * - ss_cold
     - 69.8 and 67.8
     - 56.7 and 57.0
   * - ff_hot
     - 59.9 and 58.3
     - 58.2 and 56.8

Before the capacitor, the least of these was 45.8 and 46.2 degrees at ss_cold and VCOM 1.0 V.

Mismatch moves GATE's level and MP1's transconductance. The rows loop_mismatch and loop_common_mode_mismatch run
20 samples at ss_cold and VCOM 1.0 V, where the margin was least before the capacitor (`signoff sim
signoff/readout.toml loop --corner ss_cold --at vcom=1.0 --samples 20 -j 2`, commit 15c6d54, 3 min 3 s). Over
the samples, phase_margin_deg ran from 52.3 to 59.1 degrees (sigma 1.7) and common_mode_deg from 54.9 to 58.7
degrees (sigma 1.3), so every sample holds 45 degrees. In the CI run of commit 1ee833a the same rows ran from
53.0 to 58.8 and from 54.3 to 59.5 degrees. Before the capacitor, the design review of the signed-off
column found 43.0 to 48.2 degrees there (run at commit c04ad18), with six samples under 45.

Crossings
---------

The sign-off corners put slow process with low supply and cold, and fast process with high supply and hot.
The crossings below take each block's shortest bench where the specification's ranges allow other mixes.
Slow and cold (ss, 1.62 V, -40 C) is the sign-off corner ss_cold itself. The other three are corners of
benches/crossings.toml, which includes the readout configuration and adds only the corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

Pixel and column half
~~~~~~~~~~~~~~~~~~~~~

Commands: `signoff sim benches/crossings.toml bias --corner ff_low_supply,ss_passives_low,ff_passives_high
--at vcom=0.7,1.0`, the same for loop with --samples 0, and the same without --at for spread and mirror (50
samples each), all at commit bbce382. The bias and loop figures are those of commit 15c6d54 to the last digit
shown; spread and mirror moved slightly with the holder's new bench timing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - bias.delta_mv, worse VCOM end
     - at most 3 mV
     - 2.19 (1.0 V)
     - 2.19 (0.7 V)
     - 1.87 (0.7 V)
   * - loop.phase_margin_deg, worse VCOM end
     - at least 45 deg
     - 58.8 (1.0 V)
     - 54.1 (1.0 V)
     - 60.8 (1.0 V)
   * - loop.common_mode_deg, worse VCOM end
     - at least 45 deg
     - 57.8 (0.7 V)
     - 54.4 (1.0 V)
     - 59.6 (1.0 V)
   * - spread.offset_mv, mean and 3 sigma
     - within 40 mV
     - -10.3 to 6.4
     - -1.9 to 15.9
     - -9.0 to 7.3
   * - mirror.gain, sigma over mean
     - at most 5%
     - 1.19%
     - 1.75%
     - 1.19%

No pixel figure leaves its limit at a crossing. The pixel's compensation capacitor is the only resistor or
capacitor of the kit in the pixel and column half, so ss_passives_low gives the same bias figures as ss_cold and
a loop margin 2.7 degrees lower, because cap low makes that capacitor about a quarter smaller than cap high. The
loop figures include the drawn pixel's wiring on the amplifier output, which the loop bench carries.

Integration stage, readout chain and drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commands: `signoff sim benches/crossings.toml settle lag --corner ff_low_supply,ss_passives_low,ff_passives_high
--samples 0` and `signoff sim benches/core_crossings.toml core` at the same corners, both at commit ce50da0.
benches/core_crossings.toml adds the same three corners to the core configuration. The three benches simulate
the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - settle.error_mv
     - at most 2 mV
     - 0.106
     - 0.001
     - 0.038
   * - sampler step of the 5 nA row
     - at least 0.5 V
     - 0.630 V
     - 0.649 V
     - 0.632 V
   * - core.inl_pct
     - at most 1%
     - 0.222
     - 0.150
     - 0.249
   * - lag.lag_pct
     - at most 0.2%
     - 0.078
     - 0.021
     - 0.007
   * - lag.viso_error_mv
     - at most 1 mV
     - 0.53
     - 0.37
     - 0.34

The lag at ff_low_supply is the first row after a reset, which reads 0.39 mV higher than the same pixel in
the next frame; a 5 nA row after a 50 nA row reads 0.24 mV low there. With the VISO replica at 2 uA (commit
bbce382) the same run gave 1.02 mV of VISO error at ff_low_supply, over the viso_settling row's 1 mV, which is
why the replica now runs at 3 uA. The faster replica took the lag there from 0.047% to 0.078%, mostly in the
first row after a reset, which stays inside the lag row's 0.2%; the cause of that shift has not been traced.

The 4 pF setting
~~~~~~~~~~~~~~~~

Command: `signoff sim signoff/readout.toml frame --corner ss_cold,ff_hot --at cap4p=1 --samples 0`, on the
extracted core, at commit ce50da0.
Full scale halves with the second capacitor, as it should, and the frame stays linear.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - frame.full_scale_v (the stretch row four_pf asks at least 0.15 V at tt)
     - 0.203 V
     - 0.254 V
   * - frame.inl_pct
     - 0.38%
     - 0.33%

Start from a wrong state
------------------------

Every transient bench checks, before the first integration, that each DET lies within 70 mV of VCOM and has
moved less than 0.5 mV over the preceding 0.5 us, and prints no figure otherwise. To show that the check still
catches a bad start, `make wrong-start` copies the bias bench with `uic` on both transient runs and runs it at
tt with VCOM at 0.7 and 1.0 V. The commit of this run was not recorded. Its figures were first committed in
2d0033d, together with the start check and the make target, and this record has not changed since, so they
show the pixel and column half of that commit's time, before the Miller capacitor and the COL holder.

.. list-table::
   :header-rows: 1

   * - VCOM
     - Worst DET error
     - Worst DET drift over 0.5 us
     - delta_mv
   * - 0.7 V
     - 21.3 mV
     - 67.1 mV
     - not printed
   * - 1.0 V
     - 57.8 mV
     - 92.6 mV
     - not printed

With uic every capacitor starts uncharged, so DET starts at DETCOM (which is VCOM) while the amplifier, the
mirror and the column lines start from zero. DET is then pulled away as the loop comes up, and it is still
moving when the first row opens. At VCOM 0.7 V the error alone stays inside the 70 mV window, so it is the
drift test that voids that run. The same bench from its operating point reads a drift of 0 mV and an error of
at most 10.6 mV over both VCOM ends and the three corners (`signoff sim signoff/readout.toml bias --corner
tt,ss_cold,ff_hot`, commit not recorded, first committed in 2d0033d with the run above).

Linearity from the model
------------------------

Command: `make linearity FRAME_RUN=... FRAME_LABEL=...` with the readout folder of the CI run of commit 784ecef,
at commit 85b5ab3 (the same circuits), with the fit's three corners run at once. It fits the model from its own
block runs at tt, ss_cold and ff_hot (the model bench without its transistor reference) and evaluates it at 46
currents from 5 to 50 nA for a drawn pixel, in steady order (each current after a row of its own) and in
alternating low and high order with the previous-row term, and at the frame bench's sixteen drawn pixels and
currents in the frame's own order. It wrote doc/linearity.png and doc/linearity.txt. Every figure in this
section comes from the model, and the noise floor from the model's noise deck on the schematic pixel, column
half and integrator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - INL, steady
     - INL, alternating
     - INL, frame's rows
     - Previous-row term
     - Noise floor at 5 nA
     - Dynamic range
   * - tt
     - 0.452 V
     - 0.076%
     - 0.077%
     - 0.071%
     - 0.006 mV
     - 567 e-
     - 60.8 dB
   * - ss_cold
     - 0.406 V
     - 0.055%
     - 0.072%
     - 0.065%
     - 0.142 mV
     - 562 e-
     - 60.9 dB
   * - ff_hot
     - 0.506 V
     - 0.081%
     - 0.069%
     - 0.062%
     - -0.137 mV
     - 543 e-
     - 61.2 dB

The previous-row term is the change of a drawn 5 nA reading after a 50 nA row against one after a 5 nA row. It
is small at every corner, so the alternating order moves the model's INL by at most 0.017% of full scale. The
frame's own INL on the transistors is higher (0.146% at tt on the extracted column in the CI run of commit
784ecef, 2.0 times the model's figure for the same rows), and the model does not account for the difference.

The record of commit 9b14187, with the 92 um pixel and a frame of four drawn and twelve schematic pixels, gave
INL in steady order of 0.114, 0.087 and 0.135% and noise floors of 562, 554 and 538 e- at tt, ss_cold and ff_hot,
and the frame's rows 0.145% at tt against 0.295% on the transistors (CI run of commit 1ee833a). In the frame
bench at tt (a run at commit dad1829 with uncommitted changes to the model and its tools only), drawn pixels 0
and 3 then read 0.6 to 1.0 mV below the model and carried most of that INL, while the model fitted one row
charge for all four drawn pixels from pixel 0 alone.

The first fit used a quadratic in ln I for the mirror gain and missed the ss_cold block runs by 0.3%, which the
shunt-current term now carries (Design failures, Model). The record of commit 43c63e2, before the previous-row
term and the noise estimate after CDS, gave a noise floor of 576, 578 and 544 e- and INL in steady order of
0.096, 0.087 and 0.157% at tt, ss_cold and ff_hot.

Column at an array pitch
------------------------

The crossings above ran with the 92 um pixel. The pixel of the 30 um pitch was sized on the one-pixel benches at
the three sign-off corners and at seven crossings: the three above and four skewed ones, slow n with fast p (sf)
and fast n with slow p (fs), each at 1.62 V and -40 C with resistors and capacitors high (sf_cold, fs_cold) and
at 1.98 V and 85 C with them low (sf_hot, fs_hot). benches/crossings.toml and benches/core_crossings.toml hold
all seven.

Pixel on the schematic
~~~~~~~~~~~~~~~~~~~~~~

Commands: `signoff sim signoff/readout.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` for bias, loop and
noise, the same without --samples for spread and mirror (50 samples each), loop with `--corner ss_cold --samples
20 --at vcom=1.0` for the mismatch rows, and `signoff sim benches/crossings.toml bias loop --corner CROSSING
--samples 0` at each crossing, all on the pixel of commit b654211.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - bias.delta_mv, VCOM 0.7 / 1.0 V
     - at most 3 mV
     - 1.691 / 1.498
     - 1.904 / 1.37
     - 1.823 / 1.768
   * - spread.offset_mv, 3 sigma low / high
     - within 40 mV
     - -6.11 / 10.87
     - -2.35 / 15.52
     - -9.45 / 6.92
   * - mirror.gain, sigma over mean
     - at most 5%
     - 2.41%
     - 2.93%
     - 2.06%
   * - loop.phase_margin_deg / common_mode_deg, worse VCOM end
     - at least 45 deg
     - 55.33 / 55.74
     - 54.29 / 55.78
     - 56.77 / 56.32
   * - noise.electrons
     - at most 1500 e-
     - 1208.6
     - 1205.0
     - 1200.9

Over 20 mismatch samples at ss_cold and VCOM 1.0 V, the least margins are 50.51 degrees (loop_mismatch) and
51.07 degrees (loop_common_mode_mismatch). At the crossings the bias change is at most 2.302 mV (ff_low_supply,
VCOM 1.0 V), followed by sf_cold (2.235 mV), fs_hot (1.972 mV), sf_hot (1.93 mV), ss_passives_low (1.905 mV),
ff_passives_high (1.823 mV) and fs_cold (1.553 mV), each at its worse VCOM end. The least loop margins at a
crossing are 51.46 and 53.09 degrees at ss_passives_low and VCOM 1.0 V, and every other crossing holds at least
53.67 degrees.

The first cut at the pitch (9 um2 units, cascodes of w=3 l=0.5, MP1 of W/L 14) gave a bias change of 2.893 mV
at sf_cold and VCOM 0.7 V. These DC operating-point runs of the bias bench's circuit looked for the cheapest
remedy (the first cut reads 2.892 mV in this form):

.. list-table::
   :header-rows: 1

   * - Change
     - sf_cold, VCOM 0.7 V
     - ff_low_supply, VCOM 1.0 V
   * - MP1 w = 9, 10, 12, 18 um at l = 0.42 um
     - 2.485, 2.388, 2.246, 2.011 mV
     - 2.256 mV at w = 10, 2.302 mV at w = 12
   * - MP1 l = 0.35 um, w = 6 or 8 um
     - 1.89, 1.89 mV
     - 3.02, 3.21 mV (MPi loses its drain room)
   * - MP1 w = 12 um, l = 0.84 or 0.5 um
     - 10.47, 3.515 mV
     - not run
   * - MNl w=4 l=2, w=3 l=3, w=4 l=4
     - 2.540, 2.654, 2.531 mV
     - not run
   * - MNl w=4 l=2 with MP1 w = 9 um
     - 2.267 mV
     - 2.312 mV

MP1 at w = 12 um balances the two crossings and leaves MNl, the COMG pole and the column half as they were.

Drawn column
~~~~~~~~~~~~

Commands: `signoff sim benches/crossings.toml lag settle --corner ff_low_supply,ss_passives_low,ff_passives_high,
sf_cold,sf_hot,fs_cold,fs_hot -j 6`, at commit 90bbf32, on the extracted column core with all sixteen pixels
drawn and every transient deck on KLU with Gear integration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lag_pct (limit 0.2%)
     - previous row, mV
     - first row, mV
     - viso_error_mv (limit 1 mV)
     - settle.error_mv (limit 2 mV)
   * - ff_low_supply
     - 0.053
     - -0.242
     - 0.268
     - 0.306
     - 0.167
   * - ss_passives_low
     - 0.024
     - -0.123
     - 0.069
     - 0.271
     - 0.001
   * - ff_passives_high
     - 0.012
     - 0.002
     - 0.050
     - 0.215
     - 0.033
   * - sf_cold
     - 0.024
     - 0.097
     - -0.015
     - 0.199
     - 0.006
   * - sf_hot
     - 0.039
     - -0.195
     - -0.021
     - 0.223
     - 0.080
   * - fs_cold
     - 0.091
     - 0.368
     - 0.179
     - 0.200
     - 0.106
   * - fs_hot
     - 0.052
     - -0.263
     - 0.195
     - 0.227
     - 0.005

Every row holds at every crossing. The lag stays above the 0.05% aim at fs_cold, ff_low_supply and fs_hot.
At fs_cold a 5 nA row after a 50 nA row reads 0.37 mV high: waveforms of that run show INT and SFOUT alike in
the two lanes after the reset, and CL 0.28 mV apart when the clamp opens. At VCL = 0.83 V and -40 C the clamp
switch (w=2 l=0.15, low threshold) is barely on, and CL follows SFOUT with a time constant near 13 ns, so the
larger reset step after a bright row leaves its trace on the clamped level. A wider clamp switch was tried in a
scratch copy of the same commit:

.. list-table::
   :header-rows: 1

   * - Clamp switch width
     - fs_cold: lag_pct, previous row, first row
     - ff_low_supply
     - fs_hot
   * - 2 um (commit 90bbf32)
     - 0.091%, 0.368, 0.179 mV
     - 0.053%, -0.242, 0.268 mV
     - 0.052%, -0.263, 0.195 mV
   * - 6 um
     - 0.052%, 0.041, -0.207 mV
     - 0.054%, -0.249, -0.271 mV
     - 0.109%, -0.260, -0.545 mV
   * - 4 um
     - 0.026%, 0.105, -0.032 mV
     - 0.049%, -0.246, -0.006 mV
     - 0.052%, -0.261, -0.152 mV

A wider switch settles CL after a bright row, but the first row after a reset then moves. The 4 um switch was
also run at the other four crossings, where the first row read 0.17 to 0.63 mV low (lag 0.035% at
ss_passives_low, 0.085% at ff_passives_high, 0.067% at sf_cold and 0.125% at sf_hot), against at most 0.039%
with the 2 um switch. The sequencer releases CLAMP at the end of its reset state and asserts it again 25 ns
into the first row, so the first row's clamp finds VCL (110 kOhm, 4 pF) still carrying the charge of that
release, and a wider switch puts more charge there. That reading of the mechanism was not tested further. The
2 um switch is kept, and the lag aim stays open at fs_cold (0.091%), ff_low_supply (0.053%) and fs_hot (0.052%),
and at the sign-off corner ff_hot (0.0522% in the CI run of commit 784ecef), each inside the lag row's 0.2%. Holding CLAMP from the reset state through the first row's clamp window would
be the next thing to try.

Lag at ff_low_supply and the integration method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 45cdf85 the lag at ff_low_supply had risen from 0.047 to 0.078% when the VISO replica went to 3 uA,
mostly in the first row after a reset. The lag bench was run at ff_low_supply on commit d2a0ab6 (the 92 um
pixel, four drawn), with INT, SFOUT, CL, COL and the Miso gate written out, under five integration settings:

.. list-table::
   :header-rows: 1

   * - Method, largest step
     - first row, mV
     - previous row, mV
     - lag_pct
   * - trapezoidal, 5 ns (the benches until then)
     - 0.389
     - -0.242
     - 0.078
   * - trapezoidal, 1 ns
     - 0.138
     - -0.229
     - 0.046
   * - Gear, 5 ns
     - 0.219
     - -0.262
     - 0.052
   * - Gear, 2 ns
     - 0.213
     - -0.234
     - 0.047
   * - Gear, 1 ns
     - 0.163
     - -0.227
     - 0.045

With the trapezoidal rule at 5 ns, INT's step at the release of RESET_B was 0.84 mV larger in the first row
after the reset than in the next frame, and only 0.004 mV larger at 1 ns, so most of the first-row figure came
from the step size. The change of replica current moved the step sequence, not the circuit's lag. The 2 uA
replica was not rerun with Gear. The configurations now integrate every transient deck with Gear; the previous
row's term, which all five settings agree on, is the circuit's own.

Run times with sixteen drawn pixels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 17f3028 (the first cut of the pixel at the pitch, KLU and Gear), with six to eight other ngspice
processes on the 8 cores: `signoff sim signoff/readout.toml frame --corner tt -j 1` took 36 min 51 s for its two
runs (2 pF and 4 pF), about 18.4 min each, and `signoff sim signoff/readout.toml model --corner tt -j 2` took
9 min 0 s. The same frame with its largest step at 10 ns instead of 5 ns took 17 min 23 s for the 2 pF run, so
the step was kept. The core bench at tt took 86 s with Gear and 85 s with the trapezoidal rule.

Detector range
~~~~~~~~~~~~~~

`make detector-range` at commit a30adb3 gave the least margins in the datasheet's table: 52.8 and 52.9 degrees
at 5 pF, ss_cold and VCOM 1.0 V, the least of the thirty runs.

Beyond the crossings
~~~~~~~~~~~~~~~~~~~~

The crossings put the skewed corners only at low supply with cold and at high supply with hot. The bias bench
ran at the three other mixes of supply and temperature below, from a scratch copy of benches/crossings.toml
with these corners in place of its own (resistors and capacitors high when cold and low when hot, as there):
`signoff sim SCRATCH.toml bias --corner sf_hivdd_cold,fs_lovdd_hot,ss_hivdd_cold --samples 0 -j 3` at commit
efdbe9e, on the schematic pixel with the bias block. It took 12 s.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply
     - Temperature
     - Bias change at VCOM 0.7 V
     - Bias change at VCOM 1.0 V
   * - sf (slow n, fast p)
     - 1.98 V
     - -40 C
     - 4.961 mV
     - 1.32 mV
   * - fs (fast n, slow p)
     - 1.62 V
     - 85 C
     - 2.191 mV
     - 3.922 mV
   * - ss
     - 1.98 V
     - -40 C
     - 2.722 mV
     - 1.3 mV

Slow process at 1.98 V and -40 C holds the 3 mV row but not the 2.5 mV aim. The two skewed mixes fail the row,
which does not name skewed process, so the circuit stays as it is. DC operating points of the same circuits at 5
and 50 nA show the two causes. At sf, 1.98 V, -40 C and VCOM 0.7 V, 50 nA pulls GATE to 98.6 mV against MNl's
saturation voltage of 94.9 mV, and MNl's output conductance rises sevenfold (0.57 to 3.99 uS). At fs, 1.62 V, 85 C
and VCOM 1.0 V, MPi keeps only 158 mV across it at 5 nA against a saturation voltage of 94 mV.

Over-range recovery
~~~~~~~~~~~~~~~~~~~

The lag bench's deck of the CI run at ff_hot (extracted core, commit efdbe9e) ran again with lane b's pixel 0 at
500 nA instead of 50 nA, saving COL, SFOUT and the clamp level VCL as well. It took 80 s. In the first 500 nA row
COL fell to -52 mV and SFOUT to -17 mV, against 0.328 and 0.752 V in the 5 nA lane. At the clamp release of the
next row VCL stood 4.1 mV higher than in the 5 nA lane, and that row's 5 nA reading differed by 3.35 mV, which is
0.67% of the 0.503 V full scale of the CI run at ff_hot. The image-lag row allows 0.2%. The deck's own lag figure
is not used, because its full scale comes from lane b's pixel 0, which is over range here. Over-range lies outside
5 to 50 nA, which no row covers, so the circuit stays as it is and the datasheet states the effect.
