Runs outside CI
===============

These runs are made once, by hand, outside CI. Each names its command; every figure here is from the
schematic unless the entry says otherwise.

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
--at vcom=0.7,1.0`, the same for loop, and the same without --at for spread and mirror (50 samples each).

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
     - 52.5 (0.7 V)
     - 45.8 (1.0 V)
     - 51.0 (1.0 V)
   * - loop.common_mode_deg, worse VCOM end
     - at least 45 deg
     - 50.8 (0.7 V)
     - 46.2 (1.0 V)
     - 49.2 (1.0 V)
   * - spread.offset_mv, mean and 3 sigma
     - within 40 mV
     - -11.0 to 5.6
     - -2.5 to 15.0
     - -9.7 to 6.6
   * - mirror.gain, sigma over mean
     - at most 5%
     - 1.31%
     - 1.91%
     - 1.31%

No pixel figure leaves its limit at a crossing. The pixel and column half hold no resistor or capacitor of the
kit, so ss_passives_low gives the same bias and loop figures as ss_cold. The loop figures include the drawn
pixel's wiring on the amplifier output, which the loop bench carries.

Integration stage, readout chain and drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commands: `signoff sim benches/crossings.toml settle --corner ff_low_supply,ss_passives_low,ff_passives_high`
and `signoff sim benches/core_crossings.toml core` at the same corners. benches/core_crossings.toml adds the
same three corners to the core configuration. Both benches simulate the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - settle.error_mv
     - at most 2 mV
     - 0.108
     - 0.001
     - 0.039
   * - sampler step of the 5 nA row
     - at least 0.5 V
     - 0.625 V
     - 0.644 V
     - 0.628 V
   * - core.inl_pct
     - at most 1%
     - 0.238
     - 0.224
     - 0.257

The 4 pF setting
~~~~~~~~~~~~~~~~

Command: `signoff sim signoff/readout.toml frame --corner ss_cold,ff_hot --at cap4p=1`, on the extracted core.
Full scale halves with the second capacitor, as it should, and the frame stays linear.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - frame.full_scale_v (the stretch row four_pf asks at least 0.15 V at tt)
     - 0.202 V
     - 0.253 V
   * - frame.inl_pct
     - 0.62%
     - 0.36%

Start from a wrong state
------------------------

Every transient bench checks, before the first integration, that each DET lies within 70 mV of VCOM and has
moved less than 0.5 mV over the preceding 0.5 us, and prints no figure otherwise. To show that the check still
catches a bad start, `make wrong-start` copies the bias bench with `uic` on both transient runs and runs it at
tt with VCOM at 0.7 and 1.0 V.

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
tt,ss_cold,ff_hot`).

Linearity from the model
------------------------

Command: `make linearity`. It fits the model from its own block runs at tt, ss_cold and ff_hot (the model
bench without its transistor reference) and evaluates it at 46 currents from 5 to 50 nA for a drawn pixel.
It writes doc/linearity.png and doc/linearity.txt and took 6 min 15 s with two corners at a time. Every figure
in this section comes from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - INL
     - Dark level
     - Mirror gain at 5 and 50 nA
     - Noise floor at 5 nA
     - Dynamic range
   * - tt
     - 0.451 V
     - 0.096%
     - 0.724 V
     - 10.00 and 9.98
     - 576 e-
     - 60.7 dB
   * - ss_cold
     - 0.404 V
     - 0.087%
     - 0.722 V
     - 9.52 and 9.92
     - 578 e-
     - 60.7 dB
   * - ff_hot
     - 0.505 V
     - 0.157%
     - 0.724 V
     - 10.44 and 10.02
     - 544 e-
     - 61.2 dB

The first fit used a quadratic in ln I for the mirror gain and missed the ss_cold block runs by 0.3%, which the
shunt-current term now carries (Design failures, Model). The model holds no term for the row memory, so these
INL figures are those of rows read in steady order. The frame's INL, read in alternating order on the
transistors, is higher (0.23 to 0.37% over the three corners in the CI run of commit 1690347).

