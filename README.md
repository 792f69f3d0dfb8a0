# JEML ECL/CML cell library for IHP SG13G2

JEML is a current-mode logic cell library for the IHP SG13G2 open PDK. Every
cell is built from npn13G2 differential pairs with rppd loads, switched by a
tail current source whose base is fed from a VCS line, and every signal pin
swings 400 mV below VCC (level L0). Cells are row cells of 25.20 µm on a
0.48 µm site, with VCC and VEE rails on Metal1 and a Metal3 bias track that
carries VCS and VREF by abutment. The specification is doc/spec.rst.

Each cell is described once, in a Tcl source under cells/. A source can
place a core from cells/core/, a block of devices and wiring drawn once and
shared by the cells that place it. ecl_latch_1 places the latch core and
the follower core, ecl_div2_1 places the latch core twice, and ecl_and2_1
places the follower core and the lower core (lower pair, bleed and tail),
which the latch core takes in with `inline`, keeping its own device names.
The flow in tcl/ writes its SPICE netlist from that source, draws its layout in Magic (npn13G2
from the kit's SG13_dev PCell through KLayout, resistors, taps and vias from
Magic's generators), and writes GDS and LEF. The characteriser in char/ runs
ngspice on the netlist that `signoff extract` writes and gives Liberty at tt
and ss (lib/), the Verilog models' delays (verilog/) and the datasheets
(doc/datasheet/).
block/ places and routes every row cell in a small block with
OpenROAD-flow-scripts, to show that the library abuts and routes
(doc/spec.rst, section 8.2).

## Commands

Two commands do all set-up and checking, from the top of a clone:

| Command     | What it does                                                                         |
|-------------|--------------------------------------------------------------------------------------|
| `make`      | builds every cell and view from source into build/, Liberty and the routed block too |
| `make test` | runs the own tests and the block check, then `signoff run` on both configurations    |

`make pending` prints the open sign-off items. `make bench-figures` writes
lib/jeml_ecl_bench.csv, the bench figures of the datasheets, again from the
last run of signoff/ecl.toml, and `make test` holds that file to the values of
its own run. `make sensitivity` writes the input-sensitivity curve of
ecl_div2_1 (doc/datasheet/ecl_div2_1_sensitivity.csv and its plot) on the
extracted netlists. It takes about 170 ngspice runs and 19 core-minutes, so
CI does not run it, and an own test runs one of its points again.

## Required tools

The flow needs Tcl 8.6 with tcllib, GNU make, Python 3.11 or later (its
tomllib reads the sign-off configuration), KLayout, Magic, netgen, ngspice 45,
Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts under
`FLOW_HOME`, GNU time, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off
command `signoff`. `make sensitivity` also needs gnuplot (Debian's
gnuplot-nox). `.ci/run` installs the Debian packages among them and stops with an
error when any other tool is missing.

The library configuration, signoff/ecl.toml, judges the cells, their Liberty
and the rows at tt, ss and cold. signoff/ecl_corners.toml holds the rows that
need the hot corner, and has no Liberty. The last line printed by `signoff`
decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
and no release is cut while that list holds a row.

## Cells

The cells built so far are listed below.

| Cell        | Function                              | Sites | Size (µm)      |
|-------------|---------------------------------------|-------|----------------|
| ecl_bias_1  | VCS and VREF, PD input                | 100   | 48.00 × 25.20  |
| ecl_buf_1   | Y = A                                 | 41    | 19.68 × 25.20  |
| ecl_latch_1 | Q = D while CK = 1, held while CK = 0 | 100   | 48.00 × 25.20  |
| ecl_div2_1  | Q toggles on each rising CK, no reset | 160   | 76.80 × 25.20  |
| ecl_and2_1  | Y = A & B, B on the lower level       | 100   | 48.00 × 25.20  |

## Run time

CI prints the wall time of every step. The figures below are from a run of
`.ci/run` on a clean clone of the commit that recorded the review of
ecl_and2_1 (a738cea, 2026-12-20, 8 cores, 1129 s in all).

| Step                                   | Time (s) |
|----------------------------------------|----------|
| build                                  | 73       |
| characterise                           | 224      |
| routed block                           | 69       |
| own tests (1132 cases)                 | 455      |
| block check                            | 5        |
| `signoff run signoff/ecl.toml`         | 270      |
| bench figures against the run          | 0        |
| `signoff run signoff/ecl_corners.toml` | 32       |

The own tests are over the plan's budget of 5 core-minutes: a later run of
tests/run.tcl alone, on a clean clone of f67ae04 with its build, took 656
core-s of CPU time, and the item stands in signoff/pending
(jeml:ci:own_tests_cost).

The routed block runs the flow with NUM_CORES = 2, and the flow's own steps
report 64 core-seconds of CPU time in that run (`block flow cpu`), against a
budget of 8 core-minutes. The toggle bench of signoff/ecl.toml runs about 20
ngspice runs a corner, three at a time.

The characteriser prints the CPU time of its ngspice runs for each cell, tt
and ss together, against the plan's budget of 240 core-seconds for a cell
with a clock or enable and 90 for any other (30 core-minutes for the eleven
cells of the first release). The figures vary by about a third with the load
on the machine. In that run, with eight ngspice runs at a time, they were
as below.

| Cell        | ngspice runs | CPU time (core-s) | Budget (core-s) |
|-------------|--------------|-------------------|-----------------|
| ecl_buf_1   | 14           | 58.7              | 90              |
| ecl_latch_1 | 140          | 458.6             | 240, over       |
| ecl_div2_1  | 62           | 133.0             | 240             |
| ecl_and2_1  | 26           | 143.8             | 90, over        |

ecl_latch_1 and ecl_and2_1 are over their budgets and stand in
signoff/pending (jeml:char:ecl_latch_1_cost and jeml:char:ecl_and2_1_cost).
Their transients start from shared operating points (doc/spec.rst, section
13), and each transient still costs about a second, most of it in the
fixture's ecl_bias_1.
