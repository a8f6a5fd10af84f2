# SCI column readout

A switch-current-integration column readout for an infrared focal-plane array on SKY130 (1.62 to 1.98 V,
-40 to 85 C). Every pixel holds its detector at the set point VCOM with a share-buffered direct-injection (SBDI)
loop that never stops, and a cascode mirror copies the detector current ten times. That copy always flows: a
complementary steering pair sends it either onto the column line COL or onto a dump line held at COL's level, so
the mirror never sees a transient. The selected row discharges a shared 2 pF integrator (4 pF with CAP4P) for
2 us, and a clamp-capacitor CDS stage and a dynamically discharged follower hand the result to a 2 pF sampler
within 400 ns. A 40 MHz SystemVerilog sequencer runs the rows.

The structure follows the switch-current integration readout of "A New Cryogenic CMOS Readout Structure for
Infrared Focal Plane Array" (section II), scaled to a 1.8 V process, with true CDS order and current steering.

```
 detector (bench)     pixel x16                               column, once
 I_det||20M||2p  +------------------------------+  COL  +---------------------------------------------+
  DET ---------->| MP1 -> mirror x10 -+- ROW ----|------>| Miso (ISO) -> INT (2p | 4p) -> DNW NMOS SF |
                 |  ^ MPi/MNl         +- ROW_B --|-> DUMP (held at COL level)  ^ VRST reset          |
                 +--|-----|---------------------+       | SFOUT -> Cclamp -> CL (VCLAMP) -> PMOS SF   |
   COMS, COMG, VNW <+-----+-> column half                |  -> PFOUT -> DNW NMOS buffer + DISCH -> OUT --> 2 pF sampler
                                                         +---------------------------------------------+
 sequencer (SystemVerilog, 40 MHz) -> kit buffers and inverters -> ROW/ROW_B[15:0], RESET_B, CLAMP, ISO, DISCH, SAMPLE
```

## Results

Figures from `signoff run signoff/readout.toml` (the CI run of commit 3b2b2b3, 2026-12-20; the earlier run of b14d515 gave the same figures), every one on the
schematic with estimated wire loads; nothing is drawn yet. The verdict of that run is SIGNOFF OPEN: every row
that failed is on the open list in signoff/pending.

| Specification row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Detector bias change, 5 to 50 nA (bias_stability) | at most 3 mV | 1.87 mV at ff_hot, VCOM 0.7 V | 3 of 6 runs measured | open: the start check voids tt and ss_cold at 0.7 V and ff_hot at 1.0 V |
| Pixel bias offset, mean and 3 sigma (bias_spread) | within 40 mV | -6.3 to 10.4 mV | tt, 50 samples | met |
| SBDI loop phase margin, 5 and 50 nA (loop_stability) | at least 45 deg | 49.6 deg | ss_cold, VCOM 1.0 V | met at every corner |
| Common-mode loop margin, sixteen pixels (loop_common_mode, own row) | at least 45 deg | 49.1 deg | ss_cold, VCOM 1.0 V | met at every corner |
| Mirror gain sigma over mean (mirror_spread) | at most 5% | none | tt, 50 samples | open: the start check voids every sample |
| Frame full scale at typical (function_typical) | at least 0.3 V | 0.472 V | tt | met |
| Frame full scale (function) | at least 0.3 V | 0.472 V at tt | ss_cold and ff_hot void | open |
| Integral nonlinearity (inl) | at most 1% | 0.125% at tt | ss_cold and ff_hot void | open |
| Column power at 400 kHz rows (power) | at most 120 uW | 91.0 uW | tt | met |
| 4 pF setting full scale (four_pf, stretch) | at least 0.15 V | 0.237 V | tt | met |
| Output settling, 400 ns (settling) | at most 2 mV | 0.54 mV | ss_cold | met at every corner |
| Input-referred noise, estimate from .noise (noise) | at most 1500 e- | 992 e- | tt | met |
| Model against transistors (model_agreement) | at most 1% | none | | open: no model yet |
| Dynamic range (dynamic_range, stretch) | at least 60 dB | none | | no model yet |
| Sequencer testbench, coverage, reset, slack, routing | | none | | open: not built yet |

The sequencer and its kit drivers drew 0.08 uW in the same frame run at tt, reported beside the column figure.
The frame at tt is plotted in doc/frame.png (from `make frame`, schematic).

![Frame at typical](doc/frame.png)

## Use

`signoff` is a required tool: it is this project's sign-off, and it is installed on the machine, not in this
repository. Its last line decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the open list in signoff/pending, which `make test` prints.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer for ngspice, runs the Python tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make frame` | runs the sixteen-pixel frame at typical and plots its output to doc/frame.png |

The tools used are ngspice 45 with Icarus Verilog 13 (co-simulation through d_cosim), the SKY130 kit under
$PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt). `.ci/run` installs what it
can and runs `make test` with an empty home.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the levels column_core and column with their wire loads |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the detector, sampler and driver fixtures, and the sequencer's co-simulation fixture |
| readout/ | measurement code that the benches call (linearity fit, noise weighting) |
| signoff/ | the configuration, the specification's limits (an unchanged copy) and the open items |
| doc/ | the design review, the design failures met, plots |
| tests/ | tests of the measurement code |
