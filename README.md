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

RESULTS_PLACEHOLDER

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
