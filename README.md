# ostprim

ostprim is a Python library of pitch-aware layout primitives for column readout circuits in image
sensors. Each primitive is drawn with klayout.db at a given column pitch (10 um for our slice) and
writes its GDS and its SPICE subcircuit from the same parameter object. Global nets (supplies and
phases) cross a cell on tracks at fixed heights (met2 on SKY130, Metal3 on SG13G2) with pins on
both side edges, so that cells abut into a tile without routing. Column nets stop short of the
side edges. The library is meant to build a column-parallel single-slope ADC slice for SKY130 and
SG13G2 from one description. Both kits are drawn by the same primitive code, and only the kit
modules differ.

## Commands

Both commands do all set-up on a fresh machine (a Python virtual environment in `.venv` with the
package and its dependencies).

| command | what it does |
|---|---|
| `make demo` | builds the primitive sweep of each kit under build/sky130 and build/sg13g2 and runs `signoff run` on signoff/primitives_sky130.toml and signoff/primitives_sg13g2.toml |
| `make test` | runs the pytest suites |

`make primitives KIT=sky130` (or `KIT=sg13g2`) builds one sweep alone. `.ci/run` is what CI runs: install, `make
test`, the build and `signoff run` of every configuration in signoff/, and the open list.
`make column_slice KIT=sky130` writes the column slice and its bias master at schematic level
(build/column_sky130) from the slice's one description, designs/column_slice.toml, and its sizes,
designs/sizes/sky130.toml. `make capacitors` runs the capacitor matching study outside CI.
`make -C studies/random_draw KIT=sg13g2` (or `KIT=sky130`, with `SEED` and `COUNT`) draws points at random
inside the ranges below, half of them capacitor arrays, builds them and runs `signoff run --only drc,lvs,pex`
on them, outside CI.

Outside CI, `make decision_full KIT=sky130` runs the full form of the slice's decision bench,
`make decision_levels KIT=sky130` runs the full form with its delay runs at both reset levels,
`make decision_compare KIT=sky130` runs the full and the CI form side by side at every corner,
`make decision_converge KIT=sky130` runs the CI form against settings ten times tighter, and
`make vbn_kick KIT=sky130` reads the kick on the bias line at a decision. Each exits 1 on a
failure. `make sample_charge KIT=sky130` reads the sample switch's step on the held node at every
corner, and `make decision_drift KIT=sky130` the decision levels at the longest hold and 100 us
past it. `make offset_groups KIT=sky130` runs the 40-sample offset with mismatch on one group
of the slice's devices at a time (about 15 minutes on 6 cores), and `make offset_groups_quarter_w
KIT=sky130` the pmos pair's group at a quarter of its W and at its drawn W at every corner.

`make rings KIT=sky130` (or `KIT=sg13g2`) checks that every guard ring of a built sweep is closed on its tap,
contacts and metal and has its kind, and fails naming the cell, the ring and the place of each break.

`python -m ostprim --help`, and `--help` after each of its commands (`primitives`, `check`, `slice`, `couplings`),
describes every option.

`make test` takes about 140 s on 2 cores (1993 passed and 2 strict xfails in the CI run of
2026-12-24). `make demo` takes about 80 s on 6 cores (both sweeps built in about 2 s, then
`signoff run` of each, both SIGNOFF PASS on 2026-12-23). On 2 cores, as CI runs, the sign-off of
the two sweeps takes about 5 minutes, the column slice's with its sample stage about 44 minutes
at its converged simulator settings, and the whole of `.ci/run` about 51 minutes (3082 s on
2026-12-24, the machine otherwise idle).

The suite holds two strict xfails, which are listed misses and do not fail it:

| test | why it fails |
|---|---|
| `tests/test_patterns.py::test_feasible_common_centroid_is_given[A3,B3,C1]` and `[A3,B3,C3]` | both count sets have a common centroid that needs a row that is not mirrored, and `common_centroid` draws mirror-symmetric rows only, so it refuses them |

## Tools

| tool | use |
|---|---|
| Python 3.11 with venv | the package, with klayout, numpy, scipy, optuna, spicelib, jinja2, psutil (which the SG13G2 PCell library uses) and pytest from PyPI |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| ngspice | testbenches and the model check in the tests |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| the SKY130 PDK under `$PDK_ROOT` | layers, rules and models (sky130A) |
| the SG13G2 PDK under `$PDK_ROOT` | the SG13_dev PCells (ihp-sg13g2/libs.tech/klayout/python), which klayout.db loads, and the models |

`PDK_ROOT` must name the folder that holds both kits. A missing or broken SG13G2 PCell folder
stops the SG13G2 build with an error that names the path, and no file is written.

Every package named by the specification is served by PyPI, so none is replaced.

The last line of a `signoff run` is its verdict. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list, signoff/pending, which holds
every unmet figure and every part of the specification not built yet.

## Sweep file

A sweep is a TOML file of `[[cell]]` tables, one a cell, and `[[array]]` tables, each a row of
abutted copies of a cell. A table or key of any other name is refused.

| key | table | meaning |
|---|---|---|
| name | cell, array | the cell's name, a plain identifier that is unique in the sweep (files NAME.gds and NAME.spice) |
| family | cell | switch, diff_pair, current_mirror, cap_array, logic or guard_ring |
| parameters | cell | every parameter of the family (table below), each once |
| of | array | the cell of the sweep to abut |
| count | array | the number of columns, at least 2 |

Every parameter of the family must be given, except `pitch_um`, which takes the slice's column
pitch of 10 um. A parameter left out, or one that the family does not have, is refused naming the
cell. The parameter classes keep the defaults below for use from Python (`SwitchParams()` and so
on); a sweep or sizes file never takes them.

| family | parameters | defaults in Python |
|---|---|---|
| switch | kind, w, l, pitch_um | nmos, 0.84, 0.15, 10 |
| diff_pair | kind, w, l, fingers, pattern, pitch_um | nmos, 2.3, 0.35, 4, common_centroid, 10 |
| current_mirror | kind, w, l, input_units, output_units, pitch_um | nmos, 2.0, 0.5, 1, 2, 10 |
| cap_array | unit_um, counts, pitch_um | 3.5, [4, 4], 10 |
| logic | kind, wn, wp, l, pitch_um | latch, 0.42, 0.84, 0.15, 10 |
| guard_ring | kind, guards, pitch_um | ptap, none, 10 |

A guard ring's `guards` is an inline table of the guarded primitive's family and all its
parameters, for example `guards = { family = "switch", kind = "nmos", w = 0.84, l = 0.15, pitch_um = 5.0 }`.
Lengths are in um. The sizes file of the slice (designs/sizes/KIT.toml) takes the same tables, one
per instance, and names its kit at the top (`kit = "sky130"`).

## Signing off a cell of one's own

The files of this example are in tests/cases/own_cell. A sweep of one transmission-gate sample
switch (sweep.toml):

```toml
[[cell]]
name = "sample_tg"
family = "switch"
kind = "tg"
w = 1.2
l = 0.3
pitch_um = 10.0
```

A bench (sample_tg.sp) instantiates the cell by name with the ports in its subcircuit's order
(A Y GN GP DN DP VDD VSS), feeds it from `{vdd}` and prints its figure as `name = value`:

```
transmission-gate sample switch, pedestal on a 100 fF hold capacitor
.param vsample = 0.6
Vss vss 0 0
Vdd vdd 0 {vdd}
Vin a 0 {vsample}
Vgn gn 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Vgp gp 0 pwl(0 0 20n 0 21n {vdd})
Vdn dn 0 pwl(0 0 20n 0 21n {vdd})
Vdp dp 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Xswitch a y gn gp dn dp vdd vss sample_tg
Chold y 0 100f
.tran 10p 60n
.meas tran before find v(y) at = 19n
.meas tran after find v(y) at = 50n
.meas tran pedestal_mv param = '1000 * abs(after - before)'
.end
```

The configuration (sample_tg.toml) names the kit, the corners, the cell's files, the bench and
the rows:

```toml
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
# ss and ff corners alike, with res and cap

[library]
cells = ["sample_tg"]
layout = "build/own_cell/{cell}.gds"
schematic = "build/own_cell/{cell}.spice"

[[bench]]
name = "hold"
deck = "tests/cases/own_cell/sample_tg.sp"

[[spec]]
name = "pedestal"
figure = "hold.pedestal_mv"
max = 2
unit = "mV"
```

```
python -m ostprim primitives --kit sky130 --sweep tests/cases/own_cell/sweep.toml --out build/own_cell
signoff run tests/cases/own_cell/sample_tg.toml
```

The run checks DRC, LVS and extraction of the cell and simulates the bench on the extracted
netlist at every corner. Its last line is SIGNOFF PASS only when all of it passed.

## Primitives

| primitive | parameters | ranges on SKY130 | ranges on SG13G2 | ports |
|---|---|---|---|---|
| switch | kind (nmos, pmos, tg), W, L, pitch_um | W 0.84 to 4 um on a 0.01 um step, L 0.15 to 0.8 um, pitch 5 to 20 um | W 0.3 to 4 um, on a 0.02 um step up to 0.6 um and 0.01 um above, L 0.13 to 0.8 um, pitch 5 to 20 um | nmos: A Y GN DN VSS, pmos: A Y GP DP VDD, tg: A Y GN GP DN DP VDD VSS |
| diff_pair | kind (nmos, pmos), W per finger, L, fingers per side, pattern (interdigitated, common_centroid), pitch_um | W 0.42 to 5 um, L 0.15 to 0.8 um, fingers 2 to 8 (a multiple of 4 for common_centroid), pitch 5 to 20 um | W 0.15 to 5 um (a multiple of 10 nm under 0.3 um), L 0.13 to 0.8 um, fingers and pitch as on SKY130 | DA DB GA GB S and VSS (nmos) or VDD (pmos) |
| logic | kind (inverter, nor2, latch), wn, wp, L, pitch_um | wn 0.42 to 2 um, wp 0.42 to 4 um, L 0.15 to 0.5 um, pitch 5 to 20 um (a latch needs about 7.7 um) | wn and wp from 0.15 um, L from 0.13 um, otherwise as on SKY130 | inverter: A Y VDD VSS, nor2: A B Y VDD VSS, latch: D EN Q VDD VSS |
| cap_array | unit_um (side of the square MIM unit), counts (units of each capacitor, two to four), pitch_um | unit 1 to 8 um on a 0.01 um step, each count 1 to 16 (at most one odd), pitch 5 to 20 um | unit 1.86 to 8 um, counts and pitch as on SKY130 | T (shared top plate), A to D (bottom plates), VSS (dummies) |
| current_mirror | kind (nmos, pmos), W per finger, L, input_units and output_units (units of two fingers), pitch_um | W 0.42 to 5 um, L 0.15 to 2 um, units 1 to 8 each, pitch 5 to 20 um | W 0.15 to 5 um (a multiple of 10 nm under 0.3 um), L 0.13 to 2 um, units and pitch as on SKY130 | IN (input drain and both gates), OUT, and VSS (nmos) or VDD (pmos) |
| guard_ring | kind (ptap, nwell), guards (the primitive it guards, a table of its family and parameters), pitch_um | any other family within its own ranges, whose box (the guarded block's extent) is at most 15 um wide and 50 um tall, and a pitch of 5 to 20 um that is at least the box plus 2.42 um (ptap) or 4.42 um (nwell) | as on SKY130, with at least the box plus 1.76 um (ptap) or 3.14 um (nwell) | the guarded primitive's, with VSS (ptap) or VDD (nwell) added where it has none |

A is the driven side of a switch and Y the held side. The dummy of half the W sits on Y with its
gate on its own port (DN or DP). The least switch W is twice the least drawn transistor W, so the
dummy is drawn and modelled. On SKY130 that is 0.84 um for both polarities, and on SG13G2 0.3 um.
An SG13G2 finger under 0.3 um must be a multiple of 10 nm, because the kit's PCell draws any other
without contacts, so such a finger is refused. A diff pair has a
tied-off dummy at each end of every row, with its gate on the body.

A primitive whose row would be wider than the pitch folds into rows stacked along the column, each
row with its own tracks, and joins a net's tracks across rows with a spine on the next metal up
(met3 on SKY130, Metal4 on SG13G2). A diff pair
takes the fewest rows that fit, down to one unit of two fingers a side a row, and a common-centroid
pair folds so that A and B keep one centroid in both directions. A transmission gate folds into an
n row and a p row. An nmos or pmos switch is one unit (the switch with its dummy) and does not fold.

A unit-capacitor array places square MIM units of two to four capacitors in a common-centroid
pattern folded into rows across the pitch, with a row of dummy units at each end of the band along
the column and none at its sides. Every unit has the same routing to the shared top plate, so the
reference array's two capacitors agree to 0.002 % (Primitive testbenches, section Capacitor array).

A guard ring draws the primitive it guards with that primitive's own generator, flat inside the
ring, and its netlist holds the primitive's devices. The ring's supply joins the primitive's net
of the same name on metal, and the primitive's global tracks run on across the ring to both side
edges. A ring that guards nothing is refused naming guards.

A parameter out of its range raises an error that names the parameter and the range, and no file
is written. A point whose single unit with its dummies is wider than the pitch is refused in the
same way, naming pitch_um. On SKY130 a pair is refused at 5 um from L 0.25 um and at 6.5 um from
L 0.625 um, and a pmos switch or a transmission gate at 5 um at every L. On SG13G2 a pair is
refused at 5 um from L 0.21 um (pmos) or 0.305 um (nmos), and nothing is refused from a pitch of
7.37 um. The design note Primitives, section Folding, gives the least refused L at each pitch for
both kits.

## Repository

| path | contents |
|---|---|
| src/ostprim/kits | layer and rule tables, device drawing per kit (rows drawn from layers on SKY130, from the SG13_dev PCells on SG13G2) |
| src/ostprim/primitives | the primitive generators and their parameter checks |
| src/ostprim/checks | checks of the layouts of a built sweep (the ring-continuity check) |
| src/ostprim/geometry.py | pattern sequences, folding into rows, row placement, track and spine routing |
| designs/primitives_KIT.toml | the sweep of each kit, with three-column abutted arrays of the reference, least-pitch and folded cells |
| designs/column_slice.toml, designs/sizes | the slice's one description (ports, phases, bands, instances, fault roles) and its sizes per kit |
| src/ostprim/column | the slice description reader and the netlist writer from the primitives' own subcircuits |
| studies/capacitors | the capacitor matching study and the band-height table, run outside CI |
| studies/random_draw | random points of every family through DRC, LVS and extraction, run outside CI |
| benches | ngspice testbenches shared by both kits |
| signoff | configurations, the locked limits and the open list |
| doc | design notes and the review table |
| tests | pytest suites, own inputs in tests/cases |
