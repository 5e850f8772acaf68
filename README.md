# laccell

laccell is a Magic Tcl library that places matched devices for analog layout.
The same calls draw on sky130A and on ihp-sg13g2, with every layer name, rule
value and device name kept in one table a kit (`lib/kits/`). The library is
proved on the capacitor DAC of a 10-bit, 12-step redundant SAR ADC (weights
512, 246, 113, 65, 37, 21, 13, 7, 4, 2, 2, 1 and one termination unit) and on a
sub-1 V bandgap.

## Layout

| folder | content |
|---|---|
| `lib/` | the primitives, one a file, and `kit.tcl`, which loads a kit table |
| `cells/<kit>/` | each cell's SPICE netlist and the layout script that calls the library |
| `benches/` | ngspice testbenches |
| `scripts/` | Magic drivers for building a cell and for the array layout check |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lef/<kit>/` | LEF views written by Magic, compared with each rebuild |
| `weights/` | the weight engine and the behavioural SAR loop |
| `tests/` | the project's own tests (`tests/cases/` our inputs, `tests/fixtures/` inputs taken from elsewhere) |
| `doc/` | design review table and notes |

## Tools

The project needs Magic, netgen, ngspice, KLayout, Tcl 8.6 with tcllib, GNU
make, and the PDKs under `$PDK_ROOT`. Sign-off is the command `signoff`,
which is installed on the machine and is not part of this repository. It runs
the kit's DRC, LVS, extraction, the benches on the extracted netlists at the
corners of the specification, and the planted faults. Its last line gives the
verdict, and only a last line of `SIGNOFF PASS` means that a block is signed
off. Items not yet met are listed in `signoff/pending`.

## Commands

On a fresh machine, from the repository root:

    make signoff    # builds every layout and runs signoff on every configuration
    make test       # runs the project's own tests

`make KIT=sky130A layouts` builds the layouts of one kit into `build/<kit>/`,
`make layout-check` checks the drawn `cdac_array` (unit counts, centroids,
dummy ring and guard ring), and `make lef` renews the committed LEF views from
a build. CI runs `.ci/run`,
which installs what it uses, runs both commands and prints `signoff/pending`.
