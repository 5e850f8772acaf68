# laccell

laccell is a Magic Tcl library that places matched devices for analog layout.
The same calls are meant to draw on sky130A and on ihp-sg13g2, with every
layer name, rule value and device name kept in one table a kit
(`lib/kits/`). The library is
proved on the capacitor DAC of a 10-bit, 12-step redundant SAR ADC (weights
512, 246, 113, 65, 37, 21, 13, 7, 4, 2, 2, 1 and one termination unit) and on a
sub-1 V bandgap.

## Layout

| folder | content |
|---|---|
| `lib/` | the primitives, one a file, and `kit.tcl`, which loads a kit table |
| `cells/` | one layout script a cell, which calls the library on any kit, and the scripts that type out the array and top-cell netlists |
| `cells/<kit>/` | each cell's SPICE netlist on that kit and the switch and driver device lists (`cdac_devices.tcl`) |
| `benches/` | ngspice testbenches |
| `scripts/` | Magic drivers for building a cell and for the array layout check |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lef/<kit>/` | LEF views written by Magic, compared with each rebuild |
| `weights/` | the weight engine and the behavioural SAR loop |
| `tests/` | the project's own tests (`tests/cases/` our inputs, `tests/fixtures/` inputs taken from elsewhere) |
| `doc/` | design review table and notes |

## Kits

Every layer name, rule value and device name lives in the kit's table in
`lib/kits/`, and the primitives and cell scripts read them from there. The
table holds:

- the Magic type of each layer role (`layer`) and the label layer of each metal (`pin`),
- the contact stack (`stack`), which lists the local interconnect and its cut where the kit has one, the metals from the first up and the via above each,
- each device with its model and the layer role of each part (`device.nfet`, `device.ptap`, `device.mim` with its plate metals),
- the rules, keyed by role and the same on every kit (`rule.contact.size`, `rule.m2.wide_space`, `rule.mim.bottom_enc`), each line ending with the kit's own name for the rule,
- drawing choices that are not rules (`style`).

Only the local interconnect's rules and threshold implants are particular
to a kit. `tests/kit.test` loads every table, draws every primitive on each
with Magic stood in for, and checks that no primitive or cell script names
a layer or holds a rule value.

Both kits have the same five built cells (`cdac_unit`, `cdac_switch`,
`cdac_driver`, `cdac_array` and the top cell `cdac`), drawn by one script a
cell in `cells/` and signed off by `signoff/cdac_sky130.toml` and
`signoff/cdac_sg13g2.toml`. A kit's folder holds its schematics and the
device lists of the switch and driver, since the kits differ in device
types and widths. The top cell's rails run on the array's trunk metal (Metal5
on ihp-sg13g2) and the wires across them on the metal above (TopMetal1), so
the control wires take TopMetal1's least width and the gate rails the width
of a TopVia1 with its enclosure. The ihp-sg13g2 switch and driver use
10 um fingers, since the kit has no low-threshold
device for the Vcm gate. That gate has eight NMOS and three PMOS fingers,
and a 39.6 um NMOS with both ends on vcm, switched the other way, takes back
the charge that the gate NMOS gives vcm as it turns off. The table's values were read from the kit's Magic
DRC deck and KLayout rule table, and have been through the kit's DRC in
these five cells. A kit builds the cells that have a schematic in its
folder, and `make signoff` builds the layouts of every kit that has a folder in
`cells/`.

Points to watch on ihp-sg13g2:

- The kit's Magic rc file sets `units microns`, so `draw::cell` sets internal units before it draws, and `wire::cell` before it reads a sub-cell's boxes. Without it every box came out 200 times too large, or too small.
- A TopVia1 with its TopMetal1 enclosure (1.26 um) is wider than an array trunk (1.0 um), so the top cell's cut spans the whole trunk and the TopMetal1 wire runs on past it.
- A cap_cmim with `guard 1` becomes a cap_rfcmim. The unit draws none.
- Magic's full rules flag the wide-metal spacing M3.e to M5.e between two wide lines, and the KLayout deck does not. `caparray::space` keeps the wide spacing from a wire wider than the rule's width.
- The KLayout LVS deck extracts no MiM whose plates share a net (below).

## Library calls

Lengths are in um. `source lib/laccell.tcl` loads every primitive, and
`kit load` must come first. A drawing call takes what it draws and where,
then an optional dictionary of options that is merged over the primitive's
defaults. An unknown option fails and lists the known ones. No primitive
names a layer of its own. Each layer comes from a device's entry in the kit
table (`device.nfet`, `device.ptap`, `device.mim`) or from the kit's stack,
where metals are counted from the first metal.

| call | arguments | options (default) | draws or returns |
|---|---|---|---|
| `kit load` | kit name | | loads `lib/kits/<kit>.tcl`; an unknown kit fails with the list of known ones |
| `kit get` | key, such as `rule.contact.size` | | the table's value; a missing key fails |
| `kit rulename` | rule key | | the kit's own name of the rule, such as `licon.1` |
| `kit metal` | number | | the role of that metal, 1 for the first |
| `kit above` | metal role, steps (1) | | the metal that many levels up, or down for a negative count |
| `kit via` | metal role | | the cut from that metal to the one above |
| `kit first_cut` | | | the cut that lands on the first metal, `local_cut` or `contact` |
| `draw::cell` | cell name | | opens the cell in Magic and erases it |
| `draw::rect` | layer role, x0 y0 x1 y1 | | paints the kit's layer for that role, returns the box |
| `draw::pin` | net, layer role, box, index | | a port label on routing metal |
| `draw::write` | cell, folder, optional fixed box | | writes .mag, .gds and .lef; a cell that holds nothing fails. The LEF hides the cell's detail (`lef write -hide`), except where the plane of the kit's first routing layer holds no paint: Magic 8.3.629's `-hide` can crash on such a cell, so it is written in full (`draw::lef_hide`) |
| `mos::draw` | device, x y | `w` `l` (the device's minimum), `fingers` (1) | one transistor with contacts; returns its box, diffusion and the first-metal stubs of s, g and d |
| `tap::strip` | tap device (`ptap` or `ntap`), x y, length | `rail` (the kit's) | a tap strip with its first-metal rail |
| `route::channel` | pins, bus nets | `bottom` `left` (0), `right` (the last pin), `track` `bus_width` (the kit's) | a second-metal channel above a row; returns each net's track |
| `row::draw` | device table (name type source gate drain w l fingers, one a line), bus nets, ports | `ptap` (vss), `ntap` (vdd), `height` (none) | the NMOS row on its tap strip, the PMOS row in its well, the channel with a full-width track for each bus and the ports on their tracks; returns the cell box and each net's track |
| `wire::cell` | cell name | | loads a built cell into Magic; returns its box, its ports in order and each port's pin boxes and layer |
| `wire::place` | cell, instance name, x y | | the cell as an instance with its box's lower left corner at x y; returns its pins moved there |
| `wire::via` | via role, box | | the via filling the box inside both metals' enclosures; a box too small fails |
| `wire::stack` | lower and upper metal, box | | every metal and via between the two on the box |
| `wire::assign` | wires as {name x0 x1 low high width preferred}, space | | each wire's centre line, nearest its preferred one inside its window and clear of every wire placed before it over the same span |
| `wire::label` | net, layer role, box | | a net name that is not a port |
| `unitcap::draw` | x y | `w` `l` (the MiM minimum), `pitch` (the kit's), `arms` (all four), `tie` (0) | one MiM unit with its bottom-plate landing and top-plate mesh arms; returns the boxes and their layers |
| `guardring::draw` | tap device, box | `gap` (the kit's) | a closed tap ring round the box; returns its sides |
| `caparray::place` | groups as {name count}, rows, cols | | the common-centroid placement, cell {row col} to group |
| `caparray::slices` | placement, slice size | | cell to slice net, each group cut into slices of at most that size |
| `caparray::centroids` | placement, rows, cols | | each group's centroid offset from the centre, in pitches |
| `caparray::draw` | cell to net, rows, cols | `x` `y` (0), `w` `l` (the MiM minimum) | the array with its dummy ring, buses and guard ring; returns each pin as {layer x0 y0 x1 y1} |
| `check::array` | cell, folder, plan | | the layout check on the loaded cell; returns failures and report lines |

An array from a weight list, here a 4-bit binary array of 16 units with a
termination unit:

```tcl
source lib/laccell.tcl
kit load sky130A
set groups {{b1 8} {b2 4} {b3 2} {b4 1} {bt 1}}
set nets [caparray::slices [caparray::place $groups 4 4] 64]

draw::cell binary4
set array [caparray::draw $nets 4 4 {w 4.0 l 4.0}]
set index 0
foreach net [concat top [dict get $array nets] vss] {
    draw::pin $net {*}[dict get $array pins $net] [incr index]
}
draw::write binary4 build/example
```

Run it as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc FILE`.

## Benches

`signoff` runs every bench on the extracted netlists at tt, ss_cold and
ff_hot, on both kits. The decks and commands are in `benches/`, and they
take the kit's MiM and device models from its table. The `linearity` and
`codes` benches split each coupling capacitor under 1 fF between two nets
other than top, the supplies and the references into two capacitors to
ground. On ihp-sg13g2 that cut a conversion of the budget deck from 100 s
to 29 s and a codes corner at ss_cold from 3,145 s to 1,535 s of CPU time,
and moved the top plate by under 1 uV with a fine time step
(doc/ci_budget.md, section Small couplings split to ground).

| bench | cell | what it measures | rows |
|---|---|---|---|
| `switch_ron` | `cdac_switch` | on-resistance of each path at static gates, and the step-1 loop of eight group-1 paths and the Vcm gates of the other 512 units | step1_loop |
| `vcm_return` | `cdac` | held-sample error after a 20 ns sampling phase that follows code 0, every group returning from vrefp | vcm_return |
| `linearity` | `cdac` | 13 `.ac` states at 1 MHz give W(k) and g, then the weights package's loop on a 4096-point ramp; a second method sums the netlist's capacitance on `top` | dnl, dnl_exact, inl, top_parasitic, dnl_yield (40 samples), method_gap, top_switching |
| `bbm_charge` | `cdac` | charge that a move draws from the source it leaves, a switch, in units of one unit's charge | bbm_charge |
| `codes` | `cdac` | 20 closed-loop conversions under the Verilog sequencer `benches/sar_sequencer.v` (d_cosim with Icarus), against the design-weight loop; the first two run alone and the bench stops after them when they hold a code off the model, and the other 18 run four to a transient, all at once | codes, settle_step1 to settle_step12 |

The `codes` bench reads the top plate at the end of each 10 ns slot, with
sel switching 0.1 ns and en 0.6 ns after the clock edge and an ideal
comparator deciding at the next edge, so the settling rows give the CDAC
the whole slot and leave no time in it for a converter's comparator or SAR
logic.

## Tools

The project needs Magic, netgen, ngspice, Icarus Verilog, KLayout, Tcl 8.6 with tcllib, GNU
make, and the PDKs under `$PDK_ROOT` (default `/opt/pdk`, which the Makefile
exports to every tool it starts). Sign-off is the command `signoff`, which
is installed on the machine and is not part of this repository. It runs the
kit's DRC, LVS, extraction, the benches on the extracted netlists at the
corners of the specification, and the planted faults. Its last line gives
the verdict, and only a last line of `SIGNOFF PASS` means that a block is
signed off.

## Commands

On a fresh machine, from the repository root:

    make signoff    # builds every layout and runs signoff on every configuration
    make test       # runs the project's own tests

`make signoff` runs the configurations at once and then prints each run's
output whole, ending with the last line of each configuration's run.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every item still open, and only
`SIGNOFF PASS` is signed off.

`make KIT=sky130A layouts` builds the layouts and the generated array
schematic of one kit into `build/<kit>/`. `make layout-check` checks the
drawn `cdac_array` against its plan (each unit's net, each slice's and
group's unit count, centroids, dummy ring and guard ring), and fails unless
it printed a verdict. `make lef` renews the committed LEF views from a
build. A missing PDK stops every target with a message that names it.

`make KIT=ihp-sg13g2 klayout-lvs` runs the kit's own KLayout LVS deck
(`run_lvs.py` in the kit's `libs.tech/klayout/tech/lvs`) on every cell, as a
second LVS beside netgen's in sign-off. The deck reads CDL, so
`scripts/spice_cdl.tcl` writes `build/<kit>/<cell>.cdl` from the cell's
schematic. Each kit device becomes an M or C line with w and l in um
(`ng` and `m` kept, and the deck takes w times m as the width), and each
instance of a cell of ours stays an X line, with that cell read from its own
schematic. A device the deck does not extract fails the conversion. The
deck extracts no MiM whose plates are on one net, so a dummy unit tied to
vss is left out of the CDL as a comment line.
`scripts/klayout_lvs.py` runs the deck in `build/<kit>/klayout_lvs/<cell>/`
in deep mode and prints one line a cell. In the deck's default flat mode a
net of the top cell also carries the pin labels of the sub-cells on it
(`en,en1`), and the deck's strict port check fails such a port although
every net and device matches. Because `run_lvs.py` exits 0 on a mismatch too,
a cell passes only when the deck's log says that the netlists match. A
mismatch lists the pairs of the deck's cross-reference that did not match. A
crash, a missing log, a log without a verdict or a run over 1800 s fails.
The target refuses every other kit.

`make KIT=ihp-sg13g2 rules-check` measures two groups of rules on every
cell with our own script, `scripts/rules_sg13g2.py`, and fails when a cell
violates one or cannot be checked. The script reads the GDS layer numbers
from the kit's `sg13g2.lyp` and prints one line a rule, each violation with
its place, and the worst value of the rule.

| Rule | Layers | Limit |
|---|---|---|
| LU.b | N+ Activ outside NWell, to the nearest pSD tie outside NWell | at most 20 um from every part of the N+ |
| M1.e | Metal1 beside a line wider than 0.3 um, run over 1 um | space at least 0.22 um |
| Mn.e | Metal2 to Metal5 beside a line wider than 0.39 um, run over 1 um | space at least 0.24 um |
| M1.f, Mn.f | Metal1 to Metal5 beside a line wider than 10 um, run over 10 um | space at least 0.6 um |
| TM2.bR | TopMetal2 beside a line wider than 5 um, run over 50 um | space at least 5 um |

The distance of LU.b is Euclidean, and the run is the length over which
the space stays below the limit. A cell reports each rule as passed when
it has none of the rule's layers, but a GDS with none of the checked layers,
a bent metal shape or a second top cell fails. `doc/rules_sg13g2.md`
compares the script with the kit's KLayout DRC deck. The target refuses
every other kit.

CI runs `.ci/run`, which installs what it uses, runs both commands,
`make KIT=ihp-sg13g2 klayout-lvs` and `make KIT=ihp-sg13g2 rules-check`, and
prints `signoff/pending`.
