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

Figures from `.ci/run` on a fresh clone of commit 1690347 (2026-12-20, 19 min 22 s on 8 cores), which ran
`signoff run` on both configurations. The one-pixel benches (bias, spread, mirror, loop) and the noise bench
simulate the schematic. The frame, settle and core benches simulate the drawn core's Magic extraction, with the
other twelve pixels, the CDS stage, the output buffer and the bias block as schematics. signoff's own table
calls those runs schematic, because part of each netlist is. The verdicts were SIGNOFF OPEN for the readout
configuration, with only the items of signoff/pending failing, and SIGNOFF PASS for the core configuration.

| Specification row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| Detector bias change, 5 to 50 nA (bias_stability) | at most 3 mV | 2.19 mV | ss_cold, VCOM 0.7 V | schematic |
| Pixel bias offset, mean and 3 sigma (bias_spread) | within 40 mV | -6.3 to 10.4 mV | tt, 50 samples | schematic |
| SBDI loop phase margin, 5 and 50 nA (loop_stability) | at least 45 deg | 45.8 deg | ss_cold, VCOM 1.0 V | schematic, with the drawn pixel's wiring on the amplifier output |
| Common-mode loop margin, sixteen pixels (loop_common_mode, own row) | at least 45 deg | 46.2 deg | ss_cold, VCOM 1.0 V | schematic, with the same wiring |
| Mirror gain sigma over mean (mirror_spread) | at most 5% | 1.55% | tt, 50 samples | schematic |
| Frame full scale at typical (function_typical) | at least 0.3 V | 0.449 V | tt | extracted core |
| Frame full scale (function) | at least 0.3 V | 0.403 V | ss_cold | extracted core |
| Integral nonlinearity (inl) | at most 1% | 0.37% | ss_cold | extracted core |
| Column power at 400 kHz rows (power) | at most 120 uW | 94.5 uW | tt | extracted core |
| 4 pF setting full scale (four_pf, stretch) | at least 0.15 V | 0.226 V | tt | extracted core |
| Output settling, 400 ns (settling) | at most 2 mV | 0.041 mV | ss_cold | extracted core |
| Input-referred noise, estimate from .noise (noise) | at most 1500 e- | 1020 e- | tt | schematic |
| Drawn core's nonlinearity (core_inl) | at most 1% | 0.26% | ss_cold | extracted core |
| Model against transistors (model_agreement) | at most 1% | none | | open: no model yet |
| Dynamic range (dynamic_range, stretch) | at least 60 dB | none | | no model yet |
| Sequencer testbench, coverage, reset, slack, routing | | none | | open: not built yet |

The drawn core (column half, four pixels, integrator) measures 80 by 200 um (column_core.area_um2 = 16070) and
has no DRC error in KLayout's deck or Magic's full rules, and its extraction matches the schematic in LVS (same
run). In the frame, the sampler's step from its discharged level was 0.63 to 0.64 V for a 5 nA row, and the
sequencer and its kit drivers drew 0.13 uW, reported beside the column figure. The crossing corners, the 4 pF
setting away from tt and a start from a wrong state were run outside CI, as the document Runs outside CI
records. None of them missed a limit.

![Frame at typical](doc/frame.png)

![Drawn core](doc/core_layout.png)

## Use

`signoff` is a required tool: it is this project's sign-off, and it is installed on the machine, not in this
repository. Its last line decides. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the open list in signoff/pending, which `make test` prints.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer for ngspice and the core's layout, runs the Python tests, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending |
| `make layout` | draws the column core into build/gds/column_core.gds (`make layout-picture` also renders doc/core_layout.png) |
| `make frame` | runs the sixteen-pixel frame at typical on the extracted core and plots its output to doc/frame.png |
| `make wrong-start` | runs the bias bench from a wrong start (uic), whose start check must print no figure |

The tools used are ngspice 45 with Icarus Verilog 13 (co-simulation through d_cosim), Magic, Netgen and
KLayout for the drawn core, the SKY130 kit under $PDK_ROOT, and Python 3 with numpy, scipy, pytest, matplotlib
and the klayout module (requirements.txt). `.ci/run` installs what it can and runs `make test` with an empty
home.

CI runs two configurations. signoff/readout.toml (kind models) judges the whole column on transistors
against the specification's rows, with the drawn core simulated from its extraction in the frame, settle and
core benches. signoff/core.toml (kind analog) holds the drawn core itself to DRC, LVS and its linearity row.
benches/crossings.toml and benches/core_crossings.toml add the crossing corners for runs outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the levels column_core (as drawn) and column with its wire loads |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the detector, sampler and driver fixtures, and the sequencer's co-simulation fixture |
| readout/ | measurement code that the benches call (linearity fit, noise weighting) |
| tools/ | the core's layout script, its picture, and the frame plot |
| signoff/ | the configurations, the specification's limits (unchanged copies) and the open items |
| doc/ | the design review, the design failures met, the runs made outside CI, plots |
| tests/ | tests of the measurement code, and the planted faults (tests/faults/) |
