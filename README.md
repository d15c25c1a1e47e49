# ostprim

ostprim is a Python library of pitch-aware layout primitives for column readout circuits in image
sensors. Each primitive is drawn with klayout.db at a given column pitch (10 um for our slice) and
writes its GDS and its SPICE subcircuit from the same parameter object. Global nets (supplies and
phases) cross a cell on met2 tracks at fixed heights with pins on both side edges, so that cells
abut into a tile without routing. Column nets stop short of the side edges. The library is meant
to build a column-parallel single-slope ADC slice for SKY130 and SG13G2 from one description.

## Commands

Both commands do all set-up on a fresh machine (a Python virtual environment in `.venv` with the
package and its dependencies).

| command | what it does |
|---|---|
| `make demo` | builds the SKY130 primitive sweep under build/sky130 and runs `signoff run signoff/primitives_sky130.toml` on it |
| `make test` | runs the pytest suites |

`make primitives KIT=sky130` builds the sweep alone. `.ci/run` is what CI runs: install, `make
test`, the build and `signoff run` of every configuration in signoff/, and the open list.

## Tools

| tool | use |
|---|---|
| Python 3.11 with venv | the package, with klayout, numpy, scipy, optuna, spicelib, jinja2 and pytest from PyPI |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| ngspice | testbenches and the model check in the tests |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| the SKY130 PDK under `$PDK_ROOT` | layers, rules and models (sky130A) |

Every package named by the specification is served by PyPI, so none is replaced.

The last line of a `signoff run` is its verdict. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list, signoff/pending, which holds
every unmet figure and every part of the specification not built yet.

## Primitives

| primitive | parameters | ports |
|---|---|---|
| switch | kind (nmos, pmos, tg), W, L, pitch_um | nmos: A Y GN DN VSS, pmos: A Y GP DP VDD, tg: A Y GN GP DN DP VDD VSS |
| diff_pair | kind (nmos, pmos), W per finger, L, fingers per side, pattern (interdigitated, common_centroid), pitch_um | DA DB GA GB S and VSS (nmos) or VDD (pmos) |

A is the driven side of a switch and Y the held side. The dummy of half the W sits on Y with its
gate on its own port (DN or DP). The least switch W is twice the least drawn transistor W, so the
dummy is drawn and modelled. On SKY130 that is 0.84 um for both polarities. A diff pair has a
tied-off dummy at each end of its row, with its gate on the body.

A parameter out of its range raises an error that names the parameter and the range, and no file
is written. A set of parameters whose row is wider than the pitch is refused in the same way.

## Repository

| path | contents |
|---|---|
| src/ostprim/kits | layer and rule tables, device drawing per kit |
| src/ostprim/primitives | the primitive generators and their parameter checks |
| src/ostprim/geometry.py | pattern sequences, row placement and track routing |
| designs/primitives_KIT.toml | the sweep of each kit, with three-column abutted arrays of the reference cells |
| benches | ngspice testbenches shared by both kits |
| signoff | configurations, the locked limits and the open list |
| doc | design notes and the review table |
| tests | pytest suites, own inputs in tests/cases |
