Column slice
============

The slice converts one column of the pixel array. It holds the difference of the pixel's reset
and signal levels on a capacitor pair, compares it with the shared ramp in an auto-zeroed
comparator, and latches the count bus when the comparator decides. It is drawn only from the
primitives. ``designs/column_slice.toml`` is its one description (ports, phases, bands, instances,
nets and the two device roles that the faults patch), and ``designs/sizes/sky130.toml`` holds
every size. ``make column_slice KIT=sky130`` writes ``column_slice.spice`` and
``column_bias.spice`` from the primitives' own subcircuits. No ideal element is inside either
cell. The slice is at schematic level on SKY130 and has no layout yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - VDD, VSS
     - supply
     - 1.5 V on SKY130
   * - VIN
     - input
     - column line, reset level first and then the signal level, which must stay until RAMP falls
   * - VRAMP
     - input
     - shared ramp, 0 to 512 mV in 10.24 us
   * - VBN
     - input
     - bias from ``column_bias``
   * - AZ
     - input
     - auto-zero, high while VIN holds its reset level
   * - HOLD
     - input
     - high from auto-zero until the ramp starts. It holds the comparator undecided while VIN
       moves, and its rise releases the keeper.
   * - RAMP
     - input
     - high while the ramp runs, rising at least 100 ns after HOLD falls
   * - D0 to D9
     - input
     - Gray-coded count bus
   * - Q0 to Q9
     - output
     - latched code
   * - COMP
     - output
     - comparator output, for test

Circuit
-------

The capacitor array holds two capacitors of six 3.52 um units on a shared top plate G, the
summing node. One capacitor's bottom plate is VIN and the other's VRAMP. The comparator is three
stages.

- The input side of a pmos pair (W 2 um, L 0.8 um, two fingers a side) takes G and drives X. An
  nmos pair on VBN (W 1 um, L 0.8 um, four fingers a side) sinks 1.25 uA from X and from Y.
- The auto-zero switch, a transmission gate with its half-size dummy on G, closes G onto X while
  AZ is high, so the input device stores the gate voltage at which it carries the sink's current.
- The other side of the pmos pair takes X and drives Y.
- The third stage is a pmos on Y (W 0.84 um, L 0.15 um) over a sink of its own on VBN (two
  fingers of W 0.42 um, L 0.8 um, about 0.26 uA), and drives COMP. No level of Y can draw more
  than that sink's current through it, where the inverter it replaces drew up to 2.6 uA of
  crowbar current with Y at its trip point.
- The X clamp, a pmos switch, holds X at VDD from the end of auto-zero until HOLD falls, so the
  second stage is off and Y low while VIN moves to its signal level.
- The keeper, a pmos switch on Y, turns on once COMP is low while HOLD is low and stays on until
  HOLD rises, so the comparator latches at its first decision.

While AZ is high VIN holds its reset level and VRAMP 0 V. AZ falls and G floats. VIN then falls by
the input, and G falls by the input times Cin over the total of G. As the ramp rises, G returns to
its stored level when VRAMP equals the input times Cin over Cr, and COMP falls. No capacitor
ratio but Cin over Cr enters the gain, and the two come from one common-centroid array. The same
transistor sees the reset level and the ramp, so its mismatch is auto-zeroed. What remains is the
auto-zero switch's charge, the second stage's offset over the first stage's gain, and the drift
of G over the conversion (Offset budget).

Trip point and the bias line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A dark input leaves the comparator at its trip point from the end of auto-zero on, and an input
at the top of the ramp leaves it there while the ramp holds its top. There X integrates any
change of the sink's current, and the sinks' gate-drain capacitance couples every move of X and
Y into VBN. With Y in its linear range this loop grows. Without the keeper the comparator ran
away, X relaxed back through the stage's output conductance, and Y swung from rail to rail with
a period of about 230 ns at tt on the bare bias node. The keeper ends the loop at the first fall
of COMP, and the third stage bounds the current at any level of Y before that, so the slice
needs no decoupling of VBN. Under a flat field all columns decide within one count and the line
steps by about one column's kick however many columns share it, so the benches carry one
column's share of the line (the bias master's node bare).

X is clamped high rather than Y, because a Y clamp to VSS leaves the second stage's pmos on with
X below its balance (a dark input with a negative offset), and that current is not bounded. The
clamp moves X away from its auto-zero level while G floats, but the charge of the input device
returns with X, so at the decision, where X and G are back at their auto-zero levels, it leaves
no charge of its own on G. With X at VDD the p side of the auto-zero switch leaks from X into G.
Two microseconds more of HOLD moved the nominal offset by 0.012 to 0.022 mV at the four corners
and left the 40-sample sigmas as they were (``signoff sim`` of the decision bench with HOLD and
the ramp 2 us later, 2026-12-23). No port limits HOLD yet.

The auto-zero switch takes its phases from a local chain of four inverters on AZ (its n gate on
AZD, its p gate on AZE), so the charge it leaves on G does not follow the fall time of the AZ line
across the array. Each switch dummy takes its phase after the buffer of its switch's phase (AZE
and AZF for the auto-zero switch, XCLB and XCLD for the X clamp, KEEPB and KEEPD for the
keeper), so the dummy turns on after the switch turns off. The X clamp's phase is a NOR of HOLDB
and AZF, so the clamp turns on only after the auto-zero switch is off.

Decided flag
~~~~~~~~~~~~

A NOR latch of two NOR gates is reset by AZ and set by a third NOR gate of COMP and RAMPB, so it
sets once COMP is low while the ramp runs. A zero input sets it as soon as the ramp starts. The
count latches are open while NOR of the flag and RAMPB is high, so they close at the decision or
at the end of the ramp, whichever comes first, and stay closed until the next ramp starts (R4). RAMP
rises after HOLD has released the comparator, so COMP is already high when the flag is armed,
unless the comparator has already decided at its trip point (a dark input).

Bias master
~~~~~~~~~~~

``column_bias`` is the input side of the bias mirror, one for all columns: a current mirror
primitive with its output on its own input, so the cell is one diode of four fingers (W 1 um,
L 0.8 um). The testbench feeds it 1.25 uA. Each side of the slice's sink pair has four fingers of
the same size, so each carries the reference current.

Sizes file
----------

The sizes file names its kit at the top (``kit = "sky130"``), and the slice writer refuses a sizes
file of another kit or one that names none. It holds ``[bias]`` with ``iref_ua`` and one table for
each name that the description's instances and bias master give as ``sizes``. Each such table
gives a family and every parameter of it, except ``pitch_um``, which takes the ``pitch_um`` of the
description (10 um). A parameter left out, a table that no instance takes and an unknown table or
key of the description are each refused with an error that names them. Both netlists are written
to a temporary folder beside the output folder and moved in together, so a refused size or a
failed write leaves the output folder as it was.

Bands
-----

Along the column the description orders the bands bias, capacitors, switches, comparator and
logic. The band-height table (Capacitors, section Band-height table) gives the capacitor band;
the floorplan is not drawn yet.
