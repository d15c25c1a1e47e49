Primitive testbenches
=====================

The switch and diff pair primitives are characterised by two plain ngspice testbenches,
``benches/switch.sp`` and ``benches/diff_pair.sp``. Each deck instantiates its reference cell by
name and takes its supply level from ``{vdd}``. Neither deck holds a device size or a kit name,
and both serve the SG13G2 sweep unchanged. The models, corners, mismatch seeds and extracted
cells come from signoff. The pair is extracted with wire resistance (``parasitics = "rc"``), the
switch with capacitance only.

Switch
------

``switch_ref`` is the least NMOS switch, W 0.84 um and L 0.15 um, with its half-size dummy
(W 0.42 um) on the held node Y. The deck holds five copies of it. Each samples 0.5 V from an
ideal source onto its own 50 fF hold capacitor, and all switch gates (GN) fall from ``{vdd}`` to
ground in 1 ns at 20 ns. The copies differ only in the dummy gate (DN) and the driven side (A).

- Driven. DN rises over the same nanosecond (the inverted phase).
- Held. DN stays at ground, the level it has while the switch is closed.
- Lead and lag. DN rises 0.25 ns early or 0.25 ns late.
- Hold. DN is driven, and A falls from 0.5 V to 0 V in 1 ns at 40 ns, after the switch has
  opened. A then stays at 0 V for one ramp (10.24 us).

Each step is the held voltage 15 ns after the edge less the held voltage 1 ns before it. The deck
prints these figures:

- ``step_driven_mv`` and ``step_held_mv``, the steps of the first two copies.
- ``pedestal_ratio``, the magnitude of the driven step over the held step.
- ``ratio_lead`` and ``ratio_lag``, the magnitude of the step of the lead or lag copy over the
  held step.
- ``feedthrough_mv``, the step on Y of the hold copy when A falls.
- ``droop_mv``, the change of Y in the hold copy from 15 ns after A falls to 10.24 us after it.

Track order
~~~~~~~~~~~

The met2 tracks of the NMOS switch run A, VSS, Y, VSS, GN, DN from the bottom, and the PMOS and
transmission-gate switches are shielded the same way (Primitives, section Switch). Supply tracks
lie on both sides of Y. The phases and the driven side then do not couple to Y along the tracks,
and the dummy alone cancels the switch.

The first layout ran the tracks in port order, with GN beside Y, and the least switch read a ratio
of 0.64. The next put Y between GN and DN, whose opposite edges cancelled on the tracks. It read
0.047, but a switch with its dummy deleted still read 0.13, because the tracks did the cancelling.

The fault patch ``switch_dummy_deleted`` deletes the dummy from layout and netlist. The driven and
held copies are then the same circuit, the ratio reads 1.0 at every corner, and the fault run of
signoff catches it on the ``switch_dummy`` row.

Hand estimate
~~~~~~~~~~~~~

The held node carries the hold capacitor and the couplings below. The wiring column comes from the
extracted cell. The device column is the remainder from a small-signal analysis of the extracted
cell at the held state (A and Y at 0.5 V, GN and DN at ground).

.. list-table::
   :header-rows: 1

   * - Y to
     - wiring
     - device
     - total
   * - VSS
     - 2.96 fF
     - 1.44 fF (junctions)
     - 4.40 fF
   * - DN
     - 0.33 fF
     - 0.21 fF (dummy overlaps)
     - 0.54 fF
   * - GN
     - 0.26 fF
     - 0.21 fF (switch overlap)
     - 0.47 fF
   * - A
     - 0.34 fF
     - none with the switch open
     - 0.34 fF
   * - hold capacitor
     -
     -
     - 50 fF
   * - sum
     -
     -
     - 55.7 fF

With the dummy on (DN high) the DN coupling rises to 0.86 fF and the sum to 56.2 fF. The GN and DN
couplings no longer come from neighbouring tracks.

Held step. At full gate the switch conducts 220 uS, which with 55.7 fF gives a time constant of
0.25 ns. With its body effect the switch has a threshold of 0.85 V at the 0.5 V level, and GN stays
above 1.35 V for only the first 0.1 ns of its edge. Little of the charge coupled in that time
returns to A, and we take the whole 1.5 V swing. The channel holds about 1.0 fF of gate oxide
(0.126 um2) times 0.15 V of overdrive, 0.15 fC, and at this edge rate about half of it goes to Y.

::

   step_held = -(0.47 fF x 1.5 V + 0.08 fC) / 55.7 fF = -14.0 mV

This is 4 % under the simulated held step at tt.

Driven step. The dummy pulls Y up through its 0.54 fF over the full 1.5 V and takes its whole
channel charge (0.5 fF times 0.15 V) from Y. That gives +15.8 mV on 56 fF, against +16.4 mV
between the simulated driven and held steps at tt. The two device overlaps are equal (0.21 fF),
and the channel charges cancel when the switch splits its charge in half. The residual is
therefore the extra wiring coupling of DN over GN.

::

   step_driven = (0.33 fF - 0.26 fF) x 1.5 V / 56 fF = +1.9 mV

That gives a ratio of about 0.13, close to every corner of the results.

Edge order. With DN 0.25 ns early, DN has risen 0.38 V before GN starts to fall. About half of the
0.2 fC that it couples in that time returns to A through the closed switch, which removes about
1.8 mV. That is nearly the whole residual, and ``ratio_lead`` is close to zero. With DN late the
switch is already open, the whole dummy charge stays on Y and ``ratio_lag`` is a little above
``pedestal_ratio``. The slice will derive DN from GN after the buffer of GN, and DN will lag (Design
review, section Review of the primitives, P2).

Feedthrough. The shields leave 0.34 fF from A to Y, and the open switch adds nothing measurable.

::

   feedthrough = -0.5 V x 0.34 fF / 56.2 fF = -3.0 mV

This matches the simulation to within 2 % at all four corners.

Droop. The droop is the leakage current times 10.24 us over 56.2 fF, 0.18 mV per pA. We took the
currents from operating points of the extracted devices at the hold state (Y at 0.5 V, A and GN at
0 V, DN at 1.5 V).

- The channel of the open switch leaks 0.04 pA at tt, 0.3 pA at ff and 0.36 pA at ss_85c.
- The junctions on Y leak 6 fA at 27 C and 2.0 pA at 85 C.
- ngspice puts its minimum conductance (gmin, 1 pS by default) across each junction. Y has three
  (the drain of the switch and both sides of the dummy), which would draw 1.5 pA at 0.5 V, more
  than the junctions leak at 27 C. The deck therefore sets gmin to 1 fS.

The channel and junction currents give 0.007 mV at tt and 0.43 mV at ss_85c, against 0.009 mV
and 0.43 mV simulated. At ff and 85 C, which is not a corner of this configuration, the currents
sum to 8.9 pA, about 1.6 mV over one ramp.

Diff pair
---------

``diff_pair_ref`` is an NMOS pair of W 2.3 um and L 0.35 um per finger, with 4 fingers a side
(3.2 um2 of gate a side) in the common-centroid pattern. Its gate sequence is AABBBBAA. Source
columns lie at both ends, and each drain column sits between the two fingers of one device. The
end dummies sit on the tail S with their gates on VSS, so they carry no current and load neither
drain. A common-centroid row needs a multiple of 4 fingers a side. The earlier ABBA row had DA at
both ends with both dummies on it, which loaded DA more than DB.

The deck draws 2 uA from the tail through an ideal current source, so each side carries 1 uA at
balance. Both drains are held at ``{vdd}`` through zero-volt sources that sense the two currents.
The inputs sit about the mid supply, and the differential input (GA less GB) is swept from -100 mV
to 100 mV in 20 uV steps. The offset is the differential input at which the two drain currents are
equal. ``vos_abs_uv`` is its magnitude in uV, and ``offset_mv`` its signed value in mV, which the
mismatch row reads over its samples.

Track order and couplings
~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's tracks run the body, GA, GB, the body, DA, S, DB and the body from the bottom, so every
drain riser crosses GA and GB once each (Primitives, section Diff pair). In the order before (the
body, GA, DA, S, DB, GB and the body) the DB risers crossed the GA track and the DA risers crossed
no gate track of B. A drain coupling to the other side's gate is a differential error of the
comparator's input pair, so both couplings should be equal.

The couplings below come from one ``signoff extract`` run for each kit on 2026-12-23, with wire
resistance (``parasitics = "rc"``). A scratch configuration lists the sweep's cells as they were
before the change and as they are now, under the names ``diff_pair_ref_before``,
``diff_pair_ref_after``, ``diff_pair_n_cc8_before`` and ``diff_pair_n_cc8_after``.
``python -m ostprim couplings NETLIST... --pairs DA-GB,DB-GA,DA-GA,DB-GB`` sums the capacitors
between the nets of the extracted netlists. ``vos_abs_uv`` is the deck's figure at tt from
``signoff sim CONFIG diff_pair`` on the same day, with each cell built under the name
``diff_pair_ref`` in a configuration of its own. For ``diff_pair_ref`` after the change it equals
the figure of the sign-off run of that day. The one-row pair's gate straps have changed since
(section Gate straps of one row), so its layouts below are those of the track change.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - layout
     - DA to GB
     - DB to GA
     - DA to GA
     - DB to GB
     - vos_abs_uv at tt
   * - SKY130
     - diff_pair_ref
     - before
     - 0.072 fF
     - 0.141 fF
     - 1.446 fF
     - 1.421 fF
     - 7.16
   * - SKY130
     - diff_pair_ref
     - after
     - 0.096 fF
     - 0.141 fF
     - 0.385 fF
     - 0.370 fF
     - 7.23
   * - SG13G2
     - diff_pair_ref
     - before
     - 0.033 fF
     - 0.142 fF
     - 2.382 fF
     - 2.297 fF
     - 3.11
   * - SG13G2
     - diff_pair_ref
     - after
     - 0.045 fF
     - 0.141 fF
     - 0.319 fF
     - 0.238 fF
     - 3.17
   * - SKY130
     - diff_pair_n_cc8
     - before
     - 0.360 fF
     - 0.333 fF
     - 4.155 fF
     - 4.133 fF
     - 0.375
   * - SKY130
     - diff_pair_n_cc8
     - after
     - 0.351 fF
     - 0.350 fF
     - 2.110 fF
     - 2.111 fF
     - 0.347
   * - SG13G2
     - diff_pair_n_cc8
     - before
     - 0.216 fF
     - 0.218 fF
     - 7.181 fF
     - 7.170 fF
     - 0.407
   * - SG13G2
     - diff_pair_n_cc8
     - after
     - 0.237 fF
     - 0.237 fF
     - 3.259 fF
     - 3.259 fF
     - 0.376

- The folded pair now couples DA to GB and DB to GA within 0.001 fF on both kits, and DA to GA
  and DB to GB as closely. Its spines are now centred on the middle column of its rows as well
  (Primitives, section Folding). With the new tracks and the spines still centred on the
  pitch, a probe extraction of the same day read 0.386 fF from DA to GB against 0.359 fF from DB
  to GA on SKY130, the same difference as before the change.
- Each drain couples to its own gate about a quarter as much as before on SKY130 and a seventh to
  a tenth as much on SG13G2, because a body track lies between the gate tracks and the drain tracks.
- In one row, DA to GB rose towards DB to GA, but DB to GA still led by 0.045 fF on SKY130 and
  0.096 fF on SG13G2. That part came from the row's gate straps, which the tracks do not reach
  (section Gate straps of one row).
- The summed capacitors were checked once against a second simulation. An ngspice AC run of the
  extracted SKY130 reference pair on 2026-12-23 (1 V at 1 MHz on one gate, every other port held,
  the current into the other side's drain) gave 0.0964 fF from DA to GB and 0.1406 fF from DB to
  GA after the change, and 0.0725 and 0.1415 fF before it, each within 0.001 fF of the table.
- ``vos_abs_uv`` of the reference pair rose by 0.07 uV on SKY130 and 0.06 uV on SG13G2. The S track
  now lies two tracks higher, so the source risers are longer. The offset still comes from the
  source wiring (section Hand estimate).

Gate straps of one row
~~~~~~~~~~~~~~~~~~~~~~

With both gate straps above the row, the GA strap lay next to the top of every column and the GB
strap above it, and each strap began at its own first gate, so the first drain column passed under
the GA strap alone. A pair of one row now takes the GA strap above the row and the GB strap under
it, mirrored about the row's middle, and every column reaches down across the GB strap to the tap's
rail (Primitives, section Diff pair). A folded pair keeps its straps as they were.

We drew the reference pair's straps in five ways and extracted them in one ``signoff extract`` run
for each kit on 2026-12-23, with wire resistance, from a scratch configuration that lists the five
layouts under names of their own. The couplings are read with ``python -m ostprim couplings
NETLIST... --pairs DA-GB,DB-GA,DA-GA,DB-GB``.

- *Before*, the layout until now, has both straps above the row, GA nearer the columns, each from
  its own first gate.
- *Full row* keeps both straps above the row but runs both from the row's first gate of A or B, so
  every drain column passes under both.
- *Both sides, short columns* takes the GA strap above the row and the GB strap under it, at the
  same gap from the diffusion, both from the row's first gate of A or B. The columns reach down one
  strap height past the GB strap.
- *Both sides* is the same with the columns reaching down to the tap's rail. This is the layout
  now drawn.
- *Both sides, rising columns* is the same with the columns ending at the row, so the drains rise
  across the GA strap alone.

.. list-table::
   :header-rows: 1

   * - kit
     - straps
     - DA to GB
     - DB to GA
     - DA to GA
     - DB to GB
     - cell height
   * - SKY130
     - before
     - 0.096 fF
     - 0.141 fF
     - 0.385 fF
     - 0.370 fF
     - 9.17 um
   * - SKY130
     - full row
     - 0.126 fF
     - 0.140 fF
     - 0.379 fF
     - 0.371 fF
     - 9.17 um
   * - SKY130
     - both sides, short columns
     - 0.143 fF
     - 0.156 fF
     - 0.403 fF
     - 0.390 fF
     - 9.13 um
   * - SKY130
     - both sides
     - 0.148 fF
     - 0.156 fF
     - 0.403 fF
     - 0.394 fF
     - 9.13 um
   * - SKY130
     - both sides, rising columns
     - 0.094 fF
     - 0.156 fF
     - 0.393 fF
     - 0.325 fF
     - 9.13 um
   * - SG13G2
     - before
     - 0.045 fF
     - 0.141 fF
     - 0.319 fF
     - 0.238 fF
     - 8.415 um
   * - SG13G2
     - full row
     - 0.061 fF
     - 0.141 fF
     - 0.315 fF
     - 0.239 fF
     - 8.415 um
   * - SG13G2
     - both sides, short columns
     - 0.141 fF
     - 0.152 fF
     - 0.332 fF
     - 0.322 fF
     - 8.415 um
   * - SG13G2
     - both sides
     - 0.145 fF
     - 0.152 fF
     - 0.332 fF
     - 0.327 fF
     - 8.415 um
   * - SG13G2
     - both sides, rising columns
     - 0.118 fF
     - 0.152 fF
     - 0.326 fF
     - 0.291 fF
     - 8.415 um

- Running both straps over the whole row closes only the part of the gap that the first drain
  column made (0.030 fF on SKY130, 0.016 fF on SG13G2). The GA strap still lies next to every
  column, so DB to GA keeps its lead.
- With the straps on both sides, each at the least gap from the diffusion, DA and DB lie as near
  the other side's strap. The drain risers must then cross the GB strap too. Where they end at the
  row, DA to GB falls back by 0.054 fF on SKY130 and 0.027 fF on SG13G2.
- The further the columns reach past the GB strap, the nearer DA to GB comes to DB to GA. Above
  the GA strap every column rises on to its track, but under the GB strap it must end at the tap.
  We kept the tap where it was and ran the columns to its rail, which leaves DB to GA 0.008 fF
  above DA to GB on SKY130 and 0.007 fF on SG13G2, within the 0.01 fF asked of the reference pair
  (Design review, section Review of the landed primitives, L9). Probe layouts of the same day with
  the tap 3 um lower, the columns 2 um past the GB strap and the tracks 3 um higher came within
  0.001 fF on SKY130 and 0.003 fF on SG13G2, at 5.8 and 5.7 um more height.
- The cell is 0.04 um lower on SKY130 and as tall on SG13G2. One strap pitch less is drawn above
  the row, and below it the end dummies are contacted under the GB strap. On SKY130 their li ends
  at the contact, as wide as the poly pad, which saves 0.08 um of it.

The rest of the difference comes from the risers of the columns, so it grows with their number.
Every pair of one row in the sweeps was extracted before and after the change, in one
``signoff extract`` run for each kit and layout on 2026-12-23. The pairs with one drain column a
side come within 0.006 fF and those with two within 0.008 fF. ``diff_pair_p_largest`` (PMOS, 8
fingers a side on a 20 um pitch), with four, stays 0.015 fF apart on SKY130 and 0.011 fF on SG13G2,
over the 0.01 fF asked of a one-row pair, against 0.066 and 0.184 fF before. It stays on the
open list.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - DA to GB, DB to GA before
     - after
   * - SKY130
     - diff_pair_ref
     - 0.096, 0.141 fF
     - 0.148, 0.156 fF
   * - SKY130
     - diff_pair_n_least
     - 0.030, 0.061 fF
     - 0.065, 0.068 fF
   * - SKY130
     - diff_pair_n_wide
     - 0.030, 0.064 fF
     - 0.068, 0.072 fF
   * - SKY130
     - diff_pair_n_long
     - 0.041, 0.085 fF
     - 0.087, 0.093 fF
   * - SKY130
     - diff_pair_p_interdigitated
     - 0.093, 0.132 fF
     - 0.140, 0.147 fF
   * - SKY130
     - diff_pair_p_largest
     - 0.190, 0.256 fF
     - 0.270, 0.285 fF
   * - SG13G2
     - diff_pair_ref
     - 0.045, 0.141 fF
     - 0.145, 0.152 fF
   * - SG13G2
     - diff_pair_n_least
     - 0.013, 0.070 fF
     - 0.070, 0.075 fF
   * - SG13G2
     - diff_pair_p_least
     - 0.013, 0.070 fF
     - 0.070, 0.075 fF
   * - SG13G2
     - diff_pair_n_wide
     - 0.013, 0.068 fF
     - 0.070, 0.073 fF
   * - SG13G2
     - diff_pair_n_long
     - 0.018, 0.077 fF
     - 0.078, 0.083 fF
   * - SG13G2
     - diff_pair_p_largest
     - 0.087, 0.271 fF
     - 0.280, 0.291 fF

``vos_abs_uv`` of the reference pair at tt fell from 7.23 to 7.19 uV on SKY130 and from 3.17 to
3.14 uV on SG13G2 (``signoff sim CONFIG diff_pair --corner tt`` on 2026-12-23, each layout built
under the name ``diff_pair_ref`` in a configuration of its own). The figures after the change are
those of the sign-off runs in sections Results and Results on SG13G2.

Hand estimate
~~~~~~~~~~~~~

At 0.25 uA a finger the pair works in weak inversion (VGS 0.58 V against a threshold of 0.69 V).
A finger has a gm of 5.86 uS and a gmb of 1.30 uS. A side then has 23.4 uS, and a rise of the
source counts 1.22 times as much as the same change of the gate.

The source wiring sets the offset. The inner source columns each carry two fingers (0.5 uA), and
each end column carries one A finger beside a dummy that draws nothing (0.25 uA). The paths from
the columns to the S track are of similar resistance, and the two A fingers on the end columns sit
at about half the rise of the other six. The rise is the source voltage of a finger above the S
port.

.. list-table::
   :header-rows: 1

   * - fingers
     - column current
     - path to the S track
     - source rise
   * - A, end columns
     - 0.25 uA
     - 28 to 40 ohm, then 7 ohm to the finger
     - 12.5 and 13.0 uV
   * - A and B, the two shared columns
     - 0.5 uA
     - 85 ohm to each finger
     - 23.7 and 24.9 uV
   * - B, centre column
     - 0.5 uA
     - two 79 ohm risers in parallel, then 7 ohm to each finger
     - 24.5 uV

The rises include 2.4 to 3.6 uV along the S track itself. The A sources average 18.5 uV and the
B sources 24.4 uV. Side A sits 5.9 uV lower and conducts more. The resistances are those of the
layout before the gate tracks went below the drains. The S track now lies two tracks higher, and
the offset moved by 0.07 uV (section Track order and couplings). The GB strap under the row then
moved it back by 0.04 uV (section Gate straps of one row).

::

   offset = -1.22 x 5.9 uV = -7.2 uV

The sign means that GA must sit below GB for balance. An operating point of the tt deck at zero
input puts the source of each finger within 0.3 uV of these rises. With the drain resistors set to
1 milliohm the offset moves by 0.025 uV, and the gate and body wiring add nothing measurable. The
schematic pair reads no offset, and the extracted pair with its source resistors set to 1 milliohm
reads 4 nV. Nearly the whole figure is therefore source wiring. The offset hardly moves with the
corner, because the tail current and so the drops are fixed.

Results
-------

Three figures are gated by the specification. The others are printed for the slice's design.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - switch_dummy
     - ``switch.pedestal_ratio``
     - at most 0.5 at each corner
   * - diff_pair_symmetry
     - ``diff_pair.vos_abs_uv``
     - at most 100 uV at each corner
   * - diff_pair_mismatch (stretch)
     - ``diff_pair.offset_mv``, sigma of 40 fixed-seed samples at tt
     - at most 5 mV

The columns below come from ``signoff run signoff/primitives_sky130.toml`` on 2026-12-23, which
ended in SIGNOFF PASS, on the cells of ``make primitives`` from the same day. That run followed
the change that put the one-row pair's GB strap under its row (section Gate straps of one row).
The switch figures are the same as before it, because the switch did not change.

.. list-table::
   :header-rows: 1

   * - corner
     - step_driven_mv
     - step_held_mv
     - pedestal_ratio
     - ratio_lead
     - ratio_lag
     - feedthrough_mv
     - droop_mv
     - vos_abs_uv
   * - tt
     - +1.85
     - -14.51
     - 0.128
     - 0.0015
     - 0.143
     - -3.00
     - -0.009
     - 7.19
   * - ss
     - +1.56
     - -14.19
     - 0.110
     - 0.010
     - 0.119
     - -3.00
     - -0.002
     - 7.20
   * - ff
     - +2.05
     - -14.79
     - 0.138
     - 0.021
     - 0.162
     - -3.01
     - -0.055
     - 7.18
   * - ss_85c
     - +1.58
     - -14.40
     - 0.109
     - 0.004
     - 0.122
     - -2.99
     - -0.43
     - 7.19

The offset sigma over the 40 mismatch samples at tt is 3.98 mV, from the same run, against 3.86 mV
before the change. The devices did not change, but the extracted netlist now lists them in another
order, which we take to deal the fixed-seed draws to other devices. Forty samples give a sigma to
about 11 %.

Results on SG13G2
-----------------

The same decks run on the SG13G2 sweep at 1.1 V. ``switch_ref`` there is an NMOS switch of W
0.6 um and L 0.13 um with its dummy of 0.3 um, and ``diff_pair_ref`` has the SKY130 sizes (W 2.3 um,
L 0.35 um, 4 fingers a side, common centroid), which fit one row at 10 um. The columns come from
``signoff run signoff/primitives_sg13g2.toml`` on 2026-12-23, which ended in SIGNOFF PASS, on the
cells of ``make primitives KIT=sg13g2`` from the same day, after the same change of the pair.

.. list-table::
   :header-rows: 1

   * - corner
     - step_driven_mv
     - step_held_mv
     - pedestal_ratio
     - ratio_lead
     - ratio_lag
     - feedthrough_mv
     - droop_mv
     - vos_abs_uv
   * - tt
     - +0.97
     - -14.34
     - 0.067
     - 0.027
     - 0.070
     - -2.80
     - -1.28
     - 3.14
   * - ss
     - +0.95
     - -14.17
     - 0.067
     - 0.050
     - 0.068
     - -2.80
     - -0.06
     - 3.14
   * - ff
     - +0.99
     - -14.49
     - 0.068
     - 0.007
     - 0.076
     - -2.81
     - -9.24
     - 3.14
   * - ss_85c
     - +0.95
     - -14.15
     - 0.067
     - 0.040
     - 0.069
     - -2.80
     - -1.53
     - 3.16

The offset sigma over the 40 mismatch samples at tt is 2.57 mV, against 2.42 mV before the change
of the straps, for the same reason as on SKY130. The fault run of the same ``signoff run`` deleted
the dummy and read a ratio of 1 at every corner, so ``switch_dummy`` catches it on this kit too.

Note the droop. At ff the held node falls 9.2 mV over one ramp (10.24 us) on 50 fF, against
0.06 mV on SKY130. It follows the process corner (0.06 mV at ss, 1.3 mV at tt) more than the
temperature, which points at the channel of the open switch at its least L rather than at the
junctions. No row of the primitives gates it, but the slice's hold capacitor and switch length
must be chosen with it in view.

Folded pair
-----------

We ran the diff pair deck outside CI on a folded pair, the sweep's ``diff_pair_n_cc8`` (NMOS, W
2.3 um, L 0.35 um, 8 fingers a side, common centroid), built under the name ``diff_pair_ref`` in a
configuration of its own with wire resistance. ``signoff sim CONFIG diff_pair`` ran on 2026-12-23
at every corner, and with ``--corner tt --samples 40`` for the sigma, on the pair as it was before
its gate tracks went below its drains and as it is now. At 10 um the pair folds into two rows,
``ABAB`` over ``BABA`` in units of two fingers.

.. list-table::
   :header-rows: 1

   * - pair
     - fingers a side
     - rows
     - vos_abs_uv, tt to ss_85c
     - offset sigma at tt, 40 samples
   * - diff_pair_ref
     - 4
     - 1
     - 7.22 to 7.24
     - 3.86 mV
   * - diff_pair_n_cc8, folded, before
     - 8
     - 2
     - 0.375
     - 2.79 mV
   * - diff_pair_n_cc8, folded, now
     - 8
     - 2
     - 0.347 to 0.348
     - 2.37 mV

The gate area doubles, so mismatch should fall by the square root of two, to 3.86 / 1.414 =
2.73 mV. Over 40 samples a sigma is known to about 11 %. The two folded sigmas differ by more
than the layout can explain, because the extracted netlists list the devices in a different order
(Magic numbers them by their place), so the fixed seeds draw a different set of samples for each.
The present 2.37 mV lies 13 % below the estimate, a little more than the spread of a 40-sample
sigma. The systematic offset of the
reference pair comes from the two A fingers on the end source columns (section Diff pair, Hand
estimate). In the folded pair each row has one A finger and one B finger on its end columns
(``AABBAABB`` over ``BBAABBAA``), so the end columns no longer favour a side, and the rest is
0.35 uV.

One ngspice run of the switch deck takes 0.6 to 0.9 s. A run of the diff pair deck takes 5.9 to
7.1 s, and 6.0 s on average for a mismatch sample, with the runs sharing 8 cores.

Capacitor array
---------------

``benches/cap_array.sp`` ramps the shared plate T of ``cap_array_ref`` from 20 % to 80 % of
``{vdd}`` in 1 us and holds the bottom plates A and B at ground through zero-volt sources. A linear
ramp makes each plate current C dV/dt, so the ratio of the two currents is the ratio of the two
capacitors with every extracted coupling of the routing in it. ``ratio_error_pct`` is the magnitude
of that ratio over the drawn one (four units to four) less one. The deck holds the drawn counts of
the reference array once, and the reference array has the same counts on both kits.

Hand estimate. On SKY130 the model widens each side by 0.15 um at tt and gives 2 fF/um2, so a unit
of 3.5 um is 3.65 x 3.65 x 2 = 26.6 fF and a capacitor of four is 106.6 fF. With the 6.32 fF that
the extraction puts from A to T that is 112.9 fF, and the deck reads 112.90 fF. On SG13G2 the
model gives 1.5 fF/um2 and 0.04 fF/um of edge, 18.9 fF a unit and 75.7 fF a capacitor, 77.4 fF
with the 1.66 fF of wiring, against 77.40 fF simulated.

The table comes from the ``signoff run`` of each configuration on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 A and B
     - SKY130 ratio_error_pct
     - SG13G2 A and B
     - SG13G2 ratio_error_pct
   * - tt
     - 112.899, 112.901 fF
     - 0.0018
     - 77.404, 77.405 fF
     - 0.0004
   * - ss
     - 131.422, 131.425 fF
     - 0.0015
     - 84.754, 84.755 fF
     - 0.0003
   * - ff
     - 96.302, 96.304 fF
     - 0.0021
     - 70.054, 70.055 fF
     - 0.0004
   * - ss_85c
     - 131.422, 131.425 fF
     - 0.0015
     - 84.772, 84.773 fF
     - 0.0003

The limit is 0.2 %. The error of the reference array is about a hundred times smaller on SKY130
and five hundred times smaller on SG13G2, because its two halves mirror each other. The random
mismatch of the units is not in this row, and the capacitor study gives it.

Current mirror
--------------

``benches/mirror.sp`` forces 1 uA into IN of ``current_mirror_ref`` from an ideal source and holds
OUT at the voltage of IN through a voltage-controlled source, in series with a zero-volt source that
senses the output current. A DC sweep of the input from 0.5 uA to 1.5 uA is measured at 1 uA. The
cell is extracted with wire resistance (``parasitics = "rc"``). The deck prints these figures:

- ``vin_mv``, the voltage of IN, which the output's drain also takes.
- ``iout_ua``, the output current.
- ``error_signed_pct``, 100 times the output current over the drawn ratio times 1 uA, less 100.
- ``ratio_error_pct``, its magnitude, which the row mirror_ratio gates at 1 %.

The deck holds no device size and no kit name. It defines the drawn ratio once, as
``.param drawn_ratio = 2``. The reference cell has one input unit and two output units on both kits,
and a test compares the parameter with the reference point of each sweep, so that the deck and the
cell cannot disagree unnoticed.

Further tests run the deck on the schematic of the reference with a known current drawn from OUT
inside the cell, which it must read to 0.001 %. The currents are 1.01 % and 0.99 % of the drawn
output, of both signs, on SG13G2, and -1.01 % on SKY130, where one run takes 6 s. A netlist without
the reference cell must print no figure.

Hand estimate
~~~~~~~~~~~~~

``current_mirror_ref`` is one row OIO, its fingers OOIIOO between two dummies. At 0.5 uA a finger
works in moderate inversion on SKY130 (VGS 0.59 V at tt). A finger has a gm of 10.84 uS and a gmb
of 2.53 uS, so a rise of its source lowers its current by (gm + gmb) / ID = 26.7 ppm per uV.

The source wiring sets the error. Each shared source column carries an output finger and an input
finger (1 uA), and each end column carries one output finger beside a dummy that draws nothing
(0.5 uA). The path resistances below are those of the extracted network from each source terminal
to the VSS port, with the other terminals open.

.. list-table::
   :header-rows: 1

   * - fingers
     - column current
     - path to the VSS port
     - source rise
   * - O, end columns
     - 0.5 uA
     - 45.6 and 37.6 ohm
     - 22.8 and 18.8 uV
   * - O and I, the two shared columns
     - 1 uA
     - 37.6 and 38.0 ohm in common, then 8.4 ohm to each finger
     - 41.8 and 42.2 uV

Each rise leaves out the 3.5 to 4.8 uV that the other columns add through the track and the port,
which is nearly the same for every finger. The sources of the input average 42.0 uV and those of
the output 31.4 uV, so the output sits 10.6 uV lower and conducts more.

::

   error = +26.7 ppm/uV x 10.6 uV = +0.028 %

The deck reads +0.0276 % at tt. An operating point of the tt deck puts the sources of the output
10.28 uV below those of the input. The drains of the two devices lie within 2 uV of each other, which at a
gds / ID of 0.17 /V moves the ratio by less than 0.0001 %. The bench sets the currents and the
extracted resistances do not change with the corner, so the rises are the same at every corner. At
ss_85c (gm + gmb) / ID falls to 23.2 ppm per uV, which gives 0.0239 % against 0.0241 % simulated.

Results
~~~~~~~

The ratio errors below were first read in configurations of the mirror cells alone, and the
``signoff run`` of ``signoff/primitives_sky130.toml`` and ``signoff/primitives_sg13g2.toml`` on
2026-12-23 read the same ratio_error_pct at every corner (0.0241 to 0.0277 % and 0.0091 to
0.0106 %). Every mirror cell of both kits passed DRC, LVS and extraction in those runs.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - vin_mv
     - iout_ua
     - error_signed_pct
     - ratio_error_pct
   * - SKY130
     - tt
     - 590.48
     - 2.00055
     - +0.0276
     - 0.0276
   * - SKY130
     - ss
     - 609.89
     - 2.00055
     - +0.0276
     - 0.0276
   * - SKY130
     - ff
     - 571.19
     - 2.00055
     - +0.0277
     - 0.0277
   * - SKY130
     - ss_85c
     - 567.24
     - 2.00048
     - +0.0241
     - 0.0241
   * - SG13G2
     - tt
     - 248.57
     - 2.00021
     - +0.0105
     - 0.0105
   * - SG13G2
     - ss
     - 298.72
     - 2.00021
     - +0.0106
     - 0.0106
   * - SG13G2
     - ff
     - 201.62
     - 2.00021
     - +0.0104
     - 0.0104
   * - SG13G2
     - ss_85c
     - 249.93
     - 2.00018
     - +0.0091
     - 0.0091

The limit is 1 %, about 36 times the largest error. The row does not hold mismatch, which no
row of the primitives gates for the mirror.

We also ran the deck outside CI on the folded ``current_mirror_n_folded`` (two input and four
output units, OIO over OIO), built under the name ``current_mirror_ref`` in a configuration of its
own with wire resistance, with ``signoff sim CONFIG current_mirror`` on 2026-12-23. It reads 0.0124
to 0.0144 % on SKY130 and 0.0047 to 0.0056 % on SG13G2 over the four corners. Each row is the
reference's OIO, but at the same 1 uA in every finger carries half the current, so the source rises
and the error halve.

Logic row
---------

``benches/logic.sp`` holds two copies of ``logic_ref``, each with 5 fF on Q. EN is high for 20 ns
and then falls in 0.1 ns. Each copy sees the other level on D first and its own level from 3 ns
before EN falls, so one copy must capture a high and the other a low. D then toggles every 2 us
through the 10 us hold, as the count bus does. ``capture_ok`` is 1 when the high copy's Q stays
above 0.9 of the supply and the low copy's Q below 0.1 of it from 2 ns after the close to the end
of the hold.

The deck is tested on stand-ins of ideal elements in the suite: a switch onto a hold capacitor
reads 1, a buffer reads 0, and a leak that lets the held high fall to 0.895 of the supply reads 0
where one that lets it fall to 0.905 reads 1.

The ``signoff run`` of each configuration on 2026-12-23 read ``capture_ok`` = 1 at all four
corners. The toggling bus couples into the held nodes, and the worst levels over the hold were:

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 high, least
     - SKY130 low, most
     - SG13G2 high, least
     - SG13G2 low, most
   * - tt
     - 1.445 V
     - 0.052 V
     - 1.054 V
     - 0.046 V
   * - ss
     - 1.443 V
     - 0.057 V
     - 1.052 V
     - 0.048 V
   * - ff
     - 1.447 V
     - 0.047 V
     - 1.056 V
     - 0.044 V
   * - ss_85c
     - 1.442 V
     - 0.059 V
     - 1.051 V
     - 0.050 V

Column slice
------------

``benches/static.sp`` and ``benches/decision.sp`` measure ``column_slice`` with ``column_bias``
at schematic level until the layout exists. Both decks feed the bias master its reference current
(1.25 uA, the value of the sizes file, which a test holds the decks to) from the supply through an
ideal source and hold the count bus at 0 V (Design review, section First review, R1). The supply
current that counts is that of the one ``{vdd}`` source, which feeds the slice, the bias master
and the reference current. The converted input is the reset level of VIN less its signal level,
and both decks run at the two ends of the SKY130 reset range, 0.9 V and 1.1 V. Each deck runs all
its cases in one ngspice process, so the models load once, and it prints its figures only when
every case has run. The static deck and the CI form of the decision deck
(``benches/decision.sp``) set their sources with ``alter``, and the full form of the decision deck
(``benches/decision_full.sp``) sets each case with ``alterparam`` and ``reset`` (section Short
form).

The slice takes four phases. AZ auto-zeroes the comparator on the reset level, SAMPLE holds the
signal level on VS as it falls, HOLD holds the comparator undecided from auto-zero until the ramp
starts, and RAMP is high while the ramp runs. Every deck raises SAMPLE from the start and drops it
once VIN has settled to the signal level and before HOLD falls. VIN then returns to the reset
level (the next row's reset), so the decks see the sample switch's leakage and feedthrough. Both
decks drop HOLD before the ramp leaves 0 V and raise RAMP as it does (200 ns after HOLD in the
decision deck).

Static current
~~~~~~~~~~~~~~

The static deck takes the slice through one conversion and into the auto-zero of the next row.
The supply rises from 0 V in 0.5 us at the start of every run. Each state is held for 2 us and
read as the mean supply current over its last 0.2 us. Between holds the ramp moves at its nominal
slope of 512 mV per 10.24 us, and it returns to 0 V in 0.1 us. RAMP rises 0.2 us after the ramp
leaves 0 V and falls as the ramp returns.

Four runs are made at each reset level, one for each input.

.. list-table::
   :header-rows: 1

   * - input
     - states read
   * - 0 mV (dark)
     - clamp, sample, dark waiting, dark returned, auto-zero
   * - 50 mV and 450 mV
     - clamp, sample, signal, below, above, decided, returned, auto-zero
   * - 512 mV (full scale)
     - clamp, sample, signal, full scale, returned, auto-zero

.. list-table::
   :header-rows: 1

   * - state
     - AZ
     - SAMPLE
     - HOLD
     - VIN
     - VRAMP
   * - clamp
     - high, from the power-up
     - high
     - high
     - reset level
     - 0 V
   * - sample
     - low
     - high (low from 1.6 us into the state in the dark run)
     - high
     - signal level from 0.2 us into the state
     - 0 V
   * - signal
     - low
     - low
     - high
     - back at the reset level 0.2 us into the state, VS holds the signal level
     - 0 V
   * - dark waiting
     - low
     - low
     - low
     - reset level
     - 0 V, before the ramp starts
   * - below
     - low
     - low
     - low
     - reset level, VS holds the signal level
     - input less 5 mV
   * - above
     - low
     - low
     - low
     - reset level, VS holds the signal level
     - input plus 5 mV
   * - decided
     - low
     - low
     - low
     - reset level, VS holds the signal level
     - 512 mV
   * - full scale
     - low
     - low
     - low
     - reset level, VS holds the signal level
     - 512 mV, the input
   * - returned
     - low
     - low
     - low
     - reset level, VS holds the signal level
     - 0 V, after the decision
   * - dark returned
     - low
     - low
     - low
     - reset level
     - 0 V, after the ramp
   * - auto-zero
     - high again, after the ramp
     - high again, 0.2 us before AZ
     - high
     - reset level
     - 0 V

RAMP is high in the below, above, decided and full-scale states. The dark input and the
full-scale input with the ramp at its top leave the comparator at its trip point. The dark run
therefore drops HOLD 2 us before the ramp starts and holds 2 us after the ramp has returned, which
the ports allow, and its ramp returns from the top without a hold. VBN is left bare, as in every
deck of the slice, because a deck carries one column's share of the bias line.

The two holds near the input lie 5 mV either side of it, so a decision level within the 2 mV pass
limit of the offset lies between them, and the comparator is read once short of its decision and
once past it. Holds of 2 mV left the below state unsettled at ss_85c on the fault of the doubled
bias mirror, because the held node drifts at 85 C.

A state counts as settled when both of these hold:

- Its reading lies within 0.02 uA of the mean over the same window 1 us earlier.
- Y, the output of the second stage, moves by at most 100 mV from the start of that earlier
  window to the end of the reading (1.2 us).

The second test catches an oscillation that the means alone can miss, for example one whose
period divides the 1 us lag. Where the comparator settled at its trip point, Y moved by up to
50 mV over the window, and where it rang or oscillated by 150 mV to the full supply. The bound
lies between the two. An unsettled state is named in an error line with its reading and the
swing of Y, and the deck then prints no figure, so that the row fails rather than take a current
that is still moving or the mean of an oscillation. The first draft of the slice released its
output as AZ fell, sat at its trip point while VIN held the reset level, and failed the first
test in the sample state. The X clamp now holds the second stage off until HOLD falls.

``i_column_ua`` is the largest reading of the eight runs. The deck also prints the largest reading
of each state (``i_clamp_ua`` to ``i_autozero_ua``, with ``i_dark_waiting_ua``,
``i_full_scale_ua`` and ``i_dark_returned_ua``), ``settle_ua``, the largest change that the first
test saw, and ``swing_<state>_mv``, the largest swing of Y in each state.

The deck sets the phases, VIN and the ramp of each run with ``alter`` of its sources, so the
slice is built once and the timing of every run is computed in the control block. At tt the
eight earlier states read the same currents as in the deck before, which used ``alterparam`` and
``reset``, to every printed digit.

The suite runs the deck on a stand-in of its own from the tests' own cases. The stand-in tells
the states apart from the phases, the held reset level and the ramp, draws a set current in each
state, and toggles Y by a set swing in any state.

.. list-table::
   :header-rows: 1

   * - stand-in
     - read
   * - largest current in each of the eleven states in turn
     - that state's current plus the reference current
   * - a dark state 0.3 uA over another state, then under it
     - the larger of the two
   * - a dark state 0.01 uA over and under 5 uA, reference current included
     - ``i_column_ua`` of 5.01 and 4.99
   * - a dark or full-scale state that toggles Y by 1.4 V, with a current ripple that averages
       out over 1 us
     - an error line for that state at each reset level and no figure
   * - a swing of 99 mV and of 101 mV
     - ``swing_dark_returned_mv`` of 99, then an error line and no figure
   * - a larger swing at one reset level, then at the other
     - the larger swing
   * - a current drifting by 0.019 and by 0.021 uA/us
     - ``settle_ua`` of 0.019, then an error line and no figure
   * - no node Y in the slice
     - an error line and no figure
   * - no slice
     - the run fails
   * - a figure missing, garbled, printed twice or not a number
     - the reader fails

Before the repair of the comparator (Column slice, section Trip point and the bias line), on the
schematic of 2026-12-23, ``signoff sim signoff/column_slice_sky130.toml static --schematic``
failed at all four corners, so the row had no figure. The comparator oscillated in
the dark waiting state at every corner and at both reset levels, with Y swinging by 587 mV at ff
and by 1.39 to 1.42 V at the other corners. It also oscillated in the dark returned state at tt,
ss and ss_85c (1.36 to 1.40 V), and it was still ringing in the full-scale state at ss (150 mV).
A run with time steps and tolerances ten times tighter failed the dark waiting state at every
corner as well. In that run the dark returned and full-scale states settled at some corners where
the plain run rang and rang at others where it settled, because the comparator sits at the edge of
ringing there. A verdict on those two states therefore needs both runs to agree. One run of the
deck took about 13 s on one core on that schematic, against 7.4 s for the four runs of the deck
before the dark and full-scale states, and about 100 s with the tighter steps and tolerances.

The repaired slice passes every state at every corner (section Results on the SKY130
schematic). Outside CI the same deck ran 40 samples at each corner
(``signoff sim ... static --schematic --corner C --samples 40`` on a scratch configuration at
reltol 1e-5, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - corner
     - samples read
     - largest i_column_ua
     - largest swing of Y
   * - tt
     - 40 of 40
     - 4.43 uA
     - 1.4 mV
   * - ss
     - 39 of 40
     - 4.42 uA
     - 1.3 mV
   * - ff
     - 39 of 40
     - 4.46 uA
     - 1.3 mV
   * - ss_85c
     - 39 of 40
     - 4.38 uA
     - 10.9 mV

No sample oscillates in any state. Sample 5 fails the full-scale state at ss, ff and ss_85c at
the low reset level: its decision level lies within about 0.1 mV of the held top of the ramp,
and the leakage of G carries Y through its linear range (0.21 to 1.46 V of swing over the 1.2 us
window), with the current moving by 0.025 to 0.18 uA over 1 us and at most 4.04 uA. It is not
read as settled, and it is open (Design review, section Repairs of the slice's figures, F7).

Decision levels and delay
~~~~~~~~~~~~~~~~~~~~~~~~~

Every run starts in auto-zero. AZ falls in 1 ns at 0.2 us and samples the reset level, VIN moves
to its signal level from 0.3 us in 0.1 us, SAMPLE falls at 1.4 us, 1 us after VIN has settled, and VIN returns to the reset
level from 1.5 us in 0.1 us. The ramp ends the longest time that the ports allow after AZ falls
(``longest_hold``, 12 us), so the drift of the held nodes G and VS is inside every figure. The
ramp therefore leaves 0 V at 0.2 + 12 - 10.24 = 1.96 us, and HOLD falls 200 ns before it, at
1.76 us. A late HOLD is the worst case, because the X clamp's leak into G runs while HOLD is
high. Each input thus keeps the full time from sampling to its crossing. The decision is the
first fall of COMP through half the supply after the ramp starts.

- Static runs at 50 mV and 450 mV. The ramp rises at the nominal slope to 3 mV below the input and
  then at 1 mV/us to 3 mV above it. The decision level is the ramp level at the decision. A run
  that decides within 1 mV of the slow start, or not at all, is repeated with the slow part twice
  as wide, up to four runs.
- The line through the two decision levels gives ``offset_mv`` (its intercept at zero input) and
  ``gain_error_pct`` (100 times the magnitude of its slope less one).
- Delay runs at 50 mV to 450 mV in 50 mV steps at the nominal slope. The delay is the decision
  time less the time at which the nominal ramp reaches the line at that input, and ``spread_ns``
  is the largest delay less the least.
- ``pass`` is 1 when the offset is within 2 mV and the spread within 10 ns. The two thresholds
  are the deck's ``offset_pass_mv`` and ``spread_pass_ns``, and a test holds them to the locked
  limits.

A plain run of the full form takes 22 transients, two static and nine delay runs at each reset
level. A run fails
with an error line and no figure when COMP is low as the ramp starts, when it does not fall
within 0.5 us of the line, or when a transient stops early.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``offset_mv``
     - the offset of larger magnitude of the two reset levels, with its sign
   * - ``spread_ns``
     - the larger spread of the two
   * - ``gain_error_pct``
     - the larger gain error of the two
   * - ``pass``
     - 1 when both reset levels pass
   * - ``reset_low_*`` and ``reset_high_*``
     - the four figures at 0.9 V and at 1.1 V, with ``delay_least_ns`` and ``delay_largest_ns``

Note two properties of the method. A static level read on the slow slope lies the slow slope
times the delay above the trip level, so for a fixed delay of 20 ns the offset reads 0.02 mV
high. The line carries that shift at every input, and each delay then reads 2 % short (1 mV/us
over the nominal 50 mV/us).

The largest time step is 20 ns, which is 0.02 mV of level on the slow slope. The output
stage's edge is too fast for the step control of ngspice, and at a plain 20 ns step a delay
lands anywhere within a step. On a draft of the slice at tt a plain run read a spread of 14.8 ns
where a 0.5 ns step read 4.8 ns. A pulse train on a spare source therefore puts a breakpoint
every 4 ns from 100 ns ahead of the expected decision to 200 ns after it. The expected decision
is the line's time plus the delay of the previous input, and a decision outside the window is
run again with the window about it.

The suite runs the deck on a stand-in of ideal elements from the tests' own cases. It holds the
reset level when AZ falls and lets COMP fall a set delay after the ramp passes a set level.
Offset, gain and delay may differ between the two reset levels.

.. list-table::
   :header-rows: 1

   * - stand-in
     - read
   * - offset of +1.5 mV and of -1.5 mV
     - +1.52 mV and -1.48 mV
   * - gain of 1.02 and of 0.98
     - 2.00 %
   * - delay rising or falling by 12 ns from 50 to 450 mV
     - spread 11.76 ns, pass 0
   * - delay rising by 8 ns
     - spread 7.84 ns, pass 1
   * - offset of 2.1 mV and of 1.9 mV, of both signs
     - pass 0 and pass 1
   * - one reset level worse in every figure, then the other
     - the worse level's figures
   * - COMP never falls, falls 2 us late, or is low as the ramp starts
     - an error line and no figure
   * - a figure missing, garbled, printed twice or not a number
     - the reader fails

Short form
~~~~~~~~~~

CI runs the decision bench 164 times (nominal at four corners and 40 samples at each of tt, ss,
ff and ss_85c). ``benches/decision.sp`` is a short form of the method above, with the same
name, figures and error lines. ``benches/decision_full.sp`` keeps the full form outside CI.
``make decision_full KIT=sky130`` runs it with ``signoff sim`` on a configuration that
``studies/decision_bench/bench.py`` writes under ``build/decision_bench/`` from the sign-off
configuration (its limits, library and ``[spice]`` section), so both forms run under the same
settings. The short form differs in two ways.

- Each run sets VIN, VRAMP and the fine pulse train with ``alter`` of the sources (their full
  shapes as vectors, so no value is rounded), in place of ``alterparam`` and ``reset``. The
  circuit is parsed once rather than 22 times.
- Each transient stops (``stop when``) at the first point after the ramp's start where COMP is
  below a quarter of the supply, which is past the decision at half the supply. The steps up to
  that point are those of a run to the end. Every delay run keeps the whole nominal ramp from
  sampling to its decision, and both forms pass the largest step to ``tran`` explicitly, so a
  shorter stop time cannot shrink it.
- The delay runs are made at the low reset level only in both forms (``delay_levels`` 1), and
  the high level takes the low level's delays against its own line. Before the sample stage, when
  VIN drove only MIM plates, the two levels' spreads agreed within 0.07 ns. With the sample stage
  VS holds the signal level below either reset level, the sample switch's junctions on VS bow the
  line differently, and with ``delay_levels`` 2 the high level's spread reads up to 0.71 ns from
  the low level's (ff, sample 3 of the comparison of 2026-12-24), every spread lying under 3 ns
  against the 10 ns of the row. Delay runs at both levels cost a run of the short form about half
  as much again, which the CI budget on 2 cores does not hold, so the high level's delays are
  read outside CI (``make decision_levels KIT=sky130``). Its run of 2026-12-24 (nominal and three
  samples a corner) read the high level's spreads at 1.31 to 2.06 ns against the low level's 1.05
  to 2.09 ns, the high level the worse at ff and ss_85c. A run is 13 transients.

The stand-in of the tests reads its run from its nodes (held reset level, input), because
``alter`` leaves the bench's parameters as they are. It delays the ramp by the delay times the
ramp's slope, which it takes from the current of a capacitor on the ramp. An earlier
transmission line in the stand-in made ngspice 45 read and write freed memory (valgrind) once
transients ran without ``reset``. With the line replaced, valgrind finds nothing in the
stand-in's runs. The slice has no such line, and it was not run under valgrind. Tests show that
the stop leaves the stand-in's figures as the full form reads them, that a plain run takes 13
transients of which nine stop, that the short form prints the low level's spread for both levels
where the stand-in's delays differ between them, and that with ``delay_levels`` 2 both forms
print each level's own and the worse.

``make decision_compare KIT=sky130`` (``bench.py compare``) writes the netlist anew and runs
both forms at tt, ss, ff and ss_85c, nominal and three samples each. It prints offset, spread
and gain error of both forms and their differences, and exits 1 when an offset (the worse one or
either reset level's) differs by more than 0.02 mV, a spread by more than 0.2 ns, or a run of
either form has no clean figures. The run of 2026-12-24 on the slice with its sample stage, at
the settings of the sign-off configuration, read every offset and gain error the same and every
spread within 0.01 ns but one. At ss_85c, sample 1, the short form's largest delay is 0.25 ns
longer, so the run exits 1. That sample is the one whose offset the tolerances move (Offset
budget, section Monte Carlo at every corner), and we take the two as one open case. The table is
written by the run:

.. list-table::
   :header-rows: 1

   * - run
     - offset_mv full
     - offset_mv short
     - difference
     - spread_ns full
     - spread_ns short
     - difference
     - gain_error_pct full
     - gain_error_pct short
     - difference
   * - tt
     - 0.914
     - 0.914
     - +0.000
     - 1.933
     - 1.931
     - -0.001
     - 0.1233
     - 0.1233
     - +0.0000
   * - tt_sample_1
     - 0.788
     - 0.788
     - +0.000
     - 1.706
     - 1.706
     - +0.000
     - 0.1008
     - 0.1008
     - -0.0000
   * - tt_sample_2
     - 0.443
     - 0.443
     - -0.000
     - 2.011
     - 2.010
     - -0.001
     - 0.1079
     - 0.1079
     - +0.0000
   * - tt_sample_3
     - 0.488
     - 0.488
     - -0.000
     - 1.640
     - 1.639
     - -0.001
     - 0.1013
     - 0.1013
     - +0.0000
   * - ss
     - 0.720
     - 0.720
     - +0.000
     - 2.035
     - 2.035
     - +0.000
     - 0.1487
     - 0.1487
     - +0.0000
   * - ss_sample_1
     - 0.597
     - 0.597
     - +0.000
     - 1.843
     - 1.843
     - +0.000
     - 0.1737
     - 0.1737
     - +0.0000
   * - ss_sample_2
     - 0.295
     - 0.295
     - +0.000
     - 2.089
     - 2.089
     - +0.000
     - 0.1629
     - 0.1629
     - +0.0000
   * - ss_sample_3
     - 0.513
     - 0.513
     - +0.000
     - 1.857
     - 1.858
     - +0.001
     - 0.1743
     - 0.1743
     - +0.0000
   * - ff
     - 0.920
     - 0.920
     - +0.000
     - 1.573
     - 1.573
     - +0.000
     - 0.4520
     - 0.4520
     - +0.0000
   * - ff_sample_1
     - 0.961
     - 0.961
     - +0.000
     - 1.395
     - 1.396
     - +0.001
     - 0.4320
     - 0.4320
     - +0.0000
   * - ff_sample_2
     - 0.597
     - 0.597
     - +0.000
     - 1.627
     - 1.627
     - +0.000
     - 0.4356
     - 0.4356
     - +0.0000
   * - ff_sample_3
     - 0.621
     - 0.621
     - +0.000
     - 1.344
     - 1.344
     - +0.000
     - 0.4326
     - 0.4326
     - +0.0000
   * - ss_85c
     - 0.721
     - 0.721
     - +0.000
     - 1.250
     - 1.250
     - +0.000
     - 0.1947
     - 0.1947
     - +0.0000
   * - ss_85c_sample_1
     - 0.763
     - 0.763
     - +0.000
     - 1.052
     - 1.302
     - +0.250
     - 0.2239
     - 0.2239
     - +0.0000
   * - ss_85c_sample_2
     - 0.288
     - 0.288
     - +0.000
     - 1.356
     - 1.356
     - +0.000
     - 0.2073
     - 0.2073
     - +0.0000
   * - ss_85c_sample_3
     - 0.498
     - 0.498
     - +0.000
     - 1.110
     - 1.120
     - +0.010
     - 0.2188
     - 0.2188
     - +0.0000

An earlier comparison of the same day, with the short form's delay runs at the low level only and
the full form's at both, failed at every corner, because the high level's spreads differed by up
to 0.71 ns. Both forms now take the low level's delays (section Short form).

Convergence
~~~~~~~~~~~

The held node G floats from auto-zero to the decision, so both the offset and the delay need
tolerances far tighter than the simulator's defaults. The sign-off configuration sets them
(``[spice]``): reltol 3e-5, abstol 1e-14, vntol 1e-7, chgtol 1e-16, trtol 20, with the KLU
solver. The deck keeps its 20 ns largest step and its 4 ns steps about the decision.

``make decision_converge KIT=sky130`` (``bench.py converge``) runs the short form at tt, nominal
and three samples, under the sign-off configuration's settings and under ten times tighter ones
(reltol, abstol, vntol, chgtol and trtol, and the deck's ``time_step`` and ``fine_step``, all
divided by ten), with the same pass test. ``--set NAME=VALUE`` tries other settings in place of
the configuration's. The run of 2026-12-24 on the slice with its sample stage and delay runs at
both reset levels passed (``make decision_converge KIT=sky130``):

.. list-table::
   :header-rows: 1

   * - run
     - offset_mv settings
     - offset_mv tighter
     - difference
     - spread_ns settings
     - spread_ns tighter
     - difference
     - gain_error_pct settings
     - gain_error_pct tighter
     - difference
   * - tt
     - 0.914
     - 0.910
     - -0.004
     - 1.931
     - 1.884
     - -0.047
     - 0.1233
     - 0.1206
     - -0.0027
   * - tt_sample_1
     - 0.788
     - 0.772
     - -0.016
     - 1.706
     - 1.642
     - -0.064
     - 0.1008
     - 0.0990
     - -0.0018
   * - tt_sample_2
     - 0.443
     - 0.444
     - +0.002
     - 2.010
     - 1.973
     - -0.037
     - 0.1079
     - 0.1055
     - -0.0025
   * - tt_sample_3
     - 0.488
     - 0.482
     - -0.005
     - 1.639
     - 1.643
     - +0.005
     - 0.1013
     - 0.0988
     - -0.0025

Looser settings failed on the repaired slice (2026-12-23). The first row is a scratch run of the
short form at tt, three samples, against a reference at reltol 1e-6, abstol 1e-15, vntol 1e-8,
chgtol 1e-17, 2 ns and 0.4 ns. The other two are ``bench.py converge --set``.

.. list-table::
   :header-rows: 1

   * - settings
     - worst offset difference
     - worst spread difference
   * - defaults (reltol 1e-3), 4 ns
     - 0.21 mV
     - 0.81 ns
   * - reltol 1e-4, abstol 1e-14, vntol 1e-7, chgtol 1e-16, trtol 7
     - 0.009 mV
     - 0.21 ns
   * - as signed off, with trtol 50
     - 0.036 mV
     - 0.04 ns

On the circuit before the repair, at the defaults, the CI form read spreads of 1.96 to 2.38 ns
at tt where the tighter run read 0.32 to 0.44 ns, and offsets up to 0.08 mV apart, so nearly all
of the spread that CI signed off then was numerical. Under the signed-off settings KLU and the
default solver read the same offset, and spreads 0.001 ns apart, at tt nominal and at one sample
(a scratch run at trtol 7).

Cost
~~~~

With the sample stage and the ramp at the longest time a run of the short form takes about 19 s
on one core at tt (13 transients), against about 30 s with delay runs at both reset levels
(``bench.py run`` at tt and ff, 2026-12-24). Before the sample stage it took about 17 s. A
transient of 7.2 us takes about 1000 time points, of which about 470 fall at the edges of AZ,
SAMPLE, HOLD and RAMP, where the slice's own phase chains and latches switch, and about 150
about the decision (a probe of one delay run at ss_85c, 2026-12-24). A run at the defaults took 16.5 s before this repair (22
transients). The static bench takes about 23 s a run at tt under the signed-off settings. The stage
times of the slice's sign-off on 2 cores are in section Results on the SKY130 schematic.

The tighter tolerances cost about twice what the short form saves, so the aim of a third of
1500 s for the slice's sign-off on 2 cores is not met. After extraction, at the plan's estimate
of 5 s a decision run at the defaults, the same settings would take about 10 s a run (twice the
estimate, as on the schematic). Each kit then runs 164 decision runs, four static runs and the
fault's four static runs, about 164 x 10 s + 8 x 23 s = 1820 s, or 910 s on two cores a kit and
about 30 minutes for both kits, before the conversion bench and the extraction of a patched
layout for the capacitor fault.

Kick on the bias line
~~~~~~~~~~~~~~~~~~~~~

``benches/vbn_kick.sp`` converts one 250 mV input on the nominal ramp with VBN bare and reads
VBN within 300 ns of the first fall of COMP, and Y and COMP from 20 ns after it. ``make vbn_kick
KIT=sky130`` runs it at every corner under the sign-off settings (``studies/vbn_kick/kick.toml``,
whose options a test holds to the sign-off configuration's). On 2026-12-24, on the slice with its
sample stage (SAMPLE falling at 1.4 us, HOLD at 1.76 us and the ramp from 1.96 us):

.. list-table::
   :header-rows: 1

   * - corner
     - VBN up
     - VBN down
     - least Y after the fall
     - largest COMP after the fall
   * - tt
     - 4.61 mV
     - 1.76 mV
     - 1.432 V
     - 0.04 mV
   * - ss
     - 4.37 mV
     - 1.73 mV
     - 1.430 V
     - 0.14 mV
   * - ff
     - 4.86 mV
     - 1.93 mV
     - 1.433 V
     - 0.16 mV
   * - ss_85c
     - 4.54 mV
     - 1.96 mV
     - 1.426 V
     - 0.31 mV

The line rises as Y rises through the sinks' gate-drain capacitance and dips as COMP falls, and
it is back within 20 ns. The rise pulls X further down, in the sense of the decision, and the
dip lifts X by about 5 mV for a few nanoseconds (tt, a scratch run that recorded X). By then the keeper holds Y high, so COMP stays
low and the comparator does not chatter. Under a flat field every column of an array kicks at
once and the line steps by about one column's kick, which is this figure.

Results on the SKY130 schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/column_slice_sky130.toml`` in the CI run of 2026-12-24 on the slice
with its sample stage (a clean clone of 4f68423, 2 cores), the nominal runs at the sign-off
settings, beside those of the CI run of the same day on the slice before it (ba57e98). The
offset and spread are the worse of the two reset levels, the spread from the low level's delay
runs. The 40-sample figures are in Offset budget.

.. list-table::
   :header-rows: 1

   * - corner
     - i_column_ua before
     - i_column_ua
     - offset_mv before
     - offset_mv
     - spread_ns before
     - spread_ns
     - gain_error_pct before
     - gain_error_pct
   * - tt
     - 4.10
     - 4.10
     - -0.40
     - +0.91
     - 0.146
     - 1.93
     - 0.026
     - 0.12
   * - ss
     - 4.09
     - 4.09
     - -0.40
     - +0.72
     - 0.134
     - 2.04
     - 0.024
     - 0.15
   * - ff
     - 4.12
     - 4.12
     - -0.59
     - +0.92
     - 0.159
     - 1.57
     - 0.030
     - 0.45
   * - ss_85c
     - 4.08
     - 4.08
     - -0.46
     - +0.72
     - 0.138
     - 1.25
     - 0.017
     - 0.19

The largest settled current of every corner is still that of the returned state, and the states
with SAMPLE low and VIN moved away read within the other states' range. The slice's sign-off took
2301 s of this CI run on 2 cores, with study runs on the machine's other six cores, and 2637 s of
the next CI run of the same day (0f54236, the same figures) with the machine otherwise idle,
against 1598 s before. The whole CI run took 3082 s, within the hour by about 9 minutes. A run
of the short form alone takes about 19 s on one core against 17 s before (section Cost), and we
have not found why the slice's sign-off grew by more than that.
