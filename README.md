# lombias

lombias is a low-noise bias generator for the SKY130 1.8 V devices, built
from a Magic Tcl library of parameterised layout primitives. The library
draws a common-centroid pair, a multi-output mirror with dummies and a
wide-swing cascode mirror, each inside its own guard ring, tiles any of them,
and writes the matching SPICE subcircuit from the same options.

## 1 State of the design

The primitive library is signed off. Its 42 variants pass DRC, LVS,
extraction and the pair, mirror and cascode benches at every corner under
`signoff run signoff/primitives.toml`. The sizing study compares the
multi-output PMOS mirror at fan-outs 2, 4 and 8 with the mirror-node
capacitance and corner frequency of the current-conveyor analysis that the
architecture takes. The bias generator itself is in progress. Its schematic
`lombias`, drawn in xschem, holds the constant-gm core with start-up, 3-bit
trim and fast-settle hold (`lombias_core`), the two reference branches, four
10 uA sinks and four 10 uA sources from the cascode mirror primitive, and the
filtered gate lines with their fast-settle switches and `pd_out`. Under
`signoff run signoff/lombias.toml` the core rows and the block's nominal,
mismatch, compliance, line, noise, start-up and fast-settle rows hold on the
schematic at every corner they hold at, the fast-settle hold opens on every
mismatch sample of the core's and the block's release rows, and the run
ends in `SIGNOFF OPEN`.
ngspice gives the resistor body none of the kit's temperature
coefficients, so the resistor study `make resistor-tc` runs the binding rows
on copies of the netlists whose bodies take them, at every corner and
crossing. Every binding row holds there, and CI runs its shortest part. The
design notes of the core and of the tree and the mismatch notes give
their design and every figure with its run. The trim register, the
power-down sequencer and every layout of the block are not built yet.
Every part not yet built or met is listed with its reason in
`signoff/pending`.

## 2 Build and test

The Makefile takes the kit from `PDK_ROOT`, which defaults to `/opt/pdk`. On
a fresh machine `make` and `make test` do all set-up. The table gives every
target and its wall time on two cores, measured in a clean clone under
`taskset -c 0,1`. `make test` is the wall time of `.ci/run` at commit 8064f13,
and `make` and `make signoff` the sum of the sign-off wall times that run
printed. `make sizing` was timed at commit 0e2703f, and `make layout`,
`make layout-check`, `make density-check`, `make density`, `make tables`,
`make sigma` and `make layout-cases` at commit 935c086. `make schematic` was
timed under `taskset -c 4,5` at commit df8530e, with `lombias_core` as the
only block. `make noise-budget` and `make mc500` were timed under
`taskset -c 2-7` on the tree that adds the start-up bench, before it was
committed. At commit 8064f13, in the working tree and beside other runs on
the machine, `make unit` and `make resistor-ci` were timed under
`taskset -c 0,1`, and `make core-study` and `make resistor-tc` under
`taskset -c 2-7`. `make crossings` was timed under `taskset -c 2-7` at
commit 6ea1798, whose block benches and netlists are those of 8064f13,
beside the CI run of that commit.

| Target | What it does | Time |
|---|---|---|
| `make` | Builds every layout and runs sign-off, as `make signoff` | 1678 s |
| `make layout` | Draws every cell of `cells/primitives.tcl` into `build/layout`, with its subcircuit and GDS | 2 s |
| `make schematic` | Netlists `lombias_core` and `lombias` from `blocks/lombias/xschem` into `build/lombias`, appends the primitive subcircuits and checks each `.subckt` against its symbol | 2 s |
| `make signoff` | Runs `signoff run` on each configuration and prints its wall time | 1678 s |
| `make unit` | Runs the unit tests of the library, the checks and the scripts inside Magic | 54 s |
| `make layout-check` | Checks the guard rings and common centroids of every listed cell | 2 s |
| `make density-check` | Holds the cells to the library's 40% gate-density bar, after a sign-off run | under 1 s |
| `make density` | Prints the gate-area density table of the primitive guide, after a sign-off run | under 1 s |
| `make tables` | Prints the guide's result tables from the last sign-off run | under 1 s |
| `make sigma` | Runs 30 mismatch samples of the pair bench and prints the offset sigma table | 21 s |
| `make core-study` | Runs the core study benches of `signoff/crossings.toml` at the corners and crossings for the core design notes, with the core start-up on 30 mismatch samples, never run by CI | 268 s |
| `make crossings` | Runs the block's study benches of `signoff/crossings.toml` at the corners and crossings for the tree notes, with the sink cascode line shorted, the start-up at trim code 0 and the dc bench on 30 mismatch samples, never run by CI | 1382 s |
| `make noise-budget` | Splits the noise of sink 1 and source 1 at TT into the lines of the noise budget for the tree notes, never run by CI | 5 s |
| `make mc500` | Runs 500 mismatch samples of the dc bench at TT and writes the split of each branch's sigma, `doc/mismatch_table.rst`, for the mismatch notes, never run by CI | 1135 s |
| `make sizing` | Runs the sizing study of the PMOS mirror, writes its report `doc/sizing.rst` and fails on a ratio outside its band | 19 s |
| `make resistor-tc` | Runs the resistor study at every corner and crossing with the kit's resistor coefficient and without it, writes `build/study/resistor/report.txt` and fails on a binding row missed with the coefficient, never run by CI | 21 min |
| `make resistor-ci` | Runs the resistor study's nominal row at TT and its compliance, start-up and settling rows at `ff_hot` and `ss_cold`, and fails on a binding row missed | 73 s |
| `make layout-cases` | Redraws the committed test layouts of the layout check from their scripts | under 1 s |
| `make test` | Runs `unit`, `schematic`, `layout-check`, `signoff`, `density-check`, `sizing` and `resistor-ci`, as `.ci/run` timed it | 1845 s |
| `make clean` | Removes `build` | |

CI runs `.ci/run`, which installs what is missing, checks the tools and the
kit, and calls `make test` with an empty `HOME`.

## 3 Sign-off

The project needs the `signoff` command (version 1.6) on the machine. It
judges every configuration in `signoff/`, and the last line of each run is the
verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is listed in `signoff/pending`, and `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails CI.

## 4 Tools

The tools below are used as installed, with the sky130A kit under `PDK_ROOT`.

| Tool                         | Use |
|------------------------------|-----|
| Magic 8.3                    | Primitive and block layout in Tcl, extraction inside sign-off, LEF |
| xschem 3.4                   | Block schematics and symbols |
| ngspice 45                   | Every bench |
| netgen 1.5                   | LVS inside sign-off |
| KLayout 0.30                 | DRC inside sign-off |
| Verilator 5                  | Control logic in mixed benches through `d_cosim` |
| Icarus Verilog 13            | Unit tests of the control logic |
| OpenVAF                      | The behavioural Verilog-A model |
| tclsh 8.6, tcllib, tcltest   | Generators, check drivers and their unit tests |
| Python 3.11                  | The datasheet table check |

## 5 Documents

The documents are in `doc/`. The lombias primitive library guide is the
datasheet of the library, with its options, ports, layouts, signed-off
variants and results. The sizing study of the multi-output PMOS mirror is
generated by `make sizing` and gives formula against simulation at each
fan-out, the reasons for their differences and the bands of its check. The
lombias core notes give the core's design, headroom, line error, untrimmed
current, trim and fast-settle hold, each figure with its run. The lombias
distribution tree notes give the tree's design, sizes, headroom, switches,
noise budget, start-up and results, with the simulation hazards that its
benches avoid. The lombias branch mismatch notes give the 500-sample Monte
Carlo run, its split into the parts of each output and common to a row, and
a hand check of the common part. The lombias design review table keeps a row for each finding of the design review
and of the later readings of the architecture, with its fix and the test or
run that covers it.
