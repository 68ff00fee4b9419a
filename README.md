# lombias

lombias is a low-noise bias generator for the SKY130 1.8 V devices, and the
Magic Tcl library of parameterised layout primitives it is built from. The
library draws a common-centroid pair, a multi-output mirror with dummies and a
wide-swing cascode mirror, each inside its own guard ring, and writes the
matching SPICE subcircuit from the same options. The generator delivers four
10 uA sinks and four 10 uA sources from a constant-gm core with start-up and
3-bit trim, with a trim register and a power-down sequencer beside it. The
state of every part is listed in `signoff/pending`.

## Build and test

On a fresh machine, two commands do all set-up and work.

| Command     | What it does |
|-------------|--------------|
| `make`      | Builds every layout (Magic and GDS) and netlist from source and runs sign-off |
| `make test` | Runs the unit tests, the layout check, the whole sign-off and the primitives' density bar |

CI runs `.ci/run`, which installs what is missing, checks the tools and the
kit, and calls `make test` with an empty `HOME`.

## Sign-off

The project needs the `signoff` command (version 1.6) on the machine. It
judges every configuration in `signoff/`, and the last line of each run is the
verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is listed in `signoff/pending`, and `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails CI.

## Tools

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

## Documents

The primitive guide is `doc/primitives.rst`, and the review table of the
design is `doc/design_review.rst`.
